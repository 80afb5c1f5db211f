* mosc_pole_tb-dc -- R by DC slope at vc_lo, vc_nom, vc_hi; R against avdd +-10 % (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_pole/mosc_pole_tb-dc.spice ?corner? (or: make tb TB=cells/mosc_pole/mosc_pole_tb-dc.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* vc = agnd + vov, vcb = avdd - vc; measured through Vmc, Vmcb
Vvc vcs agnd 0.7863
Vmc vcs vc 0
Evcb vcbs 0 avdd vc 1
Vmcb vcbs vcb 0
Vn node 0 {agnd}
X1 node agnd vc vcb avdd avss mosc_pole
.control
* this corner's agnd (corner.spice), and the sweep agnd +- 10 mV
op
let ag = v(agnd)
let vdd0 = v(avdd)
let vsa = ag - 0.01
let vsb = ag + 0.01
set agv = $&ag
set vdd0v = $&vdd0
set vsav = $&vsa
set vsbv = $&vsb
* later vectors go to the const plot, seen from every analysis' plot
setplot const
* R = -(v2 - v0) / (i(vn)2 - i(vn)0): i(vn) is the current out of the DUT's node pin
* vov = 0.7000 V, held at or below the rail: vc = agnd + vov <= avdd
let vovc = 0.7000
if vovc > $agv
  let vovc = $agv
end
set vovcv = $&vovc
alter vvc dc=$vovcv
dc vn $vsav $vsbv 0.01
let r_lo = -(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0])
echo RESULT r_lo $&r_lo
set r_lov = $&r_lo
* vov = 0.7863 V, held at or below the rail: vc = agnd + vov <= avdd
let vovc = 0.7863
if vovc > $agv
  let vovc = $agv
end
set vovcv = $&vovc
alter vvc dc=$vovcv
dc vn $vsav $vsbv 0.01
let r_nom = -(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0])
echo RESULT r_nom $&r_nom
set r_nomv = $&r_nom
* vov = 0.9000 V, held at or below the rail: vc = agnd + vov <= avdd
let vovc = 0.9000
if vovc > $agv
  let vovc = $agv
end
set vovcv = $&vovc
alter vvc dc=$vovcv
dc vn $vsav $vsbv 0.01
let r_hi = -(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0])
echo RESULT r_hi $&r_hi
set r_hiv = $&r_hi
* R against the rail at vc_nom: avdd and agnd scaled by 0.9 (m) and 1.1 (p), agnd = avdd/2;
*   dr_<m|p>_vov = R/R_nom - 1 in %, vc - agnd held (the DAC as designed)
*   dr_<m|p>_vc  = R/R_nom - 1 in %, vc held at its absolute value
*   dr_<m|p>_x   = R/R_nom - 1 in %, vc held at the same fraction of avdd (ratiometric DAC)
setplot const
let vdds = $vdd0v * 0.9
let ags = $agv * 0.9
let vsa = ags - 0.01
let vsb = ags + 0.01
let vov_vc = $agv + 0.7863 - ags
let vov_x = ($agv + 0.7863) / $vdd0v * vdds - ags
set vov_vcv = $&vov_vc
set vov_xv = $&vov_x
set vsav2 = $&vsa
set vsbv2 = $&vsb
alter vavdd dc=$&vdds
alter vagnd dc=$&ags
alter vvc dc=0.7863
dc vn $vsav2 $vsbv2 0.01
let dr_m_vov = (-(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0]) / $r_nomv - 1) * 100
echo RESULT dr_m_vov $&dr_m_vov
alter vvc dc=$vov_vcv
dc vn $vsav2 $vsbv2 0.01
let dr_m_vc = (-(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0]) / $r_nomv - 1) * 100
echo RESULT dr_m_vc $&dr_m_vc
alter vvc dc=$vov_xv
dc vn $vsav2 $vsbv2 0.01
let dr_m_x = (-(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0]) / $r_nomv - 1) * 100
echo RESULT dr_m_x $&dr_m_x
setplot const
let vdds = $vdd0v * 1.1
let ags = $agv * 1.1
let vsa = ags - 0.01
let vsb = ags + 0.01
let vov_vc = $agv + 0.7863 - ags
let vov_x = ($agv + 0.7863) / $vdd0v * vdds - ags
set vov_vcv = $&vov_vc
set vov_xv = $&vov_x
set vsav2 = $&vsa
set vsbv2 = $&vsb
alter vavdd dc=$&vdds
alter vagnd dc=$&ags
alter vvc dc=0.7863
dc vn $vsav2 $vsbv2 0.01
let dr_p_vov = (-(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0]) / $r_nomv - 1) * 100
echo RESULT dr_p_vov $&dr_p_vov
alter vvc dc=$vov_vcv
dc vn $vsav2 $vsbv2 0.01
let dr_p_vc = (-(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0]) / $r_nomv - 1) * 100
echo RESULT dr_p_vc $&dr_p_vc
alter vvc dc=$vov_xv
dc vn $vsav2 $vsbv2 0.01
let dr_p_x = (-(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0]) / $r_nomv - 1) * 100
echo RESULT dr_p_x $&dr_p_x
.endc
.end
