* mosc_agc_tb-tran -- alpha and iout's DC by a transient at fixed vagc: a 1 uA sine at f0 into iin (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_agc/mosc_agc_tb-tran.spice ?corner? (or: make tb TB=cells/mosc_agc/mosc_agc_tb-tran.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* the AGC's bias from avdd into ibias
Iib avdd ib dc 8e-06
* stage 1's z- current into iin (I from node 0 into iin), R2 || C2 held at agnd through Vout (i(vout): out of iout)
Iin 0 iin dc 0 sin(0 1e-6 3.18e+06)
Vout iout agnd 0
* no detector input: idet held at agnd
Vdet idet agnd 0
* vagc through Rsw from Vagc: 1 Tohm (free: the start clamp holds it) for the rest point, then 1 mohm (forced)
Vagc va0 0 dc 0.9
Rsw va0 vagc 1e12
X1 iin iout idet vagc ib agnd avdd avss mosc_agc
.control
* the rest point: vagc free (1 Tohm to Vagc), where the start clamp holds it; vb; vtop = avdd - 0.3 V
op
let vbx = v(x1.vb)
let vr = v(vagc)
let vt = v(avdd) - 0.3
set vbv = $&vbx
set vrv = $&vr
echo RESULT tr_vrest $&vr
echo RESULT tr_vtop $&vt
destroy all
setplot const
* then vagc forced (1 mohm): at the rest point (r) and at vb + 0.05 (k - 8), k = 0..16 (the DC bench's points)
alter rsw = 1e-3
* per point: a 2-period settle, then 4 whole periods at 200 points each (linearized): beta_tr = the
*   in-phase fundamental of i(vout) over the input's 1 uA peak, 2 mean(i(vout) sin(w0 t)) / 1 uA; alpha_tr = 1 - beta_tr;
*   at k = 8 (vagc = vb) the mean of i(vout) over the same periods (uA): iout's DC by the transient
alter vagc dc = $vrv
tran 1.57233e-09 1.88679e-06 0 1.57233e-09
linearize i(vout)
let iv = i(vout)[400,1199]
let ph = 2 * pi * 3.18e+06 * time[400,1199]
let atr = 1 - 2 * mean(iv * sin(ph)) / 1e-6
let odt = mean(iv) * 1e6
echo RESULT tr_alpha_rest $&atr
destroy all
setplot const
let k = 0
while k < 17
  let va = $vbv + 0.05 * (k - 8)
  set vav = $&va
  set kv = $&k
  alter vagc dc = $vav
  tran 1.57233e-09 1.88679e-06 0 1.57233e-09
  linearize i(vout)
  let iv = i(vout)[400,1199]
  let ph = 2 * pi * 3.18e+06 * time[400,1199]
  let atr = 1 - 2 * mean(iv * sin(ph)) / 1e-6
  let odt = mean(iv) * 1e6
  echo RESULT tr_alpha_$kv $&atr
  echo RESULT tr_va_$kv $vav
  if k = 8
    echo RESULT tr_out_dc $&odt
  end
  destroy all
  setplot const
  let k = k + 1
end
.endc
.end
