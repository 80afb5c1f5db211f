* moccii_tb-dc -- offset, supply current, linear range, alpha (DC transfer), Rx (DC slope), x-current limit, Rz (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/moccii/moccii_tb-dc.spice ?corner? (or: make tb TB=cells/moccii/moccii_tb-dc.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; bias points (params ib_uses): 16.06e-6 28e-6 A
* bias 1: A1 y swept (Vya1), x into R (offset, alpha) and Y1 y swept with x into 10 R (linear range of y: small x current;
*   the x current's own range is the limit row); R1 1 uA-range current into x; L1 x forced by Vxl1; Z1 outputs forced
Vya1 ya1 0 dc {agnd}
Rla1 xa1 agnd 5004.9
Iib_a1 avdd ib_a1 dc 1.606e-05
Vdd_a1 avdd dd_a1 0
Vz_a1_zp z_a1_zp agnd 0
Vz_a1_zp2 z_a1_zp2 agnd 0
Vz_a1_zn z_a1_zn agnd 0
Xa1 ya1 xa1 z_a1_zp z_a1_zp2 z_a1_zn ib_a1 dd_a1 avss moccii
Vyy1 yy1 0 dc {agnd}
Rly1 xy1 agnd 50049.0
Iib_y1 avdd ib_y1 dc 1.606e-05
Vdd_y1 avdd dd_y1 0
Vz_y1_zp z_y1_zp agnd 0
Vz_y1_zp2 z_y1_zp2 agnd 0
Vz_y1_zn z_y1_zn agnd 0
Xy1 yy1 xy1 z_y1_zp z_y1_zp2 z_y1_zn ib_y1 dd_y1 avss moccii
Rlr1 xr1 agnd 5004.9
Iinr1 0 xr1 dc 0
Iib_r1 avdd ib_r1 dc 1.606e-05
Vdd_r1 avdd dd_r1 0
Vz_r1_zp z_r1_zp agnd 0
Vz_r1_zp2 z_r1_zp2 agnd 0
Vz_r1_zn z_r1_zn agnd 0
Xr1 agnd xr1 z_r1_zp z_r1_zp2 z_r1_zn ib_r1 dd_r1 avss moccii
Vxl1 xl1 0 dc {agnd}
Iib_l1 avdd ib_l1 dc 1.606e-05
Vdd_l1 avdd dd_l1 0
Vz_l1_zp z_l1_zp agnd 0
Vz_l1_zp2 z_l1_zp2 agnd 0
Vz_l1_zn z_l1_zn agnd 0
Xl1 agnd xl1 z_l1_zp z_l1_zp2 z_l1_zn ib_l1 dd_l1 avss moccii
Vzz1_zp zz1_zp 0 dc {agnd}
Vzz1_zp2 zz1_zp2 0 dc {agnd}
Vzz1_zn zz1_zn 0 dc {agnd}
Rlz1 xz1 agnd 5004.9
Iib_z1 avdd ib_z1 dc 1.606e-05
Xz1 agnd xz1 zz1_zp zz1_zp2 zz1_zn ib_z1 avdd avss moccii
* bias 2: A2 y swept (Vya2), x into R (offset, alpha) and Y2 y swept with x into 10 R (linear range of y: small x current;
*   the x current's own range is the limit row); R2 1 uA-range current into x; L2 x forced by Vxl2; Z2 outputs forced
Vya2 ya2 0 dc {agnd}
Rla2 xa2 agnd 5004.9
Iib_a2 avdd ib_a2 dc 2.8e-05
Vdd_a2 avdd dd_a2 0
Vz_a2_zp z_a2_zp agnd 0
Vz_a2_zp2 z_a2_zp2 agnd 0
Vz_a2_zn z_a2_zn agnd 0
Xa2 ya2 xa2 z_a2_zp z_a2_zp2 z_a2_zn ib_a2 dd_a2 avss moccii
Vyy2 yy2 0 dc {agnd}
Rly2 xy2 agnd 50049.0
Iib_y2 avdd ib_y2 dc 2.8e-05
Vdd_y2 avdd dd_y2 0
Vz_y2_zp z_y2_zp agnd 0
Vz_y2_zp2 z_y2_zp2 agnd 0
Vz_y2_zn z_y2_zn agnd 0
Xy2 yy2 xy2 z_y2_zp z_y2_zp2 z_y2_zn ib_y2 dd_y2 avss moccii
Rlr2 xr2 agnd 5004.9
Iinr2 0 xr2 dc 0
Iib_r2 avdd ib_r2 dc 2.8e-05
Vdd_r2 avdd dd_r2 0
Vz_r2_zp z_r2_zp agnd 0
Vz_r2_zp2 z_r2_zp2 agnd 0
Vz_r2_zn z_r2_zn agnd 0
Xr2 agnd xr2 z_r2_zp z_r2_zp2 z_r2_zn ib_r2 dd_r2 avss moccii
Vxl2 xl2 0 dc {agnd}
Iib_l2 avdd ib_l2 dc 2.8e-05
Vdd_l2 avdd dd_l2 0
Vz_l2_zp z_l2_zp agnd 0
Vz_l2_zp2 z_l2_zp2 agnd 0
Vz_l2_zn z_l2_zn agnd 0
Xl2 agnd xl2 z_l2_zp z_l2_zp2 z_l2_zn ib_l2 dd_l2 avss moccii
Vzz2_zp zz2_zp 0 dc {agnd}
Vzz2_zp2 zz2_zp2 0 dc {agnd}
Vzz2_zn zz2_zn 0 dc {agnd}
Rlz2 xz2 agnd 5004.9
Iib_z2 avdd ib_z2 dc 2.8e-05
Xz2 agnd xz2 zz2_zp zz2_zp2 zz2_zn ib_z2 avdd avss moccii
.control
op
let ag = v(agnd)
set agv = $&ag
* bias 1: offset Vx - Vy (mV) with x into R; supply current = I(avdd pin) + ibias (uA)
let vos_b1 = (v(xa1) - v(ya1)) * 1e3
let idd_b1 = (i(vdd_a1) + 1.606e-05) * 1e6
echo RESULT vos_b1 $&vos_b1
echo RESULT idd_b1 $&idd_b1
* bias 2: offset Vx - Vy (mV) with x into R; supply current = I(avdd pin) + ibias (uA)
let vos_b2 = (v(xa2) - v(ya2)) * 1e3
let idd_b2 = (i(vdd_a2) + 2.8e-05) * 1e6
echo RESULT vos_b2 $&vos_b2
echo RESULT idd_b2 $&idd_b2
let ya = ag - 0.4
let yb = ag + 0.4
set yav = $&ya
set ybv = $&yb
let xa = ag - 0.15
let xb = ag + 0.15
set xav = $&xa
set xbv = $&xb
setplot const
* bias 1: y from agnd - 0.4 V to agnd + 0.4 V in 10 mV steps (index 40 = agnd)
dc vyy1 $yav $ybv 0.01
* beta(v) = dVx/dVy (central difference); linear range: from agnd outwards while |beta/beta(agnd) - 1| <= 1 %
let vx = v(xy1)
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
dc vya1 $yav $ybv 0.01
* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = v(x)/R
let adc_zp_b1 = (i(vz_a1_zp)[42] - i(vz_a1_zp)[38]) / ((v(xa1)[42] - v(xa1)[38]) / 5004.9)
echo RESULT adc_zp_b1 $&adc_zp_b1
* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = v(x)/R
let adc_zp2_b1 = (i(vz_a1_zp2)[42] - i(vz_a1_zp2)[38]) / ((v(xa1)[42] - v(xa1)[38]) / 5004.9)
echo RESULT adc_zp2_b1 $&adc_zp2_b1
* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = v(x)/R
let adc_zn_b1 = (i(vz_a1_zn)[42] - i(vz_a1_zn)[38]) / ((v(xa1)[42] - v(xa1)[38]) / 5004.9)
echo RESULT adc_zn_b1 $&adc_zn_b1
* Rx by DC slope: Zin = dVx/dI over -+1 uA into x; Rx = 1/(1/Zin - 1/R)
dc iinr1 -1e-6 1e-6 1e-7
let zin = (v(xr1)[20] - v(xr1)[0]) / 2e-6
let rxdc_b1 = 1 / (1 / zin - 1 / 5004.9)
echo RESULT rxdc_b1 $&rxdc_b1
* x-current limit: x forced at agnd - 0.15, agnd, agnd + 0.15 V; out of x at agnd - 0.15 V
*   (the conveyor sources its most), into x at agnd + 0.15 V (sinks its most), in uA
dc vxl1 $xav $xbv 0.15
let ilp_b1 = i(vxl1)[0] * 1e6
let iln_b1 = -i(vxl1)[2] * 1e6
echo RESULT ilp_b1 $&ilp_b1
echo RESULT iln_b1 $&iln_b1
* Rz of zp: dV/dI over +-10 mV at agnd - 0.278, agnd, agnd + 0.278 V (kohm), the least of the three (op at each)
setplot const
let rzm = 1e30
let va = $agv - 0.278 - 0.01
let vb = $agv - 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz1_zp dc=$vav
op
let ia = i(vzz1_zp)
set iav = $&ia
alter vzz1_zp dc=$vbv
op
let ib2 = i(vzz1_zp)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv  - 0.01
let vb = $agv  + 0.01
set vav = $&va
set vbv = $&vb
alter vzz1_zp dc=$vav
op
let ia = i(vzz1_zp)
set iav = $&ia
alter vzz1_zp dc=$vbv
op
let ib2 = i(vzz1_zp)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv + 0.278 - 0.01
let vb = $agv + 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz1_zp dc=$vav
op
let ia = i(vzz1_zp)
set iav = $&ia
alter vzz1_zp dc=$vbv
op
let ib2 = i(vzz1_zp)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vzz1_zp dc=$agv
let rz_zp_b1 = rzm / 1e3
echo RESULT rz_zp_b1 $&rz_zp_b1
* Rz of zp2: dV/dI over +-10 mV at agnd - 0.278, agnd, agnd + 0.278 V (kohm), the least of the three (op at each)
setplot const
let rzm = 1e30
let va = $agv - 0.278 - 0.01
let vb = $agv - 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz1_zp2 dc=$vav
op
let ia = i(vzz1_zp2)
set iav = $&ia
alter vzz1_zp2 dc=$vbv
op
let ib2 = i(vzz1_zp2)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv  - 0.01
let vb = $agv  + 0.01
set vav = $&va
set vbv = $&vb
alter vzz1_zp2 dc=$vav
op
let ia = i(vzz1_zp2)
set iav = $&ia
alter vzz1_zp2 dc=$vbv
op
let ib2 = i(vzz1_zp2)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv + 0.278 - 0.01
let vb = $agv + 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz1_zp2 dc=$vav
op
let ia = i(vzz1_zp2)
set iav = $&ia
alter vzz1_zp2 dc=$vbv
op
let ib2 = i(vzz1_zp2)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vzz1_zp2 dc=$agv
let rz_zp2_b1 = rzm / 1e3
echo RESULT rz_zp2_b1 $&rz_zp2_b1
* Rz of zn: dV/dI over +-10 mV at agnd - 0.278, agnd, agnd + 0.278 V (kohm), the least of the three (op at each)
setplot const
let rzm = 1e30
let va = $agv - 0.278 - 0.01
let vb = $agv - 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz1_zn dc=$vav
op
let ia = i(vzz1_zn)
set iav = $&ia
alter vzz1_zn dc=$vbv
op
let ib2 = i(vzz1_zn)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv  - 0.01
let vb = $agv  + 0.01
set vav = $&va
set vbv = $&vb
alter vzz1_zn dc=$vav
op
let ia = i(vzz1_zn)
set iav = $&ia
alter vzz1_zn dc=$vbv
op
let ib2 = i(vzz1_zn)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv + 0.278 - 0.01
let vb = $agv + 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz1_zn dc=$vav
op
let ia = i(vzz1_zn)
set iav = $&ia
alter vzz1_zn dc=$vbv
op
let ib2 = i(vzz1_zn)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vzz1_zn dc=$agv
let rz_zn_b1 = rzm / 1e3
echo RESULT rz_zn_b1 $&rz_zn_b1
* bias 2: y from agnd - 0.4 V to agnd + 0.4 V in 10 mV steps (index 40 = agnd)
dc vyy2 $yav $ybv 0.01
* beta(v) = dVx/dVy (central difference); linear range: from agnd outwards while |beta/beta(agnd) - 1| <= 1 %
let vx = v(xy2)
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
let lin_up_b2 = up
let lin_dn_b2 = dn
echo RESULT lin_up_b2 $&lin_up_b2
echo RESULT lin_dn_b2 $&lin_dn_b2
dc vya2 $yav $ybv 0.01
* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = v(x)/R
let adc_zp_b2 = (i(vz_a2_zp)[42] - i(vz_a2_zp)[38]) / ((v(xa2)[42] - v(xa2)[38]) / 5004.9)
echo RESULT adc_zp_b2 $&adc_zp_b2
* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = v(x)/R
let adc_zp2_b2 = (i(vz_a2_zp2)[42] - i(vz_a2_zp2)[38]) / ((v(xa2)[42] - v(xa2)[38]) / 5004.9)
echo RESULT adc_zp2_b2 $&adc_zp2_b2
* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = v(x)/R
let adc_zn_b2 = (i(vz_a2_zn)[42] - i(vz_a2_zn)[38]) / ((v(xa2)[42] - v(xa2)[38]) / 5004.9)
echo RESULT adc_zn_b2 $&adc_zn_b2
* Rx by DC slope: Zin = dVx/dI over -+1 uA into x; Rx = 1/(1/Zin - 1/R)
dc iinr2 -1e-6 1e-6 1e-7
let zin = (v(xr2)[20] - v(xr2)[0]) / 2e-6
let rxdc_b2 = 1 / (1 / zin - 1 / 5004.9)
echo RESULT rxdc_b2 $&rxdc_b2
* x-current limit: x forced at agnd - 0.15, agnd, agnd + 0.15 V; out of x at agnd - 0.15 V
*   (the conveyor sources its most), into x at agnd + 0.15 V (sinks its most), in uA
dc vxl2 $xav $xbv 0.15
let ilp_b2 = i(vxl2)[0] * 1e6
let iln_b2 = -i(vxl2)[2] * 1e6
echo RESULT ilp_b2 $&ilp_b2
echo RESULT iln_b2 $&iln_b2
* Rz of zp: dV/dI over +-10 mV at agnd - 0.278, agnd, agnd + 0.278 V (kohm), the least of the three (op at each)
setplot const
let rzm = 1e30
let va = $agv - 0.278 - 0.01
let vb = $agv - 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz2_zp dc=$vav
op
let ia = i(vzz2_zp)
set iav = $&ia
alter vzz2_zp dc=$vbv
op
let ib2 = i(vzz2_zp)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv  - 0.01
let vb = $agv  + 0.01
set vav = $&va
set vbv = $&vb
alter vzz2_zp dc=$vav
op
let ia = i(vzz2_zp)
set iav = $&ia
alter vzz2_zp dc=$vbv
op
let ib2 = i(vzz2_zp)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv + 0.278 - 0.01
let vb = $agv + 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz2_zp dc=$vav
op
let ia = i(vzz2_zp)
set iav = $&ia
alter vzz2_zp dc=$vbv
op
let ib2 = i(vzz2_zp)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vzz2_zp dc=$agv
let rz_zp_b2 = rzm / 1e3
echo RESULT rz_zp_b2 $&rz_zp_b2
* Rz of zp2: dV/dI over +-10 mV at agnd - 0.278, agnd, agnd + 0.278 V (kohm), the least of the three (op at each)
setplot const
let rzm = 1e30
let va = $agv - 0.278 - 0.01
let vb = $agv - 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz2_zp2 dc=$vav
op
let ia = i(vzz2_zp2)
set iav = $&ia
alter vzz2_zp2 dc=$vbv
op
let ib2 = i(vzz2_zp2)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv  - 0.01
let vb = $agv  + 0.01
set vav = $&va
set vbv = $&vb
alter vzz2_zp2 dc=$vav
op
let ia = i(vzz2_zp2)
set iav = $&ia
alter vzz2_zp2 dc=$vbv
op
let ib2 = i(vzz2_zp2)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv + 0.278 - 0.01
let vb = $agv + 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz2_zp2 dc=$vav
op
let ia = i(vzz2_zp2)
set iav = $&ia
alter vzz2_zp2 dc=$vbv
op
let ib2 = i(vzz2_zp2)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vzz2_zp2 dc=$agv
let rz_zp2_b2 = rzm / 1e3
echo RESULT rz_zp2_b2 $&rz_zp2_b2
* Rz of zn: dV/dI over +-10 mV at agnd - 0.278, agnd, agnd + 0.278 V (kohm), the least of the three (op at each)
setplot const
let rzm = 1e30
let va = $agv - 0.278 - 0.01
let vb = $agv - 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz2_zn dc=$vav
op
let ia = i(vzz2_zn)
set iav = $&ia
alter vzz2_zn dc=$vbv
op
let ib2 = i(vzz2_zn)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv  - 0.01
let vb = $agv  + 0.01
set vav = $&va
set vbv = $&vb
alter vzz2_zn dc=$vav
op
let ia = i(vzz2_zn)
set iav = $&ia
alter vzz2_zn dc=$vbv
op
let ib2 = i(vzz2_zn)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
let va = $agv + 0.278 - 0.01
let vb = $agv + 0.278 + 0.01
set vav = $&va
set vbv = $&vb
alter vzz2_zn dc=$vav
op
let ia = i(vzz2_zn)
set iav = $&ia
alter vzz2_zn dc=$vbv
op
let ib2 = i(vzz2_zn)
let rr = abs(0.02 / (ib2 - $iav))
set rrv = $&rr
setplot const
if $rrv < rzm
  let rzm = $rrv
end
alter vzz2_zn dc=$agv
let rz_zn_b2 = rzm / 1e3
echo RESULT rz_zn_b2 $&rz_zn_b2
.endc
.end
