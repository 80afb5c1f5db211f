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
*   (|i_det| / m_det - I_ref); the input is the integrator's x current, 1/k of stage 1's: its peak a Ilim/k,
*   Ilim/k = 8e-06 A (a: stage 1's x-current peak / Ilim)
alter @idet[sin] = [ 0 1e-15 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inet0 avg i(vagc) from=1.57233e-06 to=7.86164e-06
set iv0 = $&inet0
destroy all
setplot const
alter @idet[sin] = [ 0 1.5708e-06 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inet1 avg i(vagc) from=1.57233e-06 to=7.86164e-06
set iv1 = $&inet1
destroy all
setplot const
alter @idet[sin] = [ 0 2.244e-06 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inet2 avg i(vagc) from=1.57233e-06 to=7.86164e-06
set iv2 = $&inet2
destroy all
setplot const
alter @idet[sin] = [ 0 3.1416e-06 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inet3 avg i(vagc) from=1.57233e-06 to=7.86164e-06
set iv3 = $&inet3
destroy all
setplot const
* the DC servo: a = 0.2805 again with 1.5 uA DC on the input: i_dc55 must equal i_net(0.2805)
alter @idet[sin] = [ 1.5e-6 2.244e-06 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inetd avg i(vagc) from=1.57233e-06 to=7.86164e-06
set ivd = $&inetd
destroy all
setplot const
let idc55 = $ivd
* the same DC at a1 and a3: the held peak with the DC on the input (ahold_dc), by the same bracketing
alter @idet[sin] = [ 1.5e-6 1.5708e-06 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inetd1 avg i(vagc) from=1.57233e-06 to=7.86164e-06
set ivd1 = $&inetd1
destroy all
setplot const
alter @idet[sin] = [ 1.5e-6 3.1416e-06 3.18e+06 ]
tran 1.57233e-09 7.86164e-06 0 1.57233e-09
meas tran inetd3 avg i(vagc) from=1.57233e-06 to=7.86164e-06
set ivd3 = $&inetd3
destroy all
setplot const
* i(vagc): the current through Vagc from vagc to ground, i.e. what the cell puts into vagc
let i0 = $iv0
let i1 = $iv1
let i2 = $iv2
let i3 = $iv3
* detector gain: (i_net(a3) - i_net(a1)) / ((a3 - a1) Ilim/k) (A/A of its input), a1..a3 = 0.19635 0.2805 0.3927;
*   held peak: i_net = 0 on the line through the bracketing points, in units of Ilim (stage 1's)
let det_gain = (i3 - i1) / (0.19635 * 8e-06)
let ahold = 0
if i1 * i2 <= 0
  let ahold = 0.19635 + 0.08415 * i1 / (i1 - i2)
else
  if i2 * i3 <= 0
    let ahold = 0.2805 + 0.1122 * i2 / (i2 - i3)
  else
    let ahold = 0.19635 - i1 / det_gain / 8e-06
  end
end
let j1 = $ivd1
let j2 = idc55
let j3 = $ivd3
let jg = (j3 - j1) / (0.19635 * 8e-06)
let ahold_dc = 0
if j1 * j2 <= 0
  let ahold_dc = 0.19635 + 0.08415 * j1 / (j1 - j2)
else
  if j2 * j3 <= 0
    let ahold_dc = 0.2805 + 0.1122 * j2 / (j2 - j3)
  else
    let ahold_dc = 0.19635 - j1 / jg / 8e-06
  end
end
echo RESULT ahold_dc $&ahold_dc
echo RESULT inet0 $&i0
echo RESULT inet1 $&i1
echo RESULT inet2 $&i2
echo RESULT inet3 $&i3
echo RESULT det_gain $&det_gain
echo RESULT ahold $&ahold
echo RESULT inet_dc $&idc55
.endc
.end
