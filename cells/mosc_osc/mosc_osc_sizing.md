# mosc_osc sizing report (ipqosc size)

From the first milestone's analysis (spec/milestone.md, run on spec/milestone.in) and the characteristic equation:

| quantity | value | from |
|---|---|---|
| R1..R5 | 5004.9 ohm | R = 1/(2 pi f0 C), f0 = 3.18 MHz, C = 10 pF |
| C2 = C4 | 10 pF: 30.00 27.49 6 | MiM array, nominal model |
| C5 = C/k | 2.857 pF: 30.00 23.54 2, k = 3.5 | the milestone's k (start-up within half the budget at the least margin) |
| pair widths | Wn 3.13 um (nf 1), Wp 15.69 um (nf 3), L 2.00 um | mosres_pair's widths x 1.2985 (the window revised against the measured oscillator (spec/milestone.md "Amplitude control", tests/cases/mosc_osc_tuning.tsv)) |
| DAC window | vov 0.6144 .. 0.8100 V (vc = agnd + vov, vcb = agnd - vov), 5 bits | the calibration span (the window revised against the measured oscillator (spec/milestone.md "Amplitude control", tests/cases/mosc_osc_tuning.tsv)) |
| bias | ibias1 28 uA (stage 1: the x-current limit, a backstop above the AGC's amplitude), ibias2 28 uA, ibias3 28 uA, ibias4 8 uA (the AGC) | the conveyor rows cc.ilim, cc.ix; cells/mosc_agc |
| amplitude control | mosc_agc: held stage-1 x-current peak 7.854 uA = 0.280 Ilim (vo1 about 39.3 mV at R), alpha0 = 0.5000, R_z 243.3 kohm, C_i 8.221 pF, C_p 0.3288 pF | spec/milestone.md "Amplitude control", cells/mosc_agc/mosc_agc_sizing.md |

Solver (ideal conveyors, nominal R and C): f0 = 3.18 MHz, Routh margin P/P_crit - 1 = 75.0 % (k/2 - 1 = 75.0 %; osc.margin holds at least 7.31 %).

Predicted calibration (table, kappa per MOS corner measured at f0: tt 0.9895, ss 0.9668, ff 0.9897, sf 0.9497, fs 1.0008): vov for f0 per corner: tt 0.7176 V, ss 0.7949 V, ff 0.6658 V, sf 0.7956 V, fs 0.6257 V.
The benches calibrate by simulation (secant on vov, limited by count) and measure at the nearest DAC code.

Bench timing (input bench settings): tmax = 4 ns, chosen by the convergence test (make converge-osc,
cells/mosc_osc/mosc_osc_convergence.md: f0 within 0.1 % and THD within 0.05 points when tmax halves). The full run lasts
settle_budget = 20 us (the specification's start-up budget; measured t90 1.3..2.0 us at every corner) plus
24 periods at the expected f0: the f0, THD and quadrature window of 20 periods and two amplitude windows of
8 periods (settled when they agree within 2 %). Tuning and calibration runs start with 0.05 V on C5, settle
10 us and count 10 periods (f0 down to 1 MHz).
