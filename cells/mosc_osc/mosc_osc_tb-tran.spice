* mosc_osc_tb-tran -- tuning, calibration (secant on vov), and the full run from rest at the code: start-up, f0, THD, quadrature, amplitudes, supply current, stage 1 (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_osc/mosc_osc_tb-tran.spice ?corner? (or: make tb TB=cells/mosc_osc/mosc_osc_tb-tran.spice CORNER=..)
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
XOSC vo1 vo2 io2 vc vcb agnd ib1 ib2 ib3 ib4 avdd avss mosc_osc
.options reltol=1e-4
* the loop's nodes start at agnd: the integrator closes a DC loop of high gain around them, and a
* mismatch draw can otherwise leave Newton at a railed vo1 (the follower of stage 1 off)
.nodeset v(vo1)={agnd} v(vo2)={agnd} v(xosc.n2)={agnd} v(xosc.x1)={agnd} v(xosc.x2)={agnd} v(xosc.x3)={agnd}
.control
setplot const
let ag = 0
let vdd0 = 0
op
let ag = v(agnd)
let vdd0 = v(avdd)
set agv = $&ag
setplot const
* the DAC window at this rail: vov_lo .. vtop, vtop = min(vov_hi, avdd - agnd) (vc never above avdd)
let vlo = 0.6144
let vhi = 0.8100
let vtop = vhi
if vdd0 - ag < vtop
  let vtop = vdd0 - ag
end
echo RESULT vtop $&vtop
* 1. tuning: f0 by zero crossings at 5 points vov_k = vlo + k (vtop - vlo)/4
let vk = vlo + 0 * (vtop - vlo) / 4
setplot const
let fz = 0
let fd = 0
let fzt = 0
let mv_ = -vk
set vv_ = $&vk
set mvv_ = $&mv_
alter vvc dc = $vv_
alter vvcb dc = $mvv_
alter @ikick[pulse] = [ 0 0.000129868 20n 0.1n 0.1n 1n 1 ]
tran 1e-9 2.2e-05 0 4e-9
* the transient reached its stop time (within tmax/2; a failed one leaves fz at 0)
let fzt = time[length(time) - 1] >= 2.1998e-05
if fzt > 0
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
if nup > 10.5
meas tran za when v(vo1)=$agv rise=1 td=1e-05
meas tran zb when v(vo1)=$agv rise=11 td=1e-05
let fz = 10 / (zb - za)
end
if fz > 0
linearize v(vo1)
let dt_ = time[1] - time[0]
let j0 = ceil(1e-05 / dt_)
let j1 = length(time) - 1
set j0v = $&j0
set j1v = $&j1
let td_ = time[$j0v,$j1v] - time[$j0v]
let xd = v(vo1)[$j0v,$j1v]
let wd_ = td_[length(td_) - 1]
let xd = (xd - mean(xd)) * 0.5 * (1 - cos(2 * pi * td_ / wd_))
let kk = floor(1e+06 * wd_)
let kmax = ceil(9.54e+06 * wd_)
let kb = kk
let lb = -1e30
while kk <= kmax
  let fk = kk / wd_
  let lk = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))
  if lk > lb
    let lb = lk
    let kb = kk
  end
  let kk = kk + 1
end
let fk = (kb - 1) / wd_
let lm = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))
let fk = (kb + 1) / wd_
let lp = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))
let del = (lm - lp) / (2 * (lm - 2 * lb + lp))
let fd = (kb + del) / wd_
end
end
destroy all
setplot const
let vt0 = vk
let ft0 = fz
echo RESULT tune_v0 $&vk
if fz > 0
  echo RESULT tune_f0 $&fz
end
if fd > 0
  echo RESULT tune_fd0 $&fd
end
let vk = vlo + 1 * (vtop - vlo) / 4
setplot const
let fz = 0
let fd = 0
let fzt = 0
let mv_ = -vk
set vv_ = $&vk
set mvv_ = $&mv_
alter vvc dc = $vv_
alter vvcb dc = $mvv_
alter @ikick[pulse] = [ 0 0.000129868 20n 0.1n 0.1n 1n 1 ]
tran 1e-9 2.2e-05 0 4e-9
* the transient reached its stop time (within tmax/2; a failed one leaves fz at 0)
let fzt = time[length(time) - 1] >= 2.1998e-05
if fzt > 0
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
if nup > 10.5
meas tran za when v(vo1)=$agv rise=1 td=1e-05
meas tran zb when v(vo1)=$agv rise=11 td=1e-05
let fz = 10 / (zb - za)
end
end
destroy all
setplot const
let vt1 = vk
let ft1 = fz
echo RESULT tune_v1 $&vk
if fz > 0
  echo RESULT tune_f1 $&fz
end
let vk = vlo + 2 * (vtop - vlo) / 4
setplot const
let fz = 0
let fd = 0
let fzt = 0
let mv_ = -vk
set vv_ = $&vk
set mvv_ = $&mv_
alter vvc dc = $vv_
alter vvcb dc = $mvv_
alter @ikick[pulse] = [ 0 0.000129868 20n 0.1n 0.1n 1n 1 ]
tran 1e-9 2.2e-05 0 4e-9
* the transient reached its stop time (within tmax/2; a failed one leaves fz at 0)
let fzt = time[length(time) - 1] >= 2.1998e-05
if fzt > 0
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
if nup > 10.5
meas tran za when v(vo1)=$agv rise=1 td=1e-05
meas tran zb when v(vo1)=$agv rise=11 td=1e-05
let fz = 10 / (zb - za)
end
end
destroy all
setplot const
let vt2 = vk
let ft2 = fz
echo RESULT tune_v2 $&vk
if fz > 0
  echo RESULT tune_f2 $&fz
end
let vk = vlo + 3 * (vtop - vlo) / 4
setplot const
let fz = 0
let fd = 0
let fzt = 0
let mv_ = -vk
set vv_ = $&vk
set mvv_ = $&mv_
alter vvc dc = $vv_
alter vvcb dc = $mvv_
alter @ikick[pulse] = [ 0 0.000129868 20n 0.1n 0.1n 1n 1 ]
tran 1e-9 2.2e-05 0 4e-9
* the transient reached its stop time (within tmax/2; a failed one leaves fz at 0)
let fzt = time[length(time) - 1] >= 2.1998e-05
if fzt > 0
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
if nup > 10.5
meas tran za when v(vo1)=$agv rise=1 td=1e-05
meas tran zb when v(vo1)=$agv rise=11 td=1e-05
let fz = 10 / (zb - za)
end
end
destroy all
setplot const
let vt3 = vk
let ft3 = fz
echo RESULT tune_v3 $&vk
if fz > 0
  echo RESULT tune_f3 $&fz
end
let vk = vlo + 4 * (vtop - vlo) / 4
setplot const
let fz = 0
let fd = 0
let fzt = 0
let mv_ = -vk
set vv_ = $&vk
set mvv_ = $&mv_
alter vvc dc = $vv_
alter vvcb dc = $mvv_
alter @ikick[pulse] = [ 0 0.000129868 20n 0.1n 0.1n 1n 1 ]
tran 1e-9 2.2e-05 0 4e-9
* the transient reached its stop time (within tmax/2; a failed one leaves fz at 0)
let fzt = time[length(time) - 1] >= 2.1998e-05
if fzt > 0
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
if nup > 10.5
meas tran za when v(vo1)=$agv rise=1 td=1e-05
meas tran zb when v(vo1)=$agv rise=11 td=1e-05
let fz = 10 / (zb - za)
end
if fz > 0
linearize v(vo1)
let dt_ = time[1] - time[0]
let j0 = ceil(1e-05 / dt_)
let j1 = length(time) - 1
set j0v = $&j0
set j1v = $&j1
let td_ = time[$j0v,$j1v] - time[$j0v]
let xd = v(vo1)[$j0v,$j1v]
let wd_ = td_[length(td_) - 1]
let xd = (xd - mean(xd)) * 0.5 * (1 - cos(2 * pi * td_ / wd_))
let kk = floor(1e+06 * wd_)
let kmax = ceil(9.54e+06 * wd_)
let kb = kk
let lb = -1e30
while kk <= kmax
  let fk = kk / wd_
  let lk = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))
  if lk > lb
    let lb = lk
    let kb = kk
  end
  let kk = kk + 1
end
let fk = (kb - 1) / wd_
let lm = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))
let fk = (kb + 1) / wd_
let lp = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))
let del = (lm - lp) / (2 * (lm - 2 * lb + lp))
let fd = (kb + del) / wd_
end
end
destroy all
setplot const
let vt4 = vk
let ft4 = fz
echo RESULT tune_v4 $&vk
if fz > 0
  echo RESULT tune_f4 $&fz
end
if fd > 0
  echo RESULT tune_fd4 $&fd
end
* 2. calibration: bracket f0 between adjacent tune points (f rises with vov), then the secant
*    (regula falsi: the new point replaces the bracket end of its side) at most 4 steps
let reach = 0
let va = vlo
let fa = 0
let vb = vtop
let fb = 0
if ft3 > 0
  if ft3 <= 3.18e6
    if ft4 >= 3.18e6
      let reach = 1
      let va = vt3
      let fa = ft3
      let vb = vt4
      let fb = ft4
    end
  end
end
if ft2 > 0
  if ft2 <= 3.18e6
    if ft3 >= 3.18e6
      let reach = 1
      let va = vt2
      let fa = ft2
      let vb = vt3
      let fb = ft3
    end
  end
end
if ft1 > 0
  if ft1 <= 3.18e6
    if ft2 >= 3.18e6
      let reach = 1
      let va = vt1
      let fa = ft1
      let vb = vt2
      let fb = ft2
    end
  end
end
if ft0 > 0
  if ft0 <= 3.18e6
    if ft1 >= 3.18e6
      let reach = 1
      let va = vt0
      let fa = ft0
      let vb = vt1
      let fb = ft1
    end
  end
end
let vcal = 0
let it = 0
if reach > 0
  let vcal = va + (3.18e6 - fa) * (vb - va) / (fb - fa)
  let fcal = 0
  let go = 1
  while go > 0
    let vk = vcal
setplot const
let fz = 0
let fd = 0
let fzt = 0
let mv_ = -vk
set vv_ = $&vk
set mvv_ = $&mv_
alter vvc dc = $vv_
alter vvcb dc = $mvv_
alter @ikick[pulse] = [ 0 0.000129868 20n 0.1n 0.1n 1n 1 ]
tran 1e-9 2.2e-05 0 4e-9
* the transient reached its stop time (within tmax/2; a failed one leaves fz at 0)
let fzt = time[length(time) - 1] >= 2.1998e-05
if fzt > 0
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
if nup > 10.5
meas tran za when v(vo1)=$agv rise=1 td=1e-05
meas tran zb when v(vo1)=$agv rise=11 td=1e-05
let fz = 10 / (zb - za)
end
end
destroy all
setplot const
    let fcal = fz
    let it = it + 1
    echo RESULT cal_v$&it $&vcal
    if fcal > 0
      echo RESULT cal_f$&it $&fcal
    end
    let go = 0
    if abs(fcal / 3.18e6 - 1) > 1e-3
      if it < 4
        let go = 1
      end
    end
    if fcal = 0
      let go = 0
    end
    if go > 0
      if fcal < 3.18e6
        let va = vcal
        let fa = fcal
      else
        let vb = vcal
        let fb = fcal
      end
      let vcal = va + (3.18e6 - fa) * (vb - va) / (fb - fa)
    end
  end
end
echo RESULT cal_reach $&reach
echo RESULT cal_iters $&it
if reach > 0
  echo RESULT vov_cal $&vcal
end
if ft0 > 0
  echo RESULT f_lo $&ft0
end
if ft4 > 0
  echo RESULT f_top $&ft4
end
* the nearest code: code = round((v - vlo) / step), step = (vhi - vlo)/31, at most the last code <= vtop;
* a target outside the window takes the window's end on its side
let step = (vhi - vlo) / 31
let ctop = floor((vtop - vlo) / step + 1e-6)
let code = ctop
if ft0 > 3.18e6
  let code = 0
end
if reach > 0
  let code = floor((vcal - vlo) / step + 0.5)
end
if code > ctop
  let code = ctop
end
if code < 0
  let code = 0
end
let vcode = vlo + code * step
echo RESULT code $&code
echo RESULT vov_code $&vcode
* expected f0 at the code: linear between the tune points when both were measured (fok), else f_min (the
* deck's default: the lowest the windows hold); at least f_min
let fe = ft4
let fok = 0
if ft4 > 0
  let fok = 1
end
if vcode >= vt0
  if vcode <= vt1
    let fe = ft0 + (vcode - vt0) * (ft1 - ft0) / (vt1 - vt0)
    let fok = 0
    if ft0 > 0
      if ft1 > 0
        let fok = 1
      end
    end
  end
end
if vcode >= vt1
  if vcode <= vt2
    let fe = ft1 + (vcode - vt1) * (ft2 - ft1) / (vt2 - vt1)
    let fok = 0
    if ft1 > 0
      if ft2 > 0
        let fok = 1
      end
    end
  end
end
if vcode >= vt2
  if vcode <= vt3
    let fe = ft2 + (vcode - vt2) * (ft3 - ft2) / (vt3 - vt2)
    let fok = 0
    if ft2 > 0
      if ft3 > 0
        let fok = 1
      end
    end
  end
end
if vcode >= vt3
  if vcode <= vt4
    let fe = ft3 + (vcode - vt3) * (ft4 - ft3) / (vt4 - vt3)
    let fok = 0
    if ft3 > 0
      if ft4 > 0
        let fok = 1
      end
    end
  end
end
if fok < 1
  let fe = 1.0e6
end
if fe < 1.0e6
  let fe = 1.0e6
end
echo RESULT f_code $&fe
* 3. the full run from rest at the code's vov, the deck's kick (1e-3 V on C5)
let mv_ = -vcode
set vv_ = $&vcode
set mvv_ = $&mv_
alter vvc dc = $vv_
alter vvcb dc = $mvv_
alter @ikick[pulse] = [ 0 2.59736e-06 20n 0.1n 0.1n 1n 1 ]
setplot const
let ta = 0
let tb = 0
let f0zc = 0
let per = 0
let m1 = 0
let m2 = 0
let a2 = 0
let ax1 = 0
let v0 = 0
let gk = 0
let gt = 0
let ga = 0
let kq = 0
let tset = 0
let amax = 0
let rmax = 0
let rmin = 0
let vgm = 0
let okt = 0
let oka = 0
let okw = 0
let okq = 0
let okg = 0
let okz = 0
let tstop_ = 20e-6 + (20 + 4) / fe
let tdw_ = tstop_ - (20 + 3) / fe
let ta1_ = tstop_ - 8 / fe
let ta2_ = tstop_ - 2 * 8 / fe
set tstopv = $&tstop_
set tdwv = $&tdw_
set ta1v = $&ta1_
set ta2v = $&ta2_
let started = 0
let a_ = 0
let ap_ = 0
echo RESULT t_end $tstopv
tran 1e-9 $tstopv 0 4e-9
* every RESULT below is printed only when what it reads was measured in this run: the transient reached
* its stop time (okt), and each meas yielded its vector (a failed meas leaves none: length() of it fails
* and the flag keeps the 0 it was set to; an if over a missing vector takes its else branch)
let okt = time[length(time) - 1] >= tstop_ - 2e-09
if okt > 0
let v0 = v(vo1)[0]
set v0v = $&v0
meas tran mx1 max v(vo1) from=$ta1v to=$tstopv
meas tran mn1 min v(vo1) from=$ta1v to=$tstopv
meas tran mx0 max v(vo1) from=$ta2v to=$ta1v
meas tran mn0 min v(vo1) from=$ta2v to=$ta1v
let oka = (length(mx1) + length(mn1) + length(mx0) + length(mn0))
end
if oka > 0
let a_ = (mx1 - mn1) / 2
let ap_ = (mx0 - mn0) / 2
echo RESULT amp_end $&a_
echo RESULT amp_prev $&ap_
if a_ > 0.01
  if abs(a_ / ap_ - 1) < 0.02
    let started = 1
  end
end
echo RESULT started $&started
end
if started > 0
meas tran mxv2 max v(vo2) from=$ta1v to=$tstopv
meas tran mnv2 min v(vo2) from=$ta1v to=$tstopv
meas tran mxx1 max v(xosc.x1) from=$ta1v to=$tstopv
meas tran mnx1 min v(xosc.x1) from=$ta1v to=$tstopv
echo RESULT amp1 $&a_
let a2 = (mxv2 - mnv2) / 2
let ax1 = (mxx1 - mnx1) / 2
if (length(mxv2) + length(mnv2)) > 0
  echo RESULT amp2 $&a2
end
if (length(mxx1) + length(mnx1)) > 0
  let xy1 = ax1 / a_
  echo RESULT x1_y1 $&xy1
end
* the window's crossings at vo1's own mid level (max + min)/2 over the last amplitude window: a mismatch draw can
* move vo1's DC by more than its amplitude off agnd
let mid_ = (mx1 + mn1) / 2
set midv = $&mid_
meas tran mta when v(vo1)=$midv rise=1 td=$tdwv
meas tran mtb when v(vo1)=$midv rise=21 td=$tdwv
let okw = (length(mta) + length(mtb))
end
if okw > 0
let ta = mta
let tb = mtb
let f0zc = 20 / (tb - ta)
let per = 1 / f0zc
set tav = $&ta
set tbv = $&tb
echo RESULT f0_zc $&f0zc
meas tran mm1 avg v(vo1) from=$tav to=$tbv
meas tran mm2 avg v(vo2) from=$tav to=$tbv
let okw = 0
let okw = (length(mm1) + length(mm2))
end
if okw > 0
let m1 = mm1
let m2 = mm2
meas tran iavg avg i(vavdd) from=$tav to=$tbv
if length(iavg) > 0
  let idd = -iavg
  echo RESULT idd $&idd
end
let lvp = m1 + 0.9 * a_
let lvn = m1 - 0.9 * a_
set lvpv = $&lvp
set lvnv = $&lvn
meas tran t90p when v(vo1)=$lvpv rise=1 td=20n
meas tran t90n when v(vo1)=$lvnv fall=1 td=20n
if length(t90p) > 0
  let t90 = t90p - 20n
  echo RESULT t90 $&t90
end
if length(t90n) > 0
  let t90m = t90n - 20n
  echo RESULT t90n $&t90m
end
let lhp = m1 + 0.5 * a_
set lhpv = $&lhp
meas tran t50p when v(vo1)=$lhpv rise=1 td=20n
if length(t50p) > 0
  let t50 = t50p - 20n
  echo RESULT t50 $&t50
end
meas tran vgmx max v(xosc.vagc) from=$tav to=$tbv
meas tran vgmn min v(xosc.vagc) from=$tav to=$tbv
meas tran vgav avg v(xosc.vagc) from=$tav to=$tbv
if (length(vgmx) + length(vgmn) + length(vgav)) > 0
  let vgpp = (vgmx - vgmn) * 1e3
  echo RESULT vagc_pp $&vgpp
  echo RESULT vagc $&vgav
end
end
if started > 0
let nper = floor(tstop_ * fe) - 1
let kq = 0
let tset = 0
let amax = 0
let rmax = 0
let rmin = 1e9
let okq = 1
while kq < nper
  let t0q = kq / fe
  let t1q = (kq + 1) / fe
  set t0qv = $&t0q
  set t1qv = $&t1q
  meas tran qmx max v(vo1) from=$t0qv to=$t1qv
  meas tran qmn min v(vo1) from=$t0qv to=$t1qv
  let oki = 0
  let oki = (length(qmx) + length(qmn))
  if oki < 1
    let okq = 0
  end
  if oki > 0
  let aq = (qmx - qmn) / 2
  if abs(aq / a_ - 1) > 0.1
    let tset = t1q
  end
  if aq > amax
    let amax = aq
  end
  if t0q >= ta
    if aq > rmax
      let rmax = aq
    end
    if aq < rmin
      let rmin = aq
    end
  end
  end
  unlet qmx qmn
  let kq = kq + 1
end
if okq > 0
let settle = tset - 20n
let ovs = (amax / a_ - 1) * 100
echo RESULT settle $&settle
echo RESULT overshoot $&ovs
if okw > 0
  let rip = (rmax - rmin) / (2 * a_) * 100
  echo RESULT ripple $&rip
end
end
end
if started > 0
let gk = 1
let gt = 20n
let ga = 0
while gk <= 24
  set gkv = $&gk
  let gk1 = gk + 1
  set gk1v = $&gk1
  meas tran gc0 when v(vo1)=$v0v cross=$gkv td=20n
  meas tran gc1 when v(vo1)=$v0v cross=$gk1v td=20n
  let okg = 0
  let okg = (length(gc0) + length(gc1))
  if okg > 0
  set gc0v = $&gc0
  set gc1v = $&gc1
  meas tran gmx max v(vo1) from=$gc0v to=$gc1v
  meas tran gmn min v(vo1) from=$gc0v to=$gc1v
  let okg = 0
  let okg = (length(gmx) + length(gmn))
  end
  if okg > 0
  let ga = abs(gmx - v0)
  if abs(gmn - v0) > ga
    let ga = abs(gmn - v0)
  end
  let gt = (gc0 + gc1) / 2
  echo RESULT grow_t$gkv $&gt
  echo RESULT grow_a$gkv $&ga
  echo RESULT grow_c$gkv $&gc0
  let gk = gk + 1
  if ga > 0.25 * a_
    let gk = 99
  end
  else
    let gk = 99
  end
  unlet gc0 gc1 gmx gmn
end
end
if okw > 0
set m1v = $&m1
set m2v = $&m2
let qs = 0
let okz = 1
meas tran c1 when v(vo1)=$m1v rise=1 td=$tav
if length(c1) > 0
  set c1v = $&c1
  meas tran c2 when v(vo2)=$m2v rise=1 td=$c1v
end
let oki = 0
let oki = (length(c1) + length(c2))
if oki > 0
  let qs = qs + (c2 - c1) / per
else
  let okz = 0
end
unlet c1 c2
meas tran c1 when v(vo1)=$m1v rise=2 td=$tav
if length(c1) > 0
  set c1v = $&c1
  meas tran c2 when v(vo2)=$m2v rise=1 td=$c1v
end
let oki = 0
let oki = (length(c1) + length(c2))
if oki > 0
  let qs = qs + (c2 - c1) / per
else
  let okz = 0
end
unlet c1 c2
meas tran c1 when v(vo1)=$m1v rise=3 td=$tav
if length(c1) > 0
  set c1v = $&c1
  meas tran c2 when v(vo2)=$m2v rise=1 td=$c1v
end
let oki = 0
let oki = (length(c1) + length(c2))
if oki > 0
  let qs = qs + (c2 - c1) / per
else
  let okz = 0
end
unlet c1 c2
meas tran c1 when v(vo1)=$m1v rise=4 td=$tav
if length(c1) > 0
  set c1v = $&c1
  meas tran c2 when v(vo2)=$m2v rise=1 td=$c1v
end
let oki = 0
let oki = (length(c1) + length(c2))
if oki > 0
  let qs = qs + (c2 - c1) / per
else
  let okz = 0
end
unlet c1 c2
meas tran c1 when v(vo1)=$m1v rise=5 td=$tav
if length(c1) > 0
  set c1v = $&c1
  meas tran c2 when v(vo2)=$m2v rise=1 td=$c1v
end
let oki = 0
let oki = (length(c1) + length(c2))
if oki > 0
  let qs = qs + (c2 - c1) / per
else
  let okz = 0
end
unlet c1 c2
meas tran c1 when v(vo1)=$m1v fall=1 td=$tav
if length(c1) > 0
  set c1v = $&c1
  meas tran c2 when v(vo2)=$m2v fall=1 td=$c1v
end
let oki = 0
let oki = (length(c1) + length(c2))
if oki > 0
  let qs = qs + (c2 - c1) / per
else
  let okz = 0
end
unlet c1 c2
meas tran c1 when v(vo1)=$m1v fall=2 td=$tav
if length(c1) > 0
  set c1v = $&c1
  meas tran c2 when v(vo2)=$m2v fall=1 td=$c1v
end
let oki = 0
let oki = (length(c1) + length(c2))
if oki > 0
  let qs = qs + (c2 - c1) / per
else
  let okz = 0
end
unlet c1 c2
meas tran c1 when v(vo1)=$m1v fall=3 td=$tav
if length(c1) > 0
  set c1v = $&c1
  meas tran c2 when v(vo2)=$m2v fall=1 td=$c1v
end
let oki = 0
let oki = (length(c1) + length(c2))
if oki > 0
  let qs = qs + (c2 - c1) / per
else
  let okz = 0
end
unlet c1 c2
meas tran c1 when v(vo1)=$m1v fall=4 td=$tav
if length(c1) > 0
  set c1v = $&c1
  meas tran c2 when v(vo2)=$m2v fall=1 td=$c1v
end
let oki = 0
let oki = (length(c1) + length(c2))
if oki > 0
  let qs = qs + (c2 - c1) / per
else
  let okz = 0
end
unlet c1 c2
meas tran c1 when v(vo1)=$m1v fall=5 td=$tav
if length(c1) > 0
  set c1v = $&c1
  meas tran c2 when v(vo2)=$m2v fall=1 td=$c1v
end
let oki = 0
let oki = (length(c1) + length(c2))
if oki > 0
  let qs = qs + (c2 - c1) / per
else
  let okz = 0
end
unlet c1 c2
if okz > 0
  let qzc = qs / 10 * 360
  echo RESULT lag_zc $&qzc
end
set f0v = $&f0zc
fourier $f0v v(vo1)
linearize v(vo1) v(vo2) v(xosc.x1) v(xosc.n2) i(vavdd)
let dt_ = time[1] - time[0]
let i0 = ceil(ta / dt_)
let i1 = floor(tb / dt_) - 1
set i0v = $&i0
set i1v = $&i1
let tw = time[$i0v,$i1v]
let ph = 2 * pi * f0zc * (tw - ta)
let wv1 = v(vo1)[$i0v,$i1v]
let wv1 = wv1 - mean(wv1)
let phv1 = cph(2 * mean(wv1 * cos(ph)) - j(2 * mean(wv1 * sin(ph))))
let h1v1 = sqrt((2 * mean(wv1 * cos(ph)))^2 + (2 * mean(wv1 * sin(ph)))^2)
let wv2 = v(vo2)[$i0v,$i1v]
let wv2 = wv2 - mean(wv2)
let phv2 = cph(2 * mean(wv2 * cos(ph)) - j(2 * mean(wv2 * sin(ph))))
let h1v2 = sqrt((2 * mean(wv2 * cos(ph)))^2 + (2 * mean(wv2 * sin(ph)))^2)
let wx1 = v(xosc.x1)[$i0v,$i1v]
let wx1 = wx1 - mean(wx1)
let phx1 = cph(2 * mean(wx1 * cos(ph)) - j(2 * mean(wx1 * sin(ph))))
let h1x1 = sqrt((2 * mean(wx1 * cos(ph)))^2 + (2 * mean(wx1 * sin(ph)))^2)
let wn2 = v(xosc.n2)[$i0v,$i1v]
let wn2 = wn2 - mean(wn2)
let phn2 = cph(2 * mean(wn2 * cos(ph)) - j(2 * mean(wn2 * sin(ph))))
let h1n2 = sqrt((2 * mean(wn2 * cos(ph)))^2 + (2 * mean(wn2 * sin(ph)))^2)
let hs = 0
let hs = hs + (2 * mean(wv1 * cos(2 * ph)))^2 + (2 * mean(wv1 * sin(2 * ph)))^2
let hs = hs + (2 * mean(wv1 * cos(3 * ph)))^2 + (2 * mean(wv1 * sin(3 * ph)))^2
let hs = hs + (2 * mean(wv1 * cos(4 * ph)))^2 + (2 * mean(wv1 * sin(4 * ph)))^2
let hs = hs + (2 * mean(wv1 * cos(5 * ph)))^2 + (2 * mean(wv1 * sin(5 * ph)))^2
let hs = hs + (2 * mean(wv1 * cos(6 * ph)))^2 + (2 * mean(wv1 * sin(6 * ph)))^2
let hs = hs + (2 * mean(wv1 * cos(7 * ph)))^2 + (2 * mean(wv1 * sin(7 * ph)))^2
let hs = hs + (2 * mean(wv1 * cos(8 * ph)))^2 + (2 * mean(wv1 * sin(8 * ph)))^2
let hs = hs + (2 * mean(wv1 * cos(9 * ph)))^2 + (2 * mean(wv1 * sin(9 * ph)))^2
let thdv1 = sqrt(hs) / h1v1 * 100
echo RESULT thd_v1 $&thdv1
echo RESULT h1_v1 $&h1v1
let hs = 0
let hs = hs + (2 * mean(wv2 * cos(2 * ph)))^2 + (2 * mean(wv2 * sin(2 * ph)))^2
let hs = hs + (2 * mean(wv2 * cos(3 * ph)))^2 + (2 * mean(wv2 * sin(3 * ph)))^2
let hs = hs + (2 * mean(wv2 * cos(4 * ph)))^2 + (2 * mean(wv2 * sin(4 * ph)))^2
let hs = hs + (2 * mean(wv2 * cos(5 * ph)))^2 + (2 * mean(wv2 * sin(5 * ph)))^2
let hs = hs + (2 * mean(wv2 * cos(6 * ph)))^2 + (2 * mean(wv2 * sin(6 * ph)))^2
let hs = hs + (2 * mean(wv2 * cos(7 * ph)))^2 + (2 * mean(wv2 * sin(7 * ph)))^2
let hs = hs + (2 * mean(wv2 * cos(8 * ph)))^2 + (2 * mean(wv2 * sin(8 * ph)))^2
let hs = hs + (2 * mean(wv2 * cos(9 * ph)))^2 + (2 * mean(wv2 * sin(9 * ph)))^2
let thdv2 = sqrt(hs) / h1v2 * 100
echo RESULT thd_v2 $&thdv2
echo RESULT h1_v2 $&h1v2
let d_ = (phv1 - phv2) * 180 / pi
let d_ = d_ - 360 * floor(d_ / 360)
echo RESULT lag_dft $&d_
let d_ = (phn2 - phv1) * 180 / pi
let d_ = d_ - 360 * floor((d_ + 180) / 360)
echo RESULT ph_s1 $&d_
let d_ = (phv2 - phn2) * 180 / pi
let d_ = d_ - 360 * floor((d_ + 180) / 360)
echo RESULT ph_s2 $&d_
let d_ = (phv1 - phv2) * 180 / pi
let d_ = d_ - 360 * floor((d_ + 180) / 360)
echo RESULT ph_int $&d_
let d_ = (phx1 - phv1) * 180 / pi
let d_ = d_ - 360 * floor((d_ + 180) / 360)
echo RESULT ph_x1 $&d_
let clip = mean(abs(wx1 - wv1) gt 0.05 * a_)
echo RESULT clip $&clip
* f0 by the DFT peak: a Hann window of fixed length win/fe ending at the stop time, searched over f_min .. 2 f0
let wd_ = 20 / fe
let j0 = ceil((tstop_ - wd_) / dt_)
let j1 = length(time) - 1
set j0v = $&j0
set j1v = $&j1
let td_ = time[$j0v,$j1v] - time[$j0v]
let xd = v(vo1)[$j0v,$j1v]
let wd_ = td_[length(td_) - 1]
let xd = (xd - mean(xd)) * 0.5 * (1 - cos(2 * pi * td_ / wd_))
let kk = floor(1e+06 * wd_)
let kmax = ceil(6.36e+06 * wd_)
let kb = kk
let lb = -1e30
while kk <= kmax
  let fk = kk / wd_
  let lk = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))
  if lk > lb
    let lb = lk
    let kb = kk
  end
  let kk = kk + 1
end
let fk = (kb - 1) / wd_
let lm = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))
let fk = (kb + 1) / wd_
let lp = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))
let del = (lm - lp) / (2 * (lm - 2 * lb + lp))
let f0dft = (kb + del) / wd_
echo RESULT f0_dft $&f0dft
end
destroy all
setplot const
.endc
.end
