* mosc_agc_tb-det -- detector: mean current into vagc against the input peak, the held peak (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_agc/mosc_agc_tb-det.spice ?corner? (or: make tb TB=cells/mosc_agc/mosc_agc_tb-det.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* the AGC's bias from avdd into ibias
Iib avdd ib dc 8e-06
* stage 1's z- current into iin (I from node 0 into iin), R2 || C2 held at agnd through Vout (i(vout): out of iout)
Iin 0 iin dc 0
Vout iout agnd 0
* stage 1's second z+ current into idet: a sine of peak ipk at f0 (set in .control)
Idet 0 idet dc 0 sin(0 1e-6 3.18e+06)
* vagc forced (i(vagc): the current the cell puts into the source)
Vagc vagc 0 dc 0.9
X1 iin iout idet vagc ib agnd avdd avss mosc_agc
.options reltol=1e-4
.control
op
let vbx = v(x1.vb)
let ag = v(agnd)
let vdd0 = v(avdd)
set vbv = $&vbx
set agv = $&ag
set vddv = $&vdd0
echo RESULT vb $&vbx
destroy all
setplot const
alter vagc dc = $vbv
* i_net(a) = mean of i(vagc) over 20 whole periods after 5: the current the cell puts into vagc
*   (|i_det| / m_det - I_ref); a = input peak / Ilim, Ilim = 1.606e-05 A
alter @idet[sin] = [ 0 1e-15 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inet0 avg i(vagc) from=1.57233e-06 to=7.86164e-06
set iv0 = $&inet0
destroy all
setplot const
alter @idet[sin] = [ 0 5.621e-06 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inet1 avg i(vagc) from=1.57233e-06 to=7.86164e-06
set iv1 = $&inet1
destroy all
setplot const
alter @idet[sin] = [ 0 8.833e-06 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inet2 avg i(vagc) from=1.57233e-06 to=7.86164e-06
set iv2 = $&inet2
destroy all
setplot const
alter @idet[sin] = [ 0 1.2045e-05 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inet3 avg i(vagc) from=1.57233e-06 to=7.86164e-06
set iv3 = $&inet3
destroy all
setplot const
* i(vagc): the current through Vagc from vagc to ground, i.e. what the cell puts into vagc
let i0 = $iv0
let i1 = $iv1
let i2 = $iv2
let i3 = $iv3
* detector gain: (i_net(0.75) - i_net(0.35)) / (0.4 Ilim) (A/A); held peak: i_net = 0 on the line through
*   the bracketing points (0.35..0.55 or 0.55..0.75), in units of Ilim
let det_gain = (i3 - i1) / (0.4 * 1.606e-05)
let ahold = 0
if i1 * i2 <= 0
  let ahold = 0.35 + 0.2 * i1 / (i1 - i2)
else
  if i2 * i3 <= 0
    let ahold = 0.55 + 0.2 * i2 / (i2 - i3)
  else
    let ahold = 0.35 - i1 / det_gain / 1.606e-05
  end
end
echo RESULT inet0 $&i0
echo RESULT inet1 $&i1
echo RESULT inet2 $&i2
echo RESULT inet3 $&i3
echo RESULT det_gain $&det_gain
echo RESULT ahold $&ahold
.endc
.end
