# ccii_bench.tcl -- the benches of the current conveyors and the rules that
# turn their measurements into spec figures (sourced by ::ipqosc::cell::load
# into ::ipqosc::cells::ccii; moccii's bench file calls the procs here).
# One DUT per deck and one ngspice process per deck (variable alone): every
# deck holds the conveyor once, at one bias point k of params ib_uses, with
# x loaded by the oscillator's R (params r_load) and each z held at agnd by
# an ammeter; its avdd pin has its own ammeter. Raw names carry the suffix
# _b<k> and, per output, _<z>. Decks (analysis names carry k):
#   ac<k>    beta (|Vx/Vy|, phase) at f0, -3 dB bandwidth, alpha = Iz/Ix per z
#            (magnitude, phase, sign), |Iz R / Vy|; then, y at agnd and 1 A AC
#            into x, Rx = Re(1/(1/Zin - 1/R)) at f0 and 1 kHz
#   loop<k>  the follower's loop broken at the gate of the pair's x-side input
#            device (variable breaks: the bench view <cell>_brk), Tian's double
#            injection: loop gain, unity-gain frequency, phase margin, gain
#            margin; and a step of the same series injection source (the response
#            at x is Tv/(1+Tv): the closed loop's poles), whose overshoot maps to
#            a 2nd-order phase margin (the cross-check)
#   dc<k>    offset, supply current; the linear range with x into 10 R
#            (|beta/beta(agnd) - 1| <= 1 %); alpha by a DC transfer; Rx by a DC
#            slope; the x-current limit (x forced -+150 mV off agnd through
#            1 ohm); Rz per z at agnd and agnd +- the swing
#   thd<k>   THD of x and z at 0.75 Ib R (x into R)
#   zc<k>    beta's phase by zero crossings (20 mV sine)
#   step<k>  the follower's 5 mV step (overshoot, reported)
#   big<k>   the limit by a large-signal transient (0.3 V on y, x into R/2.5)
#   mc<k>    fixed-seed Monte Carlo (mc_runs runs, the seed set per run: mc_seed
#            + 1000 (k - 1) + n): per run offset, beta, alpha per z, the limit
#            each direction; the rows where matching matters gate in every run
package require ipqosc::bench
package require ipqosc::loop

variable area_row cc.area
# one DUT per deck, one ngspice process per deck
variable alone 1
# the loop-gain bench view: the gates of the pair's x-side device (pfet_01v8_lvt,
# gate on x) moved to a new pin xg (::ipqosc::bench::dut_text)
variable breaks {{ccii x sky130_fd_pr__pfet_01v8_lvt xg}}

# mc_runs / seed from spec/conditions.tsv
proc nz {p} { return [lmap o [dict get $p outputs] {lindex $o 0}] }

# dut --
#   The one instance of a deck: y and x nodes given, outputs held at agnd
#   through ammeters Vz_<z>, its ibias source Iib and avdd ammeter Vdd; sub
#   is the subckt (the cell, or its loop-break view with the extra pin).
proc dut {p y x ib {sub ""} {extra ""}} {
    set cell [dict get $p cell]
    if {$sub eq ""} { set sub $cell }
    set t "Iib avdd ibn dc [format %.6g $ib]\nVdd avdd dd 0\n"
    set zs {}
    foreach z [nz $p] {
        append t "Vz_$z z_$z agnd 0\n"
        lappend zs z_$z
    }
    append t "Xd $y $x [join $zs { }] ibn dd avss $extra $sub\n"
    return [string map {"  " " "} $t]
}

proc head {p what an} {
    set cell [dict get $p cell]
    set t "* ${cell}_tb-$an -- $what (written by ipqosc bench)\n"
    append t [::ipqosc::bench::rails]
    append t "* this corner's agnd and rail come from corner.spice; one DUT at one bias point (params ib_uses: [dict get $p ib_uses] A)\n"
    return $t
}

# agnd from an operating point, as a variable for the sweeps
proc agnd_lines {} {
    return "op\nlet ag = v(agnd)\nset agv = \$&ag\n"
}

# tran_head --
#   Head of a transient deck at bias point k: y driven by Vy (the given
#   transient source, around agnd), x into rl to agnd, the tight tolerances,
#   agnd from an op and the transient itself (the .control block left open).
proc tran_head {p k ib what an note src rl tstep tstop} {
    set t [head $p "bias point $k (ibias [format %.6g $ib] A): $what" $an$k]
    append t "${note}Vy y agnd dc 0 $src\nRl x agnd $rl\n[dut $p y x $ib]"
    append t ".options reltol=1e-4 vntol=1e-7 abstol=1e-13\n"
    append t ".control\n[agnd_lines]tran $tstep $tstop 0 $tstep\n"
    return $t
}

proc benches {p} {
    set f0 [dict get $p f0]
    set r [dict get $p r_load]
    set ibs [dict get $p ib_uses]
    set zs [nz $p]
    set cell [dict get $p cell]
    set sgn [dict create]
    foreach o [dict get $p outputs] { dict set sgn [lindex $o 0] [expr {[lindex $o 1] eq "p" ? 1 : -1}] }
    set out [dict create]
    set per [expr {1.0 / $f0}]
    set k 0
    foreach ib $ibs {
        incr k
        set ibf [format %.6g $ib]

        # ------------------------------------------------------------ ac<k>
        set t [head $p "bias point $k (ibias $ibf A): beta, bandwidth, alpha per z, |Iz R/Vy|, Rx (AC)" ac$k]
        append t "* y driven (ac 1), x into R; then y at agnd (ac 0) and 1 A AC into x (Iin)\n"
        append t "Vy y agnd dc 0 ac 1\nRl x agnd $r\nIin 0 x dc 0 ac 0\n[dut $p y x $ib]"
        append t ".control\nac dec 50 1e3 1e10\n"
        append t "* B = Vx/Vy; beta = |B(f0)|, beta_ph = phase in deg; bw where |B| = |B(1 kHz)|/sqrt(2)\n"
        append t "let b = v(x) / v(y)\nlet bm = mag(b)\nlet bp = cph(b) * 180 / pi\n"
        append t "meas ac beta_b$k find bm at=$f0\nmeas ac bph_b$k find bp at=$f0\n"
        append t "let b3 = bm\[0\] / sqrt(2)\nmeas ac bw_b$k when bm=\$&b3 fall=1\n"
        foreach v {beta bph bw} { append t "echo RESULT ${v}_b$k \$&${v}_b$k\n" }
        foreach z $zs {
            append t "* alpha_$z = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|\n"
            append t "let a$z = i(vz_$z) / (v(x) / $r)\nlet am$z = mag(a$z)\nlet ap$z = cph(a$z) * 180 / pi\nlet ar$z = real(a$z)\n"
            append t "let g$z = mag(i(vz_$z)) * $r / mag(v(y))\n"
            foreach {n v} [list am_${z}_b$k am$z ap_${z}_b$k ap$z ar_${z}_b$k ar$z gain_${z}_b$k g$z] {
                append t "meas ac $n find $v at=$f0\necho RESULT $n \$&$n\n"
            }
        }
        append t "* Rx = Re(1 / (1/Zin - 1/R)), Zin = v(x) / 1 A (y at agnd), at f0 and at 1 kHz\n"
        append t "alter @vy\[acmag\] = 0\nalter @iin\[acmag\] = 1\nac dec 50 1e3 1e10\n"
        append t "let zx = 1 / (1 / v(x) - 1 / $r)\nlet rxr = real(zx)\n"
        append t "meas ac rx_b$k find rxr at=$f0\nlet rx1k_b$k = rxr\[0\]\n"
        foreach v {rx rx1k} { append t "echo RESULT ${v}_b$k \$&${v}_b$k\n" }
        append t ".endc\n.end\n"
        dict set out ac$k $t

        # ------------------------------------------------------------ loop<k>
        set t [head $p "bias point $k (ibias $ibf A): the follower's loop broken at the x-side input gate: Tian's loop gain and phase margin; the step of the injection source" loop$k]
        append t "* the bench view ${cell}_brk (dut.spice): the x-side input device's gates on pin xg; the loop is closed through the\n"
        append t "*   series injection source from x (the driving side: the output branches, R) to xg (the gate: no DC current, so\n"
        append t "*   the operating point is the cell's own). y at agnd, x into R, each z at agnd.\n"
        append t "Vy y agnd dc 0\nRl x agnd $r\n[dut $p y x $ib ${cell}_brk xg]"
        # the injection step: 2 mV, small signal against the follower's linear range (cc.lin >= 333 mV), 10 ps edge
        set lstep 0.002
        append t [::ipqosc::loop::step_elements lg$k x xg $lstep 1e-11]
        append t ".control\n"
        append t [::ipqosc::loop::tian_control lg$k 1e3 1e10 50]
        append t "* the step: [expr {1e3 * $lstep}] mV on the injection source, 100 ns (>= 20 / fu)\n"
        append t [::ipqosc::loop::step_control lg$k $lstep 1e-7]
        append t ".endc\n.end\n"
        dict set out loop$k $t

        # ------------------------------------------------------------ dc<k>
        set sw [dict get $p z_swing]
        set t [head $p "bias point $k (ibias $ibf A): offset, supply current, linear range, alpha (DC transfer), Rx (DC slope), x-current limit, Rz" dc$k]
        append t "* y from Vy; x into Rl to Vl (agnd); Iin into x; each z on its ammeter (Vz_<z> from z to agnd)\n"
        append t "Vy y 0 dc {agnd}\nRl x l $r\nVl l 0 dc {agnd}\nIin 0 x dc 0\n[dut $p y x $ib]"
        append t ".control\n[agnd_lines]"
        append t "* offset Vx - Vy (mV) with x into R; supply current = I(avdd pin) + ibias (uA)\n"
        append t "let vos_b$k = (v(x) - v(y)) * 1e3\nlet idd_b$k = (i(vdd) + $ibf) * 1e6\n"
        append t "echo RESULT vos_b$k \$&vos_b$k\necho RESULT idd_b$k \$&idd_b$k\n"
        append t "let ya = ag - 0.4\nlet yb = ag + 0.4\nset yav = \$&ya\nset ybv = \$&yb\n"
        append t "let xa = ag - 0.15\nlet xb = ag + 0.15\nset xav = \$&xa\nset xbv = \$&xb\nsetplot const\n"
        append t "* linear range: x into 10 R (small x current; the x current's own range is the limit row); y from agnd - 0.4 V to\n"
        append t "*   agnd + 0.4 V in 10 mV steps (index 40 = agnd); beta(v) = dVx/dVy (central difference); from agnd outwards while\n"
        append t "*   |beta/beta(agnd) - 1| <= 1 %\n"
        append t "alter rl = [expr {10 * $r}]\ndc vy \$yav \$ybv 0.01\n"
        append t "let vx = v(x)\nlet bb = vx * 0\nlet n = 1\nwhile n < 80\n  let bb\[n\] = (vx\[n+1\] - vx\[n-1\]) / 0.02\n  let n = n + 1\nend\n"
        append t "let b0 = bb\[40\]\nlet up = 0\nlet n = 40\nwhile n < 79\n  if abs(bb\[n\] / b0 - 1) > 0.01\n    break\n  end\n  let up = (n - 40) * 10\n  let n = n + 1\nend\n"
        append t "let dn = 0\nlet n = 40\nwhile n > 0\n  if abs(bb\[n\] / b0 - 1) > 0.01\n    break\n  end\n  let dn = (40 - n) * 10\n  let n = n - 1\nend\n"
        append t "let lin_up_b$k = up\nlet lin_dn_b$k = dn\necho RESULT lin_up_b$k \$&lin_up_b$k\necho RESULT lin_dn_b$k \$&lin_dn_b$k\n"
        append t "alter rl = $r\ndc vy \$yav \$ybv 0.01\n"
        foreach z $zs {
            append t "* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = (v(x) - v(l))/R\n"
            append t "let adc_${z}_b$k = (i(vz_$z)\[42\] - i(vz_$z)\[38\]) / ((v(x)\[42\] - v(x)\[38\]) / $r)\necho RESULT adc_${z}_b$k \$&adc_${z}_b$k\n"
        }
        append t "* Rx by DC slope (y at agnd): Zin = dVx/dI over -+1 uA into x; Rx = 1/(1/Zin - 1/R)\n"
        append t "dc iin -1e-6 1e-6 1e-7\nlet zin = (v(x)\[20\] - v(x)\[0\]) / 2e-6\nlet rxdc_b$k = 1 / (1 / zin - 1 / $r)\necho RESULT rxdc_b$k \$&rxdc_b$k\n"
        append t "* x-current limit: x forced through Rl = 1 ohm to Vl at agnd - 0.15, agnd, agnd + 0.15 V; out of x at agnd - 0.15 V\n"
        append t "*   (the conveyor sources its most; it flows through Vl, i(vl) > 0), into x at agnd + 0.15 V (sinks its most), in uA\n"
        append t "alter rl = 1\ndc vl \$xav \$xbv 0.15\nlet ilp_b$k = i(vl)\[0\] * 1e6\nlet iln_b$k = -i(vl)\[2\] * 1e6\n"
        append t "echo RESULT ilp_b$k \$&ilp_b$k\necho RESULT iln_b$k \$&iln_b$k\nalter rl = $r\n"
        foreach z $zs {
            append t "* Rz of $z: dV/dI over +-10 mV at agnd - $sw, agnd, agnd + $sw V (kohm), the least of the three (op at each)\n"
            append t "setplot const\nlet rzm = 1e30\n"
            foreach c [list "-$sw" "0" "$sw"] {
                append t "alter vz_$z dc = [expr {$c - 0.01}]\nop\nlet ia = i(vz_$z)\nset iav = \$&ia\nalter vz_$z dc = [expr {$c + 0.01}]\nop\nlet ib2 = i(vz_$z)\n"
                append t "let rr = abs(0.02 / (ib2 - \$iav))\nset rrv = \$&rr\nsetplot const\nif \$rrv < rzm\n  let rzm = \$rrv\nend\n"
            }
            append t "alter vz_$z dc = 0\n"
            append t "let rz_${z}_b$k = rzm / 1e3\necho RESULT rz_${z}_b$k \$&rz_${z}_b$k\n"
        }
        append t ".endc\n.end\n"
        dict set out dc$k $t

        # ------------------------------------------------------------ transients
        set spp 256
        set np 4
        set tstep [format %.4g [expr {$per / $spp}]]
        set tstop [format %.4g [expr {($np + 6) * $per}]]
        set vt [format %.4g [expr {0.75 * $ib * $r}]]

        set t [tran_head $p $k $ib "THD of x and each z at 0.75 Ib R" thd "* y: sine $vt V (= 0.75 Ib R) at f0; x into R\n" "sin(0 $vt $f0)" $r $tstep $tstop]
        append t "* THD of x and of each z current by coherent DFT over the last $np periods\nlinearize\n"
        append t "let x0 = [expr {6 * $spp}]\nlet x1 = x0 + [expr {$np * $spp}] - 1\n"
        append t "let x = v(x)\[x0,x1\] - \$agv\n[::ipqosc::bench::thd_dft x $np $spp]let thdx_b$k = thd_dft\necho RESULT thdx_b$k \$&thdx_b$k\n"
        foreach z $zs {
            append t "let x = i(vz_$z)\[x0,x1\]\n[::ipqosc::bench::thd_dft x $np $spp]let thdz_${z}_b$k = thd_dft\necho RESULT thdz_${z}_b$k \$&thdz_${z}_b$k\n"
        }
        append t ".endc\n.end\n"
        dict set out thd$k $t

        set t [tran_head $p $k $ib "beta's phase by zero crossings" zc "* y: 20 mV sine at f0; x into R\n" "sin(0 0.02 $f0)" $r $tstep $tstop]
        append t "* crossings 6..9 of y and x through agnd, rising and falling averaged (an offset moves them in opposite directions),\n"
        append t "*   each (t_x - t_y) f0 taken within half a period, phase = -mean(t_x - t_y) f0 360 deg\n"
        append t "let ph = 0\n"
        foreach c {6 7 8 9} {
            foreach e {rise fall} {
                append t "meas tran ty$e$c when v(y)=\$agv $e=$c\nmeas tran tx$e$c when v(x)=\$agv $e=$c\n"
                append t "let d = (tx$e$c - ty$e$c) * $f0\nlet d = d - floor(d + 0.5)\nlet ph = ph - d * 360 / 8\n"
            }
        }
        append t "let bph_tr_b$k = ph\necho RESULT bph_tr_b$k \$&bph_tr_b$k\n.endc\n.end\n"
        dict set out zc$k $t

        set t [tran_head $p $k $ib "the follower's 5 mV step (x into R)" step "* y: 5 mV step at 50 ns (1 ns edge: small signal, little feedthrough); x into R\n" "pwl(0 0 50n 0 51n 0.005)" $r $tstep $tstop]
        append t "* overshoot % = (max - final) / (final - start) * 100 after the step\n"
        append t "let vs = v(x)\nlet vfin = vs\[length(vs) - 1\]\nlet vst = vs\[0\]\nlet os_b$k = (vecmax(vs) - vfin) / (vfin - vst) * 100\n"
        append t "echo RESULT os_b$k \$&os_b$k\n.endc\n.end\n"
        dict set out step$k $t

        set t [tran_head $p $k $ib "the x-current limit by a large-signal transient" big "* y: 0.3 V sine at f0; x into R/2.5\n" "sin(0 0.3 $f0)" [expr {$r / 2.5}] $tstep $tstop]
        append t "* x current (v(x) - agnd) / (R/2.5) over the last 4 periods, most out (ilp) and most in (iln), uA\n"
        append t "meas tran ixmax max v(x) from=[format %.4g [expr {6 * $per}]] to=$tstop\nmeas tran ixmin min v(x) from=[format %.4g [expr {6 * $per}]] to=$tstop\n"
        append t "let ilpt_b$k = (ixmax - \$agv) / [expr {$r / 2.5}] * 1e6\nlet ilnt_b$k = -(ixmin - \$agv) / [expr {$r / 2.5}] * 1e6\n"
        append t "echo RESULT ilpt_b$k \$&ilpt_b$k\necho RESULT ilnt_b$k \$&ilnt_b$k\n.endc\n.end\n"
        dict set out big$k $t

        # ------------------------------------------------------------ mc<k>
        set runs [::ipqosc::spec::cond mc_runs]
        set seed [expr {[::ipqosc::spec::cond mc_seed] + 1000 * ($k - 1)}]
        set t [head $p "bias point $k (ibias $ibf A): $runs-run fixed-seed Monte Carlo, the seed set per run: offset, beta, alpha per z, the limit" mc$k]
        append t "* y from Vy (ac 1), x into Rl to Vl (agnd); the limit with Rl = 1 ohm and Vl at agnd -+ 0.15 V\n"
        append t "Vy y agnd dc 0 ac 1\nRl x l $r\nVl l 0 dc {agnd}\n[dut $p y x $ib]"
        append t ".control\n[agnd_lines]let xa = ag - 0.15\nlet xb = ag + 0.15\nset xav = \$&xa\nset xbv = \$&xb\nsetplot const\n"
        append t "* per run n: setseed $seed + n, mc_source (a new draw of every device); vos = (Vx - Vy) mV at the op; beta = |Vx/Vy(f0)|;\n"
        append t "*   alpha_z = |Iz/Ix| Re/|Re| (its sign) at f0 (Ix = v(x)/R); ilp = out of x at agnd - 0.15 V, iln = into x at agnd + 0.15 V (uA)\n"
        append t "let n = 0\nwhile n < $runs\n"
        append t "  let sd = $seed + n\n  set sdv = \$&sd\n  setseed \$sdv\n  mc_source\n  setplot const\n  set nv = \$&n\n"
        append t "  echo RESULT mcseed_b${k}_\$nv \$sdv\n"
        append t "  op\n  let v1 = (v(x) - v(y)) * 1e3\n  echo RESULT mcvos_b${k}_\$nv \$&v1\n"
        append t "  ac lin 1 $f0 $f0\n  let bt = mag(v(x) / v(y))\n  echo RESULT mcbeta_b${k}_\$nv \$&bt\n"
        foreach z $zs {
            append t "  let az = i(vz_$z) / (v(x) / $r)\n  let azs = mag(az) * real(az) / abs(real(az))\n  echo RESULT mcal_${z}_b${k}_\$nv \$&azs\n"
        }
        append t "  alter rl = 1\n  dc vl \$xav \$xbv 0.3\n  let ip = i(vl)\[0\] * 1e6\n  let in = -i(vl)\[1\] * 1e6\n"
        append t "  echo RESULT mcilp_b${k}_\$nv \$&ip\n  echo RESULT mciln_b${k}_\$nv \$&in\n  alter rl = $r\n"
        append t "  setplot const\n  let n = n + 1\nend\necho RESULT mcruns_b$k \$&n\n.endc\n.end\n"
        dict set out mc$k $t
    }
    return $out
}

# fn --  the formula text "name(a, b, ..)" of a figure function over items.
proc fn {name items} { return "${name}([join $items {, }])" }

# figure_table --
#   The figure rules of a conveyor: {row corners analyses formula}. ks: the
#   bias points; klim: the bias point of the limit rows (stage 1; "" for
#   none); kix: of the capability row; zs/sgn: outputs and their sign (+1 z+,
#   -1 z-).
#   Every gated row takes worst(..) over its items (each bias point, each z
#   output, each direction): the item with the least margin to the row's own
#   limits (::ipqosc::spec::extreme), i.e. the greatest under a max limit, the
#   least over a min limit, and in a band (cc.beta 0.97..1.0, cc.alpha,
#   cc.gain, cc.ilim) the item nearer either limit. In a band whose middle is
#   not the ideal value that is not the item farthest from the ideal: for
#   cc.beta, 0.999 (0.001 from 1.0) is worse than 0.975 (0.005 from 0.97),
#   though 0.975 is farther from 1. A reported row (kind info) takes least(..)
#   or greatest(..). No formula reduces with min() or max().
#     beta; |beta phase|; alpha = sign(Re) |Iz/Ix| s_z per z; |alpha phase| =
#     |phase - 180 round(phase/180)| for z- (else |phase|); gain |Iz R / Vy|
#     per z; Rx = Re(Zx(f0)); Rz per z (kohm); lin: each side (mV); ix: each
#     direction at kix; ilim: each direction at klim; ilim_sym = |I+ - I-| /
#     mean * 100 at klim; vos = |Vx - Vy| (mV); idd (mA); pm = Tian's phase
#     margin of the broken loop; fu, gm, bw (least) and THD, overshoot
#     (greatest) reported;
#     cross-checks: Rx AC(1 kHz) vs DC slope; alpha AC vs DC transfer; beta
#     phase AC vs zero crossings; limit DC vs transient; supply current vs the
#     mirror ratios; PM by Tian's AC loop gain vs the 2nd-order PM of the
#     injection step's overshoot (cc.xchk_pm: only the bias points where
#     either reading is below 76 deg, cc.xchk_pm_step: below 65 deg; the
#     others are left out of the worst, and with none the figure is N/A).
#     Monte Carlo (derive, mc_stats): each run gates offset, alpha,
#     capability, limit, symmetry; a short Monte Carlo fails its rows.
proc figure_table {zs sgn ks klim kix} {
    set f {}
    foreach an {ac dc loop thd zc step big} { set A($an) [lmap k $ks {expr {"$an$k"}}] }
    lappend f cc.beta all $A(ac) [fn worst [lmap k $ks {expr {"\$beta_b$k"}}]]
    lappend f cc.beta_ph all $A(ac) [fn worst [lmap k $ks {expr {"abs(\$bph_b$k)"}}]]
    set al {}; set ap {}; set gl {}; set rz {}; set ax {}
    foreach k $ks {
        foreach z $zs {
            set s [dict get $sgn $z]
            lappend al "(\$ar_${z}_b$k >= 0 ? 1 : -1) * \$am_${z}_b$k * $s"
            lappend ap [expr {$s > 0 ? "abs(\$ap_${z}_b$k)" : "abs(\$ap_${z}_b$k - 180 * round(\$ap_${z}_b$k / 180.0))"}]
            lappend gl "\$gain_${z}_b$k"
            lappend rz "\$rz_${z}_b$k"
            lappend ax "abs(\$am_${z}_b$k / abs(\$adc_${z}_b$k) - 1) * 100"
        }
    }
    lappend f cc.alpha all $A(ac) [fn worst $al]
    lappend f cc.alpha_ph all $A(ac) [fn worst $ap]
    lappend f cc.gain all $A(ac) [fn worst $gl]
    lappend f cc.rx all $A(ac) [fn worst [lmap k $ks {expr {"\$rx_b$k"}}]]
    lappend f cc.rz all $A(dc) [fn worst $rz]
    lappend f cc.lin all $A(dc) [fn worst [concat {*}[lmap k $ks {list "\$lin_up_b$k" "\$lin_dn_b$k"}]]]
    lappend f cc.ix all dc$kix [fn worst [list "\$ilp_b$kix" "\$iln_b$kix"]]
    if {$klim ne ""} {
        lappend f cc.ilim all dc$klim [fn worst [list "\$ilp_b$klim" "\$iln_b$klim"]]
        lappend f cc.ilim_sym all dc$klim "abs(\$ilp_b$klim - \$iln_b$klim) / ((\$ilp_b$klim + \$iln_b$klim) / 2) * 100"
    }
    lappend f cc.vos all $A(dc) [fn worst [lmap k $ks {expr {"abs(\$vos_b$k)"}}]]
    lappend f cc.pm all $A(loop) [fn worst [lmap k $ks {expr {"\$lg${k}_pm"}}]]
    lappend f cc.fu all $A(loop) [fn least [lmap k $ks {expr {"\$lg${k}_fu / 1e6"}}]]
    lappend f cc.gm all $A(loop) [fn least [lmap k $ks {expr {"\$lg${k}_gm_db"}}]]
    lappend f cc.idd all $A(dc) [fn worst [lmap k $ks {expr {"\$idd_b$k / 1e3"}}]]
    lappend f cc.bw all $A(ac) [fn least [lmap k $ks {expr {"\$bw_b$k / 1e6"}}]]
    lappend f cc.thd_x all $A(thd) [fn greatest [lmap k $ks {expr {"\$thdx_b$k"}}]]
    lappend f cc.thd_z all $A(thd) [fn greatest [concat {*}[lmap k $ks {lmap z $zs {expr {"\$thdz_${z}_b$k"}}}]]]
    lappend f cc.overshoot all $A(step) [fn greatest [lmap k $ks {expr {"\$os_b$k"}}]]
    lappend f cc.xchk_rx all [concat $A(ac) $A(dc)] [fn worst [lmap k $ks {expr {"abs(\$rx1k_b$k / \$rxdc_b$k - 1) * 100"}}]]
    lappend f cc.xchk_alpha all [concat $A(ac) $A(dc)] [fn worst $ax]
    lappend f cc.xchk_ph all [concat $A(ac) $A(zc)] [fn worst [lmap k $ks {expr {"abs(\$bph_b$k - (\$bph_tr_b$k - 360 * round(\$bph_tr_b$k / 360.0)))"}}]]
    set il {}
    foreach k $ks { lappend il "abs(\$ilpt_b$k / \$ilp_b$k - 1) * 100" "abs(\$ilnt_b$k / \$iln_b$k - 1) * 100" }
    lappend f cc.xchk_ilim all [concat $A(dc) $A(big)] [fn worst $il]
    # the phase-margin cross-checks count a bias point only when either reading is below the row's threshold
    # (cc.xchk_pm 76 deg; cc.xchk_pm_step 65 deg, the tight reading: where 45 and 60 deg must not be confused;
    # above 65 deg the overshoot is under 5 % and the 2nd-order reading of a loop with more than two poles loses
    # its resolution): the others are N/A items, which worst() leaves out; with no bias point below, the figure
    # is N/A with its reason (printed n/a, never a pass)
    foreach {id th} {cc.xchk_pm 76 cc.xchk_pm_step 65} {
        set its {}; set any {}
        foreach k $ks {
            set c "\$lg${k}_pm < $th || \$lg${k}_pms < $th"
            lappend any "($c)"
            lappend its "(($c) ? abs(\$lg${k}_pm - \$lg${k}_pms) : na(\"bias point $k: both readings at or above $th deg\"))"
        }
        lappend f $id all $A(loop) "([join $any { || }]) ? [fn worst $its] : na(\"no bias point has a phase margin below $th deg by Tian's loop gain or by the step's 2nd-order reading: the cross-check does not apply\")"
    }
    lappend f cc.xchk_idd all $A(dc) [fn worst [lmap k $ks {expr {"abs(\$idd_b$k / (\$idd_ratio * \$ib_b$k) - 1) * 100"}}]]
    set mcs [lmap k $ks {expr {"mc$k"}}]
    lappend f cc.mc_vos mc mc[lindex $ks 0] {$mc_vos}
    lappend f cc.mc_beta mc mc[lindex $ks 0] {$mc_beta}
    lappend f cc.mc_alpha mc mc[lindex $ks 0] {$mc_alpha}
    lappend f cc.mc_sym mc mc[lindex $ks 0] {$mc_sym}
    lappend f cc.mc_fails mc $mcs {$mc_nfail}
    lappend f cc.mcg_vos mc $mcs {$mcg_vos}
    lappend f cc.mcg_alpha mc $mcs {$mcg_alpha}
    lappend f cc.mcg_ix mc mc$kix {$mcg_ix}
    if {$klim ne ""} {
        lappend f cc.mcg_ilim mc mc$klim {$mcg_ilim}
        lappend f cc.mcg_sym mc mc$klim {$mcg_sym}
    }
    lappend f cc.mc_differ mc $mcs {$mc_differ}
    return $f
}

# derive --  the bias currents (uA) of the bias points and the supply ratio of
#   the params (sum of the mirror ratios, size rule), for the supply
#   cross-check; at the Monte Carlo corner the statistics of the runs
#   (mc_stats).
proc derive {p corner raw {klim ""} {kix 1}} {
    set k 0
    foreach ib [dict get $p ib_uses] { incr k; dict set raw ib_b$k [expr {$ib * 1e6}] }
    dict set raw idd_ratio [dict get $p idd_ratio]
    if {$corner eq "mc"} { return [mc_stats $p $raw $klim $kix] }
    # a loop without a unity-gain crossing: its reason (the span of |T|) for the rows that read it
    for {set i 1} {$i <= $k} {incr i} {
        if {"loop$i" in [dict get $raw _ran] && ![dict exists $raw lg${i}_pm] && ![dict exists $raw _err:loop$i]} {
            dict set raw _err:loop$i [regsub {^FAIL: } [::ipqosc::loop::pm_figure $raw lg$i] ""]
        }
    }
    return $raw
}

# mc_stats --
#   The Monte Carlo's runs (names <what>_b<k>_<n>, seed mcseed_b<k>_<n>, the
#   deck's run count mcruns_b<k>) into the rows' names. A run is complete
#   when it gave its seed, offset, beta, each z's alpha and both limits as
#   finite numbers. A bias point is short when fewer than mc_runs (spec
#   conditions) of its runs are complete, when its deck's count is not
#   mc_runs, or when its deck yielded nothing: every row that reads that
#   bias point is then a failure naming the bias point and how many runs of
#   how many (a statistic of the runs that are there would pass a Monte
#   Carlo that never ran). Every complete run gates: it fails when |vos| >
#   cc.vos, beta < cc.beta min, any z's alpha outside cc.alpha, either
#   direction < cc.ix at kix, either direction outside cc.ilim or
#   |ilp - iln|/mean*100 > cc.ilim_sym at klim; an incomplete run fails too.
#   Every value over runs goes through ::ipqosc::spec::worst / least /
#   greatest (worst: the row's own limits, as in figure_table):
#     mcg_vos   = worst of |vos| over runs and k (mV)
#     mcg_alpha = worst alpha (sign-corrected) over runs, z, k (the band
#                 0.98..1.02: the one nearer either limit)
#     mcg_ix    = worst of ilp and iln over runs at kix (uA)
#     mcg_ilim  = worst of ilp and iln over runs at klim (the band: nearer either limit, uA)
#     mcg_sym   = worst of |ilp - iln| / ((ilp + iln)/2) * 100 over runs at klim
#     mc_vos, mc_beta, mc_alpha (%), mc_sym: the first bias point (reported;
#                 greatest |vos|, least beta, greatest |alpha - 1|, greatest symmetry)
#     mc_differ = sample sigma of vos over the first bias point's runs (mV);
#                 a failure when any bias point is short, when two runs of a
#                 bias point gave the same draw (every value equal) or when
#                 a bias point's sigma is under the row's min
#     mc_nfail  = failing runs (a failure when any bias point is short);
#     mc_nbad, mc_fails, mc_short: failing runs, their lines with the seeds
#                 and the short bias points' reasons (notes)
proc mc_stats {p raw klim kix} {
    set zs [nz $p]
    set sgn [dict create]
    foreach o [dict get $p outputs] { dict set sgn [lindex $o 0] [expr {[lindex $o 1] eq "p" ? 1 : -1}] }
    set want [::ipqosc::spec::cond mc_runs]
    set vmax [::ipqosc::spec::limit cc.vos max]
    set bmin [::ipqosc::spec::limit cc.beta min]
    set alo [::ipqosc::spec::limit cc.alpha min]; set ahi [::ipqosc::spec::limit cc.alpha max]
    set ixmin [::ipqosc::spec::limit cc.ix min]
    set llo [::ipqosc::spec::limit cc.ilim min]; set lhi [::ipqosc::spec::limit cc.ilim max]
    set smax [::ipqosc::spec::limit cc.ilim_sym max]
    set dmin [::ipqosc::spec::limit cc.mc_differ min]
    set fails {}
    # short: bias point -> why its Monte Carlo is short; same: bias point -> why its draws do not differ
    set short [dict create]; set same [dict create]
    # values over the complete runs: V(vos|alpha) every k; V(ix) at kix; V(ilim|sym) at klim; first bias point's
    set V(vos) {}; set V(alpha) {}; set V(ix) {}; set V(ilim) {}; set V(sym) {}
    set F(vos) {}; set F(beta) {}; set F(adev) {}; set F(sym) {}; set F(vs) {}
    set ks {}
    set k 0
    foreach ib [dict get $p ib_uses] {
        incr k
        lappend ks $k
        set got ""
        if {[dict exists $raw mcruns_b$k] && [::ipqosc::spec::finite [dict get $raw mcruns_b$k]]} {
            set got [expr {int([dict get $raw mcruns_b$k])}]
        }
        set n [expr {$got ne "" && $got > $want ? $got : $want}]
        set good 0; set vs {}; set draws [dict create]; set reps {}
        set any 0; set runfails {}
        for {set i 0} {$i < $n} {incr i} {
            set need [list mcseed_b${k}_$i mcvos_b${k}_$i mcbeta_b${k}_$i mcilp_b${k}_$i mciln_b${k}_$i]
            foreach z $zs { lappend need mcal_${z}_b${k}_$i }
            set miss {}
            foreach nm $need {
                if {[dict exists $raw $nm]} { set any 1 }
                if {![dict exists $raw $nm] || ![::ipqosc::spec::finite [dict get $raw $nm]]} { lappend miss $nm }
            }
            set seed [expr {"mcseed_b${k}_$i" ni $miss ? int([dict get $raw mcseed_b${k}_$i]) : "?"}]
            if {[llength $miss]} { lappend runfails "bias $k run $i seed $seed: no [join $miss {, }]"; continue }
            incr good
            set draw [lmap nm [lrange $need 1 end] {dict get $raw $nm}]
            if {[dict exists $draws $draw]} {
                lappend reps "[dict get $draws $draw] and $i"
            } else {
                dict set draws $draw $i
            }
            set bad {}
            set v [dict get $raw mcvos_b${k}_$i]
            set bt [dict get $raw mcbeta_b${k}_$i]
            set ip [dict get $raw mcilp_b${k}_$i]
            set in [dict get $raw mciln_b${k}_$i]
            lappend vs $v
            lappend V(vos) [expr {abs($v)}]
            if {abs($v) > $vmax} { lappend bad [format "offset %.3g mV" $v] }
            if {$bt < $bmin} { lappend bad [format "beta %.4g" $bt] }
            set as {}
            foreach z $zs {
                set a [expr {[dict get $raw mcal_${z}_b${k}_$i] * [dict get $sgn $z]}]
                lappend as $a
                if {$a < $alo || $a > $ahi} { lappend bad [format "alpha %s %.4g" $z $a] }
            }
            lappend V(alpha) {*}$as
            set sy [expr {abs($ip - $in) / (($ip + $in) / 2.0) * 100}]
            if {$k == $kix} {
                lappend V(ix) $ip $in
                foreach l [list $ip $in] {
                    if {$l < $ixmin} { lappend bad [format "x capability %.3g uA" $l] }
                }
            }
            if {$klim ne "" && $k == $klim} {
                lappend V(ilim) $ip $in
                lappend V(sym) $sy
                foreach l [list $ip $in] {
                    if {$l < $llo || $l > $lhi} { lappend bad [format "limit %.3g uA" $l] }
                }
                if {$sy > $smax} { lappend bad [format "limit symmetry %.3g %%" $sy] }
            }
            if {$k == [lindex $ks 0]} {
                lappend F(vos) [expr {abs($v)}]
                lappend F(beta) $bt
                foreach a $as { lappend F(adev) [expr {abs($a - 1) * 100}] }
                lappend F(sym) $sy
            }
            if {[llength $bad]} { lappend runfails "bias $k run $i seed $seed: [join $bad {, }]" }
        }
        set err [expr {[dict exists $raw _err:mc$k] ? ": [dict get $raw _err:mc$k]" : ""}]
        if {!$any && $got eq ""} {
            # the deck yielded nothing: one line for the notes, every run counted as failing
            dict set short $k "bias point $k: its Monte Carlo deck yielded nothing (0 of $want runs)$err"
            lappend fails "bias $k: no run yielded a value$err"
            set nb($k) $want
            continue
        }
        lappend fails {*}$runfails
        set nb($k) [llength $runfails]
        if {$good < $want || $got ne $want} {
            dict set short $k "bias point $k: $good of $want Monte Carlo runs complete (the deck counted [expr {$got eq "" ? "no runs" : "$got runs"}])$err"
        }
        if {[llength $reps]} {
            set more [expr {[llength $reps] > 1 ? "; [llength $reps] repeated draws in all" : ""}]
            dict lappend same $k "runs [lindex $reps 0] gave the same draw (every value equal$more)"
        }
        if {[llength $vs] > 1} {
            set m [expr {[::tcl::mathop::+ {*}$vs] / double([llength $vs])}]
            set ss 0
            foreach v $vs { set ss [expr {$ss + ($v - $m) ** 2}] }
            set sd [expr {sqrt($ss / ([llength $vs] - 1))}]
            if {$k == [lindex $ks 0]} { set F(vs) $sd }
            if {$sd < $dmin} { dict lappend same $k [format "the offset's sample sigma %.3g mV over its runs, under %s mV" $sd $dmin] }
        }
    }
    # rows: value over the runs of the bias points it reads, or the failure of the short ones
    set put {{name kks kind what} {
        upvar 1 raw raw short short
        set why [lmap k $kks {expr {[dict exists $short $k] ? [dict get $short $k] : [continue]}}]
        if {[llength $why]} {
            dict set raw $name [::ipqosc::spec::failure "short Monte Carlo: [join $why {; }]"]
        } elseif {![llength $what]} {
            dict set raw $name [::ipqosc::spec::failure "no complete Monte Carlo run"]
        } elseif {$kind eq "least"} {
            dict set raw $name [::ipqosc::spec::least $what]
        } elseif {$kind eq "greatest"} {
            dict set raw $name [::ipqosc::spec::greatest $what]
        } else {
            dict set raw $name [::ipqosc::spec::worst [::ipqosc::spec::row $kind] $what]
        }
    }}
    set k1 [lindex $ks 0]
    apply $put mcg_vos $ks cc.mcg_vos $V(vos)
    apply $put mcg_alpha $ks cc.mcg_alpha $V(alpha)
    apply $put mcg_ix $kix cc.mcg_ix $V(ix)
    if {$klim ne ""} {
        apply $put mcg_ilim $klim cc.mcg_ilim $V(ilim)
        apply $put mcg_sym $klim cc.mcg_sym $V(sym)
    }
    apply $put mc_vos $k1 greatest $F(vos)
    apply $put mc_beta $k1 least $F(beta)
    apply $put mc_alpha $k1 greatest $F(adev)
    apply $put mc_sym $k1 greatest $F(sym)
    # the runs differ: the first bias point's sigma; a short bias point, a repeated draw or a bias point whose
    # offset does not vary fails it
    apply $put mc_differ $ks greatest $F(vs)
    if {[::ipqosc::spec::finite [dict get $raw mc_differ]] && [dict size $same]} {
        set why {}
        dict for {k l} $same { lappend why "bias point $k: [join $l {, }]" }
        dict set raw mc_differ [::ipqosc::spec::failure "the runs do not differ: [join $why {; }]"]
    }
    set nbad [::tcl::mathop::+ 0 {*}[lmap k $ks {set nb($k)}]]
    dict set raw mc_nbad $nbad
    dict set raw mc_nfail [expr {[dict size $short] ? [::ipqosc::spec::failure "short Monte Carlo: [join [dict values $short] {; }]"] : $nbad}]
    dict set raw mc_fails $fails
    dict set raw mc_short [dict values $short]
    return $raw
}

# notes --  the Monte Carlo's failing runs with their seeds, and any short
#   bias point's reason (run/<cell>/<stage>.notes).
proc notes_for {cell stage raw klim kix} {
    set p [::ipqosc::size::read_params [::ipqosc::util::path cells $cell $cell.params]]
    set out [list "# $cell $stage: the Monte Carlo's failing runs, each with its bias point, run and seed (written by ipqosc sim)"]
    if {[dict exists $raw mc]} {
        set m [derive $p mc [dict get $raw mc] $klim $kix]
        set runs [::ipqosc::spec::cond mc_runs]
        lappend out "mc: [llength [dict get $p ib_uses]] bias point(s) x $runs runs, [dict get $m mc_nbad] failing"
        foreach l [dict get $m mc_short] { lappend out "  short: $l" }
        foreach l [dict get $m mc_fails] { lappend out "  $l" }
    }
    return $out
}
proc notes {stage raw} { return [notes_for ccii $stage $raw "" 1] }

variable figures [figure_table {z} {z 1} {1} {} 1]
