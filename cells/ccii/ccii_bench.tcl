# ccii_bench.tcl -- the benches of the current conveyors and the rules that
# turn their measurements into spec figures (sourced by ::ipqosc::cell::load
# into ::ipqosc::cells::ccii; moccii's bench file calls the procs here).
# Every deck instantiates the conveyor once per use and bias point k
# (params ib_uses): x loaded by the oscillator's R (params r_load) to agnd,
# each z held at agnd by an ammeter. Raw names carry the suffix _b<k> and,
# per output, _<z>. Each DUT's avdd pin has its own ammeter.
#   ac    beta (|Vx/Vy|, phase) at f0, -3 dB bandwidth, the loop gain
#         T = B / (1 - B) (unity feedback: B = Vx/Vy = T/(1+T)) and its phase
#         margin, alpha = Iz/Ix per z (magnitude, phase, sign), |Iz R / Vy|,
#         Rx = Re(1/(1/Zin - 1/R)) at f0 and 1 kHz (1 A AC into x)
#   dc    offset, supply current, the linear range (|beta/beta(agnd) - 1| <= 1 %),
#         alpha by a DC transfer, Rx by a DC slope, the x-current limit
#         (x forced -+150 mV off y), Rz per z at agnd and agnd +- the swing
#   tran  THD of x and z at 0.75 Ib R, beta's phase by zero crossings, the
#         step response (overshoot -> phase margin), the limit by a
#         large-signal transient (0.3 V on y, x into R/2.5)
#   mc    fixed-seed Monte Carlo at the first bias point: offset, alpha,
#         beta, limit symmetry; counts of runs outside the corner rows
package require ipqosc::bench

variable faults {short_x_y space_cut noguard}
variable area_row cc.area

# mc_runs / seed from spec/conditions.tsv
proc nz {p} { return [lmap o [dict get $p outputs] {lindex $o 0}] }

# dut --
#   One instance: y and x nodes given, outputs held at agnd through ammeters
#   Vz_<tag>_<z>, its own ibias source and avdd ammeter Vdd_<tag>.
proc dut {p tag y x ib} {
    set cell [dict get $p cell]
    set t "Iib_$tag avdd ib_$tag dc [format %.6g $ib]\nVdd_$tag avdd dd_$tag 0\n"
    set zs {}
    foreach z [nz $p] {
        append t "Vz_${tag}_$z z_${tag}_$z agnd 0\n"
        lappend zs z_${tag}_$z
    }
    append t "X$tag $y $x [join $zs { }] ib_$tag dd_$tag avss $cell\n"
    return $t
}

proc head {p what an} {
    set cell [dict get $p cell]
    set t "* ${cell}_tb-$an -- $what (written by ipqosc bench)\n"
    append t [::ipqosc::bench::rails]
    append t "* this corner's agnd and rail come from corner.spice; bias points (params ib_uses): [dict get $p ib_uses] A\n"
    return $t
}

# agnd from an operating point, as a variable for the sweeps
proc agnd_lines {} {
    return "op\nlet ag = v(agnd)\nset agv = \$&ag\n"
}

proc benches {p} {
    set f0 [dict get $p f0]
    set r [dict get $p r_load]
    set ibs [dict get $p ib_uses]
    set zs [nz $p]
    set sgn [dict create]
    foreach o [dict get $p outputs] { dict set sgn [lindex $o 0] [expr {[lindex $o 1] eq "p" ? 1 : -1}] }
    set out [dict create]

    # ---------------------------------------------------------------- ac
    set t [head $p "beta, bandwidth, loop phase margin, alpha per z, |Iz R/Vy|, Rx (AC)" ac]
    set k 0
    foreach ib $ibs {
        incr k
        append t "* bias point $k: A$k y driven (ac 1), x into R; R$k y at agnd, x into R with 1 A AC injected\n"
        append t "Vya$k ya$k agnd dc 0 ac 1\nRla$k xa$k agnd $r\n[dut $p a$k ya$k xa$k $ib]"
        append t "Rlr$k xr$k agnd $r\nIinr$k 0 xr$k dc 0 ac 1\n[dut $p r$k agnd xr$k $ib]"
    }
    append t ".control\nac dec 50 1e3 1e10\n"
    set k 0
    foreach ib $ibs {
        incr k
        append t "* bias $k: B = Vx/Vy; beta = |B(f0)|, beta_ph = phase in deg; bw where |B| = |B(1 kHz)|/sqrt(2)\n"
        append t "let b$k = v(xa$k) / v(ya$k)\nlet bm$k = mag(b$k)\nlet bp$k = cph(b$k) * 180 / pi\n"
        append t "meas ac beta_b$k find bm$k at=$f0\nmeas ac bph_b$k find bp$k at=$f0\n"
        append t "let b3 = bm$k\[0\] / sqrt(2)\nmeas ac bw_b$k when bm$k=\$&b3 fall=1\n"
        append t "* loop gain T = B / (1 - B); unity-gain frequency where |T| = 1; phase margin = 180 + phase(T) there\n"
        append t "let t$k = b$k / (1 - b$k)\nlet tm$k = mag(t$k)\nlet tp$k = cph(t$k) * 180 / pi\n"
        append t "meas ac fu_b$k when tm$k=1 fall=1\nmeas ac tpu$k find tp$k at=\$&fu_b$k\nlet pm_b$k = 180 + tpu$k\n"
        append t "* Rx = Re(1 / (1/Zin - 1/R)), Zin = v(x) / 1 A, at f0 and at 1 kHz\n"
        append t "let zx$k = 1 / (1 / v(xr$k) - 1 / $r)\nlet rxr$k = real(zx$k)\n"
        append t "meas ac rx_b$k find rxr$k at=$f0\nlet rx1k_b$k = rxr$k\[0\]\n"
        foreach v {beta bph bw fu pm rx rx1k} { append t "echo RESULT ${v}_b$k \$&${v}_b$k\n" }
        foreach z $zs {
            append t "* alpha_$z = Iz / Ix (Iz out of z into the ammeter, Ix = v(x)/R out of x); |Iz R / Vy|\n"
            append t "let a$k$z = i(vz_a${k}_$z) / (v(xa$k) / $r)\nlet am$k$z = mag(a$k$z)\nlet ap$k$z = cph(a$k$z) * 180 / pi\nlet ar$k$z = real(a$k$z)\n"
            append t "let g$k$z = mag(i(vz_a${k}_$z)) * $r / mag(v(ya$k))\n"
            foreach {n v} [list am_${z}_b$k am$k$z ap_${z}_b$k ap$k$z ar_${z}_b$k ar$k$z gain_${z}_b$k g$k$z] {
                append t "meas ac $n find $v at=$f0\necho RESULT $n \$&$n\n"
            }
        }
    }
    append t ".endc\n.end\n"
    dict set out ac $t

    # ---------------------------------------------------------------- dc
    set sw [dict get $p z_swing]
    set t [head $p "offset, supply current, linear range, alpha (DC transfer), Rx (DC slope), x-current limit, Rz" dc]
    set k 0
    foreach ib $ibs {
        incr k
        append t "* bias $k: A$k y swept (Vya$k), x into R (offset, alpha) and Y$k y swept with x into 10 R (linear range of y: small x current;\n*   the x current's own range is the limit row); R$k 1 uA-range current into x; L$k x forced by Vxl$k; Z$k outputs forced\n"
        append t "Vya$k ya$k 0 dc {agnd}\nRla$k xa$k agnd $r\n[dut $p a$k ya$k xa$k $ib]"
        append t "Vyy$k yy$k 0 dc {agnd}\nRly$k xy$k agnd [expr {10 * $r}]\n[dut $p y$k yy$k xy$k $ib]"
        append t "Rlr$k xr$k agnd $r\nIinr$k 0 xr$k dc 0\n[dut $p r$k agnd xr$k $ib]"
        append t "Vxl$k xl$k 0 dc {agnd}\n[dut $p l$k agnd xl$k $ib]"
        set zl {}
        foreach z $zs { append t "Vzz${k}_$z zz${k}_$z 0 dc {agnd}\n"; lappend zl zz${k}_$z }
        append t "Rlz$k xz$k agnd $r\nIib_z$k avdd ib_z$k dc [format %.6g $ib]\nXz$k agnd xz$k [join $zl { }] ib_z$k avdd avss [dict get $p cell]\n"
    }
    append t ".control\n[agnd_lines]"
    set k 0
    foreach ib $ibs {
        incr k
        append t "* bias $k: offset Vx - Vy (mV) with x into R; supply current = I(avdd pin) + ibias (uA)\n"
        append t "let vos_b$k = (v(xa$k) - v(ya$k)) * 1e3\nlet idd_b$k = (i(vdd_a$k) + [format %.6g $ib]) * 1e6\n"
        append t "echo RESULT vos_b$k \$&vos_b$k\necho RESULT idd_b$k \$&idd_b$k\n"
    }
    append t "let ya = ag - 0.4\nlet yb = ag + 0.4\nset yav = \$&ya\nset ybv = \$&yb\n"
    append t "let xa = ag - 0.15\nlet xb = ag + 0.15\nset xav = \$&xa\nset xbv = \$&xb\nsetplot const\n"
    set k 0
    foreach ib $ibs {
        incr k
        append t "* bias $k: y from agnd - 0.4 V to agnd + 0.4 V in 10 mV steps (index 40 = agnd)\n"
        append t "dc vyy$k \$yav \$ybv 0.01\n"
        append t "* beta(v) = dVx/dVy (central difference); linear range: from agnd outwards while |beta/beta(agnd) - 1| <= 1 %\n"
        append t "let vx = v(xy$k)\nlet bb = vx * 0\nlet n = 1\nwhile n < 80\n  let bb\[n\] = (vx\[n+1\] - vx\[n-1\]) / 0.02\n  let n = n + 1\nend\n"
        append t "let b0 = bb\[40\]\nlet up = 0\nlet n = 40\nwhile n < 79\n  if abs(bb\[n\] / b0 - 1) > 0.01\n    break\n  end\n  let up = (n - 40) * 10\n  let n = n + 1\nend\n"
        append t "let dn = 0\nlet n = 40\nwhile n > 0\n  if abs(bb\[n\] / b0 - 1) > 0.01\n    break\n  end\n  let dn = (40 - n) * 10\n  let n = n - 1\nend\n"
        append t "let lin_up_b$k = up\nlet lin_dn_b$k = dn\necho RESULT lin_up_b$k \$&lin_up_b$k\necho RESULT lin_dn_b$k \$&lin_dn_b$k\n"
        append t "dc vya$k \$yav \$ybv 0.01\n"
        foreach z $zs {
            append t "* alpha by DC transfer: dIz / dIx over agnd +- 20 mV, Ix = v(x)/R\n"
            append t "let adc_${z}_b$k = (i(vz_a${k}_$z)\[42\] - i(vz_a${k}_$z)\[38\]) / ((v(xa$k)\[42\] - v(xa$k)\[38\]) / $r)\necho RESULT adc_${z}_b$k \$&adc_${z}_b$k\n"
        }
        append t "* Rx by DC slope: Zin = dVx/dI over -+1 uA into x; Rx = 1/(1/Zin - 1/R)\n"
        append t "dc iinr$k -1e-6 1e-6 1e-7\nlet zin = (v(xr$k)\[20\] - v(xr$k)\[0\]) / 2e-6\nlet rxdc_b$k = 1 / (1 / zin - 1 / $r)\necho RESULT rxdc_b$k \$&rxdc_b$k\n"
        append t "* x-current limit: x forced at agnd - 0.15, agnd, agnd + 0.15 V; out of x at agnd - 0.15 V\n"
        append t "*   (the conveyor sources its most), into x at agnd + 0.15 V (sinks its most), in uA\n"
        append t "dc vxl$k \$xav \$xbv 0.15\nlet ilp_b$k = i(vxl$k)\[0\] * 1e6\nlet iln_b$k = -i(vxl$k)\[2\] * 1e6\n"
        append t "echo RESULT ilp_b$k \$&ilp_b$k\necho RESULT iln_b$k \$&iln_b$k\n"
        foreach z $zs {
            append t "* Rz of $z: dV/dI over +-10 mV at agnd - $sw, agnd, agnd + $sw V (kohm), the least of the three (op at each)\n"
            append t "setplot const\nlet rzm = 1e30\n"
            foreach c [list "- $sw" "" "+ $sw"] {
                append t "let va = \$agv $c - 0.01\nlet vb = \$agv $c + 0.01\nset vav = \$&va\nset vbv = \$&vb\n"
                append t "alter vzz${k}_$z dc=\$vav\nop\nlet ia = i(vzz${k}_$z)\nset iav = \$&ia\nalter vzz${k}_$z dc=\$vbv\nop\nlet ib2 = i(vzz${k}_$z)\n"
                append t "let rr = abs(0.02 / (ib2 - \$iav))\nset rrv = \$&rr\nsetplot const\nif \$rrv < rzm\n  let rzm = \$rrv\nend\n"
            }
            append t "alter vzz${k}_$z dc=\$agv\n"
            append t "let rz_${z}_b$k = rzm / 1e3\necho RESULT rz_${z}_b$k \$&rz_${z}_b$k\n"
        }
    }
    append t ".endc\n.end\n"
    dict set out dc $t

    # ---------------------------------------------------------------- tran
    set per [expr {1.0 / $f0}]
    set spp 256
    set np 4
    set t [head $p "THD of x and z, beta phase by zero crossings, step response, limit by a large-signal transient" tran]
    set k 0
    foreach ib $ibs {
        incr k
        set vt [format %.4g [expr {0.75 * $ib * $r}]]
        append t "* bias $k: T$k sine $vt V (= 0.75 Ib R) for THD; P$k 20 mV sine for the phase; S$k 5 mV step at 50 ns (1 ns edge: small signal, little feedthrough); G$k 0.3 V sine, x into R/2.5\n"
        append t "Vyt$k yt$k agnd dc 0 sin(0 $vt $f0)\nRlt$k xt$k agnd $r\n[dut $p t$k yt$k xt$k $ib]"
        append t "Vyp$k yp$k agnd dc 0 sin(0 0.02 $f0)\nRlp$k xp$k agnd $r\n[dut $p p$k yp$k xp$k $ib]"
        append t "Vys$k ys$k agnd dc 0 pwl(0 0 50n 0 51n 0.005)\nRls$k xs$k agnd $r\n[dut $p s$k ys$k xs$k $ib]"
        append t "Vyg$k yg$k agnd dc 0 sin(0 0.3 $f0)\nRlg$k xg$k agnd [expr {$r / 2.5}]\n[dut $p g$k yg$k xg$k $ib]"
    }
    append t ".options reltol=1e-4 vntol=1e-7 abstol=1e-13\n"
    append t ".control\n[agnd_lines]"
    set tstep [format %.4g [expr {$per / $spp}]]
    set tstop [format %.4g [expr {($np + 6) * $per}]]
    append t "tran $tstep $tstop 0 $tstep\n"
    set k 0
    foreach ib $ibs {
        incr k
        append t "* bias $k: beta's phase by zero crossings: crossings 6..9 of y and x through agnd, rising and falling averaged\n"
        append t "*   (an offset moves them in opposite directions), each (t_x - t_y) f0 taken within half a period, phase = -mean(t_x - t_y) f0 360 deg\n"
        append t "let ph = 0\n"
        foreach c {6 7 8 9} {
            foreach e {rise fall} {
                append t "meas tran ty$e$c when v(yp$k)=\$agv $e=$c\nmeas tran tx$e$c when v(xp$k)=\$agv $e=$c\n"
                append t "let d = (tx$e$c - ty$e$c) * $f0\nlet d = d - floor(d + 0.5)\nlet ph = ph - d * 360 / 8\n"
            }
        }
        append t "let bph_tr_b$k = ph\necho RESULT bph_tr_b$k \$&bph_tr_b$k\n"
        append t "* step: overshoot % = (max - final) / (final - start) * 100 after the step; 2nd-order phase margin from it:\n"
        append t "*   zeta = -ln(os)/sqrt(pi^2 + ln(os)^2), PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)); os < 0.1 %: PM = 76 deg (zeta = 1)\n"
        append t "let vs = v(xs$k)\nlet vfin = vs\[length(vs) - 1\]\nlet vst = vs\[0\]\nlet os_b$k = (vecmax(vs) - vfin) / (vfin - vst) * 100\n"
        append t "if os_b$k > 0.1\n  let lo = ln(os_b$k / 100)\n  let ze = -lo / sqrt(pi^2 + lo^2)\n  let pms_b$k = atan(2 * ze / sqrt(sqrt(1 + 4 * ze^4) - 2 * ze^2)) * 180 / pi\nelse\n  let pms_b$k = 76\nend\n"
        append t "echo RESULT os_b$k \$&os_b$k\necho RESULT pms_b$k \$&pms_b$k\n"
        append t "* limit by transient: x current (v(x) - agnd) / (R/2.5) over the last 4 periods, most out (ilp) and most in (iln), uA\n"
        append t "meas tran ixmax max v(xg$k) from=[format %.4g [expr {6 * $per}]] to=$tstop\nmeas tran ixmin min v(xg$k) from=[format %.4g [expr {6 * $per}]] to=$tstop\n"
        append t "let ilpt_b$k = (ixmax - \$agv) / [expr {$r / 2.5}] * 1e6\nlet ilnt_b$k = -(ixmin - \$agv) / [expr {$r / 2.5}] * 1e6\n"
        append t "echo RESULT ilpt_b$k \$&ilpt_b$k\necho RESULT ilnt_b$k \$&ilnt_b$k\n"
    }
    append t "* THD of x and of each z current by coherent DFT over the last $np periods\nlinearize\n"
    append t "let x0 = [expr {6 * $spp}]\nlet x1 = x0 + [expr {$np * $spp}] - 1\n"
    set k 0
    foreach ib $ibs {
        incr k
        append t "let x = v(xt$k)\[x0,x1\] - \$agv\n[::ipqosc::bench::thd_dft x $np $spp]let thdx_b$k = thd_dft\necho RESULT thdx_b$k \$&thdx_b$k\n"
        foreach z $zs {
            append t "let x = i(vz_t${k}_$z)\[x0,x1\]\n[::ipqosc::bench::thd_dft x $np $spp]let thdz_${z}_b$k = thd_dft\necho RESULT thdz_${z}_b$k \$&thdz_${z}_b$k\n"
        }
    }
    append t ".endc\n.end\n"
    dict set out tran $t

    # ---------------------------------------------------------------- mc
    set runs [::ipqosc::spec::cond mc_runs]
    set seed [::ipqosc::spec::cond mc_seed]
    set ib [lindex $ibs 0]
    set t [head $p "$runs-run fixed-seed Monte Carlo at ibias [format %.4g $ib] A: offset, beta, alpha, limit symmetry" mc]
    append t "Vya1 ya1 agnd dc 0 ac 1\nRla1 xa1 agnd $r\n[dut $p a1 ya1 xa1 $ib]"
    append t "Vxl1 xl1 0 dc {agnd}\n[dut $p l1 agnd xl1 $ib]"
    append t ".control\n[agnd_lines]let xa = ag - 0.15\nlet xb = ag + 0.15\nset xav = \$&xa\nset xbv = \$&xb\nsetplot const\n"
    append t "* per run: vos (mV); beta = |Vx/Vy(f0)|; alpha_z = Re(Iz/Ix) sign-corrected; sym = |I+ - I-| / mean * 100\n"
    append t "* results: worst |vos|, least beta, worst |alpha - 1| (%), worst sym, sigma of vos; counts of runs outside the rows\n"
    append t "setseed $seed\nlet n = 0\nlet vw = 0\nlet vs1 = 0\nlet vs2 = 0\nlet bmin = 10\nlet aw = 0\nlet sw = 0\n"
    append t "let nvos = 0\nlet nbeta = 0\nlet nalpha = 0\nlet nsym = 0\n"
    append t "while n < $runs\n  mc_source\n  op\n  let v1 = (v(xa1) - v(ya1)) * 1e3\n  set v1v = \$&v1\n"
    append t "  ac lin 1 [dict get $p f0] [dict get $p f0]\n  let bt = mag(v(xa1) / v(ya1))\n  set btv = \$&bt\n  let aworst = 0\n"
    foreach z $zs {
        append t "  let az = real(i(vz_a1_$z) / (v(xa1) / $r)) * [dict get $sgn $z]\n  if abs(az - 1) > aworst\n    let aworst = abs(az - 1)\n  end\n"
    }
    append t "  set awv = \$&aworst\n"
    append t "  dc vxl1 \$xav \$xbv 0.3\n  let ip = i(vxl1)\[0\]\n  let in = -i(vxl1)\[1\]\n  let sy = abs(ip - in) / ((ip + in) / 2) * 100\n  set syv = \$&sy\n"
    append t "  setplot const\n  let v1 = \$v1v\n  let bt = \$btv\n  let aworst = \$awv\n  let sy = \$syv\n"
    append t "  echo MCRUN \$&n vos \$&v1 beta \$&bt alpha_dev \$&aworst sym \$&sy\n"
    append t "  let vs1 = vs1 + v1\n  let vs2 = vs2 + v1^2\n  if abs(v1) > vw\n    let vw = abs(v1)\n  end\n  if bt < bmin\n    let bmin = bt\n  end\n"
    append t "  if aworst > aw\n    let aw = aworst\n  end\n  if sy > sw\n    let sw = sy\n  end\n"
    append t "  if abs(v1) > [::ipqosc::spec::limit cc.vos max]\n    let nvos = nvos + 1\n  end\n  if bt < [::ipqosc::spec::limit cc.beta min]\n    let nbeta = nbeta + 1\n  end\n"
    append t "  if aworst > [expr {[::ipqosc::spec::limit cc.alpha max] - 1}]\n    let nalpha = nalpha + 1\n  end\n  if sy > [::ipqosc::spec::limit cc.ilim_sym max]\n    let nsym = nsym + 1\n  end\n"
    append t "  let n = n + 1\nend\n"
    append t "let mc_vos_sd = sqrt((vs2 - vs1^2 / n) / (n - 1))\nlet mc_alpha = aw * 100\n"
    foreach {a b} {mc_runs n mc_vos vw mc_vos_sd mc_vos_sd mc_beta bmin mc_alpha mc_alpha mc_sym sw mc_nvos nvos mc_nbeta nbeta mc_nalpha nalpha mc_nsym nsym} {
        append t "let $a = $b\necho RESULT $a \$&$a\n"
    }
    append t ".endc\n.end\n"
    dict set out mc $t
    return $out
}

# worst --  expr text of the value farthest from c among the names.
proc worst {c names} {
    set e "\$[lindex $names 0]"
    foreach n [lrange $names 1 end] {
        set e "(abs(\$$n - $c) > abs($e - $c) ? \$$n : $e)"
    }
    return $e
}
proc emax {names} { return "max([join [lmap n $names {expr {"\$$n"}}] {, }])" }
proc emin {names} { return "min([join [lmap n $names {expr {"\$$n"}}] {, }])" }

# figure_table --
#   The figure rules of a conveyor: {row corners analyses formula}. ks: the
#   bias points every row takes its worst over; klim: the bias point of the
#   limit rows (stage 1); kix: of the capability row; zs/sgn: outputs and
#   their sign (+1 z+, -1 z-).
#     beta, |phase|, pm (min over k); alpha = sign(Re) |Iz/Ix| s_z (worst over z, k);
#     |alpha phase| = |phase - 180 round(phase/180)| for z- (else |phase|);
#     gain per z; Rx = Re(Zx(f0)) (max); Rz (min, kohm); lin = min(up, down) (mV);
#     ix = min(I+, I-) at kix; ilim = I+ and I- at klim (worst); sym = |I+ - I-|/mean*100;
#     vos = |Vx - Vy| mV (max); idd = mA (max);
#     cross-checks: Rx AC(1 kHz) vs DC slope; alpha AC vs DC transfer; beta phase AC vs zero
#     crossings; limit DC vs transient; supply current vs the mirror ratios; PM AC vs step.
proc figure_table {zs sgn ks klim kix} {
    set f {}
    set lc [expr {([::ipqosc::spec::limit cc.ilim min] + [::ipqosc::spec::limit cc.ilim max]) / 2.0}]
    set gc [expr {([::ipqosc::spec::limit cc.gain min] + [::ipqosc::spec::limit cc.gain max]) / 2.0}]
    set b [lmap k $ks {expr {"beta_b$k"}}]
    lappend f cc.beta all ac [worst 1 $b]
    lappend f cc.beta_ph all ac "max([join [lmap k $ks {expr {"abs(\$bph_b$k)"}}] {, }])"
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
    set e [lindex $al 0]
    foreach a [lrange $al 1 end] { set e "(abs(($a) - 1) > abs(($e) - 1) ? ($a) : ($e))" }
    lappend f cc.alpha all ac $e
    lappend f cc.alpha_ph all ac "max([join $ap {, }])"
    set e [lindex $gl 0]
    foreach a [lrange $gl 1 end] { set e "(abs($a - $gc) > abs($e - $gc) ? $a : $e)" }
    lappend f cc.gain all ac $e
    lappend f cc.rx all ac [emax [lmap k $ks {expr {"rx_b$k"}}]]
    lappend f cc.rz all dc "min([join $rz {, }])"
    lappend f cc.lin all dc "min([join [lmap k $ks {expr {"\$lin_up_b$k, \$lin_dn_b$k"}}] {, }])"
    lappend f cc.ix all dc "min(\$ilp_b$kix, \$iln_b$kix)"
    if {$klim ne ""} {
        lappend f cc.ilim all dc "(abs(\$ilp_b$klim - $lc) > abs(\$iln_b$klim - $lc) ? \$ilp_b$klim : \$iln_b$klim)"
        lappend f cc.ilim_sym all dc "abs(\$ilp_b$klim - \$iln_b$klim) / ((\$ilp_b$klim + \$iln_b$klim) / 2) * 100"
    }
    lappend f cc.vos all dc "max([join [lmap k $ks {expr {"abs(\$vos_b$k)"}}] {, }])"
    lappend f cc.pm all ac [emin [lmap k $ks {expr {"pm_b$k"}}]]
    lappend f cc.idd all dc "max([join [lmap k $ks {expr {"\$idd_b$k"}}] {, }]) / 1e3"
    lappend f cc.bw all ac "min([join [lmap k $ks {expr {"\$bw_b$k"}}] {, }]) / 1e6"
    lappend f cc.thd_x all tran "max([join [lmap k $ks {expr {"\$thdx_b$k"}}] {, }])"
    lappend f cc.thd_z all tran "max([join [concat {*}[lmap k $ks {lmap z $zs {expr {"\$thdz_${z}_b$k"}}}]] {, }])"
    lappend f cc.overshoot all tran "max([join [lmap k $ks {expr {"\$os_b$k"}}] {, }])"
    lappend f cc.xchk_rx all {ac dc} "max([join [lmap k $ks {expr {"abs(\$rx1k_b$k / \$rxdc_b$k - 1) * 100"}}] {, }])"
    lappend f cc.xchk_alpha all {ac dc} "max([join $ax {, }])"
    lappend f cc.xchk_ph all {ac tran} "max([join [lmap k $ks {expr {"abs(\$bph_b$k - (\$bph_tr_b$k - 360 * round(\$bph_tr_b$k / 360.0)))"}}] {, }])"
    set il {}
    foreach k $ks { lappend il "abs(\$ilpt_b$k / \$ilp_b$k - 1) * 100" "abs(\$ilnt_b$k / \$iln_b$k - 1) * 100" }
    lappend f cc.xchk_ilim all {dc tran} "max([join $il {, }])"
    lappend f cc.xchk_pm all {ac tran} "max([join [lmap k $ks {expr {"abs(\$pm_b$k - \$pms_b$k) * (\$pm_b$k < 76 || \$pms_b$k < 76)"}}] {, }])"
    lappend f cc.xchk_idd all dc "max([join [lmap k $ks {expr {"abs(\$idd_b$k / (\$idd_ratio * \$ib_b$k) - 1) * 100"}}] {, }])"
    lappend f cc.mc_vos mc mc {$mc_vos}
    lappend f cc.mc_beta mc mc {$mc_beta}
    lappend f cc.mc_alpha mc mc {$mc_alpha}
    lappend f cc.mc_sym mc mc {$mc_sym}
    lappend f cc.mc_fails mc mc {$mc_nvos + $mc_nbeta + $mc_nalpha + $mc_nsym}
    return $f
}

# derive --  the bias currents (uA) of the bias points and the supply ratio of
#   the params (sum of the mirror ratios, size rule), for the supply cross-check.
proc derive {p corner raw} {
    set k 0
    foreach ib [dict get $p ib_uses] { incr k; dict set raw ib_b$k [expr {$ib * 1e6}] }
    dict set raw idd_ratio [dict get $p idd_ratio]
    return $raw
}

variable figures [figure_table {z} {z 1} {1} {} 1]
