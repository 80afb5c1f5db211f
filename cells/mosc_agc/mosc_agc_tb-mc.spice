* mosc_agc_tb-mc -- 30-run fixed-seed Monte Carlo: iout's DC current and beta at vb (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_agc/mosc_agc_tb-mc.spice ?corner? (or: make tb TB=cells/mosc_agc/mosc_agc_tb-mc.spice CORNER=..)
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
* per run (setseed mc_seed + run before mc_source): vb by op, vagc = vb, iout's DC current with
*   I(iin) = 0 (uA) and beta; gated in every run: the worst |out_dc|
let n = 0
let worst = 0
let s1 = 0
let s2 = 0
let b0 = 0
let b1 = 0
while n < 30
  let sd = 4242 + n
  set sdv = $&sd
  setseed $sdv
  mc_source
  alter vagc dc = 0.9
  op
  let vbx = v(x1.vb)
  set vbv = $&vbx
  destroy all
  setplot const
  alter vagc dc = $vbv
  dc iin -1e-6 1e-6 1e-6
  let od = i(vout)[1] * 1e6
  let bk = (i(vout)[2] - i(vout)[0]) / 2e-6
  echo MCRUN $&n seed $sdv out_dc $&od beta $&bk
  set odv = $&od
  set bkv = $&bk
  destroy all
  setplot const
  let odc = $odv
  if abs(odc) > worst
    let worst = abs(odc)
  end
  let s1 = s1 + odc
  let s2 = s2 + odc^2
  if n = 0
    let b0 = $bkv
  end
  if n = 1
    let b1 = $bkv
  end
  let n = n + 1
end
let sig = sqrt((s2 - s1^2 / n) / (n - 1))
let differ = abs(b1 / b0 - 1) * 100
echo RESULT mc_runs $&n
echo RESULT mc_out_worst $&worst
echo RESULT mc_out_sigma $&sig
echo RESULT mc_differ $&differ
.endc
.end
