* mosc_agc_tb-dc -- control range: alpha(vagc), G_beta, iout offset, supply current (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_agc/mosc_agc_tb-dc.spice ?corner? (or: make tb TB=cells/mosc_agc/mosc_agc_tb-dc.spice CORNER=..)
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
* vagc forced (i(vagc): the current the cell puts into the source)
Vagc vagc 0 dc 0.9
X1 iin iout idet vagc ib agnd avdd avss mosc_agc
.control
* vb from an operating point with vagc at agnd (vb does not depend on vagc)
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
* beta_k = (i(vout)[1] - i(vout)[0]) / 2 uA at vagc_k = vb + 0.05 (k - 8), k = 0..16; alpha_k = 1 - beta_k,
*   printed with vagc_k and vtop = avdd - 0.3 V (the detector's pfet outputs keep 0.3 V): the figure rules take the
*   greatest alpha_k (alpha_max) and the least alpha_k with vagc_k at most vtop (alpha_min)
let k = 0
let vtop = $vddv - 0.3
let bm = 0
let bp = 0
let va = 0
echo RESULT vtop $&vtop
while k < 17
  let va = $vbv + 0.05 * (k - 8)
  set vav = $&va
  set kv = $&k
  alter vagc dc = $vav
  dc iin -1e-6 1e-6 2e-6
  let bk = (i(vout)[1] - i(vout)[0]) / 2e-6
  let ak = 1 - bk
  echo RESULT alpha_$kv $&ak
  echo RESULT va_$kv $vav
  if k = 7
    let bm = bk
  end
  if k = 9
    let bp = bk
  end
  destroy all
  setplot const
  let k = k + 1
end
* G_beta = d beta / d vagc at vb: central difference over +-0.05 V
let gbeta = (bp - bm) / 0.1
* at vagc = vb, I(iin) = 0: iout's DC current (the replica's offset), supply current (ibias included), common source
*   (node and source quantities only: the extracted netlist names its devices otherwise)
alter vagc dc = $vbv
op
let out_dc = i(vout) * 1e6
let idd = -i(vavdd) * 1e3
let vs = v(iin) - v(agnd)
echo RESULT gbeta $&gbeta
echo RESULT out_dc $&out_dc
echo RESULT idd $&idd
echo RESULT vs $&vs
.endc
.end
