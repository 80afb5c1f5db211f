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
* per run n (setseed mc_seed + n before mc_source): vb by op, vagc = vb, iout's DC current with
*   I(iin) = 0 (uA) and beta, printed per run with its seed; the figure rules gate every run (derive)
let n = 0
while n < 30
  let sd = 4242 + n
  set sdv = $&sd
  set nv = $&n
  setseed $sdv
  mc_source
  echo RESULT mcseed_$nv $sdv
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
  echo RESULT mcod_$nv $&od
  echo RESULT mcbeta_$nv $&bk
  destroy all
  setplot const
  let n = n + 1
end
echo RESULT mc_runs $&n
.endc
.end
