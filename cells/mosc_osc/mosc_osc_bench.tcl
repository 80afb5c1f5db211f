# mosc_osc_bench.tcl -- the oscillator's system benches and the rules that
# turn their measurements into spec figures (sourced by ::ipqosc::cell::load
# into ::ipqosc::cells::mosc_osc). One DUT per deck.
#
#   tran  (every corner; the top as signed off, XOSC)
#         1. tuning: f0 by zero crossings at tune points over the DAC window
#            (vov_lo .. vtop, vtop = min(vov_hi, avdd - agnd): vc never above avdd),
#            each run kicked near the final amplitude (tune_kick_v);
#         2. calibration: the vov that gives f0 (secant / regula falsi between the
#            bracketing tune points, at most cal_iter steps, until |f/f0 - 1| <= cal_tol);
#            a target outside the window is FAIL "cannot reach" with f0 at the window's end;
#            the nearest DAC code (dac_bits over vov_lo .. vov_hi, at most vtop);
#         3. the full run from rest at the code's vov, kicked by kick_v on C5:
#            start-up t90, f0 by zero crossings (win_periods) and by the interpolated
#            DFT peak (Hann window of fixed length), THD of vo1 and vo2 by coherent DFT
#            and by ngspice fourier, quadrature by zero crossings (rising and falling)
#            and by the fundamentals' phases, amplitudes, supply current over whole
#            periods, stage 1's x swing against its y swing, each stage's phase at f0.
#   ac    (every corner, after its tran: the code's vov carried) a bench view of the
#         top (cells/mosc_osc/mosc_osc_size.tcl proc view): the loop broken at vo1
#         (stage 1's y on y1) and each conveyor's avdd on its own ammeter.
#         Loop gain by double injection (Middlebrook), T = (Tv Ti - 1)/(Tv + Ti - 2)
#         with Tv = v(vo1)/v(m) (series voltage injection, m = the y1 side) and
#         Ti = i_a/i_b (shunt current injection into m; i_a from vo1, i_b into y1):
#         the frequency where T's phase crosses zero and |T| - 1 there; then a
#         transient at the same vov: each cell's supply current over whole periods.
#   mc    (Monte Carlo corner, after tt's tran: tt's code carried) mc_runs draws, the
#         seed set per run (mc_seed + run), the full run of each: start, f0, THD,
#         quadrature, amplitude, t90.
#   Every RESULT line prints only what its run measured: a transient that did not
#   reach its stop time or a meas that yielded nothing prints no number (no 0 or
#   stale value in its place); the figures that read it FAIL with the reason.
package require ipqosc::bench

# analyses that run after another one and take some of its results as the
# .param lines of their deck: analysis {corner-or-"" analysis {raw param ...}}
variable carry {
    ac {"" tran {vov_code vov f_code fest}}
    mc {tt tran {vov_code vov f_code fest}}
}

proc b {p k} { return [dict get $p bench $k] }
proc g {x} { return [format %.6g $x] }

# head --  the deck's head: corner, DUT, rails, control voltages, bias, kick.
proc head {p what an {dut XOSC} {extra ""}} {
    set cell [dict get $p cell]
    lassign [dict get $p ib] ib1 ib2 ib3 ib4
    set c5 [dict get $p c5]
    # the kick: a 1.1 ns current pulse (1 ns flat, 0.1 ns edges) of charge kick_v * C5
    set ik [expr {[b $p kick_v] * $c5 / 1.1e-9}]
    set t "* ${cell}_tb-$an -- $what (written by ipqosc bench)\n"
    append t [::ipqosc::bench::rails]
    append t "* control voltages referred to agnd (the DAC): vc = agnd + vov, vcb = agnd - vov; the calibrated\n"
    append t "* code's vov replaces vov (default: the sizing's prediction at tt); fest: the expected f0 (Hz), which sets\n"
    append t "* the run's length and windows (default: f_min, the lowest the windows hold; the flow carries the code's f0)\n"
    append t ".param vov=[dict get $p vov_pred tt]\n.param fest=[g [b $p f_min]]\n"
    append t "Vvc vc agnd dc {vov}\nVvcb vcb agnd dc {-vov}\n"
    append t "* fest as a node voltage, read by the control block\nVfest nfest 0 dc {fest}\n"
    append t "* bias currents from avdd into the bias pins (the bias cell comes later)\n"
    append t "Iib1 avdd ib1 dc [g $ib1]\nIib2 avdd ib2 dc [g $ib2]\nIib3 avdd ib3 dc [g $ib3]\nIib4 avdd ib4 dc [g $ib4]\n"
    append t "* current output held at agnd\nVio2 io2 agnd 0\n"
    append t "* kick: [g [expr {$ik * 1.1e-9}]] C into vo1 ([b $p kick_v] V on C5) at 20 ns\n"
    append t "Ikick agnd vo1 pulse(0 [g $ik] 20n 0.1n 0.1n 1n 1)\n"
    if {$extra ne ""} { append t $extra } else {
        append t "XOSC vo1 vo2 io2 vc vcb agnd ib1 ib2 ib3 ib4 avdd avss $cell\n"
    }
    append t ".options reltol=[b $p reltol]\n"
    append t "* the loop's nodes start at agnd: the integrator closes a DC loop of high gain around them, and a\n"
    append t "* mismatch draw can otherwise leave Newton at a railed vo1 (the follower of stage 1 off)\n"
    append t ".nodeset v(vo1)={agnd} v(vo2)={agnd} v(xosc.n2)={agnd} v(xosc.x1)={agnd} v(xosc.x2)={agnd} v(xosc.x3)={agnd}\n"
    return $t
}

# kick_pulse --  the pulse value list of a kick of v volts on C5.
proc kick_pulse {p v} {
    set ik [expr {$v * [dict get $p c5] / 1.1e-9}]
    return "\[ 0 [g $ik] 20n 0.1n 0.1n 1n 1 \]"
}

# set_vov --  control lines: move vc and vcb to vov = the vector named v.
proc set_vov {v} {
    return "let mv_ = -$v\nset vv_ = \$&$v\nset mvv_ = \$&mv_\nalter vvc dc = \$vv_\nalter vvcb dc = \$mvv_\n"
}

# fz_run --
#   Control lines of one short run at the vov in vector v: kicked near the final
#   amplitude, f0 by zero crossings of agnd over tune_periods periods after
#   tune_settle: fz = n / (t_{n+1} - t_1). fz stays 0 (never printed) when the
#   transient did not reach its stop time or a crossing was not found. With dft 1
#   also fd: f by the interpolated peak of the Hann-windowed DFT of v(vo1) over
#   [tune_settle, stop] (proc dft_peak; no use of the zero crossings), 0 likewise.
proc fz_run {p v {dft 0}} {
    set n [expr {int([b $p tune_periods])}]
    set ts [b $p tune_settle]
    set tstop [expr {$ts + ($n + 2) / [b $p f_min]}]
    set t "setplot const\nlet fz = 0\nlet fd = 0\nlet fzt = 0\n[set_vov $v]"
    append t "alter @ikick\[pulse\] = [kick_pulse $p [b $p tune_kick_v]]\n"
    append t "tran [b $p tstep] [g $tstop] 0 [b $p tmax]\n"
    append t "* the transient reached its stop time (within tmax/2; a failed one leaves fz at 0)\n"
    append t "let fzt = time\[length(time) - 1\] >= [g [expr {$tstop - [b $p tmax] / 2}]]\n"
    append t "if fzt > 0\n"
    # the crossing measures run only when the run holds the $n + 1 rises they need (rises_lines: an oscillator
    # that does not oscillate leaves fz at 0, no failed meas)
    append t [rises_lines $ts]
    append t "if nup > [expr {$n + 0.5}]\n"
    append t "meas tran za when v(vo1)=\$agv rise=1 td=[g $ts]\n"
    append t "meas tran zb when v(vo1)=\$agv rise=[expr {$n + 1}] td=[g $ts]\n"
    append t "let fz = $n / (zb - za)\n"
    append t "end\n"
    if {$dft} {
        append t "if fz > 0\n"
        append t "linearize v(vo1)\nlet dt_ = time\[1\] - time\[0\]\nlet j0 = ceil([g $ts] / dt_)\nlet j1 = length(time) - 1\nset j0v = \$&j0\nset j1v = \$&j1\n"
        append t "let td_ = time\[\$j0v,\$j1v\] - time\[\$j0v\]\nlet xd = v(vo1)\[\$j0v,\$j1v\]\n"
        append t [dft_peak [b $p f_min] [expr {3 * [dict get $p f0]}] fd]
        append t "end\n"
    }
    append t "end\n"
    append t "destroy all\nsetplot const\n"
    return $t
}

# rises_lines --
#   Control lines: nup = the rising crossings of v(vo1) through agnd ($agv)
#   after time ts, counted on the samples (a sample below agnd followed by one
#   at or above it), so that a crossing measure runs only when the run holds
#   the crossings it asks for (a meas that finds none is an error line).
proc rises_lines {ts} {
    set t "let lt_ = length(time)\nlet k_ = time ge [g $ts]\nlet j0 = lt_ - mean(k_) * lt_\nlet j1 = lt_ - 1\nlet j2 = lt_ - 2\nlet j3 = j0 + 1\n"
    append t "set j0v = \$&j0\nset j1v = \$&j1\nset j2v = \$&j2\nset j3v = \$&j3\n"
    append t "let s_ = v(vo1) - \$agv\nlet up_ = (s_\[\$j0v,\$j2v\] lt 0) * (s_\[\$j3v,\$j1v\] ge 0)\nlet nup = mean(up_) * length(up_)\n"
    return $t
}

# dft_peak --
#   Control lines: f by the interpolated peak of the DFT of xd (samples at times
#   td_ from 0, uniform) under a Hann window of its length W: |X(k/W)| at every k
#   from floor(flo W) to ceil(fhi W), the largest and its neighbours'
#   log-magnitudes: delta = (L- - L+) / (2 (L- - 2 L0 + L+)), f = (k + delta)/W,
#   into the vector named out (a const vector: it must exist there).
proc dft_peak {flo fhi out} {
    set t "let wd_ = td_\[length(td_) - 1\]\nlet xd = (xd - mean(xd)) * 0.5 * (1 - cos(2 * pi * td_ / wd_))\n"
    append t "let kk = floor([g $flo] * wd_)\nlet kmax = ceil([g $fhi] * wd_)\nlet kb = kk\nlet lb = -1e30\n"
    append t "while kk <= kmax\n  let fk = kk / wd_\n"
    append t "  let lk = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))\n"
    append t "  if lk > lb\n    let lb = lk\n    let kb = kk\n  end\n  let kk = kk + 1\nend\n"
    append t "let fk = (kb - 1) / wd_\nlet lm = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))\n"
    append t "let fk = (kb + 1) / wd_\nlet lp = ln(sqrt(mean(xd * cos(2 * pi * fk * td_))^2 + mean(xd * sin(2 * pi * fk * td_))^2))\n"
    append t "let del = (lm - lp) / (2 * (lm - 2 * lb + lp))\nlet $out = (kb + del) / wd_\n"
    return $t
}

# full_run --
#   Control lines of the full run from rest (the deck's kick of kick_v on C5)
#   at the vov already set, and its measurements; RESULT names get suffix sfx.
#   Vectors fe (expected f0, Hz) must exist in const. A RESULT is printed only
#   when what it reads was measured in this run (the transient reached its stop
#   time, each meas yielded its vector): a failed transient or meas prints no
#   number. Formulas:
#     window: rising crossings ta (1st) and tb (win+1-th) of v(vo1) through its mid level (max + min)/2 after
#             tstop - (win + 3)/fe; f0_zc = win / (tb - ta)
#     amplitudes: A = (max - min)/2 over the last amp_periods periods (a) and the
#             amp_periods before (a_prev); started = a > 10 kick_v and |a/a_prev - 1| < 2 %
#     levels: m1, m2 = mean of v(vo1), v(vo2) over [ta, tb]
#     t90 = first rise of v(vo1) through m1 + 0.9 a, less the kick time (20 ns);
#             t90n likewise at the first fall through m1 - 0.9 a (the other edge);
#             t50 = first rise through m1 + 0.5 a, less the kick time (the second level)
#     DFT over [ta, tb] of the uniformly resampled signals (linearize, tstep),
#             ph = 2 pi f0_zc (t - ta): a_h = 2 mean(x cos(h ph)), b_h = 2 mean(x sin(h ph)),
#             fundamental phase = arg(a_1 - j b_1); THD = sqrt(sum_{h=2..nh} a_h^2 + b_h^2) / h1
#     f0_dft: Hann window of fixed length W = win/fe ending at tstop, |X(k/W)| at every k from
#             f_min W to 2 f0 W (no use of the zero crossings), the largest and its neighbours'
#             log-magnitudes: delta = (L- - L+) / (2 (L- - 2 L0 + L+)), f0_dft = (k + delta)/W
#     quadrature: lag of vo2 behind vo1 in degrees of the period, rising crossings (at m1, m2)
#             and falling, qcross; by the fundamentals' phases, qdft; errors = |lag - 90|
#     idd = -mean(i(vavdd)) over [ta, tb] (whole periods)
#     stage 1: A(x1)/A(vo1); clip = share of the window where x1 departs from y1 = vo1 (each less its
#             mean) by more than 5 % of A(vo1): the stage-1 limit holds x instead of following y;
#             stage phases at f0: arg(n2/vo1), arg(vo2/n2), arg(vo1/vo2), arg(x1/vo1)
#     envelope (the AGC): A_k = (max - min)/2 of v(vo1) over period k = [k/fe, (k+1)/fe) from t = 0;
#             settle = the end of the last period with |A_k/a - 1| > 10 %, less the kick time;
#             overshoot = max A_k / a - 1; ripple = (max - min of A_k over the window's periods)/(2 a);
#             vagc: its mean and peak-to-peak over the window
proc full_run {p sfx} {
    set win [expr {int([b $p win_periods])}]
    set nap [expr {int([b $p amp_periods])}]
    set nh [::ipqosc::spec::cond thd_nharm]
    # scalars the run computes live in the const plot (declared first: a let on a const vector writes it
    # there, so it stays visible after linearize changes the current plot); the ok* flags say what was
    # measured in this run (each set to 0 here, so nothing carries over from an earlier run)
    set t "setplot const\n"
    foreach v {ta tb f0zc per m1 m2 a2 ax1 v0 gk gt ga kq tset amax rmax rmin vgm okt oka okw okq okg okz} { append t "let $v = 0\n" }
    append t "let tstop_ = [b $p settle_budget] + ($win + 4) / fe\nlet tdw_ = tstop_ - ($win + 3) / fe\n"
    append t "let ta1_ = tstop_ - $nap / fe\nlet ta2_ = tstop_ - 2 * $nap / fe\n"
    append t "set tstopv = \$&tstop_\nset tdwv = \$&tdw_\nset ta1v = \$&ta1_\nset ta2v = \$&ta2_\n"
    append t "let started = 0\nlet a_ = 0\nlet ap_ = 0\n"
    append t "echo RESULT t_end$sfx \$tstopv\n"
    append t "tran [b $p tstep] \$tstopv 0 [b $p tmax]\n"
    append t "* every RESULT below is printed only when what it reads was measured in this run: the transient reached\n"
    append t "* its stop time (okt), and each meas yielded its vector (a failed meas leaves none: length() of it fails\n"
    append t "* and the flag keeps the 0 it was set to; an if over a missing vector takes its else branch)\n"
    append t "let okt = time\[length(time) - 1\] >= tstop_ - [g [expr {[b $p tmax] / 2}]]\n"
    append t "if okt > 0\n"
    append t "let v0 = v(vo1)\[0\]\nset v0v = \$&v0\n"
    append t "meas tran mx1 max v(vo1) from=\$ta1v to=\$tstopv\nmeas tran mn1 min v(vo1) from=\$ta1v to=\$tstopv\n"
    append t "meas tran mx0 max v(vo1) from=\$ta2v to=\$ta1v\nmeas tran mn0 min v(vo1) from=\$ta2v to=\$ta1v\n"
    append t "let oka = (length(mx1) + length(mn1) + length(mx0) + length(mn0))\n"
    append t "end\n"
    append t "if oka > 0\n"
    append t "let a_ = (mx1 - mn1) / 2\nlet ap_ = (mx0 - mn0) / 2\n"
    append t "echo RESULT amp_end$sfx \$&a_\necho RESULT amp_prev$sfx \$&ap_\n"
    append t "if a_ > [g [expr {10 * [b $p kick_v]}]]\n  if abs(a_ / ap_ - 1) < 0.02\n    let started = 1\n  end\nend\n"
    append t "echo RESULT started$sfx \$&started\n"
    append t "end\n"
    append t "if started > 0\n"
    # amplitudes over the last amplitude window (no f0 window needed)
    append t "meas tran mxv2 max v(vo2) from=\$ta1v to=\$tstopv\nmeas tran mnv2 min v(vo2) from=\$ta1v to=\$tstopv\n"
    append t "meas tran mxx1 max v(xosc.x1) from=\$ta1v to=\$tstopv\nmeas tran mnx1 min v(xosc.x1) from=\$ta1v to=\$tstopv\n"
    append t "echo RESULT amp1$sfx \$&a_\n"
    append t "let a2 = (mxv2 - mnv2) / 2\nlet ax1 = (mxx1 - mnx1) / 2\n"
    append t "if (length(mxv2) + length(mnv2)) > 0\n  echo RESULT amp2$sfx \$&a2\nend\n"
    append t "if (length(mxx1) + length(mnx1)) > 0\n  let xy1 = ax1 / a_\n  echo RESULT x1_y1$sfx \$&xy1\nend\n"
    # the window and f0 by zero crossings
    append t "* the window's crossings at vo1's own mid level (max + min)/2 over the last amplitude window: a mismatch draw can\n"
    append t "* move vo1's DC by more than its amplitude off agnd\n"
    append t "let mid_ = (mx1 + mn1) / 2\nset midv = \$&mid_\n"
    append t "meas tran mta when v(vo1)=\$midv rise=1 td=\$tdwv\nmeas tran mtb when v(vo1)=\$midv rise=[expr {$win + 1}] td=\$tdwv\n"
    append t "let okw = (length(mta) + length(mtb))\n"
    append t "end\n"
    append t "if okw > 0\n"
    append t "let ta = mta\nlet tb = mtb\nlet f0zc = $win / (tb - ta)\nlet per = 1 / f0zc\nset tav = \$&ta\nset tbv = \$&tb\n"
    append t "echo RESULT f0_zc$sfx \$&f0zc\n"
    append t "meas tran mm1 avg v(vo1) from=\$tav to=\$tbv\nmeas tran mm2 avg v(vo2) from=\$tav to=\$tbv\n"
    append t "let okw = 0\nlet okw = (length(mm1) + length(mm2))\n"
    append t "end\n"
    append t "if okw > 0\n"
    append t "let m1 = mm1\nlet m2 = mm2\n"
    append t "meas tran iavg avg i(vavdd) from=\$tav to=\$tbv\n"
    append t "if length(iavg) > 0\n  let idd = -iavg\n  echo RESULT idd$sfx \$&idd\nend\n"
    # start-up, both edges, at 90 % and at 50 % of the amplitude
    append t "let lvp = m1 + 0.9 * a_\nlet lvn = m1 - 0.9 * a_\nset lvpv = \$&lvp\nset lvnv = \$&lvn\n"
    append t "meas tran t90p when v(vo1)=\$lvpv rise=1 td=20n\nmeas tran t90n when v(vo1)=\$lvnv fall=1 td=20n\n"
    append t "if length(t90p) > 0\n  let t90 = t90p - 20n\n  echo RESULT t90$sfx \$&t90\nend\n"
    append t "if length(t90n) > 0\n  let t90m = t90n - 20n\n  echo RESULT t90n$sfx \$&t90m\nend\n"
    append t "let lhp = m1 + 0.5 * a_\nset lhpv = \$&lhp\n"
    append t "meas tran t50p when v(vo1)=\$lhpv rise=1 td=20n\n"
    append t "if length(t50p) > 0\n  let t50 = t50p - 20n\n  echo RESULT t50$sfx \$&t50\nend\n"
    append t "meas tran vgmx max v(xosc.vagc) from=\$tav to=\$tbv\nmeas tran vgmn min v(xosc.vagc) from=\$tav to=\$tbv\nmeas tran vgav avg v(xosc.vagc) from=\$tav to=\$tbv\n"
    append t "if (length(vgmx) + length(vgmn) + length(vgav)) > 0\n  let vgpp = (vgmx - vgmn) * 1e3\n  echo RESULT vagc_pp$sfx \$&vgpp\n  echo RESULT vagc$sfx \$&vgav\nend\n"
    append t "end\n"
    # the envelope period by period (the AGC's settling and ripple)
    append t "if started > 0\n"
    append t "let nper = floor(tstop_ * fe) - 1\nlet kq = 0\nlet tset = 0\nlet amax = 0\nlet rmax = 0\nlet rmin = 1e9\nlet okq = 1\n"
    append t "while kq < nper\n  let t0q = kq / fe\n  let t1q = (kq + 1) / fe\n  set t0qv = \$&t0q\n  set t1qv = \$&t1q\n"
    append t "  meas tran qmx max v(vo1) from=\$t0qv to=\$t1qv\n  meas tran qmn min v(vo1) from=\$t0qv to=\$t1qv\n"
    append t "  let oki = 0\n  let oki = (length(qmx) + length(qmn))\n  if oki < 1\n    let okq = 0\n  end\n"
    append t "  if oki > 0\n  let aq = (qmx - qmn) / 2\n"
    append t "  if abs(aq / a_ - 1) > 0.1\n    let tset = t1q\n  end\n  if aq > amax\n    let amax = aq\n  end\n"
    append t "  if t0q >= ta\n    if aq > rmax\n      let rmax = aq\n    end\n    if aq < rmin\n      let rmin = aq\n    end\n  end\n"
    append t "  end\n  unlet qmx qmn\n"
    append t "  let kq = kq + 1\nend\n"
    append t "if okq > 0\n"
    append t "let settle = tset - 20n\nlet ovs = (amax / a_ - 1) * 100\n"
    append t "echo RESULT settle$sfx \$&settle\necho RESULT overshoot$sfx \$&ovs\n"
    append t "if okw > 0\n  let rip = (rmax - rmin) / (2 * a_) * 100\n  echo RESULT ripple$sfx \$&rip\nend\n"
    append t "end\n"
    append t "end\n"
    if {$sfx eq ""} {
        # growth from the kick: the half-cycle peaks of vo1 about its rest value v0 (the operating point),
        # |extreme - v0| between consecutive crossings of v0, while they stay under 0.25 a (stage 1 linear);
        # a point whose crossings or extremes were not found ends the list unprinted
        append t "if started > 0\n"
        append t "let gk = 1\nlet gt = 20n\nlet ga = 0\nwhile gk <= 24\n  set gkv = \$&gk\n  let gk1 = gk + 1\n  set gk1v = \$&gk1\n"
        append t "  meas tran gc0 when v(vo1)=\$v0v cross=\$gkv td=20n\n  meas tran gc1 when v(vo1)=\$v0v cross=\$gk1v td=20n\n"
        append t "  let okg = 0\n  let okg = (length(gc0) + length(gc1))\n"
        append t "  if okg > 0\n  set gc0v = \$&gc0\n  set gc1v = \$&gc1\n  meas tran gmx max v(vo1) from=\$gc0v to=\$gc1v\n  meas tran gmn min v(vo1) from=\$gc0v to=\$gc1v\n"
        append t "  let okg = 0\n  let okg = (length(gmx) + length(gmn))\n  end\n"
        append t "  if okg > 0\n"
        append t "  let ga = abs(gmx - v0)\n  if abs(gmn - v0) > ga\n    let ga = abs(gmn - v0)\n  end\n  let gt = (gc0 + gc1) / 2\n"
        append t "  echo RESULT grow_t\$gkv \$&gt\n  echo RESULT grow_a\$gkv \$&ga\n  echo RESULT grow_c\$gkv \$&gc0\n"
        append t "  let gk = gk + 1\n  if ga > 0.25 * a_\n    let gk = 99\n  end\n"
        append t "  else\n    let gk = 99\n  end\n"
        append t "  unlet gc0 gc1 gmx gmn\n"
        append t "end\n"
        append t "end\n"
    }
    append t "if okw > 0\n"
    # quadrature by zero crossings at each signal's mean: 5 rising and 5 falling pairs
    append t "set m1v = \$&m1\nset m2v = \$&m2\nlet qs = 0\nlet okz = 1\n"
    foreach e {rise fall} {
        for {set k 1} {$k <= 5} {incr k} {
            append t "meas tran c1 when v(vo1)=\$m1v $e=$k td=\$tav\n"
            append t "if length(c1) > 0\n  set c1v = \$&c1\n  meas tran c2 when v(vo2)=\$m2v $e=1 td=\$c1v\nend\n"
            append t "let oki = 0\nlet oki = (length(c1) + length(c2))\n"
            append t "if oki > 0\n  let qs = qs + (c2 - c1) / per\nelse\n  let okz = 0\nend\nunlet c1 c2\n"
        }
    }
    append t "if okz > 0\n  let qzc = qs / 10 * 360\n  echo RESULT lag_zc$sfx \$&qzc\nend\n"
    # fourier (ngspice), on the tran plot
    # (the main run only: every analysis of a corner shares one raw set, and thd_four is parsed from the log)
    if {$sfx eq ""} { append t "set f0v = \$&f0zc\nfourier \$f0v v(vo1)\n" }
    # resample and DFT
    append t "linearize v(vo1) v(vo2) v(xosc.x1) v(xosc.n2) i(vavdd)\n"
    append t "let dt_ = time\[1\] - time\[0\]\nlet i0 = ceil(ta / dt_)\nlet i1 = floor(tb / dt_) - 1\nset i0v = \$&i0\nset i1v = \$&i1\n"
    append t "let tw = time\[\$i0v,\$i1v\]\nlet ph = 2 * pi * f0zc * (tw - ta)\n"
    set sigs {v1 vo1 v2 vo2 x1 xosc.x1 n2 xosc.n2}
    foreach {n node} $sigs {
        append t "let w$n = v($node)\[\$i0v,\$i1v\]\nlet w$n = w$n - mean(w$n)\n"
        append t "let ph$n = cph(2 * mean(w$n * cos(ph)) - j(2 * mean(w$n * sin(ph))))\n"
        append t "let h1$n = sqrt((2 * mean(w$n * cos(ph)))^2 + (2 * mean(w$n * sin(ph)))^2)\n"
    }
    foreach n {v1 v2} {
        append t "let hs = 0\n"
        for {set h 2} {$h <= $nh} {incr h} {
            append t "let hs = hs + (2 * mean(w$n * cos($h * ph)))^2 + (2 * mean(w$n * sin($h * ph)))^2\n"
        }
        append t "let thd$n = sqrt(hs) / h1$n * 100\necho RESULT thd_$n$sfx \$&thd$n\necho RESULT h1_$n$sfx \$&h1$n\n"
    }
    # phases in degrees, wrapped to (-180, 180]; the lag of vo2 behind vo1 to [0, 360)
    append t "let d_ = (phv1 - phv2) * 180 / pi\nlet d_ = d_ - 360 * floor(d_ / 360)\necho RESULT lag_dft$sfx \$&d_\n"
    foreach {nm a bb} {ph_s1 n2 v1 ph_s2 v2 n2 ph_int v1 v2 ph_x1 x1 v1} {
        append t "let d_ = (ph$a - ph$bb) * 180 / pi\nlet d_ = d_ - 360 * floor((d_ + 180) / 360)\necho RESULT $nm$sfx \$&d_\n"
    }
    append t "let clip = mean(abs(wx1 - wv1) gt 0.05 * a_)\necho RESULT clip$sfx \$&clip\n"
    # f0 by the interpolated DFT peak (fixed window, Hann)
    append t "* f0 by the DFT peak: a Hann window of fixed length win/fe ending at the stop time, searched over f_min .. 2 f0\n"
    append t "let wd_ = $win / fe\nlet j0 = ceil((tstop_ - wd_) / dt_)\nlet j1 = length(time) - 1\nset j0v = \$&j0\nset j1v = \$&j1\n"
    append t "let td_ = time\[\$j0v,\$j1v\] - time\[\$j0v\]\nlet xd = v(vo1)\[\$j0v,\$j1v\]\n"
    append t [dft_peak [b $p f_min] [expr {2 * [dict get $p f0]}] f0dft]
    append t "echo RESULT f0_dft$sfx \$&f0dft\n"
    append t "end\n"
    append t "destroy all\nsetplot const\n"
    return $t
}

# loop_lines --
#   Control lines of the loop gain broken at vo1 by double injection (the
#   deck has Vinj m vo1 dc 0 ac 1, Vb m y1 0, Iinj 0 m dc 0 ac 0): Tv = v(vo1)/v(m)
#   with the series voltage injected, Ti = i_a/i_b = -i(Vinj)/i(Vb) with the shunt
#   current injected, T = (Tv Ti - 1)/(Tv + Ti - 2) (the positive-feedback sign:
#   T = 1 at the oscillation), swept linearly over f0/4 .. 4 f0; the first
#   frequency where imag(T) = 0 with real(T) > 0 and |T| - 1 there (loop_f,
#   loop_margin in %), |T(f0)| and |Tv| at the crossing. tests/mosc_osc.test holds
#   these lines to a loop of known gain.
proc loop_lines {f0} {
    set fl [g [expr {$f0 / 4}]]
    set fh [g [expr {$f0 * 4}]]
    set t "* loop gain at the deck's vov (the calibrated code's): T = (Tv Ti - 1) / (Tv + Ti - 2)\n"
    append t "ac lin 1501 $fl $fh\nset pv_ = \$curplot\nlet tv = v(vo1) / v(m)\n"
    append t "alter @vinj\[acmag\] = 0\nalter @iinj\[acmag\] = 1\n"
    append t "ac lin 1501 $fl $fh\nset pv2_ = \$curplot\nlet ti = -i(vinj) / i(vb)\nlet tvv = {\$pv_}.tv\n"
    append t "let tt = (tvv * ti - 1) / (tvv + ti - 2)\nlet tim = imag(tt)\nlet tre = real(tt)\nlet tmg = mag(tt)\n"
    append t "* the phase of T crosses zero where imag(T) = 0 with real(T) > 0: the first crossing, or the second when the\n"
    append t "* first has real(T) < 0 (measured only then, so a healthy run asks for no crossing it does not have); a result\n"
    append t "* only when the chosen crossing was found and has real(T) > 0\n"
    append t "setplot const\nlet okx = 0\nlet fx = 0\nlet tm = 0\nsetplot \$pv2_\n"
    append t "meas ac fx1 when tim=0 cross=1\n"
    append t "if length(fx1) > 0\n  set fx1v = \$&fx1\n  meas ac tr1 find tre at=\$fx1v\n  meas ac tm1 find tmg at=\$fx1v\n"
    append t "  if (length(tr1) + length(tm1)) > 0\n    if tr1 > 0\n      let fx = fx1\n      let tm = tm1\n      let okx = 1\n    end\n  end\nend\n"
    append t "if okx < 1\n  if length(tr1) > 0\n    if tr1 < 0\n"
    append t "      meas ac fx2 when tim=0 cross=2\n"
    append t "      if length(fx2) > 0\n        set fx2v = \$&fx2\n        meas ac tr2 find tre at=\$fx2v\n        meas ac tm2 find tmg at=\$fx2v\n"
    append t "        if (length(tr2) + length(tm2)) > 0\n          if tr2 > 0\n            let fx = fx2\n            let tm = tm2\n            let okx = 1\n          end\n        end\n      end\n"
    append t "    end\n  end\nend\n"
    append t "if okx > 0\n  let marg = (tm - 1) * 100\n  echo RESULT loop_f \$&fx\n  echo RESULT loop_margin \$&marg\nend\n"
    append t "meas ac tv0 find tmg at=$f0\nif length(tv0) > 0\n  echo RESULT loop_t_f0 \$&tv0\nend\n"
    append t "* Tv alone (the unilateral reading) at the chosen crossing, for comparison\nlet tvm = mag(tvv)\n"
    append t "if okx > 0\n  set fxv = \$&fx\n  meas ac tvx find tvm at=\$fxv\n  if length(tvx) > 0\n    echo RESULT loop_tv \$&tvx\n  end\nend\n"
    return $t
}

# mc_want --  the Monte Carlo runs the oscillator asks for: spec/conditions.tsv osc_mc_runs, or
#   osc_mc_runs_short in the short form (env IPQOSC_SHORT set true).
proc mc_want {} {
    if {[info exists ::env(IPQOSC_SHORT)] && [string is true -strict $::env(IPQOSC_SHORT)]} { return [::ipqosc::spec::cond osc_mc_runs_short] }
    return [::ipqosc::spec::cond osc_mc_runs]
}

proc benches {p} {
    set out [dict create]
    set f0 [dict get $p f0]
    set bits [dict get $p dac_bits]
    set ncode [expr {(1 << $bits) - 1}]
    set vlo [dict get $p vov_lo]
    set vhi [dict get $p vov_hi]
    set nt 5

    # ---------------------------------------------------------------- tran
    set t [head $p "tuning, calibration (secant on vov), and the full run from rest at the code: start-up, f0, THD, quadrature, amplitudes, supply current, stage 1" tran]
    append t ".control\nsetplot const\nlet ag = 0\nlet vdd0 = 0\nop\nlet ag = v(agnd)\nlet vdd0 = v(avdd)\nset agv = \$&ag\nsetplot const\n"
    append t "* the DAC window at this rail: vov_lo .. vtop, vtop = min(vov_hi, avdd - agnd) (vc never above avdd)\n"
    append t "let vlo = $vlo\nlet vhi = $vhi\nlet vtop = vhi\nif vdd0 - ag < vtop\n  let vtop = vdd0 - ag\nend\n"
    append t "echo RESULT vtop \$&vtop\n"
    append t "* 1. tuning: f0 by zero crossings at $nt points vov_k = vlo + k (vtop - vlo)/[expr {$nt - 1}]\n"
    for {set k 0} {$k < $nt} {incr k} {
        # the window's ends also by the DFT peak (osc.xchk_tuning: the tuning ratio by a second method)
        set end [expr {$k == 0 || $k == $nt - 1}]
        append t "let vk = vlo + $k * (vtop - vlo) / [expr {$nt - 1}]\n[fz_run $p vk $end]"
        append t "let vt$k = vk\nlet ft$k = fz\necho RESULT tune_v$k \$&vk\nif fz > 0\n  echo RESULT tune_f$k \$&fz\nend\n"
        if {$end} { append t "if fd > 0\n  echo RESULT tune_fd$k \$&fd\nend\n" }
    }
    append t "* 2. calibration: bracket f0 between adjacent tune points (f rises with vov), then the secant\n"
    append t "*    (regula falsi: the new point replaces the bracket end of its side) at most [b $p cal_iter] steps\n"
    append t "let reach = 0\nlet va = vlo\nlet fa = 0\nlet vb = vtop\nlet fb = 0\n"
    for {set k [expr {$nt - 2}]} {$k >= 0} {incr k -1} {
        set k1 [expr {$k + 1}]
        append t "if ft$k > 0\n  if ft$k <= $f0\n    if ft$k1 >= $f0\n      let reach = 1\n      let va = vt$k\n      let fa = ft$k\n      let vb = vt$k1\n      let fb = ft$k1\n    end\n  end\nend\n"
    }
    append t "let vcal = 0\nlet it = 0\nif reach > 0\n"
    append t "  let vcal = va + ($f0 - fa) * (vb - va) / (fb - fa)\n"
    append t "  let fcal = 0\n  let go = 1\n  while go > 0\n"
    append t "    let vk = vcal\n[fz_run $p vk]    let fcal = fz\n    let it = it + 1\n"
    append t "    echo RESULT cal_v\$&it \$&vcal\n    if fcal > 0\n      echo RESULT cal_f\$&it \$&fcal\n    end\n"
    append t "    let go = 0\n    if abs(fcal / $f0 - 1) > [b $p cal_tol]\n      if it < [b $p cal_iter]\n        let go = 1\n      end\n    end\n"
    append t "    if fcal = 0\n      let go = 0\n    end\n"
    append t "    if go > 0\n      if fcal < $f0\n        let va = vcal\n        let fa = fcal\n      else\n        let vb = vcal\n        let fb = fcal\n      end\n"
    append t "      let vcal = va + ($f0 - fa) * (vb - va) / (fb - fa)\n    end\n  end\nend\n"
    append t "echo RESULT cal_reach \$&reach\necho RESULT cal_iters \$&it\n"
    append t "if reach > 0\n  echo RESULT vov_cal \$&vcal\nend\n"
    append t "if ft0 > 0\n  echo RESULT f_lo \$&ft0\nend\nif ft[expr {$nt - 1}] > 0\n  echo RESULT f_top \$&ft[expr {$nt - 1}]\nend\n"
    append t "* the nearest code: code = round((v - vlo) / step), step = (vhi - vlo)/$ncode, at most the last code <= vtop;\n"
    append t "* a target outside the window takes the window's end on its side\n"
    append t "let step = (vhi - vlo) / $ncode\nlet ctop = floor((vtop - vlo) / step + 1e-6)\n"
    append t "let code = ctop\nif ft0 > $f0\n  let code = 0\nend\nif reach > 0\n  let code = floor((vcal - vlo) / step + 0.5)\nend\n"
    append t "if code > ctop\n  let code = ctop\nend\nif code < 0\n  let code = 0\nend\n"
    append t "let vcode = vlo + code * step\necho RESULT code \$&code\necho RESULT vov_code \$&vcode\n"
    append t "* expected f0 at the code: linear between the tune points when both were measured (fok), else f_min (the\n"
    append t "* deck's default: the lowest the windows hold); at least f_min\n"
    set kt [expr {$nt - 1}]
    append t "let fe = ft$kt\nlet fok = 0\nif ft$kt > 0\n  let fok = 1\nend\n"
    for {set k 0} {$k < $nt - 1} {incr k} {
        set k1 [expr {$k + 1}]
        append t "if vcode >= vt$k\n  if vcode <= vt$k1\n    let fe = ft$k + (vcode - vt$k) * (ft$k1 - ft$k) / (vt$k1 - vt$k)\n"
        append t "    let fok = 0\n    if ft$k > 0\n      if ft$k1 > 0\n        let fok = 1\n      end\n    end\n  end\nend\n"
    }
    append t "if fok < 1\n  let fe = [b $p f_min]\nend\nif fe < [b $p f_min]\n  let fe = [b $p f_min]\nend\necho RESULT f_code \$&fe\n"
    append t "* 3. the full run from rest at the code's vov, the deck's kick ([b $p kick_v] V on C5)\n"
    append t [set_vov vcode]
    append t "alter @ikick\[pulse\] = [kick_pulse $p [b $p kick_v]]\n"
    append t [full_run $p ""]
    append t ".endc\n.end\n"
    dict set out tran $t

    # ---------------------------------------------------------------- ac (loop gain, cell currents)
    set cell [dict get $p cell]
    set view [::ipqosc::cells::${cell}::view $p ${cell}_view {open 1 ammeters 1}]
    set inst "* the bench view: the top's instances (cells/$cell/${cell}_size.tcl proc body) with stage 1's y on y1\n"
    append inst "* and each conveyor's and the AGC's avdd on its own pin\n$view"
    append inst "XOSC vo1 vo2 io2 vc vcb agnd ib1 ib2 ib3 ib4 avdd avss y1 dd1 dd2 dd3 dd4 ${cell}_view\n"
    append inst "* each cell's supply through an ammeter\nVdd1 avdd dd1 0\nVdd2 avdd dd2 0\nVdd3 avdd dd3 0\nVdd4 avdd dd4 0\n"
    append inst "* the loop broken at vo1: series voltage injection Vinj (v(m) = v(vo1) + vinj), shunt current\n"
    append inst "* injection Iinj into m; Vb carries i_b into stage 1's y (y1); i_a = -i(Vinj) arrives from vo1\n"
    append inst "Vinj m vo1 dc 0 ac 1\nVb m y1 0\nIinj 0 m dc 0 ac 0\n"
    set t [head $p "loop gain broken at vo1 (double injection), each cell's supply current" ac XOSC $inst]
    append t ".control\nop\nlet ag = v(agnd)\nset agv = \$&ag\nlet fest_ = v(nfest)\nset festv = \$&fest_\nsetplot const\nlet fe = \$festv\n"
    append t [loop_lines $f0]
    append t "destroy all\nsetplot const\n"
    append t "* each cell's supply current: transient at the same vov, kicked near the amplitude, mean over\n"
    append t "* win_periods whole periods (rising zero crossings of vo1) of each ammeter and of the rail\n"
    set n [expr {int([b $p win_periods])}]
    set ts [b $p tune_settle]
    append t "alter @ikick\[pulse\] = [kick_pulse $p [b $p tune_kick_v]]\n"
    set tsa [expr {$ts + ($n + 2) / [b $p f_min]}]
    append t "tran [b $p tstep] [g $tsa] 0 [b $p tmax]\n"
    append t "* results only from a transient that reached its stop time and crossings that were found\n"
    append t "let oki = 0\n"
    append t "let oki = time\[length(time) - 1\] >= [g [expr {$tsa - [b $p tmax] / 2}]]\n"
    append t "if oki > 0\n"
    append t [rises_lines $ts]
    append t "if nup > [expr {$n + 0.5}]\n"
    append t "meas tran ta when v(vo1)=\$agv rise=1 td=[g $ts]\nmeas tran tb when v(vo1)=\$agv rise=[expr {$n + 1}] td=[g $ts]\n"
    append t "set tav = \$&ta\nset tbv = \$&tb\n"
    foreach s {vavdd vdd1 vdd2 vdd3 vdd4} {
        append t "meas tran a_$s avg i($s) from=\$tav to=\$tbv\n"
    }
    foreach {s x} {idd_rail -a_vavdd idd_cc1 a_vdd1 idd_cc2 a_vdd2 idd_cc3 a_vdd3 idd_agc a_vdd4} {
        append t "if length([string trimleft $x -]) > 0\n  let $s = $x\n  echo RESULT $s \$&$s\nend\n"
    }
    append t "end\nend\n"
    append t "destroy all\n.endc\n.end\n"
    dict set out ac $t

    # ---------------------------------------------------------------- mc
    set runs [mc_want]
    set seed [expr {int([b $p mc_seed])}]
    set t [head $p "$runs-run Monte Carlo (mismatch section), the seed set per run: start, f0, THD, quadrature, amplitude, t90" mc]
    append t ".control\nop\nlet ag = v(agnd)\nset agv = \$&ag\nlet fest_ = v(nfest)\nset festv = \$&fest_\nsetplot const\nlet fe = \$festv\n"
    append t "* per run n: setseed $seed + n, mc_source (a new draw), the full run from rest at the deck's vov\n"
    append t "let n = 0\nwhile n < $runs\n"
    append t "  let sd = $seed + n\n  set sdv = \$&sd\n  setseed \$sdv\n  mc_source\n  setplot const\n"
    append t "  set nv = \$&n\n  echo RESULT mc_seed_\$nv \$sdv\n"
    append t [full_run $p "_\$nv"]
    append t "  let n = n + 1\nend\necho RESULT mc_runs \$&n\n.endc\n.end\n"
    dict set out mc $t
    return $out
}

# the extracted top runs only its smoke bench (proc smoke_deck: from rest at tt at the schematic's
# calibrated code, ::ipqosc::flow::smoke); its characterisation at every corner is not run yet (the
# extracted rows stay in spec/unmet.tsv as not run). ::ipqosc::flow::all reads this instead of running
# the pex benches.
variable pex_run smoke

# the smoke run's rows (::ipqosc::flow::smoke): the stored schematic figures at tt it starts from
# (vov: the calibrated code's vov, V; f0: f0 in MHz, the deck's expected f0 = f0 * 1e6 Hz) and the rows
# it compares with them, each by its formula of variable figures (f0 among them: the run's verdict)
variable smoke {
    vov  osc.vov_code
    f0   osc.f0
    rows {osc.f0 osc.amp_vo1 osc.thd_vo1 osc.startup osc.quad_err osc.idd}
}

# smoke_deck --
#   The smoke bench of the top (analysis smoke): the tran bench's full run
#   from rest alone, with no tuning and no calibration. The deck's head
#   (proc head) with its .param vov and .param fest lines set to the given
#   values; the control block measures agnd at the operating point as the
#   tran bench does, reads vov (v(vc) - v(agnd)) and fest (v(nfest)) from the
#   deck, moves vc and vcb to that vov (set_vov), keeps the deck's kick of
#   kick_v on C5 and runs full_run (the same settings of the params' bench
#   dict as the tran bench's full run; fe at least f_min, as there).
# Arguments:
#   p      the cell's params
#   vov    the control voltage vc - agnd (V): the schematic's calibrated code's
#   fest   the expected f0 (Hz): the run's length and windows
# Results:
#   the deck's text; a one-line error when vov or fest is no positive number
proc smoke_deck {p vov fest} {
    foreach {n v} [list vov $vov fest $fest] {
        if {![::ipqosc::spec::finite $v] || $v <= 0} { ::ipqosc::util::fail "smoke deck: $n '$v' is no positive number" }
    }
    set t [head $p "smoke run: the tran bench's full run from rest at the given vov (the schematic's calibrated code), no tuning or calibration" smoke]
    foreach {n v} [list vov [g $vov] fest [g $fest]] {
        if {![regsub -line "^\\.param $n=\\S+\$" $t ".param $n=$v" t]} { ::ipqosc::util::fail "smoke deck: the head has no line '.param $n=...'" }
    }
    append t ".control\nsetplot const\nlet ag = 0\nlet vsm = 0\nlet fe = 0\nop\n"
    append t "let ag = v(agnd)\nlet vsm = v(vc) - v(agnd)\nlet fe = v(nfest)\nset agv = \$&ag\nsetplot const\n"
    append t "if fe < [b $p f_min]\n  let fe = [b $p f_min]\nend\n"
    append t "echo RESULT smoke_vov \$&vsm\necho RESULT smoke_fe \$&fe\n"
    append t "* the full run from rest at vov, the deck's kick ([b $p kick_v] V on C5), as the tran bench's step 3\n"
    append t [set_vov vsm]
    append t "alter @ikick\[pulse\] = [kick_pulse $p [b $p kick_v]]\n"
    append t [full_run $p ""]
    append t ".endc\n.end\n"
    return $t
}

# derive --
#   Computed names from a corner's raw measurements (formulas inline):
#     tran: vov_pred: the sizing's predicted calibration vov at this corner (the window's analysis,
#           spec/milestone.md "Amplitude control"), against the bench's vov_cal (osc.xchk_vcal);
#           cal_pos = (vov_cal - vov_lo)/(vtop - vov_lo) when the calibration reached f0,
#           else the reason "cannot reach f0: f0 at the window's end ..." (FAIL of its row);
#           tune_ratio = f(vtop)/f(vov_lo); tune_nonrise = steps k with f_{k+1} <= f_k (each
#           tune point that yields nothing counts as one); quad_zc = |lag_zc - 90|,
#           quad_dft = |lag_dft - 90|; a run that did not start drops its timing and
#           waveform names with the reason "did not start: ..."
#           grow_xi, grow_margin, grow_n: the margin from the start-up's growth (proc growth_margin);
#           grow_sigma and t50_exp, t90_exp: the growth's exponential exp(l0 + sigma t) (fitted to the
#           half-cycle peaks under 0.25 A) reaches 50 % and 90 % of the amplitude, less the kick time;
#           tune_ratio_dft = fd(vtop)/fd(vov_lo) by the DFT peaks of the end points' runs;
#           a full run that printed no amplitude (its transient stopped short or its meas failed) adds
#           the reason "the full run yielded no amplitude" (every row that reads it FAILs with it)
#     ac:   solver_margin = the equation solver's Routh margin of the sized R and C
#           (ideal conveyors); idd_cells = idd_cc1 + idd_cc2 + idd_cc3 + idd_agc + the bias currents
#     mc:   per run n (mc_*_n): runs that did not start, worst THD, worst quadrature error
#           (the worse of its two measures), their mean and sigma, worst t90, settling, stage-1
#           linearity, f0 mean and sigma, amplitude range, |f0(run 1)/f0(run 0) - 1| (the draws
#           differ); failing runs and their seeds (proc mc_stats)
proc derive {p corner raw} {
    set r $raw
    set f0 [dict get $p f0]
    dict set r k_design [dict get $p k]
    if {[dict exists $p vov_pred $corner]} { dict set r vov_pred [dict get $p vov_pred $corner] }
    set why {}
    if {[dict exists $r cal_reach]} {
        if {[dict get $r cal_reach] > 0 && [dict exists $r vov_cal]} {
            dict set r cal_pos [expr {([dict get $r vov_cal] - [dict get $p vov_lo]) / ([dict get $r vtop] - [dict get $p vov_lo])}]
        } else {
            # f at the window's ends: printed only when measured (0 here: nothing measured there)
            set flo [expr {[dict exists $r f_lo] ? [dict get $r f_lo] : 0}]
            set ftop [expr {[dict exists $r f_top] ? [dict get $r f_top] : 0}]
            if {$flo > $f0} {
                lappend why [format "cannot reach %.4g MHz: f0 at the window's low end (vov %.4g V) is %.4g MHz" [expr {$f0 / 1e6}] [dict get $p vov_lo] [expr {$flo / 1e6}]]
            } else {
                lappend why [format "cannot reach %.4g MHz: f0 at the window's top end (vov %.4g V, vc = agnd + vov <= avdd) is %s" \
                    [expr {$f0 / 1e6}] [dict get $r vtop] [expr {$ftop > 0 ? "[format %.4g [expr {$ftop / 1e6}]] MHz" : "nothing (no oscillation measured there)"}]]
            }
        }
        # the tune points (tune_v$k always printed; tune_f$k only when measured: a point without it counts
        # as a step that does not rise)
        set fs {}
        for {set k 0} {[dict exists $r tune_v$k]} {incr k} { lappend fs [expr {[dict exists $r tune_f$k] ? [dict get $r tune_f$k] : 0}] }
        set nr 0
        foreach a [lrange $fs 0 end-1] b [lrange $fs 1 end] { if {$a <= 0 || $b <= $a} { incr nr } }
        dict set r tune_nonrise $nr
        if {[llength $fs] > 1 && [lindex $fs 0] > 0 && [lindex $fs end] > 0} { dict set r tune_ratio [expr {[lindex $fs end] / [lindex $fs 0]}] }
        # the same ratio by the DFT peaks of the end points' runs (osc.xchk_tuning)
        set ke [expr {[llength $fs] - 1}]
        if {$ke > 0 && [dict exists $r tune_fd0] && [dict exists $r tune_fd$ke] && [dict get $r tune_fd0] > 0} {
            dict set r tune_ratio_dft [expr {[dict get $r tune_fd$ke] / [dict get $r tune_fd0]}]
        }
    }
    if {[dict exists $r t_end] && ![dict exists $r started]} {
        lappend why "the full run yielded no amplitude: its transient did not reach its stop time or its amplitude measurements failed"
    }
    if {[dict exists $r started]} {
        if {[dict get $r started] > 0} {
            if {[dict exists $r lag_zc]} { dict set r quad_zc [expr {abs([dict get $r lag_zc] - 90)}] }
            if {[dict exists $r lag_dft]} { dict set r quad_dft [expr {abs([dict get $r lag_dft] - 90)}] }
        } else {
            foreach k [dict keys $r] {
                if {$k ni {started amp_end amp_prev t_end} && ![string match tune_* $k] && ![string match cal_* $k] && $k ni {vtop f_lo f_top code vov_code f_code vov_cal cal_pos tune_ratio tune_nonrise}} {
                    if {![string match _* $k] && ![string match mc_* $k] && ![string match loop_* $k] && ![string match idd_* $k]} { dict unset r $k }
                }
            }
            lappend why [format "did not start: vo1 amplitude %.3g mV at %.3g us (and %.3g mV one window before) from a %.3g mV kick" \
                [expr {[dict get $r amp_end] * 1e3}] [expr {[dict get $r t_end] * 1e6}] [expr {[dict get $r amp_prev] * 1e3}] [expr {[b $p kick_v] * 1e3}]]
        }
    }
    # a run that started but whose window crossings were not found prints no f0 nor what reads the window
    # (an f0 <= 0 from an older bench: its window names dropped too)
    set nowin [expr {[dict exists $r started] && [dict get $r started] > 0 && ![dict exists $r f0_zc] && ![dict exists $r lag_zc] && ![dict exists $r thd_v1]}]
    if {$nowin || ([dict exists $r f0_zc] && [dict get $r f0_zc] <= 0)} {
        foreach nm {f0_zc lag_zc lag_dft thd_v1 thd_v2 h1_v1 h1_v2 f0_dft ph_s1 ph_s2 ph_int ph_x1 clip quad_zc quad_dft} { dict unset r $nm }
        lappend why [format "no f0 window: its zero crossings were not found within %d periods at the expected f0 (the run's frequency is far below it)" \
            [expr {int([b $p win_periods]) + 3}]]
    }
    if {[llength $why]} {
        set e [join $why "; "]
        if {[dict exists $r _err:tran]} { set e "[dict get $r _err:tran]; $e" }
        dict set r _err:tran $e
    }
    if {[dict exists $r amp1] && [dict exists $r grow_a2]} {
        set gm [growth_margin $p $r]
        if {$gm ne ""} {
            lassign $gm g_xi g_m g_n g_s g_l0
            dict set r grow_xi $g_xi; dict set r grow_margin $g_m; dict set r grow_n $g_n; dict set r grow_sigma $g_s
            # the growth's exponential a(t) = exp(l0 + sigma t) extrapolated to 50 % and 90 % of the amplitude,
            # less the kick time (osc.xchk_t50: the level crossings t50, t90 against it)
            if {$g_s > 0} {
                foreach x {50 90} { dict set r t${x}_exp [expr {(log($x / 100.0 * [dict get $r amp1]) - $g_l0) / $g_s - 20e-9}] }
            }
        }
    }
    if {[dict exists $r loop_margin]} {
        set d [::ipqosc::cells::mosc_osc::solver_point $p]
        dict set r solver_margin [expr {[dict get [::ipqosc::osc::solve $d] margin] * 100}]
    }
    if {[dict exists $r idd_cc1] && [dict exists $r idd_cc2] && [dict exists $r idd_cc3] && [dict exists $r idd_agc]} {
        lassign [dict get $p ib] i1 i2 i3 i4
        dict set r idd_cells [expr {[dict get $r idd_cc1] + [dict get $r idd_cc2] + [dict get $r idd_cc3] + [dict get $r idd_agc] + $i1 + $i2 + $i3 + $i4}]
    }
    if {[dict exists $r mc_runs] || [dict exists $r mc_seed_0]} { set r [mc_stats $p $r] }
    return $r
}

# growth_margin --
#   The Routh margin from the start-up's growth, independent of the AC loop
#   gain: the half-cycle peaks a_k (times t_k, crossings c_k) of vo1 about its
#   rest value with 2 kick_v < a_k < 0.25 A (the loop still linear); sigma =
#   least-squares slope of ln a_k over t_k, omega = pi / mean(c_{k+1} - c_k),
#   xi = sigma/omega. With equal R and C2 = C4, C5 = C/k the loop's equation
#   is x (1 + x)^2 / k + P = 0 in x = s R C, P_crit = 2/k, so the growing root
#   x = a (xi + j) has arg x + 2 arg(1 + x) = pi (bisection on a) and
#   1 + margin = P/P_crit = |x (1 + x)^2| / 2, whatever R, C and k.
# Results:
#   {xi margin-% points sigma}, or "" with fewer than 3 points (sigma in 1/s:
#   the envelope's growth rate, read by osc.xchk_t50)
proc growth_margin {p r} {
    set lo [expr {2 * [b $p kick_v]}]
    set hi [expr {0.25 * [dict get $r amp1]}]
    set ts {}; set ls {}; set cs {}
    for {set k 2} {[dict exists $r grow_a$k]} {incr k} {
        set a [dict get $r grow_a$k]
        if {$a > $lo && $a < $hi} {
            lappend ts [dict get $r grow_t$k]; lappend ls [expr {log($a)}]; lappend cs [dict get $r grow_c$k]
        }
    }
    set n [llength $ts]
    if {$n < 3} { return "" }
    set mt [expr {[::tcl::mathop::+ {*}$ts] / $n}]
    set ml [expr {[::tcl::mathop::+ {*}$ls] / $n}]
    set sxy 0; set sxx 0
    foreach t $ts l $ls { set sxy [expr {$sxy + ($t - $mt) * ($l - $ml)}]; set sxx [expr {$sxx + ($t - $mt) ** 2}] }
    set sigma [expr {$sxy / $sxx}]
    set half [expr {([lindex $cs end] - [lindex $cs 0]) / ($n - 1)}]
    set omega [expr {acos(-1) / $half}]
    set xi [expr {$sigma / $omega}]
    set pi [expr {acos(-1)}]
    # f(a) = atan2(1, xi) + 2 atan2(a, 1 + a xi) - pi rises with a
    set a0 1e-6; set a1 100.0
    for {set i 0} {$i < 200} {incr i} {
        set am [expr {sqrt($a0 * $a1)}]
        if {atan2(1, $xi) + 2 * atan2($am, 1 + $am * $xi) - $pi > 0} { set a1 $am } else { set a0 $am }
    }
    set re [expr {$am * $xi}]; set im $am
    # |x (1 + x)^2| = |x| |1 + x|^2
    set mag [expr {hypot($re, $im) * (hypot(1 + $re, $im) ** 2)}]
    return [list $xi [expr {($mag / 2 - 1) * 100}] $n $sigma [expr {$ml - $sigma * $mt}]]
}

# mc_stats --
#   The Monte Carlo figures from the per-run names (see derive). Every worst,
#   least and greatest over the runs through ::ipqosc::spec::worst/least/
#   greatest (the worst under the gating row's limits); a run without a value
#   (it did not start, or its transient or a measurement yielded nothing) puts
#   a failure naming it among the values, so the gated row FAILs with it. A
#   Monte Carlo that ran fewer runs than it asks for (proc mc_want) FAILs every
#   one of its rows with that reason.
proc mc_stats {p r} {
    variable figures
    set want [mc_want]
    set n [expr {[dict exists $r mc_runs] ? int([dict get $r mc_runs]) : 0}]
    set seeds 0
    while {[dict exists $r mc_seed_$seeds]} { incr seeds }
    # the runs that ran: the loop's end count, at most the seeds printed (the seeds alone when ngspice
    # stopped inside the loop and printed no end count)
    set ran [expr {[dict exists $r mc_runs] ? [::ipqosc::spec::least [list $n $seeds]] : $seeds}]
    if {$ran < $want} {
        set why [format "the Monte Carlo ran %d of the %d runs it asks for (spec/conditions.tsv %s)%s" $ran $want \
            [expr {$want == [::ipqosc::spec::cond osc_mc_runs] ? "osc_mc_runs" : "osc_mc_runs_short"}] \
            [expr {[dict exists $r mc_runs] ? "" : ": it printed no end count (ngspice stopped inside it)"}]]
        foreach {id cs ans formula} $figures {
            if {$cs ne "mc"} continue
            foreach nm [regexp -all -inline {\$\w+} $formula] { dict set r [string range $nm 1 end] [::ipqosc::spec::failure $why] }
        }
        dict set r mc_fails $why
        return $r
    }
    set nost 0
    set fs {}; set amps {}; set fails {}; set thds {}; set quads {}; set t90s {}; set settles {}; set lins {}
    set mthd {}; set mquad {}
    set qrow [::ipqosc::spec::row osc.quad_err]
    set alo [::ipqosc::spec::limit osc.agc_amp min]
    set ahi [::ipqosc::spec::limit osc.agc_amp max]
    for {set k 0} {$k < $n} {incr k} {
        set seed [expr {[dict exists $r mc_seed_$k] ? [dict get $r mc_seed_$k] : "?"}]
        set bad {}
        set none ""
        if {![dict exists $r started_$k]} {
            set none "the full run yielded no amplitude (its transient or measurement failed)"
        } elseif {[dict get $r started_$k] <= 0} {
            set none "did not start"
        } else {
            foreach nm {f0_zc thd_v1 lag_zc lag_dft t90 amp1 settle x1_y1} {
                if {![dict exists $r ${nm}_$k]} { lappend bad "no $nm" }
            }
            if {[llength $bad]} { set none [join $bad ", "] }
        }
        if {$none ne ""} {
            incr nost
            lappend fails "run $k seed $seed: $none"
            set f [::ipqosc::spec::failure "Monte Carlo run $k seed $seed: $none"]
            foreach l {thds quads t90s settles lins amps} { lappend $l $f }
            continue
        }
        set q [::ipqosc::spec::worst $qrow [list [expr {abs([dict get $r lag_zc_$k] - 90)}] [expr {abs([dict get $r lag_dft_$k] - 90)}]]]
        set th [dict get $r thd_v1_$k]
        set tt [expr {[dict get $r t90_$k] * 1e6}]
        set st [expr {[dict get $r settle_$k] * 1e6}]
        set am [expr {[dict get $r amp1_$k] * 1e3}]
        set xy [dict get $r x1_y1_$k]
        lappend fs [dict get $r f0_zc_$k]
        lappend amps [dict get $r amp1_$k]
        lappend thds $th; lappend quads $q; lappend t90s $tt; lappend settles $st; lappend lins $xy
        lappend mthd $th; lappend mquad $q
        foreach {row v msg} [list osc.mc_thd $th [format "THD %.3g %%" $th] osc.mc_quad $q [format "quadrature error %.3g deg" $q] \
                osc.mc_t90 $tt [format "t90 %.3g us" $tt] osc.mc_settle $st [format "AGC settling %.3g us" $st] \
                osc.agc_amp $am [format "vo1 amplitude %.3g mV outside %s..%s mV" $am $alo $ahi] osc.mc_linear $xy [format "stage 1 clips (x/y swing %.3g)" $xy]] {
            if {![lindex [::ipqosc::spec::judge [::ipqosc::spec::row $row] $v] 0]} { lappend bad $msg }
        }
        if {[llength $bad]} { lappend fails "run $k seed $seed: [join $bad {, }]" }
    }
    dict set r mc_nostart $nost
    dict set r mc_nruns $n
    dict set r mc_nfail [llength $fails]
    dict set r mc_fails [join $fails "; "]
    if {$n > 0} {
        dict set r mc_thd [::ipqosc::spec::worst [::ipqosc::spec::row osc.mc_thd] $thds]
        dict set r mc_quad [::ipqosc::spec::worst [::ipqosc::spec::row osc.mc_quad] $quads]
        dict set r mc_t90 [::ipqosc::spec::worst [::ipqosc::spec::row osc.mc_t90] $t90s]
        dict set r mc_settle [::ipqosc::spec::worst [::ipqosc::spec::row osc.mc_settle] $settles]
        dict set r mc_linear [::ipqosc::spec::worst [::ipqosc::spec::row osc.mc_linear] $lins]
        dict set r mc_amp_min [::ipqosc::spec::least $amps]
        dict set r mc_amp_max [::ipqosc::spec::greatest $amps]
    }
    if {[llength $fs]} {
        set m [expr {[::tcl::mathop::+ {*}$fs] / [llength $fs]}]
        dict set r mc_f0_mean $m
        if {[llength $fs] > 1} {
            set v 0
            foreach f $fs { set v [expr {$v + ($f - $m) ** 2}] }
            dict set r mc_f0_sigma [expr {sqrt($v / ([llength $fs] - 1)) / $m * 100}]
        }
        foreach {nm xs} [list thd $mthd quad $mquad] {
            set mx [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}]
            dict set r mc_${nm}_mean $mx
            if {[llength $xs] > 1} {
                set v 0
                foreach x $xs { set v [expr {$v + ($x - $mx) ** 2}] }
                dict set r mc_${nm}_sigma [expr {sqrt($v / ([llength $xs] - 1))}]
            }
        }
    }
    # two draws differ: runs 0 and 1 (each with its f0)
    if {[dict exists $r f0_zc_0] && [dict exists $r f0_zc_1] && [dict get $r f0_zc_0] > 0} {
        dict set r mc_differ [expr {abs([dict get $r f0_zc_1] / [dict get $r f0_zc_0] - 1) * 100}]
    }
    return $r
}

# figures: row corners analyses formula (an expr over raw and derived names; worst/least/greatest
# through ::ipqosc::spec::extreme: worst() takes the limits of the row being computed)
variable figures {
    osc.f0            all tran    {$f0_zc / 1e6}
    osc.cal_reach     all tran    {$cal_pos}
    osc.cal_code      all tran    {$code}
    osc.xchk_vcal     all tran    {abs($vov_cal - $vov_pred) * 1e3}
    osc.vov_code      all tran    {$vov_code}
    osc.tuning        all tran    {$tune_ratio}
    osc.tuning_mono   all tran    {$tune_nonrise}
    osc.tune_v0       all tran    {$tune_v0}
    osc.tune_f0       all tran    {$tune_f0 / 1e6}
    osc.tune_v1       all tran    {$tune_v1}
    osc.tune_f1       all tran    {$tune_f1 / 1e6}
    osc.tune_v2       all tran    {$tune_v2}
    osc.tune_f2       all tran    {$tune_f2 / 1e6}
    osc.tune_v3       all tran    {$tune_v3}
    osc.tune_f3       all tran    {$tune_f3 / 1e6}
    osc.tune_v4       all tran    {$tune_v4}
    osc.tune_f4       all tran    {$tune_f4 / 1e6}
    osc.quad_err      all tran    {worst($quad_zc, $quad_dft)}
    osc.quad_zc       all tran    {$quad_zc}
    osc.quad_dft      all tran    {$quad_dft}
    osc.thd_vo1       all tran    {$thd_v1}
    osc.thd_vo2       all tran    {$thd_v2}
    osc.startup       all tran    {$t90 * 1e6}
    osc.agc_settle    all tran    {$settle * 1e6}
    osc.agc_overshoot all tran    {$overshoot}
    osc.agc_ripple    all tran    {$ripple}
    osc.agc_amp       all tran    {$amp1 * 1e3}
    osc.agc_linear    all tran    {$x1_y1}
    osc.agc_vagc      all tran    {$vagc}
    osc.agc_vripple   all tran    {$vagc_pp}
    osc.amp_vo1       all tran    {$amp1 * 1e3}
    osc.amp_vo2       all tran    {$amp2 * 1e3}
    osc.amp_end       all tran    {$amp_end * 1e3}
    osc.amp_ratio     all tran    {$amp1 / $amp2}
    osc.amp_k         all tran    {$amp2 / $amp1 * $k_design}
    osc.idd           all tran    {$idd * 1e3}
    osc.s1_xy         all tran    {$x1_y1}
    osc.s1_clip       all tran    {$clip * 100}
    osc.ph_s1         all tran    {$ph_s1}
    osc.ph_s2         all tran    {$ph_s2}
    osc.ph_int        all tran    {$ph_int}
    osc.ph_x1         all tran    {$ph_x1}
    osc.margin        all ac      {$loop_margin}
    osc.loop_f        all ac      {$loop_f / 1e6}
    osc.margin_solver all ac      {$solver_margin}
    osc.pull          all {tran ac} {($f0_zc / $loop_f - 1) * 100}
    osc.margin_growth all tran    {$grow_margin}
    osc.xchk_margin   all {tran ac} {abs((1 + $grow_margin / 100) / (1 + $loop_margin / 100) - 1) * 100}
    osc.xchk_f0       all tran    {abs($f0_dft / $f0_zc - 1) * 100}
    osc.xchk_thd      all tran    {$thd_four / $thd_v1}
    osc.xchk_t90      all tran    {abs($t90n - $t90) * 1e6}
    osc.xchk_amp      all tran    {abs($amp1 / $h1_v1 - 1) * 100}
    osc.xchk_idd      all {tran ac} {abs($idd / $idd_cells - 1) * 100}
    osc.xchk_quad     all tran    {abs($lag_zc - $lag_dft)}
    osc.xchk_tuning   all tran    {abs($tune_ratio_dft / $tune_ratio - 1) * 100}
    osc.xchk_t50      all tran    {worst(abs($t50 - $t50_exp) * 1e6, abs($t90 - $t90_exp) * 1e6)}
    osc.xchk_amp2     all tran    {abs($amp2 / $h1_v2 - 1) * 100}
    osc.xchk_amp_ratio all tran   {abs(($amp1 / $amp2) / ($h1_v1 / $h1_v2) - 1) * 100}
    osc.mc_nostart    mc  mc      {$mc_nostart}
    osc.mc_thd        mc  mc      {$mc_thd}
    osc.mc_quad       mc  mc      {$mc_quad}
    osc.mc_t90        mc  mc      {$mc_t90}
    osc.mc_settle     mc  mc      {$mc_settle}
    osc.mc_linear     mc  mc      {$mc_linear}
    osc.mc_agc_amp_min mc mc      {$mc_amp_min * 1e3}
    osc.mc_agc_amp_max mc mc      {$mc_amp_max * 1e3}
    osc.mc_thd_mean   mc  mc      {$mc_thd_mean}
    osc.mc_thd_sigma  mc  mc      {$mc_thd_sigma}
    osc.mc_quad_mean  mc  mc      {$mc_quad_mean}
    osc.mc_quad_sigma mc  mc      {$mc_quad_sigma}
    osc.mc_f0_mean    mc  mc      {$mc_f0_mean / 1e6}
    osc.mc_f0_sigma   mc  mc      {$mc_f0_sigma}
    osc.mc_amp_min    mc  mc      {$mc_amp_min * 1e3}
    osc.mc_amp_max    mc  mc      {$mc_amp_max * 1e3}
    osc.mc_differ     mc  mc      {$mc_differ}
    osc.mc_fails      mc  mc      {$mc_nfail}
}

# notes --
#   Lines kept beside a stage's results (run/mosc_osc/<stage>.notes): per corner
#   the calibration (tune points, secant steps, code) and why a corner failed;
#   the Monte Carlo's failing runs with their seeds.
proc notes {stage raw} {
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells mosc_osc mosc_osc.params]]
    set out [list "# mosc_osc $stage: calibration per corner and the Monte Carlo's failing runs (written by ipqosc sim)"]
    dict for {c m} $raw {
        set m [derive $p $c $m]
        if {$c eq "mc"} {
            if {[dict exists $m mc_nruns]} {
                lappend out "mc: [dict get $m mc_nruns] runs, [dict get $m mc_nfail] failing[expr {[dict get $m mc_nfail] ? ": [dict get $m mc_fails]" : ""}]"
            }
            continue
        }
        set tp {}
        for {set k 0} {[dict exists $m tune_f$k]} {incr k} {
            lappend tp [format "%.4g V %.4g MHz" [dict get $m tune_v$k] [expr {[dict get $m tune_f$k] / 1e6}]]
        }
        set cal {}
        for {set k 1} {[dict exists $m cal_v$k]} {incr k} {
            lappend cal [format "%.5g V %.5g MHz" [dict get $m cal_v$k] [expr {[dict get $m cal_f$k] / 1e6}]]
        }
        set l "$c: tune [join $tp {, }]"
        if {[llength $cal]} { append l "; secant [join $cal {, }]" }
        if {[dict exists $m code]} { append l [format "; code %d (vov %.4g V)" [expr {int([dict get $m code])}] [dict get $m vov_code]] }
        if {[dict exists $m _err:tran]} { append l "; [dict get $m _err:tran]" }
        lappend out $l
    }
    return $out
}

# convergence: the analysis, the params with the time step halved, and the
# figures compared with their tolerance {name scale tol} (|a - b| * scale <= tol:
# f0 within 0.1 %, THD within 0.05 points, issue 13)
variable converge {
    analysis tran
    figures {f0_zc {rel 0.1} thd_v1 {abs 0.05}}
    report {f0_zc thd_v1 thd_v2 lag_zc lag_dft t90 amp1}
}
proc halve_step {p} {
    dict set p bench tmax [expr {[b $p tmax] / 2}]
    return $p
}
