* moccii_tb-dc1 -- bias point 1 (ibias 1.606e-05 A): offset, supply current, linear range, alpha (DC transfer), Rx (DC slope), x-current limit, Rz (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/moccii/moccii_tb-dc1.spice ?corner? (or: make tb TB=cells/moccii/moccii_tb-dc1.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; one DUT at one bias point (params ib_uses: 16.06e-6 28e-6 A)
* y from Vy; x into Rl to Vl (agnd); Iin into x; each z on its ammeter (Vz_<z> from z to agnd)
Vy y 0 dc {agnd}
Rl x l 5004.9
Vl l 0 dc {agnd}
Iin 0 x dc 0
Iib avdd ibn dc 1.606e-05
Vdd avdd dd 0
Vz_zp z_zp agnd 0
Vz_zp2 z_zp2 agnd 0
Vz_zn z_zn agnd 0
Xd y x z_zp z_zp2 z_zn ibn dd avss moccii
.control
op
let ag = v(agnd)
set agv = $&ag
* offset Vx - Vy (mV) with x into R; supply current = I(avdd pin) + ibias (uA)
let vos_b1 = (v(x) - v(y)) * 1e3
let idd_b1 = (i(vdd) + 1.606e-05) * 1e6
echo RESULT vos_b1 $&vos_b1
echo RESULT idd_b1 $&idd_b1
let ya = ag - 0.4
let yb = ag + 0.4
set yav = $&ya
set ybv = $&yb
let xa = ag - 0.15
let xb = ag + 0.15
set xav = $&xa
set xbv = $&xb
setplot const
* linear range: x into 10 R (small x current; the x current's own range is the limit row); y from agnd - 0.4 V to
*   agnd + 0.4 V in 10 mV steps (index 40 = agnd); beta(v) = dVx/dVy (central difference); from agnd outwards while
*   |beta/beta(agnd) - 1| <= 1 %
alter rl = 50049.0
dc vy $yav $ybv 0.01
let vx = v(x)
let bb = vx * 0
let n = 1
while n < 80
  let bb[n] = (vx[n+1] - vx[n-1]) / 0.02
  let n = n + 1
end
let b0 = bb[40]
let up = 0
let n = 40
while n < 79
  if abs(bb[n] / b0 - 1) > 0.01
    break
  end
  let up = (n - 40) * 10
  let n = n + 1
end
let dn = 0
let n = 40
while n > 0
  if abs(bb[n] / b0 - 1) > 0.01
    break
  end
  let dn = (40 - n) * 10
  let n = n - 1
end
let lin_up_b1 = up
let lin_dn_b1 = dn
echo RESULT lin_up_b1 $&lin_up_b1
echo RESULT lin_dn_b1 $&lin_dn_b1
alter rl = 5004.9
dc vy $yav $ybv 0.01
* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = (v(x) - v(l))/R
let adc_zp_b1 = (i(vz_zp)[42] - i(vz_zp)[38]) / ((v(x)[42] - v(x)[38]) / 5004.9)
echo RESULT adc_zp_b1 $&adc_zp_b1
* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = (v(x) - v(l))/R
let adc_zp2_b1 = (i(vz_zp2)[42] - i(vz_zp2)[38]) / ((v(x)[42] - v(x)[38]) / 5004.9)
echo RESULT adc_zp2_b1 $&adc_zp2_b1
* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = (v(x) - v(l))/R
let adc_zn_b1 = (i(vz_zn)[42] - i(vz_zn)[38]) / ((v(x)[42] - v(x)[38]) / 5004.9)
echo RESULT adc_zn_b1 $&adc_zn_b1
* Rx by DC slope (y at agnd): Zin = dVx/dI over -+1 uA into x; Rx = 1/(1/Zin - 1/R)
dc iin -1e-6 1e-6 1e-7
let zin = (v(x)[20] - v(x)[0]) / 2e-6
let rxdc_b1 = 1 / (1 / zin - 1 / 5004.9)
echo RESULT rxdc_b1 $&rxdc_b1
* x-current limit: x forced through Rl = 1 ohm to Vl at agnd - 0.15, agnd, agnd + 0.15 V; out of x at agnd - 0.15 V
*   (the conveyor sources its most; it flows through Vl, i(vl) > 0), into x at agnd + 0.15 V (sinks its most), in uA
alter rl = 1
dc vl $xav $xbv 0.15
let ilp_b1 = i(vl)[0] * 1e6
let iln_b1 = -i(vl)[2] * 1e6
echo RESULT ilp_b1 $&ilp_b1
echo RESULT iln_b1 $&iln_b1
alter rl = 5004.9
* Rz of zp: dV/dI over +-10 mV at agnd - 0.278, agnd, agnd + 0.278 V (kohm), the least of the three (op at each)
setplot const
let rzm = 1e30
alter vz_zp dc = -0.28800000000000003
op
let ia = i(vz_zp)
set iav = $&ia
alter vz_zp dc = -0.268
op
let ib2 = i(vz_zp)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vz_zp dc = -0.01
op
let ia = i(vz_zp)
set iav = $&ia
alter vz_zp dc = 0.01
op
let ib2 = i(vz_zp)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vz_zp dc = 0.268
op
let ia = i(vz_zp)
set iav = $&ia
alter vz_zp dc = 0.28800000000000003
op
let ib2 = i(vz_zp)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vz_zp dc = 0
let rz_zp_b1 = rzm / 1e3
echo RESULT rz_zp_b1 $&rz_zp_b1
* Rz of zp2: dV/dI over +-10 mV at agnd - 0.278, agnd, agnd + 0.278 V (kohm), the least of the three (op at each)
setplot const
let rzm = 1e30
alter vz_zp2 dc = -0.28800000000000003
op
let ia = i(vz_zp2)
set iav = $&ia
alter vz_zp2 dc = -0.268
op
let ib2 = i(vz_zp2)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vz_zp2 dc = -0.01
op
let ia = i(vz_zp2)
set iav = $&ia
alter vz_zp2 dc = 0.01
op
let ib2 = i(vz_zp2)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vz_zp2 dc = 0.268
op
let ia = i(vz_zp2)
set iav = $&ia
alter vz_zp2 dc = 0.28800000000000003
op
let ib2 = i(vz_zp2)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vz_zp2 dc = 0
let rz_zp2_b1 = rzm / 1e3
echo RESULT rz_zp2_b1 $&rz_zp2_b1
* Rz of zn: dV/dI over +-10 mV at agnd - 0.278, agnd, agnd + 0.278 V (kohm), the least of the three (op at each)
setplot const
let rzm = 1e30
alter vz_zn dc = -0.28800000000000003
op
let ia = i(vz_zn)
set iav = $&ia
alter vz_zn dc = -0.268
op
let ib2 = i(vz_zn)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vz_zn dc = -0.01
op
let ia = i(vz_zn)
set iav = $&ia
alter vz_zn dc = 0.01
op
let ib2 = i(vz_zn)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vz_zn dc = 0.268
op
let ia = i(vz_zn)
set iav = $&ia
alter vz_zn dc = 0.28800000000000003
op
let ib2 = i(vz_zn)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vz_zn dc = 0
let rz_zn_b1 = rzm / 1e3
echo RESULT rz_zn_b1 $&rz_zn_b1
.endc
.end
