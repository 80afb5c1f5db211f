# mosc_osc sizing report (ipqosc size)

From the first milestone's analysis (spec/milestone.md, run on spec/milestone.in) and the characteristic equation:

| quantity | value | from |
|---|---|---|
| R1..R5 | 5004.9 ohm | R = 1/(2 pi f0 C), f0 = 3.18 MHz, C = 10 pF |
| C2 = C4 | 10 pF: 30.00 27.49 6 | MiM array, nominal model |
| C5 = C/k | 2.857 pF: 30.00 23.54 2, k = 3.5 | the milestone's k (start-up within half the budget at the least margin) |
| pair widths | Wn 2.91 um (nf 1), Wp 14.61 um (nf 3), L 2.00 um | mosres_pair's widths x 1.2080 (the milestone's revised window) |
| DAC window | vov 0.6243 .. 0.8100 V (vc = agnd + vov, vcb = agnd - vov), 5 bits | the milestone's calibration span |
| bias | ibias1 16.06 uA (stage 1: the x-current limit), ibias2 28 uA, ibias3 28 uA | the conveyor rows cc.ilim, cc.ix |

Solver (ideal conveyors, nominal R and C): f0 = 3.18 MHz, Routh margin P/P_crit - 1 = 75.0 % (k/2 - 1 = 75.0 %). R1's device width halved (R1 doubled): margin -12.5 %: does not start: margin -12.5 %.

Predicted calibration (table, the milestone's kappa = 1.0392): vov for f0 per corner: tt 0.7229 V, ss 0.7949 V, ff 0.6695 V, sf 0.7918 V, fs 0.6362 V.
The benches calibrate by simulation (secant on vov, limited by count) and measure at the nearest DAC code.

Bench timing (input bench settings): tmax = 4 ns, chosen by the convergence test (make converge-osc,
cells/mosc_osc/mosc_osc_convergence.md: f0 within 0.1 % and THD within 0.05 points when tmax halves). The full run lasts
settle_budget = 20 us (the brief's start-up budget; measured t90 1.3..2.0 us at every corner) plus
24 periods at the expected f0: the f0, THD and quadrature window of 20 periods and two amplitude windows of
8 periods (settled when they agree within 2 %). Tuning and calibration runs start with 0.15 V on C5, settle
5 us and count 10 periods (f0 down to 1 MHz).
