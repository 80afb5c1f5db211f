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
