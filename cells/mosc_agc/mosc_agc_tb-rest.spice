* mosc_agc_tb-rest -- start: where the clamp holds vagc, alpha there (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_agc/mosc_agc_tb-rest.spice ?corner? (or: make tb TB=cells/mosc_agc/mosc_agc_tb-rest.spice CORNER=..)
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
* vagc free (the start clamp holds it)
X1 iin iout idet vagc ib agnd avdd avss mosc_agc
.control
op
let vbx = v(x1.vb)
let ag = v(agnd)
let vdd0 = v(avdd)
set vbv = $&vbx
set agv = $&ag
set vddv = $&vdd0
let vrest = v(vagc)
let delta = vbx - vrest
let idd0 = -i(vavdd) * 1e3
echo RESULT vrest $&vrest
echo RESULT delta $&delta
echo RESULT idd_rest $&idd0
echo RESULT vb $&vbx
destroy all
setplot const
* alpha at rest: beta = (i(vout)(+1 uA) - i(vout)(-1 uA)) / 2 uA
dc iin -1e-6 1e-6 2e-6
let arest = 1 - (i(vout)[1] - i(vout)[0]) / 2e-6
echo RESULT alpha_rest $&arest
.endc
.end
