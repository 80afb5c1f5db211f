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

## Layout (cells/mosc_osc/mosc_osc.tcl from cells/mosc_osc/osc_plan.tcl)

| part | choice | why |
|---|---|---|
| resistor row | XRD1 XR1 XR3 XR5 XR2 XR4 XRD2, one orientation, every pair the signed-off mosres_osc | one matched row; a dummy pair (node on agnd) at each end, so the five see the same neighbours; the x nodes' (R1, R3, R5) nearest the channel, where their stubs are shortest |
| vc, vcb | one met2 bus under the row (vc) and one over it (vcb), each pair's pin straight onto it | equal, symmetric routing: one VC tunes the loop and the five must stay equal |
| C2, C4 | columns C2 C4 C4 C2, 3 units each, one unit cell 30.00 x 27.49 um | common centroid of both (f0 = 1/sqrt(R2 R4 C2 C4)); rows spaced by the MiM spacing, columns by the wide-met4 spacing |
| C5 | one column of 2 units of its own cell 30.00 x 23.54 um, west of C2 | C5 is 1.713 of C2's unit: no whole number of it |
| top plates | met4 column straps: C2's down to the n2 bus under the block, C4's up to the vo2 bus over it, C5's to the vo1 feed | no crossing of n2 and vo2; the bottom plates one met3 sheet on avss |
| cells | bottom to top: XAGC, XCC1, ROW, XCC2, XCC3 (ROW: the resistor row), every west pin facing the channel | x1, x2, x3 each within a cell's height of its resistor; stage 1 next to the AGC (izn1) |
| channel | met3 tracks west to east: avss, avdd, idet3, izn1, vo1, vo2, n2, agnd, x1, x2, x3; each pin's met2 stub runs west to its track | the x nodes' tracks nearest the cells, the agnd rail between them and the loop's nodes (n2, vo2, vo1); ibias1..4, io2, vc, vcb run straight to the west edge |
| supplies | each cell's avdd and avss pin by a met2 feed in the gap beside it to the channel's avdd and avss tracks; agnd, avdd, avss pins at the bottom edge, vo1, vo2 at the top edge | one feed per cell: the cells' own rings carry the rails |
