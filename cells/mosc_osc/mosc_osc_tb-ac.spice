* mosc_osc_tb-ac -- loop gain broken at vo1 (double injection), each cell's supply current (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_osc/mosc_osc_tb-ac.spice ?corner? (or: make tb TB=cells/mosc_osc/mosc_osc_tb-ac.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* control voltages referred to agnd (the DAC): vc = agnd + vov, vcb = agnd - vov; the calibrated
* code's vov replaces vov (default: the sizing's prediction at tt); fest: the expected f0 (Hz), which sets
* the run's length and windows (default: f_min, the lowest the windows hold; the flow carries the code's f0)
.param vov=0.7176
.param fest=1e+06
Vvc vc agnd dc {vov}
Vvcb vcb agnd dc {-vov}
* fest as a node voltage, read by the control block
Vfest nfest 0 dc {fest}
* bias currents from avdd into the bias pins (the bias cell comes later)
Iib1 avdd ib1 dc 2.8e-05
Iib2 avdd ib2 dc 2.8e-05
Iib3 avdd ib3 dc 2.8e-05
Iib4 avdd ib4 dc 8e-06
* current output held at agnd
Vio2 io2 agnd 0
* kick: 2.8571e-15 C into vo1 (1e-3 V on C5) at 20 ns
Ikick agnd vo1 pulse(0 2.59736e-06 20n 0.1n 0.1n 1n 1)
* the bench view: the top's instances (cells/mosc_osc/mosc_osc_size.tcl proc body) with stage 1's y on y1
* and each conveyor's and the AGC's avdd on its own pin
.subckt mosc_osc_view vo1 vo2 io2 vc vcb agnd ibias1 ibias2 ibias3 ibias4 avdd avss y1 avdd_cc1 avdd_cc2 avdd_cc3 avdd_agc
* stage 1: moccii at ibias1: y = vo1, x into R1, zp into R2 || C2 (n2), zp2 held at agnd, zn into the AGC's
* steering pair (izn1)
XCC1 y1 x1 n2 agnd izn1 ibias1 avdd_cc1 avss moccii
* amplitude control: mosc_agc at ibias4 takes beta Ix1 back out of n2 (stage 1 gives alpha Ix1 into R2 || C2);
* its detector reads the integrator's x current (idet3)
XAGC izn1 n2 idet3 vagc ibias4 agnd avdd_agc avss mosc_agc
XR1 x1 agnd vc vcb avdd avss mosres_osc
XR2 n2 agnd vc vcb avdd avss mosres_osc
XC2 n2 avss sky130_fd_pr__cap_mim_m3_1 W=30 L=27.49 m=6
* stage 2: ccii at ibias2: y = n2, x into R3, z into R4 || C4 (vo2)
XCC2 n2 x2 vo2 ibias2 avdd_cc2 avss ccii
XR3 x2 agnd vc vcb avdd avss mosres_osc
XR4 vo2 agnd vc vcb avdd avss mosres_osc
XC4 vo2 avss sky130_fd_pr__cap_mim_m3_1 W=30 L=27.49 m=6
* integrator: moccii at ibias3: y = vo2, x into R5, zn into C5 (vo1), zp = io2, zp2 into the AGC's detector (idet3)
XCC3 vo2 x3 io2 idet3 vo1 ibias3 avdd_cc3 avss moccii
XR5 x3 agnd vc vcb avdd avss mosres_osc
XC5 vo1 avss sky130_fd_pr__cap_mim_m3_1 W=30 L=23.54 m=2
* dummy pairs at both ends of the layout's resistor row (cells/mosc_osc/osc_plan.tcl): node on agnd, no current
XRD1 agnd agnd vc vcb avdd avss mosres_osc
XRD2 agnd agnd vc vcb avdd avss mosres_osc
.ends mosc_osc_view
XOSC vo1 vo2 io2 vc vcb agnd ib1 ib2 ib3 ib4 avdd avss y1 dd1 dd2 dd3 dd4 mosc_osc_view
* each cell's supply through an ammeter
Vdd1 avdd dd1 0
Vdd2 avdd dd2 0
Vdd3 avdd dd3 0
Vdd4 avdd dd4 0
* the loop broken at vo1: series voltage injection Vinj (v(m) = v(vo1) + vinj), shunt current
* injection Iinj into m; Vb carries i_b into stage 1's y (y1); i_a = -i(Vinj) arrives from vo1
Vinj m vo1 dc 0 ac 1
Vb m y1 0
Iinj 0 m dc 0 ac 0
.options reltol=1e-4
* the loop's nodes start at agnd: the integrator closes a DC loop of high gain around them, and a
* mismatch draw can otherwise leave Newton at a railed vo1 (the follower of stage 1 off)
.nodeset v(vo1)={agnd} v(vo2)={agnd} v(xosc.n2)={agnd} v(xosc.x1)={agnd} v(xosc.x2)={agnd} v(xosc.x3)={agnd}
.control
op
let ag = v(agnd)
set agv = $&ag
let fest_ = v(nfest)
set festv = $&fest_
setplot const
let fe = $festv
* loop gain at the deck's vov (the calibrated code's): T = (Tv Ti - 1) / (Tv + Ti - 2)
ac lin 1501 795000 1.272e+07
set pv_ = $curplot
let tv = v(vo1) / v(m)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1501 795000 1.272e+07
set pv2_ = $curplot
let ti = -i(vinj) / i(vb)
let tvv = {$pv_}.tv
let tt = (tvv * ti - 1) / (tvv + ti - 2)
let tim = imag(tt)
let tre = real(tt)
let tmg = mag(tt)
* the phase of T crosses zero where imag(T) = 0 with real(T) > 0: the first crossing, or the second when the
* first has real(T) < 0 (measured only then, so a healthy run asks for no crossing it does not have); a result
* only when the chosen crossing was found and has real(T) > 0
setplot const
let okx = 0
let fx = 0
let tm = 0
setplot $pv2_
meas ac fx1 when tim=0 cross=1
if length(fx1) > 0
  set fx1v = $&fx1
  meas ac tr1 find tre at=$fx1v
  meas ac tm1 find tmg at=$fx1v
  if (length(tr1) + length(tm1)) > 0
    if tr1 > 0
      let fx = fx1
      let tm = tm1
      let okx = 1
    end
  end
end
if okx < 1
  if length(tr1) > 0
    if tr1 < 0
      meas ac fx2 when tim=0 cross=2
      if length(fx2) > 0
        set fx2v = $&fx2
        meas ac tr2 find tre at=$fx2v
        meas ac tm2 find tmg at=$fx2v
        if (length(tr2) + length(tm2)) > 0
          if tr2 > 0
            let fx = fx2
            let tm = tm2
            let okx = 1
          end
        end
      end
    end
  end
end
if okx > 0
  let marg = (tm - 1) * 100
  echo RESULT loop_f $&fx
  echo RESULT loop_margin $&marg
end
meas ac tv0 find tmg at=3.18e6
if length(tv0) > 0
  echo RESULT loop_t_f0 $&tv0
end
* Tv alone (the unilateral reading) at the chosen crossing, for comparison
let tvm = mag(tvv)
if okx > 0
  set fxv = $&fx
  meas ac tvx find tvm at=$fxv
  if length(tvx) > 0
    echo RESULT loop_tv $&tvx
  end
end
destroy all
setplot const
* each cell's supply current: transient at the same vov, kicked near the amplitude, mean over
* win_periods whole periods (rising zero crossings of vo1) of each ammeter and of the rail
alter @ikick[pulse] = [ 0 0.000129868 20n 0.1n 0.1n 1n 1 ]
tran 1e-9 3.2e-05 0 4e-9
* results only from a transient that reached its stop time and crossings that were found
let oki = 0
let oki = time[length(time) - 1] >= 3.1998e-05
if oki > 0
let lt_ = length(time)
let k_ = time ge 1e-05
let j0 = lt_ - mean(k_) * lt_
let j1 = lt_ - 1
let j2 = lt_ - 2
let j3 = j0 + 1
set j0v = $&j0
set j1v = $&j1
set j2v = $&j2
set j3v = $&j3
let s_ = v(vo1) - $agv
let up_ = (s_[$j0v,$j2v] lt 0) * (s_[$j3v,$j1v] ge 0)
let nup = mean(up_) * length(up_)
if nup > 20.5
meas tran ta when v(vo1)=$agv rise=1 td=1e-05
meas tran tb when v(vo1)=$agv rise=21 td=1e-05
set tav = $&ta
set tbv = $&tb
meas tran a_vavdd avg i(vavdd) from=$tav to=$tbv
meas tran a_vdd1 avg i(vdd1) from=$tav to=$tbv
meas tran a_vdd2 avg i(vdd2) from=$tav to=$tbv
meas tran a_vdd3 avg i(vdd3) from=$tav to=$tbv
meas tran a_vdd4 avg i(vdd4) from=$tav to=$tbv
if length(a_vavdd) > 0
  let idd_rail = -a_vavdd
  echo RESULT idd_rail $&idd_rail
end
if length(a_vdd1) > 0
  let idd_cc1 = a_vdd1
  echo RESULT idd_cc1 $&idd_cc1
end
if length(a_vdd2) > 0
  let idd_cc2 = a_vdd2
  echo RESULT idd_cc2 $&idd_cc2
end
if length(a_vdd3) > 0
  let idd_cc3 = a_vdd3
  echo RESULT idd_cc3 $&idd_cc3
end
if length(a_vdd4) > 0
  let idd_agc = a_vdd4
  echo RESULT idd_agc $&idd_agc
end
end
end
destroy all
.endc
.end
