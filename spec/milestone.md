# First milestone: hand analysis of the oscillator rows (issue 5)

Written by `ipqosc milestone` from `spec/milestone.in`, the signed-off pole `mosc_pole` (its MOS-resistor pair and MiM array), the MOS-resistor table `tests/cases/mosres_table.tsv` (the one the pole was sized from), `spec/corners.tsv` and the equation solver `lib/ipqosc/osc.tcl`, whose characteristic equation `lib/ipqosc/sympy/osc_check.py` re-derives independently. The limits it fixes are in `spec/milestone.tsv`; `spec/spec.tsv` holds each of them unchanged (a test fails otherwise). **No limit of the brief is revised.**

## Decisions

| decision | value | why |
|---|---|---|
| C5 = C/k | k = 3.5, C5 = 2.857 pF (C2 = C4 = 10 pF, R = 5004.9 ohm) | the smallest k that starts at every corner within half the start-up budget and keeps the THD target; k = 2 (the brief's 5 pF) sits on the boundary of eq. (14) and never starts |
| amplitude mechanism | a symmetric limit on the stage-1 conveyor's x current, Ilim = 16.1 uA nominal (follows its bias) | the loop has no limit below the rails; clipping where the loop is driven leaves three poles (R2C2, R4C4, the integrator) between the clipping and Vo1. Vo1 = 0.15 V peak at tt |
| VC generation | vc = agnd + vov, vcb = agnd - vov from a 5-bit DAC referred to agnd | measured (pole benches, row pole.r_vdd): R moves < 0.01 % for avdd +-10 % at fixed vov, but -24 % / +43 % at fixed absolute vc and +36 % / -22 % with a ratiometric string: calibrated once, a rail-referred DAC would detune f0 by ~3 % per 1 % of supply |
| VC window and widths | vov 0.624..0.810 V (vc 1.524..1.710 V at 1.8 V), pair widths x 1.208 (Wn 2.91, Wp 14.6 um) | the pole as signed off (window vov 0.70..0.90 V) cannot reach 3.18 MHz at 1.62 V: vc may not pass avdd |

## The equation

Loop: CCII+ (y = Vo1, x to R1, z into R2 || C2), CCII+ (x to R3, z into R4 || C4 = Vo2), inverting integrator (x to R5, z- into C5 = Vo1). With the conveyors' gain product P = a1 a2 a3 b1 b2 b3, x-port resistance Rx and z-output conductance Gz the solver's polynomial is (G2 + Gz + sC2)(G4 + Gz + sC4)(Gz + sC5) + P G1 G3 G5 = 0 with G1 = 1/(R1 + Rx) etc.; with P = 1, Rx = 0, Gz = 0 it is eq. (12). sympy derives eq. (12)-(14), (17), (23)-(27), the Rx and Rz forms and |Vo2/Vo1| = 1/k from the port equations; the test `osc.test` holds its numbers against the solver at four points.

Vo1 is the C5 node (the integrator's output), Vo2 the R4 || C4 node (its input). The derivation gives Vo2/Vo1 = -s R5 C5 / (a3 b3) (the seed writes +s R5 C5: the same 90 degrees, with Vo2 lagging Vo1 by 90 degrees in this sign convention), so |Vo2/Vo1| = 1/k = 0.286 at f0 with equal R.

Start-up margin m = P G1 G3 G5 C2 C4 / (G2 G4 C5 (C2 G4 + C4 G2)) - 1 = P k/2 - 1 for equal R and C2 = C4 (eq. 14, 25); the solver's Routh margin P/P_crit - 1 includes Rx and Rz. Its sensitivity to each R is -1 (R1, R3, R5) and +3/2 (R2, R4), so R mismatch of sigma 0.5 % (the pole's Monte Carlo) spreads 1 + m by 1.3 % (1 sigma).

## C5 and k

Gain product over the conveyor budgets: P = (alpha beta)^3 = 0.859 (alpha 0.98, beta 0.97) .. 0.955 .. 1.061. Least margin: P min, Rx = 150 ohm, Rz at its row limit, -3 sigma mismatch; most margin: P max, Rx = 0, Rz = inf, +3 sigma. Start-up from 1.0 mV (the benches' kick) at the least margin and the largest limit; budget 17 us (20 us less 3 us for bias and DAC). THD worst over P x limit spread, with offset 10.0 mV and limit asymmetry 5.0 %.

| k | C5 pF | Vo2/Vo1 | Rz min kohm | Ilim uA | margin min % | margin max % | start-up worst us | THD worst % | feasible | within half the start-up budget |
|---|---|---|---|---|---|---|---|---|---|---|
| 2.5 | 4.000 | 0.400 | 405 | 25.63 | -14.7 | 37.9 | does not start | 2.83 | no | no |
| 2.75 | 3.636 | 0.364 | 446 | 21.87 | -5.8 | 51.7 | does not start | 2.80 | no | no |
| 3 | 3.333 | 0.333 | 486 | 19.41 | 3.1 | 65.5 | 40.01 | 2.82 | no | no |
| 3.25 | 3.077 | 0.308 | 527 | 17.55 | 12.0 | 79.3 | 10.84 | 2.85 | yes | no |
| 3.5 | 2.857 | 0.286 | 567 | 16.06 | 20.9 | 93.1 | 6.5 | 2.90 | yes | yes |
| 4 | 2.500 | 0.250 | 648 | 13.78 | 38.7 | 120.7 | 3.82 | 3.00 | yes | yes |

Chosen k = 3.5. Per corner (calibrated: R = 1/(2 pi f0 C) at the corner's MiM C; the MOS corner enters through the resistors' nonlinearity at the calibrated vov):

| corner | C pF | vov cal V | margin min / nom / max % | start-up nom / worst us | Vo1 amplitude min / nom / max mV | THD nom % (limiter alone) | THD worst % | quad. error nom deg |
|---|---|---|---|---|---|---|---|---|
| tt | 10.000 | 0.723 | 21.1 / 46.3 / 93.1 | 3.24 / 6.32 | 99 / 150 / 237 | 1.27 (1.33) | 1.58 | 1.77 |
| ss | 11.224 | 0.795 | 21.0 / 46.9 / 93.1 | 3.15 / 6.22 | 88 / 135 / 211 | 1.83 (1.33) | 2.67 | 1.58 |
| ff | 8.841 | 0.670 | 20.9 / 45.3 / 93.1 | 3.36 / 6.50 | 111 / 168 / 268 | 2.90 (1.33) | 2.90 | 1.99 |
| sf | 11.224 | 0.792 | 21.0 / 46.9 / 93.1 | 3.15 / 6.22 | 88 / 135 / 211 | 2.27 (1.33) | 2.46 | 1.58 |
| fs | 8.841 | 0.636 | 20.9 / 45.3 / 93.1 | 3.36 / 6.50 | 111 / 168 / 268 | 1.51 (1.33) | 2.45 | 1.99 |

THD estimate: the harmonic currents of the stage-1 limiter (the DFT of the clipped x current) and of each of the five MOS-resistor pairs (a 5th-order fit of the table's i(v) at the calibrated vov, driven at its node's amplitude and phase) are propagated to Vo1 through the closed linear loop at h f0 (h = 2..7) and summed as phasors. The MOS resistors dominate at the fast corners, where calibration puts them at the lowest overdrive; the limiter alone gives the figure in brackets. The brief's 5 % holds with the estimate's worst at 2.90 %; the benches of the oscillator (issue 8) measure it.

## Calibration span

f = kappa/(2 pi R_c(vov) C_m), kappa = f_osc/f0_ideal = 1.0392 from the solver (chosen k, nominal conveyors: Rx and Rz raise the frequency), for every MOS corner c (at its temperature) x MiM corner m x supply; the guard of 4 % at each end of the window covers the behavioural check's frequency against the estimate (below).
The calibration: the DAC's 32 codes spread evenly over the window; codes whose vc = agnd + vov exceeds avdd are unusable at that supply; error = f at the nearest usable code / f0 - 1.

**The pole as signed off** (widths 2.41 12.09 um, window vov 0.70..0.90 V): 6 of 45 combinations cannot reach f0, the worst error is 13.8 %, the largest step between codes 3.72 %.

**Revised** (widths x 1.208, window vov 0.624..0.810 V, the top at vc = avdd at 1.62 V): 0 unreached, worst error 1.74 %, largest step 4.57 %; with the counter's 0.5 % the calibrated f0 stays within 2.24 % of 3.18 MHz against the brief's 3 %.

| MOS | MiM | avdd V | f0 before cal. MHz (signed off / revised) | vov for f0 V (signed off / revised) | reached (signed off / revised) | f0 error at the nearest code % (signed off / revised) |
|---|---|---|---|---|---|---|
| tt | nom | 1.62 | 3.349 / 3.101 | 0.772 / 0.723 | yes / yes | -0.20 / -1.20 |
| tt | nom | 1.8 | 3.349 / 3.101 | 0.772 / 0.723 | yes / yes | -0.20 / -1.20 |
| tt | nom | 1.98 | 3.349 / 3.101 | 0.772 / 0.723 | yes / yes | -0.20 / -1.20 |
| tt | high | 1.62 | 2.984 / 2.763 | 0.805 / 0.752 | yes / yes | -0.61 / -0.58 |
| tt | high | 1.8 | 2.984 / 2.763 | 0.805 / 0.752 | yes / yes | -0.61 / -0.58 |
| tt | high | 1.98 | 2.984 / 2.763 | 0.805 / 0.752 | yes / yes | -0.61 / -0.58 |
| tt | low | 1.62 | 3.788 / 3.508 | 0.739 / 0.695 | yes / yes | -0.17 / +0.50 |
| tt | low | 1.8 | 3.788 / 3.508 | 0.739 / 0.695 | yes / yes | -0.17 / +0.50 |
| tt | low | 1.98 | 3.788 / 3.508 | 0.739 / 0.695 | yes / yes | -0.17 / +0.50 |
| ss | nom | 1.62 | 2.884 / 2.815 | 0.822 / 0.755 | NO / yes | -3.30 / +0.30 |
| ss | nom | 1.8 | 2.884 / 2.815 | 0.822 / 0.755 | yes / yes | +0.06 / +0.30 |
| ss | nom | 1.98 | 2.884 / 2.815 | 0.822 / 0.755 | yes / yes | +0.06 / +0.30 |
| ss | high | 1.62 | 2.570 / 2.508 | 0.869 / 0.795 | NO / yes | -13.84 / -0.80 |
| ss | high | 1.8 | 2.570 / 2.508 | 0.869 / 0.795 | yes / yes | -0.35 / -0.80 |
| ss | high | 1.98 | 2.570 / 2.508 | 0.869 / 0.795 | yes / yes | -0.35 / -0.80 |
| ss | low | 1.62 | 3.262 / 3.183 | 0.777 / 0.717 | yes / yes | +0.05 / -0.92 |
| ss | low | 1.8 | 3.262 / 3.183 | 0.777 / 0.717 | yes / yes | +0.05 / -0.92 |
| ss | low | 1.98 | 3.262 / 3.183 | 0.777 / 0.717 | yes / yes | +0.05 / -0.92 |
| ff | nom | 1.62 | 4.110 / 3.661 | 0.727 / 0.691 | yes / yes | -0.43 / -0.20 |
| ff | nom | 1.8 | 4.110 / 3.661 | 0.727 / 0.691 | yes / yes | -0.43 / -0.20 |
| ff | nom | 1.98 | 4.110 / 3.661 | 0.727 / 0.691 | yes / yes | -0.43 / -0.20 |
| ff | high | 1.62 | 3.662 / 3.262 | 0.752 / 0.712 | yes / yes | -0.13 / +1.03 |
| ff | high | 1.8 | 3.662 / 3.262 | 0.752 / 0.712 | yes / yes | -0.13 / +1.03 |
| ff | high | 1.98 | 3.662 / 3.262 | 0.752 / 0.712 | yes / yes | -0.13 / +1.03 |
| ff | low | 1.62 | 4.649 / 4.141 | 0.702 / 0.67 | yes / yes | -1.20 / +1.74 |
| ff | low | 1.8 | 4.649 / 4.141 | 0.702 / 0.67 | yes / yes | -1.20 / +1.74 |
| ff | low | 1.98 | 4.649 / 4.141 | 0.702 / 0.67 | yes / yes | -1.20 / +1.74 |
| sf | nom | 1.62 | 2.878 / 2.429 | 0.808 / 0.768 | yes / yes | +0.91 / +0.01 |
| sf | nom | 1.8 | 2.878 / 2.429 | 0.808 / 0.768 | yes / yes | +0.91 / +0.01 |
| sf | nom | 1.98 | 2.878 / 2.429 | 0.808 / 0.768 | yes / yes | +0.91 / +0.01 |
| sf | high | 1.62 | 2.564 / 2.164 | 0.834 / 0.792 | NO / yes | -10.10 / +0.10 |
| sf | high | 1.8 | 2.564 / 2.164 | 0.834 / 0.792 | yes / yes | +0.65 / +0.10 |
| sf | high | 1.98 | 2.564 / 2.164 | 0.834 / 0.792 | yes / yes | +0.65 / +0.10 |
| sf | low | 1.62 | 3.255 / 2.747 | 0.781 / 0.744 | yes / yes | +1.18 / +0.04 |
| sf | low | 1.8 | 3.255 / 2.747 | 0.781 / 0.744 | yes / yes | +1.18 / +0.04 |
| sf | low | 1.98 | 3.255 / 2.747 | 0.781 / 0.744 | yes / yes | +1.18 / +0.04 |
| fs | nom | 1.62 | 3.525 / 3.579 | 0.744 / 0.675 | yes / yes | +0.27 / +0.83 |
| fs | nom | 1.8 | 3.525 / 3.579 | 0.744 / 0.675 | yes / yes | +0.27 / +0.83 |
| fs | nom | 1.98 | 3.525 / 3.579 | 0.744 / 0.675 | yes / yes | +0.27 / +0.83 |
| fs | high | 1.62 | 3.140 / 3.189 | 0.792 / 0.716 | yes / yes | -0.31 / -0.55 |
| fs | high | 1.8 | 3.140 / 3.189 | 0.792 / 0.716 | yes / yes | -0.31 / -0.55 |
| fs | high | 1.98 | 3.140 / 3.189 | 0.792 / 0.716 | yes / yes | -0.31 / -0.55 |
| fs | low | 1.62 | 3.987 / 4.048 | 0.698 / 0.636 | NO / yes | +0.55 / +0.02 |
| fs | low | 1.8 | 3.987 / 4.048 | 0.698 / 0.636 | NO / yes | +0.55 / +0.02 |
| fs | low | 1.98 | 3.987 / 4.048 | 0.698 / 0.636 | NO / yes | +0.55 / +0.02 |

Tuning ratio (f0 ratio = R ratio over the window, per MOS corner): signed off tt 1.98, ss 1.74, ff 2.16, sf 2.53, fs 1.59; revised tt 2.28, ss 1.90, ff 2.64, sf 2.92, fs 1.66 (brief: >= 1.4).

The pole cell keeps its signed-off sizes (its rows hold); the oscillator (issue 8) sizes its five pairs with the revised widths and window.

## Budgets

- **Quadrature (brief 3 deg).** Vo2/Vo1 = -(Gz + s C5)(R5 + Rx)/(a3 b3): Rz lags Vo2 by atan(1/(w0 C5 Rz)), a3 b3's lag leads it. Each is held to 2 deg, so their difference stays within 2 deg; 1 deg is kept for layout and measurement. Rz >= 1/(w0 C5 tan 2 deg) = 567 kohm at the low MiM corner's C5; |phase(alpha)| <= 0.5 deg, |phase(beta)| <= 1.5 deg at f0. Stage 1 and 2 phase errors move f0 (before calibration) and the margin, not the quadrature.
- **Supply current (brief 1.5 mA).** 3 conveyors x 0.30 mA + bias 0.15 mA + DAC 0.10 mA + counter 0.10 mA = 1.25 mA; 0.25 mA reserve.
- **Start-up (brief 20 us).** Growth rate sigma = Re of the dominant root; the envelope dA/dt = sigma(P N(A)) A with the limiter's describing function N, from 1 mV to 90 % of the final Vo1. Worst corner 6.50 us with the least margin; 3.0 us kept for the bias cell and the DAC. The least margin that meets the budget is 7.3 % (row osc.margin).
- **THD (brief 5 %).** Target 3.5 % for the estimate; worst 2.90 %.
- **f0 after calibration (brief +-3 %).** Quantisation 1.74 % + counter 0.5 % = 2.24 %.
- **Tuning ratio (brief >= 1.4).** The revised window gives 1.66 at the narrowest corner.

## The rows it fixes

Conveyor rows apply to both conveyor cells (ccii, moccii) at every corner, schematic and extracted; cc.ilim to the stage-1 conveyor. The brief's rows stand unchanged.

| row | min | max | unit | reason |
|---|---|---|---|---|
| osc.f0 | 3.0846 | 3.2754 | MHz | confirmed: calibration error <= 1.74 % (5-bit quantisation) + 0.5 % (counter) |
| osc.tuning | 1.4 | - | - | confirmed: R ratio over the revised window >= 1.66 at every corner |
| osc.quad_err | - | 3 | deg | confirmed: Rz and alpha3 beta3 each held to 2 deg, opposite in sign |
| osc.thd_vo1 | - | 5 | % | confirmed: first-order estimate <= 2.90 % at every corner |
| osc.idd | - | 1.5 | mA | confirmed: 3 conveyors + bias + DAC + counter = 1.25 mA |
| osc.startup | - | 20 | us | confirmed: worst 6.5 us + 3 us settling |
| osc.margin | 7.31 | - | % | least Routh margin that starts within the start-up budget (brief invariant: held at every corner) |
| cc.beta | 0.97 | 1.0 | - | gain product P = (alpha beta)^3 >= 0.859 keeps the margin > 0 with k = 3.5 |
| cc.beta_ph | - | 1.5 | deg | alpha3 beta3's lag <= 2 deg of quadrature |
| cc.alpha | 0.98 | 1.02 | - | with beta: the margin's range (start-up and THD at every corner) |
| cc.alpha_ph | - | 0.5 | deg | alpha3 beta3's lag <= 2 deg of quadrature |
| cc.gain | 0.9229 | 1.02 | - | |Iz R / Vy| = alpha beta R/(R + Rx) per stage |
| cc.rx | - | 150 | ohm | in series with R1 R3 R5: margin falls as (R/(R+Rx))^3 |
| cc.rz | 567.4 | - | kohm | atan(1/(w0 C5 Rz)) <= 2 deg with C5 = C/3.5 at its low MiM corner |
| cc.lin | 333.3 | - | mV | |beta| within 1 % over +-(largest Vo1 amplitude + offset) x 1.2 |
| cc.ix | 25.23 | - | uA | stage 2 and the integrator never limit: 1.5 x their peak x current |
| cc.ilim | 12.85 | 19.27 | uA | stage-1 x-current limit: Vo1 = 0.15 V at tt, bias spread +-20.0 % |
| cc.ilim_sym | - | 5 | % | |I+ - I-|/Ilim: even harmonics inside the THD estimate |
| cc.vos | - | 10 | mV | moves every R off agnd: inside the THD estimate |
| cc.pm | 60 | - | deg | follower loop with the oscillator's load: < 10 % overshoot, no peaking near f0 |
| cc.idd | - | 0.3 | mA | supply-current split |

## Sensitivities at tt (chosen k, nominal P)

| x | S(f0) | S(f_osc) | S(1 + margin) |
|---|---|---|---|
| r1 | +0.000 | +0.000 | -0.986 |
| r2 | -0.500 | -0.481 | +1.456 |
| r3 | +0.000 | +0.000 | -0.986 |
| r4 | -0.500 | -0.481 | +1.456 |
| r5 | +0.000 | +0.000 | -0.986 |
| c2 | -0.500 | -0.485 | +0.469 |
| c4 | -0.500 | -0.485 | +0.469 |
| c5 | +0.000 | -0.030 | -0.938 |

## Check by simulation

`spec/milestone_tb-tran.spice` (written by the tool) closes the loop at tt with ideal conveyors (E, F, B sources: a bench, not a cell) carrying the nominal case's alpha, beta, Rx, Rz and stage-1 limit, around five real MOS-resistor pairs at the revised widths and calibrated vov and real MiM arrays, kicked by 1 mV on C5. It measures what the estimates above predict for the tt nominal row:

| figure | estimate | ngspice | tolerance | result |
|---|---|---|---|---|
| frequency f_osc | 3.185 MHz | 3.286 MHz | within 5 % | pass |
| Vo1 amplitude | 150 mV | 141 mV | within 15 % | pass |
| Vo2/Vo1, fundamentals | 0.3065 - | 0.312 - | within 5 % | pass |
| start-up to 90 % | 3.244 us | 4.08 us | within x1.5 | pass |
| THD of Vo1 | 1.269 % | 1.247 % | within x1.5 | pass |
| Vo2 lag behind Vo1, zero crossings | 91.77 deg | 90.4 deg | within 1.5 deg | pass |
| Vo2 lag behind Vo1, fundamentals' phase | 91.77 deg | 92.33 deg | within 1.5 deg | pass |

The brief's planted fault, R1's device width halved: the solver says "does not start: margin -26.3 %"; the bench says "did not start: vo1 amplitude 0 V after 25 us from a 1 mV kick".

The two quadrature measures differ: Vo2 carries the limiter's harmonics through two poles only, and they move its zero crossings; the fundamentals' phase is the quadrature of the tones themselves. The estimate (fundamentals, Rz at its row limit, no device capacitance) lies between them. The oscillator's benches (issue 8) gate on the larger of the two, against 3 degrees: with Rz at its limit the reserve of 1 degree is partly used, so the conveyors should beat the Rz row.

The frequency comes out above the estimate (the pairs' device capacitance at the x nodes leads the stages' currents); the calibration window keeps a guard of 4.0 % at each end for it.
