* mosc_agc_tb-filt -- loop filter: R_z, C_i, C_p by AC admittance and by a current step (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_agc/mosc_agc_tb-filt.spice ?corner? (or: make tb TB=cells/mosc_agc/mosc_agc_tb-filt.spice CORNER=..)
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
* no detector input: idet held at agnd
Vdet idet agnd 0
* vagc held at its DC through 1 MH (open above a few Hz); Ist: the step or AC current
Vagc va0 0 dc 0.9
Lh va0 vagc 1e6
Ist 0 vagc dc 0 ac 1 pwl(0 0 1u 0 1.001u 3e-7)
X1 iin iout idet vagc ib agnd avdd avss mosc_agc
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
* AC admittance Y = 1/Z of vagc (Z = v(vagc) / 1 A) for (R_z + 1/(s C_i)) || 1/(s C_p):
*   at w_hi = 10/tau_z: R_z = 1/Re(Y) (Re Y = (1/R_z) w^2 tau^2/(1 + w^2 tau^2)), C_p = Im(Y)/w_hi;
*   at w_lo = 0.1/tau_z: C_tot = Im(Y)/w_lo = C_p + C_i/(1 + w^2 tau^2); C_i = C_tot - C_p (tau_z = 1.9996e-06 s, design)
ac lin 1 795935 795935
let yh = 1 / v(vagc)
let rz_ac = 1 / real(yh)
let cp_ac = imag(yh) / (2 * pi * 795935)
set rzav = $&rz_ac
set cpav = $&cp_ac
destroy all
setplot const
ac lin 1 7959.35 7959.35
let yl = 1 / v(vagc)
let ct_ac = imag(yl) / (2 * pi * 7959.35)
set ctav = $&ct_ac
destroy all
setplot const
* step of I = 0.3 uA at 1 us: once C_p has shared its charge, v(t) = v0 + I t'/C_tot + I R_z (C_i/C_tot)^2 (t' = t - 1 us):
*   C_tot = I / slope between t1 = 1 us + tau_z/2 and t2 = t1 + tau_z/2; R_z = (v(t1) - v0 - I t1'/C_tot) / I (C_tot/C_i)^2
*   with C_i from AC
tran 4.999e-09 3.19956e-06 0 4.999e-09
meas tran v0 find v(vagc) at=0.9e-6
meas tran v1 find v(vagc) at=1.9998e-06
meas tran v2 find v(vagc) at=2.9996e-06
let ct_step = 3e-7 * 9.99799e-07 / (v2 - v1)
let ci_ac = $ctav - $cpav
let rz_step = (v1 - v0 - 3e-7 * 9.99799e-07 / ct_step) / 3e-7 * (ct_step / ci_ac)^2
set ctsv = $&ct_step
set rzsv = $&rz_step
set ciav = $&ci_ac
echo RESULT rz_ac $rzav
echo RESULT cp_ac $cpav
echo RESULT ct_ac $ctav
echo RESULT ci_ac $ciav
echo RESULT ct_step $ctsv
echo RESULT rz_step $rzsv
.endc
.end
