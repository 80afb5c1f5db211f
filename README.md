# ipqosc

A Tcl sizing tool for a MOS-C third-order quadrature oscillator on SKY130
(three current conveyors, five equal grounded MOS resistors tuned by one
control voltage VC, three grounded MiM capacitors; 3.18 MHz, 1.8 V single
rail, mid-rail analog ground), and next the passive I/Q mixer and LP/BP IF
biquad it drives. The tool writes its own MOS-resistor tables from ngspice
sweeps, sizes the cells from the characteristic equation, writes one SPICE
cell per file, ngspice benches and Magic Tcl layout scripts, and runs DRC,
LVS, extraction and re-simulation. Every figure is held against one spec
table (`spec/`).

Today it carries the oscillator at schematic level: the pole `mosc_pole`
(the tunable MOS-resistor pair `mosres_pair`, node to agnd, in parallel with a
10 pF `cap_mim_m3_1` array, node to avss; from the table to the re-simulated
extracted layout), the conveyors `ccii`/`moccii` and the amplitude control
`mosc_agc` (each laid out, signed off and re-simulated extracted), and the top
`mosc_osc` (three conveyors, five MOS resistors, three MiMs, the AGC), met at
schematic level at every corner and in a 20-run Monte Carlo, laid out whole
and signed off (both DRC decks, LVS with sizes through the hierarchy, guard
and ties), extracted, and started from rest at tt in a smoke run of the
extracted netlist. With equal resistors and C2 = C4 = C the oscillator's f0 =
1/sqrt(R2 R4 C2 C4) = 1/(2 pi R C), which is the pole's f_c. What is not built
yet (the extracted top's characterisation, the bias cell, the calibration
loop, the views, mixer and biquad) stands in `spec/unmet.tsv`.

Beside it stand the first milestone (`spec/milestone.md`: the hand analysis
that confirms the specification's rows, chooses k and C5, the amplitude limit and the
VC window, and fixes the conveyor rows), the equation solver (`ipqosc solve`),
its independent sympy re-derivation, and gm/ID tables of the core devices.

## Two commands on a fresh machine

```
make all     # the main job: for each reference input of INPUTS (tests/cases/ref_pole.in, ref_ccii.in, ref_moccii.in, ref_agc.in, ref_osc.in), its cell's flow
make test    # every test; ends with "N passed, N failed"
```

Both need the preinstalled sky130A kit (`PDK_ROOT`, default /opt/pdk),
ngspice 45, Magic 8.3, netgen 1.5 and KLayout 0.30, and Debian's `tcl tcllib
make python3-sympy` (`.ci/run` installs those and checks the versions; a
missing tool or kit is reported as `nokit`). `make help` lists every target;
`make bench` prints, for each input of `INPUTS` and per stage of its cell
(and in total), the wall time, the peak memory, and the ngspice processes
and their CPU seconds; it and `make all` print a line as each ngspice job
of the table, gm/ID and sim stages ends (`tests/cell.test` holds that the
lines come as the jobs end). `INPUTS` is a list (`make all
INPUTS="tests/cases/ref_pole.in tests/cases/ref_ccii.in"`); a listed file
that does not exist is an error
before anything runs. Targets that take one cell take `CELL` (default
mosc_pole): `make sim signoff pex sim-pex check CELL=...`; `ipqosc sim CELL
sch|pex -corners tt,ss -analyses tran` runs chosen corners and benches only
(a bench that reads another's results needs it; the check then counts the
binding rows of the benches left out as misses). The product has
no fault switch: a planted fault is a patch under `tests/faults/` that a test
applies to a copy of the tree (see "Planted faults"); one runs by hand with
`tclsh tests/fault.tcl mosres_pair/noguard_n mosc_pole` (the copy, its run
folder and the verdict under `run/faults/`; exit 0 when caught).

Other commands: `tclsh bin/ipqosc smoke mosc_osc` (the extracted top from
rest at tt at the schematic's calibrated code, beside the schematic; `sch`
as a second word runs the schematic instead), `make milestone` (rewrite `spec/milestone.md` and `.tsv`),
`make sympy` (the equation check), `make gmid` (the gm/ID tables),
`tclsh bin/ipqosc solve r1 5e3 r2 5e3 r3 5e3 r4 5e3 r5 5e3 c2 10e-12 c4 10e-12 c5 2.857e-12 p 0.95`
(roots, margin, Vo2/Vo1 of one point; exit 1 when it does not start).
Every committed bench runs by hand with one command, at any corner of
`spec/corners.tsv` (default tt; `mc` for the Monte Carlo bench), in a fresh
folder `run/hand/<bench>/<corner>/` that gets the bench, its `corner.spice`
and the cell's flat schematic as `dut.spice`; it prints the bench's RESULT lines:
`tclsh bin/ipqosc tb cells/mosc_pole/mosc_pole_tb-tran.spice ss`
(or `make tb TB=cells/mosc_pole/mosc_pole_tb-tran.spice CORNER=ss`; `-n` only
prepares the folder). The same works for `spec/milestone_tb-tran.spice`.

The kit is named by `PDK` (default sky130A, the only kit ipqosc draws) under
`PDK_ROOT`; it is never overridden, and a kit that is absent or not drawn by
ipqosc gives one line naming it (`nokit: PDK 'X' not found under PDK_ROOT ...`)
and exit 2. Exit codes: 0 done, 1 a miss, a stale result or bad input, 2 nokit.

Results record what they were measured on: `run/<cell>/results.tsv` keeps,
per stage, the sha256 of every input (params of the cell and its subcells,
the netlist simulated, the bench decks, the cell's rule files
`<cell>_size.tcl` and `<cell>_bench.tcl` (which hold the formulas that make
figures of them), the ngspice version, the table the sizing read (params key
`table`), the cell's spec rows, corners, conditions, kit; for the layout
stage the layout scripts, the rule files and drawing code). `ipqosc check` refuses the figures of
a stage whose inputs changed since (e.g. after `ipqosc size` with another C),
naming what changed and the command to rerun. A measurement that yields
nothing, NaN or Inf is stored as `FAIL: <reason>` and fails its row, whatever
its kind.

## Layout of the tree

| path | what |
|---|---|
| `bin/ipqosc` | the CLI (`ipqosc help`) |
| `lib/ipqosc/<stage>.tcl`, `<stage>.test` | one Tcl package per stage (`ipqosc::spec`, `inputs`, `table`, `gmid`, `osc` (equation solver, with the AGC's envelope state: `agc_run`, `agc_loop`), `milestone`, `amp` (the amplitude-control analysis of `spec/milestone.md`), `size`, `netlist`, `bench`, `loop` (loop gain by breaking the loop, see "Loop gain"), `layout`, `lvs`, `kdrc`, `guard`, `ties`, `flow`), its tcltest suite beside it; `ipqosc::cell` (`cell.tcl`) loads a cell's rules; `models.test` holds the trimmed model includes against the full library |
| `lib/ipqosc/magic/` | Magic-side Tcl: ruleset dict and drawing procs (`rules.tcl`), the device-row engine (`rows.tcl`: guard-ringed units of kit generator arrays around a met2 channel; the conveyors and the amplitude control draw with it) and its plain-Tcl plans (`rowplan.tcl`: shared-source arrays, common-centroid finger orders, dummies; the netlist writers read the same plans), layout/DRC/extraction drivers |
| `lib/ipqosc/klayout/` | KLayout Python: the guard-ring layout check (`guard_ring.py`), the well/substrate tie check (`ties.py`) and the layout picture (`png.py`, `make png CELL=...`) |
| `lib/ipqosc/sympy/osc_check.py` | the independent sympy re-derivation of eq. (12)-(14), (17), (23)-(27), Rx and Rz forms; `--points` evaluates `tests/cases/osc_points.tsv` for `osc.test` |
| `cells/<cell>/` | `<cell>.params` (the one dict the netlist writer, the layout script and the benches read), `<cell>.spice` (schematic stage; never edited by hand: `netlist.test` holds every one equal to `ipqosc netlist CELL DIR`'s text of its params), `<cell>.tcl` (Magic layout script), `<cell>_size.tcl` and `<cell>_bench.tcl` (the cell's rules, see "Cells"), `<cell>_tb-<analysis>.spice` benches, sizing report and measured-figure report |
| `spec/spec.tsv` | the spec rows: the specification's oscillator rows and issue rows, with the specified figure beside each limit (column `figure`); rows of stage `planted` are measured by the planted-fault runs of the tests; the limits of the cross-check rows (figure `cross-check`, ids `*.xchk_*`, `*.mcg_*`) are pinned in `tests/cases/xchk_limits.tsv` (`spec.test`: a changed one, or a cross-check row not listed, fails and prints the line) |
| `spec/corners.tsv`, `spec/conditions.tsv` | corners (MOS section, temperature, MiM corner, resistor corner, rail: 1.8 V +-10 % at the extremes), nominal supply and agnd, Monte Carlo and extraction settings |
| `spec/milestone.in`, `spec/milestone.md`, `spec/milestone.tsv` | the first milestone: its inputs (budgets and assumptions), the analysis the tool writes, the limits it fixed (spec.tsv must agree) |
| `spec/unmet.tsv` | the one list of figures not yet met, per row, cell, stage and corner, with the recorded value and why; printed by CI (see "The unmet list") |
| `tests/cases/` | inputs the project writes itself: the reference inputs `ref_pole.in`, `ref_agc.in` (the amplitude control), `ref_osc.in` (the oscillator), `ref_ccii.in`, `ref_moccii.in`, the oscillator's measured tt table `mosc_osc_tt.tsv`, its tuning points `mosc_osc_tuning.tsv` (the window's input) and the issue-13 clip-only figures `mosc_osc_clip.tsv` (the clip analysis' fixture), the MOS-resistor table, the gm/ID tables and their input `gmid.in`, layout fixtures |
| `tests/faults/<cell>/`, `tests/faults.tcl`, `tests/fault.tcl` | the planted faults (patches), their runner and its by-hand entry (see "Planted faults") |
| `tests/fixtures/cells/` | throw-away cells for `tests/cell.test` (`fxdiv`: a res_xhigh_po divider with its own rules, params, input and spec rows) |
| `run/` | run folders (one per job), GDS, extraction output, logs: never committed |

## Cells

A cell is its folder `cells/<cell>/` plus its rows in `spec/spec.tsv`
(column cell). Beside the params, netlist, layout script, benches and
reports it holds two Tcl files that `::ipqosc::cell::load <cell> ?root?`
sources into the namespace `::ipqosc::cells::<cell>`; the stage packages
reach a cell only through them and name none:

- `<cell>_size.tcl`: `proc size {in rundir}` returns `{params {<cell> <dict>
  ?<subcell> <dict>? ...} report {<lines>}}` (the sizing rule; the pole's
  also sizes `mosres_pair`); `proc netlist {p}` returns the text of the
  cell's one `.subckt`; optional `variable inputs {key kind ...}` (the input
  file's schema; kinds `pos int pair rail list word path`, plus the key
  `cell`; `corners`, `vdd`, `agnd` are held against `spec/`), `variable
  steps {table}` (stages the flow runs before sizing), `variable title`
  (the params file's first line).
- `<cell>_bench.tcl`: `proc benches {p}` returns analysis -> hand-runnable
  deck (`.include corner.spice`, `.include dut.spice`, sources, DUT,
  `.control` ... `echo RESULT <name> <value>` ... `.endc`); analysis `mc`
  runs once at the Monte Carlo corner, every other at every corner of the
  stage; `variable figures {row corners analyses formula ...}` (corners
  `tt|all|mc`, formula an expr over `$rawname`); optional `proc derive {p
  corner raw}` (computed names, e.g. the pole's `fc_table`), `proc cross
  {stage figures results}` (rows that compare stages, e.g. `pole.pex_fc_dev`),
  `variable area_row` (row sign-off stores the area in). A cell without
  benches of its own (`mosres_pair`) has no `_bench.tcl`.

Any folder under `cells/` with these files works with every command that
takes a CELL. `tests/cell.test` runs a fixture cell through size, netlist,
bench, sim and check in a copy of the tree.

## The conveyors (issues 7, 15)

`ccii` (y, x, z+) and `moccii` (y, x, zp, zp2 = z+, zn = z-) share one params
form and one drawing: `cells/ccii/ccii_size.tcl` (sizing rule and netlist
writer), `cells/ccii/ccii_bench.tcl` (benches and figure rules),
`cells/ccii/ccii.tcl` + `conveyor.tcl` (layout). The moccii's files call
them with its outputs and bias points. `tests/cases/ref_ccii.in` and
`ref_moccii.in` are their inputs (`tclsh bin/ipqosc flow tests/cases/ref_ccii.in`).

- Circuit: a pfet_01v8_lvt pair (body at its tail) with a cascoded nfet load
  drives, per output, an nfet driver over a weak-inversion limiter (2 Ib)
  against a pfet source Ib: the x current is limited to +-ibias, symmetric,
  set by the bias (the stage-1 amplitude mechanism of spec/milestone.md);
  z+ outputs copy the x branch from the same gate, z- goes through a cascoded
  pfet mirror; an nfet gate capacitor on the pair's output sets the loop's
  unity-gain frequency. Every bias mirrors ibias; no ideal element.
- Widths come from the gm/ID tables (`tests/cases/gmid_*.tsv`) at each role's
  gm/ID and current (`ccii_sizing.md`).
- Bias points: ccii at ibias = 28 uA (stage 2: cc.ix); moccii at 16.06 uA
  (stage 1 at the first milestone's limit: the limit rows) and 28 uA (the
  integrator: cc.ix; stage 1 under the amplitude control since issue 14).
  Every other row takes the worse of the two.
- Benches: one DUT (the cell at one bias point k) per deck and one ngspice
  process per deck (cell variable `alone`; run folders
  `run/<cell>/<stage>/<corner>-<analysis>`), so no analysis restarts Newton on
  another's state (`<cell>_tb-<analysis><k>.spice`, by hand with `ipqosc tb`):
  `ac<k>` beta and its phase, bandwidth, alpha and |Iz R/Vy| per z, Rx (AC);
  `loop<k>` the follower's loop broken at the gate of the pair's x-side
  input device (variable `breaks`: the bench view `<cell>_brk`, see "Loop
  gain"), Tian's loop gain, unity-gain frequency, phase margin and gain
  margin, and the step of the same injection source (overshoot -> 2nd-order
  phase margin, the cross-check `cc.xchk_pm_step`, 7 deg: 45 and 60 deg
  cannot be confused); `dc<k>` offset, supply current, linear range, alpha
  (DC transfer), Rx (DC slope), x-current limit, Rz at agnd and agnd +- the
  swing; `thd<k>`, `zc<k>` (phase by zero crossings), `step<k>` (the
  follower's overshoot, reported), `big<k>` (the limit in a large-signal
  transient); `mc<k>` a 30-run fixed-seed Monte Carlo with the seed set per
  run (mc_seed + 1000 (k - 1) + n). Each reported figure has its cross-check
  row (`cc.xchk_*`). The phase margin is no longer B/(1 - B) of the closed
  follower (y drives the pair's output side directly while x returns through
  the mirror pole): that read 66 deg where the broken loop has 45 (ccii, tt).
- Monte Carlo rows gate in every run (`cc.mcg_vos`, `cc.mcg_alpha`,
  `cc.mcg_ix`, and for the moccii `cc.mcg_ilim`, `cc.mcg_sym`; `cc.mc_differ`
  shows the runs differ); the failing runs, each with its bias point and seed,
  are in `run/<cell>/<stage>.notes` and the cell's report.
- Inputs the sizing refuses (one line, exit 1, nothing written): an `ib` or
  `ib_uses` whose supply current (`idd_ratio` x it) exceeds the row
  `cc.idd`'s max (0.3 mA: at most 57 uA for ccii, 35 uA for moccii), a bias
  point at which a role's current density leaves its gm/ID table's reach, a
  gm/ID outside the table, a device finger under the kit's 0.42 um or a
  device line wider (W x m) than the input's `w_max` (150 um).
- Planted: `tests/conveyor.test` (the z driver's W halved in the netlist:
  cc.alpha fails; swapped signs, factors of 2, min for max in the figure
  rules); the layout's planted faults are patches of `cells/ccii/ccii.tcl`
  run on both conveyors by `tests/faults.test` (`tests/faults/ccii/`:
  short_x_y: LVS; space_cut: both DRC decks; noguard: guard).
- Rows not met stand in `spec/unmet.tsv` per cell, stage and corner with the measured value and why (see "The unmet list").

## Planted faults (issue 19: `tests/faults/`)

The product carries no fault switch (`tests/faults.test` greps `cells/`,
`bin/`, the Makefile and `lib/` for the fault names and fault keys). A planted
fault is a unified diff under `tests/faults/<cell>/<fault>.patch` against
tracked files (a layout script, a netlist writer). Its first lines say that it
is a deliberate test bug and name, as `# key: value` lines, the fault, the
designs that have the part, the CLI commands to run in the copy (`run:
signoff {design}`), the gates that must fail (`gate:` sign-off gates, or
spec rows), the findings they must (`match:`) or must not (`nomatch:`) print,
and why that gate catches it. `tests/faults.tcl` (`::fault::run FILE DESIGN
?BASE? ?RUNS?`) copies the tree (or a test's copy with the run folders it
names: a fault of a late stage reuses the finished earlier ones), applies the
patch with `patch -p1 --fuzz=0` (a patch that no longer applies is FAIL,
never a skip), runs the copy's own CLI in the copy's own run folder and judges
the copy's stored results: every named gate fails, and for a sign-off fault no
other sign-off gate does; the tree it copied is left as it was (a sha256 of its
files and run folders before and after). By hand: `tclsh tests/fault.tcl
FAULT ?DESIGN?` (FAULT `<cell>/<name>`, or `all`).

The fixed list (every file under `tests/faults/`, each on every design that has
the part; `tests/faults.test`, the oscillator's in `tests/mosc_osc.test` after
its healthy flow). Both suites run their faults two at a time
(`::fault::parallel`: each run a tclsh worker of its own in its own copy of
the tree; a worker that leaves no result is FAIL with its output,
`faults-1.5`):

| fault | designs | gate that must fail (and nothing else) |
|---|---|---|
| `mosres_pair/short_node_vc` (met3 bridge node-vc) | mosres_pair, mosc_pole, mosres_osc | LVS (net mismatch) |
| `mosres_pair/met_space` (met1 tab one grid step under met1.2) | mosres_pair, mosc_pole, mosres_osc | Magic DRC and KLayout DRC (met1.2 / m1.2) |
| `mosres_pair/noguard_n`, `noguard_p` (one side of the nfet's / pfet's ring without tap: the specification's "guard ring removed") | mosres_pair, mosc_pole, mosres_osc | guard (only nfets / only pfets named) |
| `mosres_pair/notie_avdd`, `notie_avss` (the via onto the deep-n-well ring / substrate ring left out) | mosres_pair, mosc_pole, mosres_osc | ties (one floating tie, its expected net named) |
| `mosc_pole/mim_space` (the specification's "MiM spacing cut": capm one grid step under capm.2a) | mosc_pole | Magic DRC and KLayout DRC (capm.2a) |
| `mosc_pole/open_node` (the node's met2 to the MiM stack left out) | mosc_pole | LVS |
| `ccii/short_x_y` (x and y tracks joined by a met3 jumper past the pins' edge) | ccii, moccii | LVS |
| `ccii/space_cut` (channel tracks one grid step under met2.2; a patch of the row engine `lib/ipqosc/magic/rows.tcl`) | ccii, moccii, mosc_agc | Magic DRC and KLayout DRC (met2.2 / m2.2) |
| `ccii/noguard` (the input pair's ring without its far side's tap) | ccii, moccii | guard (the pair named, no nfet) |
| `mosc_agc/noguard` (the steering unit's ring without its far side's tap: "guard ring removed") | mosc_agc, mosc_osc (the AGC placed in the top: the top's guard check over its whole hierarchy) | guard (the steering array, its replica diode and dummies named, no pfet) |
| `mosc_agc/mim_space` (the plates of each facing MiM pair one grid step under capm.2a: "MiM spacing cut") | mosc_agc | Magic DRC and KLayout DRC (capm.2a) |
| `mosc_agc/short_idet_vagc` (the detector's input shorted to the loop-filter node by a met3 jumper past the pins' edge) | mosc_agc | LVS and ties (idet is the rectifier Mp's body: its well's tap then reaches two pins) |
| `mosc_osc/short_vo1_vo2` (the specification's "Vo1 shorted to Vo2 in layout": a met3 bridge between the top's vo1 and vo2 channel tracks) | mosc_osc | LVS (one net fewer, the vo1 pin gone into vo2) |
| `mosc_osc/mim_space` ("MiM spacing cut" in the top's arrays: the units of the first C2 column one grid step under capm.2a, the other columns as drawn) | mosc_osc | Magic DRC and KLayout DRC (capm.2a) |

The runner's own failure cases
are planted too: a patch whose context changed (FAIL: no longer applies), a
no-op patch (not caught: the gate's pass named), a stage that leaves no result
(FAIL), a fault that fails another gate as well (not the fault planted).

LVS with pin order and sizes (`lib/ipqosc/lvs.tcl`): the verdict is netgen's
JSON (nets, devices, counts, pins paired by name, W/L within the kit setup's
tolerance) plus the pin order of the `.subckt` lines, compared for the top
cell and every subcell defined in both netlists (netgen pairs pins by name,
a parent connects its instances by position). `tests/lvs_damage.test` takes
every laid-out cell (each `cells/<cell>/<cell>.tcl`), shows that its real
layout passes both DRC decks, the guard check and LVS, and runs LVS alone
against damaged copies of its schematic (`run/test-lvs-damage/<cell>/damage/`):
one MOS device's W and L at netgen's delta 1.01 x and 0.99 x the tolerance read
from the setup file (`::ipqosc::lvs::tolerance`), up and down, from the
layout's value after netgen's parallel merge (past: a property reason naming
the device; inside: match); two ports swapped in a `.subckt` line (the
pin-order reason); the top's `.subckt` line removed (its reason).

## Loop gain (`lib/ipqosc/loop.tcl`)

`ipqosc::loop` gives a bench the loop gain of a cell by breaking its loop at a
MOS gate (no DC current: a 0 V series source keeps the operating point):

- `break_gate flat subckt net model newpin`: the flat netlist text with a copy
  `<subckt>_brk` whose pins gain `newpin` and in which every `model` device
  with its gate on `net` has it on `newpin` (schematic and Magic-extracted
  forms, `+` continuations); the original subckt kept; a one-line error when
  nothing matches.
- `tian_elements tag a b` / `tian_control tag fstart fstop ppd`: Tian's double
  injection between the driving node a and the loaded node b (series source
  `V<tag>_v`, current source `I<tag>_i`; two AC runs switched by `alter`),
  T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)) (derivation in the proc header:
  T = A Zb/(Za + Zb) for a unilateral loop, whatever the impedances at the
  break), `RESULT <tag>_dc_gain_db`, `_fu`, `_pm`, `_gm_db`, the impedances at
  the break at fu (`_za_fu`, `_zb_fu`, `_zab_fu`) and the voltage-only reading
  (`_*_v`) for comparison; no `_fu`/`_pm` when |T| does not cross 1
  (`pm_figure` gives the `FAIL: <reason>`).
- `step_elements tag a b vstep tr` / `step_control tag vstep tstop`: the same
  series source stepped in a transient, overshoot -> phase margin by the
  second-order mapping (`step_pm`).

```
set t [::ipqosc::loop::break_gate [::ipqosc::netlist::flat cells/ccii/ccii.spice] ccii x sky130_fd_pr__pfet_01v8_lvt xg]
# deck: ... X1 agnd x z ib avdd avss xg ccii_brk ...
append deck [::ipqosc::loop::step_elements lp x xg 1e-3 10e-12]
append deck ".control\n[::ipqosc::loop::tian_control lp 1 1e10 100][::ipqosc::loop::step_control lp 1e-3 200e-9].endc\n.end\n"
set pm [::ipqosc::loop::pm_figure [::ipqosc::bench::parse $log] lp]
```

`lib/ipqosc/loop.test` holds it to macromodel loops designed for a PM of
exactly 45 and 60 deg at a loaded break (Rs/|Zb| = 0.26 at fu), with
planted cases: the voltage-only reading (off by 12 and 16 deg), a
sign-flipped formula (off by 180 deg), a loop with no unity crossing (FAIL).

## The unmet list (`spec/unmet.tsv`)

One line per figure not met yet, tab-separated: `id cell stage corner
measured reason`, keyed by (id, cell, stage, corner). `cell` is one of the
row's cells, `stage` one of its stages, `corner` one it applies to (tt-only
rows: tt); `measured` is the recorded value in the row's unit, `FAIL` (the
stage yielded no number), or `not built` / `not run` (no result yet). Ids
`part.*` and `fault.*` name parts and planted faults of the specification not built
yet (cell, stage, corner may be `-`; `not built`): printed, never judged.
A malformed line (an unknown row, or a cell, stage or corner the row does
not have, a duplicated key, a value that is no number, `FAIL`, `not built`
or `not run`) is a one-line error naming the line. Before the first release
(a vX.Y tag; `IPQOSC_RELEASED`) `ipqosc check CELL` holds a binding row's
miss as UNMET only by the entry of CELL with its exact key, and only while
it is no worse than recorded: the excess over the limit it misses may grow
by max(`unmet_tol` x recorded excess, `unmet_floor` x |limit|)
(`spec/conditions.tsv`: 0.1 and 0.005); a value past the other limit, or no
number where a number was recorded, is worse; `FAIL` holds only `FAIL`;
`not built`/`not run` hold only the absence of a result. Anything else
fails with its reason (`worse than listed: recorded X, now Y`, `listed as not
built but measured Y: record the value`, `not listed`). An entry whose key is
met now is stale (the check fails and names it); one better than recorded
beyond the band prints `improved: ... update the recorded value`. Entries
of other cells are neither judged nor called stale. From the first release
every miss fails. `ipqosc unmet ?CELL?` prints the list (grouped by row and
cell, with the limit and the specification's figure); `ipqosc unmet draft CELL`
prints an entry line for every binding miss among CELL's stored results,
with the reason listed for that row and cell or `TODO`, and writes nothing.

**The checklist (`spec/items.tsv`).** The unmet list cannot lose an item
silently: `spec/items.tsv` has one line per item of the specification
(tab-separated `id kind what state evidence`): its parts in order (the
calibration loop split into its reference clock, counter, 5-bit VC DAC,
XSPICE/d_cosim model and Icarus tests), inputs, outputs, hand-over views
(symbol, LEF, Verilog-A compiled by OpenVAF, datasheet), the oscillator
table's rows (binding, the start-up invariant, stretch), its planted faults
(C4 doubled, R1's width halved, Vo1 shorted to Vo2, MiM spacing cut, guard ring
removed) and the next release (the mixer with its four stretch rows, the
biquad with its LP/BP rows at 1.59 MHz). A `built` item names its evidence
(tracked files, `row:<id>` rows of `spec/spec.tsv`); an `unmet` item the id
`spec/unmet.tsv` lists it under, and a row item is built only once the unmet
list holds no entry of its row. `tests/items.test`
(`::ipqosc::spec::checklist`) fails, one line per reason, when a line does
not parse, a built item's evidence is missing, untracked or no row, an unmet
item's id is unknown or has no entry, or a `part.*`/`fault.*` entry names no
item; it pins the checklist's ids. The hand-over datasheet is the signed-off,
extracted block's: `cells/mosc_osc/mosc_osc_datasheet.md` is the
schematic-level characterisation and does not count as it.

## The oscillator top (issues 13, 14)

`mosc_osc` (`cells/mosc_osc/`, input `tests/cases/ref_osc.in`) is the loop of
the specification: stage 1 = `moccii` at ibias1 = 28 uA (y = vo1, x into R1, zp into R2 || C2,
zn into the AGC's steering pair), stage 2 = `ccii` at ibias2 (x into R3, z into
R4 || C4 = vo2), integrator = `moccii` at ibias3 (x into R5, zn into C5 = vo1,
zp = io2, zp2 into the AGC's detector); the unused z output (stage 1's zp2) is
held at agnd. The amplitude control `mosc_agc` (below) at ibias4. Five
`mosres_osc` pairs (the signed-off `mosres_pair` netlist at widths x 1.2985:
one family, one writer, `cells/mosres_osc/`) on one vc and vcb, and three
`cap_mim_m3_1` arrays (10, 10, 2.857 pF: k = 3.5). Pins `vo1 vo2 io2 vc vcb
agnd ibias1 ibias2 ibias3 ibias4 avdd avss`; no current source inside (the
bias cell comes later). The sizing rule (`mosc_osc_size.tcl`) reads the
milestone's analysis (k, C5, the stage-1 limit) and the window revised
against the measured oscillator (`spec/milestone.md` "Amplitude control",
section 6: kappa = f 2 pi R_table C per MOS corner at f0 from
`tests/cases/mosc_osc_tuning.tsv`, so vov 0.614..0.810 V and widths x 1.2985),
refuses an AGC sized for another oscillator (its Ilim, R, C, k, f0, bias), and
writes `mosc_osc_sizing.md` with the solver's Routh margin (75 % with ideal
conveyors; R1's width halved: -12.5 %, does not start).

Benches (`mosc_osc_tb-<analysis>.spice`, one DUT per deck, by hand with
`tclsh bin/ipqosc tb cells/mosc_osc/mosc_osc_tb-tran.spice ss`; the loop's
nodes get a `.nodeset` at agnd):

- `tran`, every corner: tuning (f0 at 5 vov over the window after 10 us, vc
  never above avdd), calibration by simulation (secant between the bracketing
  tune points, at most 4 steps, to 0.1 %; a corner that cannot reach is FAIL
  with f0 at the window's end), the nearest 5-bit code, then the full run from
  rest (1 mV on C5): t90 (both edges), the envelope period by period (the
  AGC's settling, overshoot and ripple), f0 by zero crossings over 20 periods
  and by the interpolated DFT peak, THD of vo1 and vo2 by coherent DFT and
  ngspice `fourier`, quadrature by zero crossings and by the fundamentals'
  phases (the gate takes the larger), amplitudes, supply current, stage 1's x
  swing against its y swing (the clip a backstop: `osc.agc_linear`), each
  stage's phase at f0, the AGC's node vagc.
- `ac`, every corner after its `tran` (the code's vov carried): a bench view
  of the top with the loop broken at vo1 by double injection, T = (Tv Ti -
  1)/(Tv + Ti - 2), |T| - 1 at its phase zero (`osc.margin`: with the AGC at
  rest), each cell's supply current; the growth of the start-up gives the
  margin independently (`osc.xchk_margin`).
- planted faults are no part of the product (issue 19):
  `tests/faults/mosc_osc/{c4x2,r1half,agcopen}.patch` (C4's MiM array doubled;
  R1 the pair at half its widths, the solver's point at R1 = 2 R; the AGC's
  loop filter node held on avss) are applied by `tests/faults.tcl` to a copy of
  `tests/mosc_osc.test`'s tree and its finished short flow. The copy's CLI
  reruns only what each needs (`ipqosc sim mosc_osc sch -corners tt,ss
  -analyses tran`, `-corners tt -analyses tran,ac`, `-corners tt -analyses
  tran`) and the gates are judged from its stored figures. C4 doubled fails
  `osc.cal_reach` (tt, ss: "cannot reach 3.18 MHz") and `osc.f0` (ss; at tt
  f0 at the window's end, 3.085 MHz, lands 0.01 % inside the row), and its f
  at the tune point nearest the healthy calibrated vov is 0.711 of the healthy
  f there (`osc.c4x2_ratio`, 1/sqrt2 +- 3 %). R1 halved does not start
  (`osc.startup` "did not start", `osc.amp_end` 0 mV against
  `osc.r1half_amp`), and its loop gain (-14.4 %) and the solver's margin
  (-12.5 %) fail `osc.margin`. The opened AGC clips: quadrature 5.3 deg fails
  `osc.quad_err` (`osc.agcopen_excess` 1.77; THD 2.75 % passes). These rows
  have stage `planted` in `spec/spec.tsv`; `ipqosc check` leaves them out.
- `mc`, after tt's `tran`: 20 runs (5 in the short form), the seed set per
  run; THD, quadrature, t90, the AGC's settling and the amplitude band gate in
  every run; the failing runs and their seeds go to `run/mosc_osc/sch.notes`
  and the datasheet.

Short form and characterisation: `IPQOSC_SHORT=1` runs the corners of
`short_corners` (tt ss ff) and a 5-run MC (CI:
`tests/mosc_osc.test`); `make characterise` runs every corner and the 20-run
MC and writes `cells/mosc_osc/mosc_osc_datasheet.md`. `make converge-osc` is
the time-step test (`mosc_osc_convergence.md`). `make fixture-osc` writes the
tt table `tests/cases/mosc_osc_tt.tsv` that `tests/mosc_osc.test` holds a
fresh run to and `lib/ipqosc/amp.test` holds the analysis to; `make
fixture-tuning` writes the tuning points (the window's input: rerunning it
moves the window, a designer's iteration). Timings are under "Speed".

### Its layout (issue 21)

`cells/mosc_osc/mosc_osc.tcl` draws the top from its params and the plan
`cells/mosc_osc/osc_plan.tcl`, which the netlist writer reads too (the row's
dummy pairs); the sizing report `mosc_osc_sizing.md` ends with the plan's
choices and their reasons. The signed-off cells are placed as instances,
each built by its own script in the same Magic process (`make_cell`): the
conveyors, the AGC, and `mosres_osc`, the pair's drawing
(`cells/mosres_pair/mosres_pair.tcl`) at the oscillator's widths, signed off
as a cell of its own (`lib/ipqosc/layout.test` layout-5.4). The picture
(`make png CELL=mosc_osc`) is `cells/mosc_osc/mosc_osc_layout.png`.

- A routing channel on the west: vertical met3 tracks (avss, avdd, idet3,
  izn1, vo1, vo2, n2, agnd, x1, x2, x3; agnd, a quiet 1 um rail, between the
  loop's nodes and the x nodes); every west pin of a cell reaches its track
  by a met2 stub; ibias1..4 and io2 run on to the west edge.
- East of it, bottom to top, every west edge on one line: the AGC, stage 1,
  the resistor band, stage 2, the integrator; each x node within a cell's
  height of its resistor. Each cell's avss and avdd pin has a met2 feed in
  the gap under and over it to the channel's rails.
- The resistor band: one row `XRD1 XR1 XR3 XR5 XR2 XR4 XRD2`, one
  orientation, a dummy pair at each end (node on agnd; in the schematic too,
  `XRD1`, `XRD2`), the x nodes' pairs nearest the channel; vc on one met2 bus
  under the row and vcb on one over it, each pair's pin straight onto its bus;
  between two pairs four met3 risers (the west pair's node and avss down to
  their track and rail, the east pair's avdd and agnd up to theirs); the
  pairs' deep n-wells at least the deep n-well spacing (dnwell.3) apart.
- The MiM block east of the stack: columns C5 | C2 C4 C4 C2 (C2 and C4 common
  centroid, 3 units each, one unit cell; C5 two units of its own cell, 1.713
  of C2's unit), the units of a column at the MiM spacing (capm.2a), the
  columns at the wide-met4 spacing, one met3 bottom-plate sheet on avss; met4
  straps on the top-plate contact strips, C2's down to the n2 bus under the
  block, C4's up to the vo2 bus over it, C5's to the vo1 feed; the buses and
  feeds run west in met4 over the cells (which use no met4) to the channel.
- Pins: ibias1..4, io2, vc, vcb on the west edge (met2); agnd, avdd, avss on
  the bottom edge and vo1, vo2 on the top edge (met3, the tracks' ends).
- Ties: the cells' declarations, carried with their nets mapped to the top's;
  a conveyor's internal ta (its input pair's well) is named in the top by a
  label `ta_xcc<i>` on the conveyor's own ta label (a label of the top only:
  Magic's extraction joins nothing to it; the tie check reads it).

Measured (`tclsh bin/ipqosc flow tests/cases/ref_osc.in -j 6` at commit
31a8b50, 11 min 38 s wall on 8 cores; then `ipqosc signoff`, `pex` and
`smoke mosc_osc` again with the layout provenance of commit 52d6ac6): zero on both DRC decks, LVS matching with
sizes (every own cell compared: ccii, moccii, mosc_agc, mosres_osc), guard
and ties zero; 370.54 x 216.13 um = 0.0801 mm2 (stretch row `osc.area`,
<= 0.06: the cells and the MiM block alone take 0.0574). Sign-off of the top
25 s wall (layout 4 s, Magic DRC 3 s, KLayout 10 s, guard 3 s, ties 4 s,
extraction and LVS 1 s). After extraction (`ipqosc pex mosc_osc`, written to
`run/mosc_osc/pex_nets.tsv`; `tests/mosc_osc.test` holds each against
ngspice's reading of the same capacitors), the nets' capacitance, fF (the
conveyors' own wiring included):

| x1 | x2 | x3 | n2 | vo2 | vo1 | izn1 | idet3 |
|---|---|---|---|---|---|---|---|
| 95.0 | 81.9 | 106.4 | 251.5 | 200.6 | 128.9 | 115.0 | 168.4 |

The smoke run (`ipqosc smoke mosc_osc`: the extracted top at tt from rest at
the schematic's calibrated code, vov 0.7154 V, 1 mV kick on C5; 87 s of
ngspice), beside the schematic at the same code:

| | f0 MHz | vo1 amplitude mV | THD vo1 % | t90 us | quadrature deg | idd mA |
|---|---|---|---|---|---|---|
| schematic | 3.1464 | 39.65 | 0.450 | 1.84 | 0.68 | 0.701 |
| extracted | 2.9926 | 41.41 | 0.734 | 1.66 | 2.81 | 0.701 |

At the schematic's code the extracted top runs 4.9 % slow (the calibration
retunes it; at the 1.62 V corners the window's top reaches only +3 % (ss) and
+5.5 % (sf) above 3.18 MHz) and its quadrature error is 2.81 deg against the
row's 3: the extracted characterisation at every corner (the extracted rows,
"not run" in `spec/unmet.tsv`) is the next step. Most of it is the cells' own
extraction, not the top's wiring: a hand run of the same smoke deck (tt, the
same vov; commit 4f9704d) on the schematic top with the conveyors' and the
AGC's own extracted netlists (`ipqosc pex ccii`, `moccii`, `mosc_agc`) and
schematic pairs gave f0 2.9989 MHz (-4.7 %), quadrature 2.48 deg (lag 87.52
deg by zero crossings), THD 0.62 %, amplitude 41.5 mV: the top's routing and
MiM wiring add -0.2 % and +0.3 deg. Of n2's 95 fF and vo2's 109 fF to avss,
about 80 fF each is likely the six MiM units' own met4 contact strips over
their met3 bottom plates, which Magic extracts though the capm plate shields
them (the pole's six units of the same cell: 0.08 pF, "Design notes").

## The amplitude control (issue 14)

`mosc_agc` (`cells/mosc_agc/`, input `tests/cases/ref_agc.in`, sized before the
top; the analysis is `spec/milestone.md` "Amplitude control", written by
`lib/ipqosc/amp.tcl`). Where it acts: stage 1's z- current (-Ix1) enters the
common source of an nfet_lvt steering pair on a tail of 1.15 Ilim; Ma (gate vg)
takes beta (I_T + Ix1) out of R2 || C2, Mb (gate vb) dumps the rest into avdd,
and a signal-free replica sources beta I_T back through a pfet mirror: stage 1
gives alpha Ix1 into R2 || C2, alpha = 1 - beta <= 1. Only the constant term
of the characteristic equation carries alpha, so f0 = 1/(2 pi sqrt(R2 R4 C2
C4)) and the quadrature (the integrator) are untouched (the sympy check's
"AGC:" lines). The detector reads the integrator's x current (its zp2: Vo1/k,
no DC of its own, never clipped): a class-AB full-wave current rectifier into
1:5 mirrors, a DC servo that takes the integrator output's systematic DC
(-0.4..+1.7 uA over the corners) off its input, the reference I_ref (a mirror
of ibias4) sunk from the loop filter node vagc: R_z + C_i (PI, zero at wc/5) with
C_p across, the steering gates behind R_g C_g (a pole at 5 wc against the
full-wave ripple). A start clamp holds vagc under the steering pair's balance
at rest. Stage 1's own x current would not do as the detector's input: with
alpha near 0 the loop's offsets drive a DC Ix1 of many uA, which reads as
amplitude and latches the loop off (found at ss). The held peak is 0.28 of
stage 1's limit (Ilim = ibias1 = 28 uA: the clip is a backstop with room for
the loop's DC, which the AGC's alpha ~ 0.5 doubles at stage 1's x: up to ~10
uA in the Monte Carlo).

Benches (every corner, one DUT per deck): `dc` (alpha against vagc, G_beta,
the replica's DC into R2 || C2, supply current), `rest` (the clamp's rest
point and alpha there), `det` (the detector's mean output against the input
peak: gain, the held peak, the DC servo with 1.5 uA on the input), `filt` (the
loop filter by a current step and by AC admittance), `mc` (30 runs: the
replica's offset gates in every run).

### Its layout (issue 20)

`cells/mosc_agc/mosc_agc.tcl` draws the cell from its params: the devices,
resistor strips and dummies come from `cells/mosc_agc/agc_plan.tcl`, which the
netlist writer (`mosc_agc_size.tcl`) reads too, so the layout never reads the
netlist LVS compares it against. The rows are drawn by the row engine
(`lib/ipqosc/magic/rows.tcl`, moved out of the conveyors' script, which now
calls it too): an nfet row of five units on one avss ladder (the ibias
mirror, the steering array, the ndp mirrors, the rest, the poly strips) and a
pfet row (the bias mirror, the replica's pfet mirror and the detector's
mirrors in the avdd n-well, the pfet replica diode MRP in an n-well of its
body agnd, the rectifier's Mp in one of its body idet), each unit in its own
tap ring with a dummy finger or strip at each end; a met2 channel between the
rows carries one track per net. Matched groups (the sizing report names each
array's finger order and the centroid offset of each device):

- the steering pair and its replica in one array `A B Br Ar Ar Br B A` (Ma, Mb
  on iin; Mar, Mbr on sr; common centroid of all four), the vb replica diode
  beside it;
- the tail MT and the replica's tail MTR (12 fingers each) round-robin and
  mirrored in the ibias array (common centroid), the bias diode MB0 and its
  copy MB1 on the end stripes;
- the detector's 1:5 mirror MNN : MNNO with MNNO on both ends (common
  centroid), the reference MRD : MB5 as `A B B A A B B A ... B` (centroids
  0.07 pitch from the middle), the bias mirror MB2 : MB3 and the replica's pfet
  mirror MPR : MPO common centroid;
- the poly resistors: R_z in three equal series strips (met1 bridges; netgen
  adds series strips, so the schematic keeps one R_z), R_g and the
  reference's replica R_off beside them, one width (the kit's fixed-width
  `res_xhigh_po_0p35`, the model the netlist names) and one orientation, a
  dummy strip at each end;
- the MiMs (C_i 5 units, C_s 2, C_g, C_p, cap_mim_m3_1) in two rows right of
  the device rows, above and below the channel's height; neighbouring units
  face each other in pairs plate to plate at the MiM spacing (capm.2a: the
  first of a pair is flipped so that its bottom-plate via column faces the
  previous pair's), each top plate strapped in met4 to its net's channel
  track, which runs on east under the MiM columns.

Pins: iin, iout, idet, vagc, ibias and agnd on the left edge (met2), avss on
the nfet ladder's bottom, avdd on the avdd ladder's top. The sign-off rows
(`sign.*`), the area row `agc.area`, its three planted layout faults (see
"Planted faults") and `tests/lvs_damage.test` (a device's W and L just past
the tolerance, ports swapped) cover it. The picture (`make png
CELL=mosc_agc`, from the GDS by KLayout) is `cells/mosc_agc/mosc_agc_layout.png`.

## Gates that fail when they cannot run (issue 22)

- **ngspice** (`lib/ipqosc/util.tcl`, `bench.tcl`): every process runs under `timeout`; each analysis (its segment between `IPQOSC-BEGIN/END`) is judged on its own: an error line (`Error`, no such vector, a failed `meas`, failed to load, timestep too small, an aborted run), a RESULT that is empty, NaN, Inf or text, or a RESULT the deck promised (a literal `echo RESULT <name>`) and did not print fails that analysis with its reason (`_err:<analysis>`); a non-zero exit or a kill fails every analysis the process did not finish. Its rows then FAIL with that reason. Single decks (`util::ngspice`), the convergence runs, the gm/ID and table sweeps and the first milestone's deck are judged the same way. `lib/ipqosc/ngrun.test` holds each kind with fake and real ngspice runs.
- **Guards** (only to detect a hang; every bench's work is bounded by its time steps, iteration limits, secant steps and Monte Carlo runs): `spec/conditions.tsv` `ngspice_guard` 1800 s for a Monte Carlo or convergence process, `ngspice_guard_run` 600 s for every other ngspice process, `tool_guard` 600 s for each Magic, KLayout or netgen run; past it the process group is killed and the gate FAILs "... ran past the guard of N s (hang)". The rows' notes give the healthy times they were set from.
- **Reports**: a Magic report without its total or count line, with a line of no known form, or whose rule counts do not add up; netgen's JSON missing or without a circuit's device or net counts; a stored results line that does not parse; results without their provenance record; a missing `spec/unmet.tsv`: each is an error, never zero. `ipqosc signoff` (and the flow) fail on any failing gate, whether or not the cell has `sign.*` rows (`mosres_pair` has none). `tests/all.tcl` fails when git cannot list the tracked files (its guard against rewritten files could not run).
- **`tests/gates.test`** feeds every gate a removed or garbled input (a figure rule, the spec table and check, the unmet list, the stored results and stale check, Magic DRC, KLayout DRC, LVS, the guard and tie checks, the sign-off verdict, the planted-fault runner, the suites' guard; each layout tool missing from PATH, crashing and hanging) and prints `GARBLED <gate>: <damage> -> FAIL as it must: <reason>` for each.
- **Min and max**: every worst, least or greatest value that is judged or reported goes through `::ipqosc::spec::extreme` (`least`, `greatest`, and `worst`, which takes the direction from the row's limits: the greatest under a max, the least over a min, the one nearer either limit in a band); figure formulas call it as `worst()`, `least()`, `greatest()`, and `na("reason")` stores a figure that does not apply as `N/A: reason`, printed `n/a`, never a pass (moccii's `cc.xchk_pm_step` at sch sf, where no bias point has a phase margin below 65 deg, was stored as 0 and printed pass). `spec.test` (spec-11.x) tests the helper on unequal inputs in both orders and one corner past either limit among passing ones; `conveyor.test` (4.x) one bad z output or bias point among good ones for every gated conveyor row, each side, and one bad Monte Carlo run at each bias point; `mosc_agc.test`, `bench.test` (the pole) and `mosc_osc.test` the same for their Monte Carlo rows. A Monte Carlo with fewer runs than it asked for fails every row it feeds.
- **Cross-checks added**: `agc.xchk_alpha_rest`, `agc.xchk_alpha_max`, `agc.xchk_alpha_min`, `agc.xchk_out_dc`, `agc.xchk_idd`, `agc.xchk_dc_reject` (a transient bench `mosc_agc_tb-tran.spice`, the mirror ratios, the detector's held peak with DC on its input); `osc.xchk_quad`, `osc.xchk_tuning`, `osc.xchk_t50`, `osc.xchk_amp2`, `osc.xchk_amp_ratio`.
- **Views held** to what `ipqosc size` writes from the reference inputs: the conveyors' (`conveyor.test` 2.3), the AGC's with a planted 1:4 detector mirror and a smaller tail (`mosc_agc.test` 3.1, 3.2), the pole's and its pair's (`bench.test` 1.6, 1.7), the oscillator's and `mosres_osc`'s (`mosc_osc.test`).
- **DRC edges**: `spec/drc_edges.md` (see Design notes).

## Speed

- Models: each `.lib sky130.lib.spice <section>` load costs seconds, almost
  all in the legacy discrete models (RF, vpp caps, SONOS, SRAM) no cell here
  uses. `::ipqosc::util::models <section>` writes, at run time,
  `run/models/sky130A/<section>.spice`: the section's own `.param` lines and
  its includes less `corners/*` and `rescap/*__lin.spice`, with absolute
  paths (never committed: it names `$PDK_ROOT`); it loads in about 0.1 s.
  `corner.spice`, the sizing refinement, the table and gm/ID sweeps and the
  milestone bench include it. `lib/ipqosc/models.test` holds it equal to
  the full `.lib` (1e-6) for nfet/pfet_01v8 and their lvt twins and
  cap_mim_m3_1 at every corner and its temperature, and in the mismatch
  section `tt_mm` (two seeded draws; `MC_MM_SWITCH=1` kept, the draws differ
  from tt); res_xhigh_po differs on purpose (next item).
- res_xhigh_po's temperature and corners (issue 20): ngspice 45 turns the
  body of `sky130_fd_pr__res_xhigh_po` (a value with the kit's voltage
  coefficient) into a behavioural source and drops its `.model resbody`
  tc1/tc2, so it read the same at -40, 27 and 125 C. `util::models` now
  includes, in place of the kit's `continuous/models_resistors.spice`, the
  copy `util::res_tc` writes at run time (`run/models/sky130A/models_resistors_tc.spice`,
  its header says what changed and why): the body's value times 1 + tc1
  (temper - tnom) + tc2 (temper - tnom)^2, with tc1 (the kit's expression in
  the sheet parameter), tc2 and tnom read from the kit's model line (`temper`
  works in such a value in ngspice 45; the heads, whose values hold no node
  voltage, keep the model TC ngspice applies itself; a Monte Carlo run draws
  the full library's values when `setseed` precedes each `mc_source`). The
  netlists LVS reads keep the kit's device. `spec/corners.tsv` gained `res`:
  the kit's `parameters_res_<res>.spice` laid over each corner after the
  MiM's, hot extremes with low and cold with high (the file's header gives the
  measured reasons). `lib/ipqosc/restc.test` holds head and body at -40, 27,
  125 C and every corner against the kit's coefficients (1e-5). Run: `tclsh
  bin/ipqosc flow tests/cases/ref_agc.in -j 4` (39 s) and `tclsh bin/ipqosc
  flow tests/cases/ref_osc.in -j 4` (15 min 16 s wall, 4 cores). The AGC's
  rows that moved most (schematic, before -> after): agc.tau_z ss 1.672 ->
  1.363 us, fs 1.502 -> 1.140 (min 1.2: unmet), sf 1.670 -> 1.759;
  agc.xchk_tau fs 0.751 -> 0.570 (min 0.6: unmet); agc.xchk_ctot sf 6.42 ->
  14.98 % (max 10: unmet); agc.alpha_min ss 0.030 -> 0.136 (max 0.3);
  agc.alpha_rest sf 0.963 -> 0.919. The oscillator meets every binding
  schematic row at every corner; osc.agc_settle fs 6.64 -> 8.41 us,
  osc.agc_ripple fs 0.016 -> 0.093 %, osc.agc_amp 34.2..46.6 -> 35.4..44.8 mV.
- One ngspice process per cell and corner: `run/<cell>/<stage>/<corner>/run.spice`
  sources each bench deck in turn between `IPQOSC-BEGIN/END <analysis>`
  lines, and clears the plots, the vectors a deck left in the const plot
  and the variables it set before the next, so RESULT lines and errors are
  attributed to their analysis; a deck that does not parse or whose
  command fails yields no result and the next still runs (`bench.test`).
  The Monte Carlo bench runs in its own process at the mismatch corner
  (folder `mc`). The committed benches stay hand-runnable (`ipqosc tb`).
- Measured (`make bench`, 8 cores, `-j 2`): the main job on `ref_pole.in`
  took 2 min 0 s wall, 39 ngspice processes, 200.7 ngspice CPU-s before;
  22 s wall, 19 processes, 16.9 CPU-s after (table 24.5 -> 1.1 CPU-s, size
  9.0 -> 0.2, sim sch 82.9 -> 6.3, sim pex 84.3 -> 9.3), with the same
  params, netlists, benches, table and reports.
- Measured for issue 14 (`.ci/run` on a clean clone, empty `HOME`, pinned to
  2 cores with `taskset -c 0,1`): the whole CI, 10 min 55 s wall, 690 tests passed.
  With issue 15 (both conveyors' flows, short form, and their planted layout
  faults in `tests/conveyor_flow.test`: ccii 69 s, moccii 257 s): 16 min 32 s
  wall, 759 tests passed.
  Within it `tests/mosc_osc.test` 240 s (the oscillator's short flow at tt:
  227 s wall, 10 ngspice processes, 317 ngspice CPU-s; the longest decks are
  the start-up and planted transients), `tests/mosc_agc.test` 30 s (the AGC
  flow 15 s, 5 processes, 24 CPU-s), `amp.test` 8 s. `make characterise`
  (every corner and the 20-run MC of the oscillator, `-j 6`) takes about
  12 min wall; one MC run of the oscillator about 27 ngspice CPU-s.
- Measured for issue 19 (the same way, commit 568ba63): 32 min 26 s wall, 837
  tests passed. Within it `tests/faults.test` 215 s (twenty sign-off fault runs,
  8.2-11.9 s each: a copy of the tree, the patch, layout and the five gates),
  `tests/lvs_damage.test` 35 s, `tests/mosc_osc.test` 519 s (its short flow,
  then C4 doubled 64 s, R1 halved 77 s, the AGC opened 161 s: the
  copy reruns only tt's (and ss's) `tran`, and `ac` for R1), `tests/flow.test`
  507 s, of which about 470 s were every planted fault run once more by its
  `make bench` case (since then that case runs no fault, and `flow-3.3c` runs
  one no-op fault: commit 932e2f6, the same way, 27 min 16 s wall, 838 tests
  passed; `flow.test` 49 s, `faults.test` 226 s, `mosc_osc.test` 613 s with
  the three faults at 70, 68 and 194 s). `make bench` ends with each planted fault's run on a copy
  (`FAULTS`, default all): its wall time and ngspice CPU-s (`FAULT-TIME` lines).
- Measured for issue 20 (`.ci/run` on a clean clone of commit e93de80, empty
  `HOME`, `taskset -c 0,1`): 40 min 53 s wall, 877 tests passed, 0 failed. The
  longest suites: `mosc_osc.test` 909 s (its three planted faults two at a
  time: 320, 340 and 134 s), `conveyor_flow.test` 552 s, `mosc_agc.test` 212 s
  (the AGC's short flow with sign-off and extraction), `faults.test` 197 s (24
  sign-off fault runs two at a time in 171 s, each 15-16 s), `kdrc.test` 124 s,
  `lvs_damage.test` 103 s. The same suites took about twice as long in a run
  of the commit before the faults ran two at a time (64 min 49 s, 876 passed)
  while other ngspice jobs shared the machine: this machine's speed per core
  varies with its load (the AGC's extracted `det` bench took 48 to 94 s).

- Measured for issue 22 (`.ci/run` on a clean clone of commit 9882b33, empty
  `HOME`, `taskset -c 0,1`): 42 min 31 s wall, 1249 tests passed, 0 failed
  (`mosc_osc.test` 887 s, `conveyor_flow.test` 489 s, `mosc_agc.test` 384 s;
  the log shows 54 `GARBLED` lines, 669 `PLANTED` lines and 30 `KNOWN MISS`
  lines of the DRC edge cases; `kdrc.test` now about 27 s, `drc_edges.test` 6 s).

- Measured for issue 21 (`.ci/run` on a clean clone of commit b743d6f, empty
  `HOME`, `taskset -c 0,1`): 38 min 34 s wall, 931 tests passed, 0 failed
  (`mosc_osc.test` 803 s: its short flow 472 s with the smoke run 88 s;
  `conveyor_flow.test` 497 s; `faults.test` 234 s: the 33 sign-off fault runs,
  the pair's six now also on `mosres_osc`, two at a time in 210 s). An earlier
  run of commit 4f9704d, the same way, while the machine carried other jobs:
  48 min 1 s wall, 924 tests passed, 0 failed. The
  longest suites: `mosc_osc.test` 1055 s (its short flow 633 s: the schematic
  447 s, the top's sign-off 28 s, extraction 4 s, the smoke run of the
  extracted top 122 s; its three planted faults two at a time: 391, 209 and
  126 s), `conveyor_flow.test` 571 s, `faults.test` 254 s (27 sign-off fault
  runs two at a time, the top's at about 25 s each), `mosc_agc.test` 229 s,
  `kdrc.test` 149 s, `lvs_damage.test` 98 s (seven laid-out cells, the top
  among them).

- Each cell's flow (`tclsh bin/ipqosc flow tests/cases/ref_<cell>.in -j 2`,
  pinned to 2 cores, full form: every corner and the Monte Carlo, issue 15):

  | cell | wall | ngspice processes | ngspice CPU-s (sch / pex) | where the figures are |
  |---|---|---|---|---|
  | ccii | 1 min 39 s (3 min 29 s beside another flow) | 72 | 35 / 134 | `cells/ccii/ccii_report.md` |
  | moccii | 6 min 35 s | 144 | 123 / 617 | `cells/moccii/moccii_report.md` |
  | mosc_pole | 22 s (8 cores, `-j 2`) | 19 | 6 / 9 | `cells/mosc_pole/mosc_pole_report.md` |
  | mosc_agc | 6 min 48 s (issue 20: schematic, sign-off, extraction, every corner and the Monte Carlo at both stages; `taskset -c 6,7 tclsh bin/ipqosc flow tests/cases/ref_agc.in -j 2`) | 12 | 158 / 478 | `cells/mosc_agc/mosc_agc_report.md`, `_datasheet.md` |
  | mosc_osc | 11 min 38 s at `-j 6` on 8 cores (issue 21, commit 31a8b50: every corner, the 20-run MC, the top's sign-off, extraction and smoke run; `tclsh bin/ipqosc flow tests/cases/ref_osc.in -j 6`) | | | `cells/mosc_osc/mosc_osc_report.md`, `_datasheet.md` |

  The amplitude control's flow misses issue 20's benchmark of 5 minutes on 2
  cores: its stages (`run/mosc_agc/stages.md` of that run) are size 0.4 s,
  sim sch 90 s (158 ngspice CPU-s), layout 3.0, Magic DRC 2.2, KLayout DRC
  11.8, guard 3.9, ties 5.2, extraction 0.9 + 1.2, LVS 0.1 s, sim pex 288 s
  (478 CPU-s). The `det` bench (five 7.9 us transients at a 1.57 ns step, the
  detector's mean output at four peaks and with the DC) takes 71 of the 77
  CPU-s of an extracted corner (25 of 27 on the schematic): the extracted
  netlist has every finger as a device of its own (163 against 64). The CI
  short form (tt, ss, ff; `tests/mosc_agc.test`) took 4 min 46 s wall on 8
  cores at `-j 2`.
  Before issue 15 the moccii's schematic stage alone took 25 min (ten DUTs in
  one deck, Newton restarting from a railed follower at every analysis) and
  its extracted stage did not finish. The extracted conveyors' DC decks take
  most of the time (30-45 s each for the moccii: dynamic gmin stepping at the
  sweep points of the extracted netlist). Each report holds the rows of its
  cell per stage and corner, the sign-off findings of a failing gate (also in
  `run/<cell>/lay.notes`) and the stage notes: the Monte Carlo's failing runs,
  each with its bias point and seed (`run/<cell>/<stage>.notes`).

## The flow (`ipqosc flow tests/cases/ref_pole.in`)

`flow INPUT` reads the input's `cell`, runs the cell's steps, its sizing
rule and writes the params, netlists, benches and sizing report of every
cell the rule returns, then sim sch, signoff, pex, sim pex, report and
check for that cell. For the pole:

1. **table**: ngspice DC sweeps of five candidate grounded MOS-resistor
   structures (plain nfet_01v8, plain pfet_01v8, their pair, the lvt pair with
   both bodies at agnd, the lvt pair with the nfet body on the substrate) over
   VC, signal voltage and the five corners, per device and per um of width:
   `tests/cases/mosres_table.tsv`. The table itself shows that only the lvt
   pair (nfet in an isolated p-well over deep n-well, pfet in an n-well, both
   at agnd) gives a usable R range and linearity on a 1.8 V rail.
2. **size**: R = 1/(2 pi f0 C); for every structure and pfet/nfet ratio the
   solver checks the R ratio over the VC window at every corner, the
   linearity at the THD amplitude and the width limits, puts R at the
   geometric middle of the window, picks the feasible choice with the least
   gate area, refines the width by an AC simulation, and sizes the MiM array.
   Writes the params, netlists, benches and `cells/mosc_pole/mosc_pole_sizing.md`.
3. **sim sch**: benches at every corner (DC slope R, window ratio, R
   against the rail; AC f_c and R at 1 kHz; THD at 200 mV by coherent DFT and
   by ngspice `fourier`, the drive set by three transient passes so the node
   swings the stated amplitude, which is stored (row `pole.thd_amp`); f_c
   from the step time constant, a gate of its own (`pole.fc_step`) since the
   sizing refines W on the AC f_c) and a fixed-seed Monte Carlo; one ngspice
   process per corner. A line is printed as each ngspice job ends.
4. **signoff** (printing, per failing gate and capped at 20 with the
   total, why: Magic's rule text and error box, KLayout's rule and marker,
   the guard and tie offenders, LVS's property mismatches with both values
   or net mismatches; kept in `run/<cell>/lay.notes`, printed in the
   report): Magic layout from the same params, Magic `drc(full)`,
   KLayout `sky130A_mr.drc` (feol, beol, offgrid), the guard-ring check, the
   well/substrate tie check (every well and the substrate hold a tap that
   reaches the pin the cell declares), netgen LVS with device sizes (judged
   from its JSON report; W and L within the kit setup's 1 % tolerance).
5. **pex, sim pex**: Magic C extraction and the same benches on it.
6. **check**: every row of the cell (spec.tsv's cell column), stage and
   corner against `spec/spec.tsv`, then the cell's entries of the unmet list;
   non-zero exit on a miss of a binding row that its entry does not hold, or
   on a stale entry. The sign-off rows (`sign.*`) apply to every
   laid-out cell (`mosc_pole,ccii,moccii,mosc_agc`).

## Where the figures are

- `cells/mosc_agc/mosc_agc_datasheet.md`, `mosc_agc_report.md`, `mosc_agc_sizing.md`, `mosc_agc_layout.png`: the amplitude control's rows by corner, schematic and extracted, its Monte Carlo, its sizing with the layout's arrangement of every matched group, the picture of its layout.
- `cells/<cell>/<cell>_datasheet.md` of every laid-out cell: min/typ/max per row over the corners, schematic and extracted (written by the full flow; the short form writes `run/<cell>/datasheet-short.md`).
- `cells/mosc_osc/mosc_osc_datasheet.md` (`make characterise`): the oscillator's rows by corner (min/typ/max, pass/fail/failed runs), the Monte Carlo, the calibration per corner and the seed of each failing run, the sign-off rows; `mosc_osc_sizing.md` (with the layout's choices), `mosc_osc_convergence.md`, `mosc_osc_report.md` (the check, the extracted nets' capacitance and the smoke run), `mosc_osc_layout.png`.
- `run/mosc_osc/pex_nets.tsv` (`ipqosc pex mosc_osc`): the extracted capacitance of the top's sensitive nets with their largest shares; `run/mosc_osc/smoke-pex.tsv` (`ipqosc smoke mosc_osc`): the smoke run of the extracted top beside the schematic.
- `cells/mosc_pole/mosc_pole_sizing.md`: why the lvt pair, the sizes, the predicted f_c per corner.
- `cells/mosc_pole/mosc_pole_report.md`: every spec row at every stage and corner (schematic and extracted), as the checker prints it. Every cell's flow writes its `cells/<cell>/<cell>_report.md`, a tracked file (`tests/flow.test`; the conveyors' reports come with their next flow run).
- `run/mosc_pole/stages.md` (after `make all`/`make bench`): wall time, peak memory, ngspice processes and CPU seconds per stage.
- `spec/milestone.md`: k and C5 per corner (margin, start-up, amplitude, THD estimate, quadrature), the calibration span over MOS x MiM x supply for the signed-off pole and the revised window, the budgets, the rows it fixed, and the check of its estimates by `spec/milestone_tb-tran.spice` (ideal conveyors around the real MOS-resistor pairs and MiMs; run by hand: `tclsh bin/ipqosc tb spec/milestone_tb-tran.spice`).
- `tests/cases/gmid_<device>.tsv` (`make gmid`): gm/ID tables of nfet/pfet_01v8 and their lvt twins (4 L, VDS 0.2/0.9 V, VSB 0/0.4 V, every corner), looked up by `::ipqosc::gmid::at` and `width`; a full run is 20 ngspice processes (one per device and corner), about 3.5 CPU s, 2.3 s wall at `-j 2` with the trimmed models (75 CPU s, 40 s wall with the full `.lib`).

## Design notes

- The nfet of the resistor pair sits in an isolated p-well on agnd (deep n-well on avdd); the pfet in an n-well on agnd. Bodies at the source remove the body effect that makes the plain devices too nonlinear (see the sizing report's table).
- The MiM top plates are contacted by a narrow via3/met4 strip (`mim_ccov` in `lib/ipqosc/magic/rules.tcl`): Magic's extraction counts met4 over the met3 bottom plate as node-avss capacitance although the capm plate shields it in silicon; a full-plate met4 added 0.4 pF (4.5 % f_c shift after extraction), the strip 0.08 pF.
- The control voltages are referred to agnd (vc = agnd + vov, vcb = agnd - vov): R then depends on vov alone (row `pole.r_vdd`, < 0.01 % for avdd +-10 %), where a vc held absolute moves R by -24 %/+43 % and a ratiometric one by +36 %/-22 % (info rows). The benches drive it so at every corner's rail and never above avdd.
- Well and substrate ties are checked by `ipqosc::ties` (`::ipqosc::ties::check gds top rundir`, figure `::ipqosc::ties::count`): every n-well (a deep n-well with its ring counts as one), isolated p-well and the substrate holds a tap, and every tap reaches, through the cell's own wiring, exactly the pin its cell declares. The declaration is the cell's: the draw proc returns `ties {{net x y} ...}` (a point on each tap ring), the build writes it to `<cell>.ties` beside the GDS, and `mosc_pole` carries its subcell's. DRC, LVS and the guard check do not see a floating tie (the planted `notie_avdd` and `notie_avss` pass all of them); a new tap ring needs a new declaration or the check names it as undeclared.
- The layout gates are proven at one manufacturing grid step (0.005 um): `tests/drc_edges.test` holds every key of the ruleset of `lib/ipqosc/magic/rules.tcl` (46 keys with an edge case, plus the four via/contact cut spacings; 26 keys that need none, each with its reason), draws for each a fixture exactly at the limit and one 0.005 um past it (an area one grid square under it) as rectangles on the kit's layers into one GDS (`tests/cases/drc_edge_cases.tcl`, `drc_edge_gds.tcl`), runs Magic's `drc(full)` and KLayout's `sky130A_mr.drc` once each over it and attributes each marker to its fixture; the table of rule, deck, inside/outside verdict and the decks' known misses is `spec/drc_edges.md`, written from that run (`IPQOSC_DRC_EDGES_WRITE=1 tclsh tests/drc_edges.test`; the suite fails when the committed table differs from its run). `kdrc.test` keeps its 20 earlier fixtures (`tests/cases/kdrc_cases.tcl`, drawn by Magic) in one GDS with one run per deck; the planted `mim_space`/`met_space`/`space_cut` patches sit one grid step (the ruleset's `grid`) under capm.2a/met1.2/met2.2; `guard.test` cuts a ring's tap by 0.005 um and puts devices in rings of the wrong tap type. Where the decks disagree: MiMs on separate bottom plates pass KLayout's capm.2b from a capm spacing of 1.48 um, but Magic's capm.11 (capm to the other plate's met3, 1.34 um) wants 1.54 um with the kit generator's 0.2 um plate margin; the kit's KLayout deck has no n-well enclosure rule (diff/tap.8 P+ diffusion, diff/tap.10 N+ tap, 0.18 um), so only Magic checks it.
- The tie check's connectivity takes a poly resistor's body (poly.res, 66/13)
  out of the poly: the strips of the amplitude control's R_off would otherwise
  join agnd to vbs, and the tie of MRP's n-well (agnd) would read as reaching
  two pins.
- Extraction flattens the generated MOS cells in memory before extracting (the .mag and GDS keep them as named instances, which the guard-ring check reports by name), so the nfet body comes out as the isolated p-well.

## Notes

- Preferred packages: the specification names tcllib (installed from Debian as
  `tcllib`) and sympy (Debian's `python3-sympy`; the check also runs with any
  python3 that imports sympy, `IPQOSC_PYTHON` picks one).
- The specification was not revised: every limit is the specification's
  table or an issue's figure; the first milestone confirmed its six binding
  rows and added the start-up margin and conveyor rows (`spec/milestone.md`).
