# mosc_agc_bench.tcl -- the amplitude control's own benches and the rules
# that turn their measurements into spec figures (sourced by
# ::ipqosc::cell::load into ::ipqosc::cells::mosc_agc). One DUT per deck.
# Ideal sources stand for the oscillator around the cell (bench only):
# stage 1's z- current into iin, the R2 || C2 node held at agnd through an
# ammeter on iout, stage 1's second z+ current into idet.
#
#   dc    (every corner) control range: vagc forced over vb - 0.4 .. vb + 0.4 V
#         in 0.05 V steps; at each, beta = d i(iout) / d I(iin) from I(iin) =
#         -1 and +1 uA (i(iout): the current the cell puts into the R2 || C2
#         node; iin carries -Ix1, so iout carries -beta Ix1), alpha = 1 - beta,
#         printed per point (the figure rules take the greatest and the least);
#         at vagc = vb: the slope G_beta, iout's DC current with I(iin) = 0
#         (the replica's offset), the supply current, the common source.
#   rest  (every corner) vagc free: where the start clamp holds it, alpha there.
#   tran  (every corner) the DC benches' cross-checks by a transient: vagc free
#         (1 Tohm to its source) for the rest point, then forced there and at
#         the dc bench's 17 points; a 1 uA sine at f0 into iin; alpha = 1 - the
#         in-phase fundamental of i(iout) over 1 uA, and at vagc = vb the mean
#         of i(iout) over whole periods (iout's DC).
#   det   (every corner) vagc forced at vb, a sine current of peak a Ilim/k at f0
#         into idet (the integrator's x current for a stage-1 peak a Ilim; a = 0,
#         0.7, 1 and 1.4 times the sizing's held peak): the mean current the cell puts
#         into vagc over whole periods, i_net(a) = |i_det| / m_det - I_ref. The
#         detector gain is the slope, the held peak where i_net = 0; with 1.5 uA DC
#         on the input at the held peak (the DC servo's test) and at 0.7 and 1.4
#         times it: the held peak with the DC (ahold_dc, the cross-check of the
#         rejection).
#   filt  (every corner) the loop filter: vagc held at vb through 1 MH (open
#         above a few Hz): a current step (C_tot from the slope, R_z from the
#         intercept) and its AC admittance (C_tot at 0.1/tau_z, R_z from the
#         real part at 3/tau_z, C_hf at 30/tau_z).
#   mc    (Monte Carlo) mc_runs draws, setseed per run: iout's DC current at
#         vb with I(iin) = 0, beta there, printed per run with its seed (the
#         figure rules gate every run: derive, mc_stats).

# the row sign-off stores the cell's bounding-box area in (um^2)
variable area_row agc.area
package require ipqosc::bench

proc g {x} { return [format %.6g $x] }

# head --  rails, bias, the oscillator's stand-ins (ideal: bench only).
proc head {p what an {vagc forced}} {
    set cell [dict get $p cell]
    set t "* ${cell}_tb-$an -- $what (written by ipqosc bench)\n"
    append t [::ipqosc::bench::rails]
    append t "* the AGC's bias from avdd into ibias\n"
    append t "Iib avdd ib dc [g [dict get $p ib]]\n"
    append t "* stage 1's z- current into iin (I from node 0 into iin), R2 || C2 held at agnd through Vout (i(vout): out of iout)\n"
    if {$an eq "tran"} {
        append t "Iin 0 iin dc 0 sin(0 1e-6 [g [dict get $p f0]])\nVout iout agnd 0\n"
    } else {
        append t "Iin 0 iin dc 0\nVout iout agnd 0\n"
    }
    if {$an eq "det"} {
        append t "* stage 1's second z+ current into idet: a sine of peak ipk at f0 (set in .control)\n"
        append t "Idet 0 idet dc 0 sin(0 1e-6 [g [dict get $p f0]])\n"
    } else {
        append t "* no detector input: idet held at agnd\nVdet idet agnd 0\n"
    }
    switch $vagc {
        forced { append t "* vagc forced (i(vagc): the current the cell puts into the source)\nVagc vagc 0 dc 0.9\n" }
        held   { append t "* vagc held at its DC through 1 MH (open above a few Hz); Ist: the step or AC current\nVagc va0 0 dc 0.9\nLh va0 vagc 1e6\nIst 0 vagc dc 0 ac 1 pwl(0 0 1u 0 1.001u 3e-7)\n" }
        free   { append t "* vagc free (the start clamp holds it)\n" }
        switch { append t "* vagc through Rsw from Vagc: 1 Tohm (free: the start clamp holds it) for the rest point, then 1 mohm (forced)\nVagc va0 0 dc 0.9\nRsw va0 vagc 1e12\n" }
    }
    append t "X1 iin iout idet vagc ib agnd avdd avss $cell\n"
    return $t
}

# vb_op --  control lines: an operating point, vb and agnd into variables.
proc vb_op {{extra ""}} {
    set t "op\nlet vbx = v(x1.vb)\nlet ag = v(agnd)\nlet vdd0 = v(avdd)\nset vbv = \$&vbx\nset agv = \$&ag\nset vddv = \$&vdd0\n"
    append t $extra
    append t "echo RESULT vb \$&vbx\ndestroy all\nsetplot const\n"
    return $t
}

proc benches {p} {
    set cell [dict get $p cell]
    set ilim [dict get $p ilim]
    set f0 [dict get $p f0]
    set out [dict create]

    # --- dc: control range
    set t [head $p "control range: alpha(vagc), G_beta, iout offset, supply current" dc forced]
    append t ".control\n"
    append t "* vb from an operating point with vagc at agnd (vb does not depend on vagc)\n"
    append t [vb_op]
    append t "* beta_k = (i(vout)\[1\] - i(vout)\[0\]) / 2 uA at vagc_k = vb + 0.05 (k - 8), k = 0..16; alpha_k = 1 - beta_k,\n"
    append t "*   printed with vagc_k and vtop = avdd - 0.3 V (the detector's pfet outputs keep 0.3 V): the figure rules take the\n"
    append t "*   greatest alpha_k (alpha_max) and the least alpha_k with vagc_k at most vtop (alpha_min)\n"
    append t "let k = 0\nlet vtop = \$vddv - 0.3\nlet bm = 0\nlet bp = 0\nlet va = 0\necho RESULT vtop \$&vtop\n"
    append t "while k < 17\n"
    append t "  let va = \$vbv + 0.05 * (k - 8)\n  set vav = \$&va\n  set kv = \$&k\n  alter vagc dc = \$vav\n"
    append t "  dc iin -1e-6 1e-6 2e-6\n  let bk = (i(vout)\[1\] - i(vout)\[0\]) / 2e-6\n  let ak = 1 - bk\n"
    append t "  echo RESULT alpha_\$kv \$&ak\n  echo RESULT va_\$kv \$vav\n"
    append t "  if k = 7\n    let bm = bk\n  end\n  if k = 9\n    let bp = bk\n  end\n"
    append t "  destroy all\n  setplot const\n  let k = k + 1\nend\n"
    append t "* G_beta = d beta / d vagc at vb: central difference over +-0.05 V\n"
    append t "let gbeta = (bp - bm) / 0.1\n"
    append t "* at vagc = vb, I(iin) = 0: iout's DC current (the replica's offset), supply current (ibias included), common source\n"
    append t "*   (node and source quantities only: the extracted netlist names its devices otherwise)\n"
    append t "alter vagc dc = \$vbv\nop\n"
    append t "let out_dc = i(vout) * 1e6\nlet idd = -i(vavdd) * 1e3\nlet vs = v(iin) - v(agnd)\n"
    append t "echo RESULT gbeta \$&gbeta\n"
    append t "echo RESULT out_dc \$&out_dc\necho RESULT idd \$&idd\necho RESULT vs \$&vs\n"
    append t ".endc\n.end\n"
    dict set out dc $t

    # --- rest: the start clamp
    set t [head $p "start: where the clamp holds vagc, alpha there" rest free]
    append t ".control\n"
    append t [vb_op "let vrest = v(vagc)\nlet delta = vbx - vrest\nlet idd0 = -i(vavdd) * 1e3\necho RESULT vrest \$&vrest\necho RESULT delta \$&delta\necho RESULT idd_rest \$&idd0\n"]
    append t "* alpha at rest: beta = (i(vout)(+1 uA) - i(vout)(-1 uA)) / 2 uA\n"
    append t "dc iin -1e-6 1e-6 2e-6\nlet arest = 1 - (i(vout)\[1\] - i(vout)\[0\]) / 2e-6\n"
    append t "echo RESULT alpha_rest \$&arest\n"
    append t ".endc\n.end\n"
    dict set out rest $t

    # --- tran: alpha and iout's DC by a transient (the cross-checks of the DC benches)
    set spp 200
    set ns 2
    set np 4
    set tper [expr {1.0 / $f0}]
    set t [head $p "alpha and iout's DC by a transient at fixed vagc: a 1 uA sine at f0 into iin" tran switch]
    append t ".control\n"
    append t "* the rest point: vagc free (1 Tohm to Vagc), where the start clamp holds it; vb; vtop = avdd - 0.3 V\n"
    append t "op\nlet vbx = v(x1.vb)\nlet vr = v(vagc)\nlet vt = v(avdd) - 0.3\nset vbv = \$&vbx\nset vrv = \$&vr\n"
    append t "echo RESULT tr_vrest \$&vr\necho RESULT tr_vtop \$&vt\ndestroy all\nsetplot const\n"
    append t "* then vagc forced (1 mohm): at the rest point (r) and at vb + 0.05 (k - 8), k = 0..16 (the DC bench's points)\n"
    append t "alter rsw = 1e-3\n"
    append t "* per point: a $ns-period settle, then $np whole periods at $spp points each (linearized): beta_tr = the\n"
    append t "*   in-phase fundamental of i(vout) over the input's 1 uA peak, 2 mean(i(vout) sin(w0 t)) / 1 uA; alpha_tr = 1 - beta_tr;\n"
    append t "*   at k = 8 (vagc = vb) the mean of i(vout) over the same periods (uA): iout's DC by the transient\n"
    set x0 [expr {$ns * $spp}]
    set x1 [expr {$x0 + $np * $spp - 1}]
    set tstep [g [expr {$tper / $spp}]]
    set tstop [g [expr {($ns + $np) * $tper}]]
    set one "  tran $tstep $tstop 0 $tstep\n  linearize i(vout)\n  let iv = i(vout)\[$x0,$x1\]\n  let ph = 2 * pi * [g $f0] * time\[$x0,$x1\]\n"
    append one "  let atr = 1 - 2 * mean(iv * sin(ph)) / 1e-6\n  let odt = mean(iv) * 1e6\n"
    append t "alter vagc dc = \$vrv\n"
    append t [string map {"  " ""} $one]
    append t "echo RESULT tr_alpha_rest \$&atr\ndestroy all\nsetplot const\n"
    append t "let k = 0\nwhile k < 17\n"
    append t "  let va = \$vbv + 0.05 * (k - 8)\n  set vav = \$&va\n  set kv = \$&k\n  alter vagc dc = \$vav\n"
    append t $one
    append t "  echo RESULT tr_alpha_\$kv \$&atr\n  echo RESULT tr_va_\$kv \$vav\n"
    append t "  if k = 8\n    echo RESULT tr_out_dc \$&odt\n  end\n"
    append t "  destroy all\n  setplot const\n  let k = k + 1\nend\n"
    append t ".endc\n.end\n"
    dict set out tran $t

    # --- det: detector gain and the held peak
    set np 20
    set ns 5
    set tper [expr {1.0 / $f0}]
    set t [head $p "detector: mean current into vagc against the input peak, the held peak" det forced]
    append t ".options reltol=1e-4\n"
    append t ".control\n"
    append t [vb_op]
    append t "alter vagc dc = \$vbv\n"
    append t "* i_net(a) = mean of i(vagc) over $np whole periods after $ns: the current the cell puts into vagc\n"
    set iu [expr {$ilim / [dict get $p k]}]
    append t "*   (|i_det| / m_det - I_ref); the input is the integrator's x current, 1/k of stage 1's: its peak a Ilim/k,\n"
    append t "*   Ilim/k = [g $iu] A (a: stage 1's x-current peak / Ilim)\n"
    # the input peaks: 0 and 0.7, 1 and 1.4 times the sizing's held peak ad = ipk_hold/Ilim
    set ad [expr {[dict get $p ipk_hold] / $ilim}]
    set as [list 0 [expr {0.7 * $ad}] $ad [expr {1.4 * $ad}]]
    set k 0
    foreach a $as {
        set ipk [expr {$a * $iu}]
        append t "alter @idet\[sin\] = \[ 0 [g [expr {max($ipk, 1e-15)}]] [g $f0] \]\n"
        append t "tran [g [expr {$tper / 200}]] [g [expr {($ns + $np) * $tper}]] 0 [g [expr {$tper / 200}]]\n"
        append t "meas tran inet$k avg i(vagc) from=[g [expr {$ns * $tper}]] to=[g [expr {($ns + $np) * $tper}]]\n"
        append t "set iv$k = \$&inet$k\ndestroy all\nsetplot const\n"
        incr k
    }
    # the DC servo: the held peak again with a DC of 1.5 uA on the input (the integrator's z+ DC, up to ~2 uA)
    set ipk [expr {$ad * $iu}]
    append t "* the DC servo: a = [g $ad] again with 1.5 uA DC on the input: i_dc55 must equal i_net([g $ad])\n"
    append t "alter @idet\[sin\] = \[ 1.5e-6 [g $ipk] [g $f0] \]\n"
    append t "tran [g [expr {$tper / 200}]] [g [expr {($ns + $np) * $tper}]] 0 [g [expr {$tper / 200}]]\n"
    append t "meas tran inetd avg i(vagc) from=[g [expr {$ns * $tper}]] to=[g [expr {($ns + $np) * $tper}]]\n"
    append t "set ivd = \$&inetd\ndestroy all\nsetplot const\nlet idc55 = \$ivd\n"
    append t "* the same DC at a1 and a3: the held peak with the DC on the input (ahold_dc), by the same bracketing\n"
    lassign $as - a1 a2 a3
    foreach {nm a} [list 1 $a1 3 $a3] {
        append t "alter @idet\[sin\] = \[ 1.5e-6 [g [expr {$a * $iu}]] [g $f0] \]\n"
        append t "tran [g [expr {$tper / 200}]] [g [expr {($ns + $np) * $tper}]] 0 [g [expr {$tper / 200}]]\n"
        append t "meas tran inetd$nm avg i(vagc) from=[g [expr {$ns * $tper}]] to=[g [expr {($ns + $np) * $tper}]]\n"
        append t "set ivd$nm = \$&inetd$nm\ndestroy all\nsetplot const\n"
    }
    append t "* i(vagc): the current through Vagc from vagc to ground, i.e. what the cell puts into vagc\n"
    append t "let i0 = \$iv0\nlet i1 = \$iv1\nlet i2 = \$iv2\nlet i3 = \$iv3\n"
    lassign $as - a1 a2 a3
    append t "* detector gain: (i_net(a3) - i_net(a1)) / ((a3 - a1) Ilim/k) (A/A of its input), a1..a3 = [g $a1] [g $a2] [g $a3];\n"
    append t "*   held peak: i_net = 0 on the line through the bracketing points, in units of Ilim (stage 1's)\n"
    append t "let det_gain = (i3 - i1) / ([g [expr {$a3 - $a1}]] * [g $iu])\n"
    append t "let ahold = 0\n"
    append t "if i1 * i2 <= 0\n  let ahold = [g $a1] + [g [expr {$a2 - $a1}]] * i1 / (i1 - i2)\nelse\n  if i2 * i3 <= 0\n    let ahold = [g $a2] + [g [expr {$a3 - $a2}]] * i2 / (i2 - i3)\n  else\n    let ahold = [g $a1] - i1 / det_gain / [g $iu]\n  end\nend\n"
    append t "let j1 = \$ivd1\nlet j2 = idc55\nlet j3 = \$ivd3\nlet jg = (j3 - j1) / ([g [expr {$a3 - $a1}]] * [g $iu])\nlet ahold_dc = 0\n"
    append t "if j1 * j2 <= 0\n  let ahold_dc = [g $a1] + [g [expr {$a2 - $a1}]] * j1 / (j1 - j2)\nelse\n  if j2 * j3 <= 0\n    let ahold_dc = [g $a2] + [g [expr {$a3 - $a2}]] * j2 / (j2 - j3)\n  else\n    let ahold_dc = [g $a1] - j1 / jg / [g $iu]\n  end\nend\n"
    append t "echo RESULT ahold_dc \$&ahold_dc\n"
    append t "echo RESULT inet0 \$&i0\necho RESULT inet1 \$&i1\necho RESULT inet2 \$&i2\necho RESULT inet3 \$&i3\n"
    append t "echo RESULT det_gain \$&det_gain\necho RESULT ahold \$&ahold\necho RESULT inet_dc \$&idc55\n"
    append t ".endc\n.end\n"
    dict set out det $t

    # --- filt: the loop filter by a step and by AC
    set rz [dict get $p r_z]
    set ci [dict get $p c_i]
    set tau [expr {$rz * $ci}]
    set pi [expr {acos(-1)}]
    set t [head $p "loop filter: C_i + C_p + C_g and R_z by a current step and by AC admittance" filt held]
    append t ".control\n"
    append t [vb_op]
    append t "alter vagc dc = \$vbv\n"
    append t "* the network at vagc: C_p; R_z + C_i; R_g + C_g (the gate filter). tau_z = R_z C_i = [g $tau] s by design.\n"
    append t "* AC admittance Y = 1/Z (Z = v(vagc) / 1 A): C_tot = Im(Y)/w at w_lo = 0.1/tau_z; C_hf = Im(Y)/w at 30/tau_z\n"
    append t "*   (C_p and what is left of C_g); R_z(AC) = (w^2 tau^2/(1 + w^2 tau^2)) / Re(Y) at w_mid = 3/tau_z (factor 0.9)\n"
    foreach {nm wf} {lo 0.1 mid 3 hf 30} {
        set f [expr {$wf / $tau / (2 * $pi)}]
        append t "ac lin 1 [g $f] [g $f]\nlet y_ = 1 / v(vagc)\nlet ci_ = imag(y_) / (2 * pi * [g $f])\nlet cr_ = real(y_)\n"
        append t "set ci${nm}v = \$&ci_\nset cr${nm}v = \$&cr_\ndestroy all\nsetplot const\n"
    }
    append t "let ct_ac = \$cilov\nlet rz_ac = 0.9 / \$crmidv\n"
    append t "* step of I = 0.3 uA at 1 us: once the branches have shared their charge, v(t) = v0 + I t'/C_tot + I sum R_k (C_k/C_tot)^2\n"
    append t "*   (t' = t - 1 us; the gate branch's share is under 1 %): C_tot = I / slope between t1 = 1 us + tau_z/2 and\n"
    append t "*   t2 = t1 + tau_z/2; C_i = C_tot - C_hf; R_z = (v(t1) - v0 - I t1'/C_tot) / I (C_tot/C_i)^2\n"
    set t1 [expr {1e-6 + $tau / 2}]
    set t2 [expr {$t1 + $tau / 2}]
    append t "tran [g [expr {$tau / 400}]] [g [expr {$t2 + $tau / 10}]] 0 [g [expr {$tau / 400}]]\n"
    append t "meas tran v0 find v(vagc) at=0.9e-6\nmeas tran v1 find v(vagc) at=[g $t1]\nmeas tran v2 find v(vagc) at=[g $t2]\n"
    append t "let ct_step = 3e-7 * [g [expr {$t2 - $t1}]] / (v2 - v1)\n"
    append t "let ci_step = ct_step - \$cihfv\n"
    append t "let rz_step = (v1 - v0 - 3e-7 * [g [expr {$t1 - 1e-6}]] / ct_step) / 3e-7 * (ct_step / ci_step)^2\n"
    append t "set ctsv = \$&ct_step\nset rzsv = \$&rz_step\nset cisv = \$&ci_step\n"
    append t "echo RESULT rz_ac \$&rz_ac\necho RESULT ct_ac \$&ct_ac\necho RESULT c_hf \$cihfv\n"
    append t "echo RESULT ct_step \$ctsv\necho RESULT ci_step \$cisv\necho RESULT rz_step \$rzsv\n"
    append t ".endc\n.end\n"
    dict set out filt $t

    # --- mc: the replica's offset
    set runs [::ipqosc::spec::cond mc_runs]
    set seed [::ipqosc::spec::cond mc_seed]
    set t [head $p "$runs-run fixed-seed Monte Carlo: iout's DC current and beta at vb" mc forced]
    append t ".control\n"
    append t "* per run n (setseed mc_seed + n before mc_source): vb by op, vagc = vb, iout's DC current with\n"
    append t "*   I(iin) = 0 (uA) and beta, printed per run with its seed; the figure rules gate every run (derive)\n"
    append t "let n = 0\n"
    append t "while n < $runs\n"
    append t "  let sd = $seed + n\n  set sdv = \$&sd\n  set nv = \$&n\n  setseed \$sdv\n  mc_source\n  echo RESULT mcseed_\$nv \$sdv\n"
    append t "  alter vagc dc = 0.9\n  op\n  let vbx = v(x1.vb)\n  set vbv = \$&vbx\n  destroy all\n  setplot const\n"
    append t "  alter vagc dc = \$vbv\n  dc iin -1e-6 1e-6 1e-6\n"
    append t "  let od = i(vout)\[1\] * 1e6\n  let bk = (i(vout)\[2\] - i(vout)\[0\]) / 2e-6\n"
    append t "  echo RESULT mcod_\$nv \$&od\n  echo RESULT mcbeta_\$nv \$&bk\n"
    append t "  destroy all\n  setplot const\n"
    append t "  let n = n + 1\nend\n"
    append t "echo RESULT mc_runs \$&n\n"
    append t ".endc\n.end\n"
    dict set out mc $t
    return $out
}

# ext --  the one helper (::ipqosc::spec::extreme) over raw names: kind least,
#   greatest or worst (row: its limits); a name missing is a failure naming it
#   (the bench's error when it has one). Values may be N/A (left out).
proc ext {kind raw names an {row ""} {vals ""}} {
    if {$vals eq ""} {
        foreach nm $names {
            if {![dict exists $raw $nm]} {
                set why [expr {[dict exists $raw _err:$an] ? ": [dict get $raw _err:$an]" : ""}]
                return [::ipqosc::spec::failure "no $nm from the $an bench$why"]
            }
            lappend vals [dict get $raw $nm]
        }
    }
    return [::ipqosc::spec::extreme $kind $vals [expr {$row eq "" ? "" : [::ipqosc::spec::row $row]}]]
}

# alpha_ext --  alpha_max (greatest alpha_k) and alpha_min (least alpha_k with
#   vagc_k at most vtop) of one sweep (prefix "" the DC bench, tr_ the transient)
#   into raw; nothing when the bench did not run (its rows say why).
proc alpha_ext {raw pre an} {
    if {$an ni [dict get $raw _ran]} { return $raw }
    set ks {}
    for {set k 0} {$k < 17} {incr k} { lappend ks $k }
    dict set raw ${pre}alpha_max [ext greatest $raw [lmap k $ks {expr {"${pre}alpha_$k"}}] $an]
    set vals {}
    foreach k $ks {
        foreach nm [list ${pre}alpha_$k ${pre}va_$k ${pre}vtop] {
            if {![dict exists $raw $nm] || ![::ipqosc::spec::finite [dict get $raw $nm]]} {
                set why [expr {[dict exists $raw _err:$an] ? ": [dict get $raw _err:$an]" : ""}]
                lappend vals [::ipqosc::spec::failure "no $nm from the $an bench$why"]
                break
            }
        }
        if {[llength $vals] > $k} break
        lappend vals [expr {[dict get $raw ${pre}va_$k] <= [dict get $raw ${pre}vtop] ? [dict get $raw ${pre}alpha_$k] : [::ipqosc::spec::na "vagc above avdd - 0.3 V"]}]
    }
    dict set raw ${pre}alpha_min [ext least $raw {} $an "" $vals]
    return $raw
}

# mc_stats --
#   The Monte Carlo's runs (mcod_<n>, mcbeta_<n>, seed mcseed_<n>) into the
#   rows' names. Fewer runs than spec/conditions.tsv's mc_runs: every name
#   is that failure. A run that yields nothing is a failure naming its run
#   and seed (the one helper passes it on).
#     mc_out_worst = the worst |out_dc| over the runs (agc.mc_out_dc's limits)
#     mc_differ    = the worst over consecutive runs of |beta(n+1)/beta(n) - 1| in %
#                    (agc.mc_differ: 0 when a draw repeats the one before)
#     mc_out_sigma = the sample sigma of out_dc (reported)
proc mc_stats {raw} {
    set runs [::ipqosc::spec::cond mc_runs]
    set names {mc_out_worst mc_differ mc_out_sigma}
    if {"mc" ni [dict get $raw _ran]} { return $raw }
    if {![dict exists $raw mc_runs] || int([dict get $raw mc_runs]) < $runs} {
        set got [expr {[dict exists $raw mc_runs] ? [dict get $raw mc_runs] : "no count of"}]
        set why [expr {[dict exists $raw _err:mc] ? ": [dict get $raw _err:mc]" : ""}]
        foreach nm $names { dict set raw $nm [::ipqosc::spec::failure "the Monte Carlo ran $got runs of $runs$why"] }
        return $raw
    }
    set od {}; set bt {}
    for {set i 0} {$i < $runs} {incr i} {
        set seed [expr {[dict exists $raw mcseed_$i] ? [dict get $raw mcseed_$i] : "?"}]
        foreach {nm lst} {mcod od mcbeta bt} {
            if {[dict exists $raw ${nm}_$i] && [::ipqosc::spec::finite [dict get $raw ${nm}_$i]]} {
                lappend $lst [dict get $raw ${nm}_$i]
            } else {
                lappend $lst [::ipqosc::spec::failure "run $i seed $seed: no number for ${nm}_$i"]
            }
        }
    }
    dict set raw mc_out_worst [::ipqosc::spec::worst [::ipqosc::spec::row agc.mc_out_dc] \
        [lmap v $od {expr {[::ipqosc::spec::finite $v] ? abs($v) : $v}}]]
    set dif {}
    for {set i 1} {$i < $runs} {incr i} {
        set a [lindex $bt [expr {$i - 1}]]; set b [lindex $bt $i]
        lappend dif [expr {![::ipqosc::spec::finite $a] ? $a : ![::ipqosc::spec::finite $b] ? $b : abs($b / $a - 1) * 100}]
    }
    dict set raw mc_differ [::ipqosc::spec::worst [::ipqosc::spec::row agc.mc_differ] $dif]
    if {[llength [lsearch -all -not -glob $od FAIL*]] == $runs} {
        set m [expr {[::tcl::mathop::+ {*}$od] / double($runs)}]
        set ss 0
        foreach v $od { set ss [expr {$ss + ($v - $m) ** 2}] }
        dict set raw mc_out_sigma [expr {sqrt($ss / ($runs - 1))}]
    } else {
        dict set raw mc_out_sigma [lsearch -inline -glob $od FAIL*]
    }
    return $raw
}

# idd_design --  the supply current at balance by the mirror ratios of the params:
#   ibias itself, its pfet copy bp (4 pb fingers = ib), the vb replica's kvb pb
#   fingers, one pb finger each for the reference (rd), the detector bias (vbn)
#   and the servo's source, the clamp reference (pbh: 1/16 of a pb finger), and
#   both steering pairs (signal and replica: each its tail I_T = nt nb fingers
#   from avdd, through Mb and the pfet mirror); a pb finger is ib/4, an nb finger
#   ib/3. The rectifier's quiescent I_q0/10 and the clamp are left out.
proc idd_design {p} {
    set ib [dict get $p ib]
    set pu [expr {$ib / 4.0}]
    return [expr {$ib + 4 * $pu + [dict get $p kvb] * $pu + 3 * $pu + $pu / 16.0 + 2 * [dict get $p nt] * $ib / 3.0}]
}

# derive --  the sizing's design values beside the measurements (for the cross-checks).
proc derive {p corner raw} {
    if {$corner eq "mc"} { return [mc_stats $raw] }
    dict set raw ilim [dict get $p ilim]
    dict set raw kk [dict get $p k]
    dict set raw mdet [dict get $p mdet]
    dict set raw gbeta_d [dict get $p g_beta]
    dict set raw ahold_d [expr {[dict get $p ipk_hold] / [dict get $p ilim]}]
    dict set raw rz_d [dict get $p r_z]
    dict set raw ci_d [dict get $p c_i]
    dict set raw idd_d [expr {[idd_design $p] * 1e3}]
    set raw [alpha_ext $raw "" dc]
    set raw [alpha_ext $raw tr_ tran]
    return $raw
}

# figures: {row corners analyses formula}; formulas (stated once):
#   alpha_* = 1 - beta; alpha_max = the greatest of the dc bench's 17 points, alpha_min = the least of those with
#   vagc at most avdd - 0.3 V (derive, through the one helper ::ipqosc::spec::extreme; tr_alpha_max, tr_alpha_min
#   the same of the tran bench); gbeta = d beta/d vagc at vb (1/V); det_n = detector gain x m_det pi/2 (1: the ideal
#   full-wave mean 2/pi of the peak through 1:m_det); ahold = held peak / Ilim; tau_z = R_z C_i (us);
#   xchk_gbeta = measured / design (gm/ID)/4; tau_z = R_z C_i by the step (us), xchk_tau = that / the sizing's R_z C_i;
#   xchk_ctot = |C_tot(step slope) / C_tot(AC) - 1| %; xchk_rz = |R_z(step intercept) / R_z(AC) - 1| %;
#   xchk_hold = measured held peak / the sizing's (pi/2) m_det I_ref; dc_reject = |i_net at the held peak with 1.5 uA
#   DC on the input - without| / (detector gain x that peak) in % (the DC servo: 0 when it takes the DC);
#   xchk_alpha_rest, xchk_alpha_max = |transient - DC sweep|; xchk_alpha_min = |transient / DC sweep - 1| in %;
#   xchk_out_dc = |iout's DC by the transient's mean - by the operating point| (uA); xchk_idd = |idd / the sum of
#   the branch currents by the params' mirror ratios (idd_design) - 1| in %; xchk_dc_reject = |the held peak's shift
#   with the DC (in units of Ilim) / (the change of i_net at the held peak / (detector gain Ilim/k)) - 1| in % (the
#   same rejection read as an amplitude); mc_out_dc, mc_differ: mc_stats.
variable figures {
    agc.alpha_rest   all rest  {$alpha_rest}
    agc.alpha_max    all dc    {$alpha_max}
    agc.alpha_min    all dc    {$alpha_min}
    agc.gbeta        all dc    {$gbeta}
    agc.xchk_gbeta   all dc    {$gbeta / $gbeta_d}
    agc.out_dc       all dc    {abs($out_dc)}
    agc.idd          all dc    {$idd}
    agc.v_s          all dc    {$vs}
    agc.v_rest       all rest  {$vb - $vrest}
    agc.det_n        all det   {$det_gain * $mdet * acos(-1) / 2}
    agc.ahold        all det   {$ahold}
    agc.xchk_hold    all det   {$ahold / $ahold_d}
    agc.dc_reject    all det   {abs($inet_dc - $inet2) / ($det_gain * $ahold_d * $ilim / $kk) * 100}
    agc.tau_z        all filt  {$rz_step * $ci_step * 1e6}
    agc.xchk_tau     all filt  {$rz_step * $ci_step / ($rz_d * $ci_d)}
    agc.xchk_ctot    all filt  {abs($ct_step / $ct_ac - 1) * 100}
    agc.xchk_rz      all filt  {abs($rz_step / $rz_ac - 1) * 100}
    agc.xchk_alpha_rest all {rest tran} {abs($tr_alpha_rest - $alpha_rest)}
    agc.xchk_alpha_max  all {dc tran}   {abs($tr_alpha_max - $alpha_max)}
    agc.xchk_alpha_min  all {dc tran}   {abs($tr_alpha_min / $alpha_min - 1) * 100}
    agc.xchk_out_dc     all {dc tran}   {abs($tr_out_dc - $out_dc)}
    agc.xchk_idd        all dc          {abs($idd / $idd_d - 1) * 100}
    agc.xchk_dc_reject  all det         {abs(abs($ahold_dc - $ahold) / (abs($inet_dc - $inet2) / ($det_gain * $ilim / $kk)) - 1) * 100}
    agc.mc_out_dc    mc  mc    {$mc_out_worst}
    agc.mc_differ    mc  mc    {$mc_differ}
}
