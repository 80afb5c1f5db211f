* mosc_agc_tb-filt -- loop filter: C_i + C_p + C_g and R_z by a current step and by AC admittance (written by ipqosc bench)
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
* the network at vagc: C_p; R_z + C_i; R_g + C_g (the gate filter). tau_z = R_z C_i = 2.00017e-06 s by design.
* AC admittance Y = 1/Z (Z = v(vagc) / 1 A): C_tot = Im(Y)/w at w_lo = 0.1/tau_z; C_hf = Im(Y)/w at 30/tau_z
*   (C_p and what is left of C_g); R_z(AC) = (w^2 tau^2/(1 + w^2 tau^2)) / Re(Y) at w_mid = 3/tau_z (factor 0.9)
ac lin 1 7957.07 7957.07
let y_ = 1 / v(vagc)
let ci_ = imag(y_) / (2 * pi * 7957.07)
let cr_ = real(y_)
set cilov = $&ci_
set crlov = $&cr_
destroy all
setplot const
ac lin 1 238712 238712
let y_ = 1 / v(vagc)
let ci_ = imag(y_) / (2 * pi * 238712)
let cr_ = real(y_)
set cimidv = $&ci_
set crmidv = $&cr_
destroy all
setplot const
ac lin 1 2.38712e+06 2.38712e+06
let y_ = 1 / v(vagc)
let ci_ = imag(y_) / (2 * pi * 2.38712e+06)
let cr_ = real(y_)
set cihfv = $&ci_
set crhfv = $&cr_
destroy all
setplot const
let ct_ac = $cilov
let rz_ac = 0.9 / $crmidv
* step of I = 0.3 uA at 1 us: once the branches have shared their charge, v(t) = v0 + I t'/C_tot + I sum R_k (C_k/C_tot)^2
*   (t' = t - 1 us; the gate branch's share is under 1 %): C_tot = I / slope between t1 = 1 us + tau_z/2 and
*   t2 = t1 + tau_z/2; C_i = C_tot - C_hf; R_z = (v(t1) - v0 - I t1'/C_tot) / I (C_tot/C_i)^2
tran 5.00042e-09 3.20019e-06 0 5.00042e-09
meas tran v0 find v(vagc) at=0.9e-6
meas tran v1 find v(vagc) at=2.00008e-06
meas tran v2 find v(vagc) at=3.00017e-06
let ct_step = 3e-7 * 1.00008e-06 / (v2 - v1)
let ci_step = ct_step - $cihfv
let rz_step = (v1 - v0 - 3e-7 * 1.00008e-06 / ct_step) / 3e-7 * (ct_step / ci_step)^2
set ctsv = $&ct_step
set rzsv = $&rz_step
set cisv = $&ci_step
echo RESULT rz_ac $&rz_ac
echo RESULT ct_ac $&ct_ac
echo RESULT c_hf $cihfv
echo RESULT ct_step $ctsv
echo RESULT ci_step $cisv
echo RESULT rz_step $rzsv
.endc
.end
