# First milestone: hand analysis of the oscillator rows (issue 5)

Written by `ipqosc milestone` from `spec/milestone.in`, the signed-off pole `mosc_pole` (its MOS-resistor pair and MiM array), the MOS-resistor table `tests/cases/mosres_table.tsv` (the one the pole was sized from), `spec/corners.tsv` and the equation solver `lib/ipqosc/osc.tcl`, whose characteristic equation `lib/ipqosc/sympy/osc_check.py` re-derives independently. The limits it fixes are in `spec/milestone.tsv`; `spec/spec.tsv` holds each of them unchanged (a test fails otherwise). **No limit of the specification is revised.**

## Decisions

| decision | value | why |
|---|---|---|
| C5 = C/k | k = 3.5, C5 = 2.857 pF (C2 = C4 = 10 pF, R = 5004.9 ohm) | the smallest k that starts at every corner within half the start-up budget and keeps the THD target; k = 2 (the reference example's 5 pF) sits on the boundary of eq. (14) and never starts |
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

THD estimate: the harmonic currents of the stage-1 limiter (the DFT of the clipped x current) and of each of the five MOS-resistor pairs (a 5th-order fit of the table's i(v) at the calibrated vov, driven at its node's amplitude and phase) are propagated to Vo1 through the closed linear loop at h f0 (h = 2..7) and summed as phasors. The MOS resistors dominate at the fast corners, where calibration puts them at the lowest overdrive; the limiter alone gives the figure in brackets. The specification's 5 % holds with the estimate's worst at 2.90 %; the benches of the oscillator (issue 8) measure it.

## Calibration span

f = kappa/(2 pi R_c(vov) C_m), kappa = f_osc/f0_ideal = 1.0392 from the solver (chosen k, nominal conveyors: Rx and Rz raise the frequency), for every MOS corner c (at its temperature) x MiM corner m x supply; the guard of 4 % at each end of the window covers the behavioural check's frequency against the estimate (below).
The calibration: the DAC's 32 codes spread evenly over the window; codes whose vc = agnd + vov exceeds avdd are unusable at that supply; error = f at the nearest usable code / f0 - 1.

**The pole as signed off** (widths 2.41 12.09 um, window vov 0.70..0.90 V): 6 of 45 combinations cannot reach f0, the worst error is 13.8 %, the largest step between codes 3.72 %.

**Revised** (widths x 1.208, window vov 0.624..0.810 V, the top at vc = avdd at 1.62 V): 0 unreached, worst error 1.74 %, largest step 4.57 %; with the counter's 0.5 % the calibrated f0 stays within 2.24 % of 3.18 MHz against the specification's 3 %.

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

Tuning ratio (f0 ratio = R ratio over the window, per MOS corner): signed off tt 1.98, ss 1.74, ff 2.16, sf 2.53, fs 1.59; revised tt 2.28, ss 1.90, ff 2.64, sf 2.92, fs 1.66 (the specification's >= 1.4).

The pole cell keeps its signed-off sizes (its rows hold); the oscillator (issue 8) sizes its five pairs with the revised widths and window.

## Budgets

- **Quadrature (the specification's 3 deg).** Vo2/Vo1 = -(Gz + s C5)(R5 + Rx)/(a3 b3): Rz lags Vo2 by atan(1/(w0 C5 Rz)), a3 b3's lag leads it. Each is held to 2 deg, so their difference stays within 2 deg; 1 deg is kept for layout and measurement. Rz >= 1/(w0 C5 tan 2 deg) = 567 kohm at the low MiM corner's C5; |phase(alpha)| <= 0.5 deg, |phase(beta)| <= 1.5 deg at f0. Stage 1 and 2 phase errors move f0 (before calibration) and the margin, not the quadrature.
- **Supply current (the specification's 1.5 mA).** 3 conveyors x 0.30 mA + bias 0.15 mA + DAC 0.10 mA + counter 0.10 mA = 1.25 mA; 0.25 mA reserve.
- **Start-up (the specification's 20 us).** Growth rate sigma = Re of the dominant root; the envelope dA/dt = sigma(P N(A)) A with the limiter's describing function N, from 1 mV to 90 % of the final Vo1. Worst corner 6.50 us with the least margin; 3.0 us kept for the bias cell and the DAC. The least margin that meets the budget is 7.3 % (row osc.margin).
- **THD (the specification's 5 %).** Target 3.5 % for the estimate; worst 2.90 %.
- **f0 after calibration (the specification's +-3 %).** Quantisation 1.74 % + counter 0.5 % = 2.24 %.
- **Tuning ratio (the specification's >= 1.4).** The revised window gives 1.66 at the narrowest corner.

## The rows it fixes

Conveyor rows apply to both conveyor cells (ccii, moccii) at every corner, schematic and extracted; cc.ilim to the stage-1 conveyor. The specification's oscillator rows stand unchanged.

| row | min | max | unit | reason |
|---|---|---|---|---|
| osc.f0 | 3.0846 | 3.2754 | MHz | confirmed: calibration error <= 1.74 % (5-bit quantisation) + 0.5 % (counter) |
| osc.tuning | 1.4 | - | - | confirmed: R ratio over the revised window >= 1.66 at every corner |
| osc.quad_err | - | 3 | deg | confirmed: Rz and alpha3 beta3 each held to 2 deg, opposite in sign |
| osc.thd_vo1 | - | 5 | % | confirmed: first-order estimate <= 2.90 % at every corner |
| osc.idd | - | 1.5 | mA | confirmed: 3 conveyors + bias + DAC + counter = 1.25 mA |
| osc.startup | - | 20 | us | confirmed: worst 6.5 us + 3 us settling |
| osc.margin | 7.31 | - | % | least Routh margin that starts within the start-up budget (the specification's invariant: held at every corner) |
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

R1's device width halved (a planted fault of the specification): a pair's R goes as 1/W, and with R1 = 2 R and the nominal case's conveyors at tt the solver says "does not start: margin -26.3 %" (the oscillator's planted-fault run in tests/mosc_osc.test simulates it).

The two quadrature measures differ: Vo2 carries the limiter's harmonics through two poles only, and they move its zero crossings; the fundamentals' phase is the quadrature of the tones themselves. The estimate (fundamentals, Rz at its row limit, no device capacitance) lies between them. The oscillator's benches (issue 8) gate on the larger of the two, against 3 degrees: with Rz at its limit the reserve of 1 degree is partly used, so the conveyors should beat the Rz row.

The frequency comes out above the estimate (the pairs' device capacitance at the x nodes leads the stages' currents); the calibration window keeps a guard of 4.0 % at each end for it.

## Amplitude control (issue 14)

Written by `ipqosc milestone` (lib/ipqosc/amp.tcl, the solver's `::ipqosc::osc::agc_run` and `agc_loop`) from `spec/milestone.in` keys `clip_fixture` (the issue-13 oscillator measured with the stage-1 clip alone), `agc` (the amplitude control's sized parameters) and `tuning` (the oscillator with the AGC, for the window).

### 1. The clip: why THD, zero-crossing quadrature and f0 pull follow the excess gain

In issue 13 the amplitude was held only by stage 1's x-current limit Ilim. With the loop gain ratio G = |T| at the oscillation (G = 1 + margin at the loop's phase zero), the x current clips at the ratio a = Ilim (R1 + Rx)/(beta1 A) that solves N(a) G = 1, N(a) = (2/pi)(asin a + a sqrt(1 - a^2)) the describing function of the symmetric clip. The clipped current cos(theta) clipped at +-a carries odd harmonics c_k = (-1)^((k-1)/2) (4/pi) ((sin((k-1) t_c)/(k-1) - sin((k+1) t_c)/(k+1))/2 + a cos(k t_c)/k), t_c = asin a, into R2 || C2; the loop carries them with ideal conveyors (equal R, C2 = C4 = C, C5 = C/k) to Vo2 = I R/(1 + jx)^2 and Vo1 = Vo2 jk/x, x = f/f_RC, f_RC = 1/(2 pi R C). Each output's zero crossings move by delta = sum over odd h of r_h cos(h pi/2 + phi_h) (radians; r_h, phi_h the harmonic's size and phase against h times the fundamental's; the average of the rising and falling crossings, where even harmonics cancel), so the zero-crossing lag of Vo2 behind Vo1 is the fundamentals' lag plus delta(Vo2) - delta(Vo1).

**The scaling law** (x = 1): as G grows, a falls and the current tends to a square wave, whose |h3/h1| = 1/3 bounds every figure; near G = 1 they grow as the clipped share: |h3/h1| = 1.09 (1 - a)^(3/2) = 0.90 (G - 1) at G = 1.02, in proportion to the margin; THD of Vo1 is about |h3/h1| |S1(3x)/S1(x)| = |h3/h1| (1 + x^2)/(3 (1 + 9 x^2)) (1/15 at x = 1), of Vo2 three times that, and the zero-crossing shift about r3(Vo2) + r3(Vo1) radians.

| G = 1 + margin | a | current \|h3/h1\| % | THD Vo1 % | THD Vo2 % | zero-crossing shift deg |
|---|---|---|---|---|---|
| 1.02 | 0.935 | 1.8 | 0.12 | 0.38 | -0.29 |
| 1.05 | 0.882 | 4.1 | 0.28 | 0.85 | -0.62 |
| 1.10 | 0.818 | 7.3 | 0.49 | 1.48 | -1.01 |
| 1.20 | 0.724 | 12.1 | 0.81 | 2.43 | -1.53 |
| 1.50 | 0.553 | 20.4 | 1.36 | 4.08 | -2.35 |
| 2.00 | 0.404 | 26.2 | 1.76 | 5.29 | -2.95 |
| 2.50 | 0.320 | 28.9 | 1.93 | 5.86 | -3.24 |
| 3.00 | 0.265 | 30.2 | 2.03 | 6.16 | -3.40 |

At the issue-13 margins (91..107 %, G about 2) the clipped current's |h3/h1| is only 10..15 % short of the square wave's 1/3: a smaller margin would hardly help; only a control that keeps the x current inside its limit removes the distortion (the AGC below).

**The pull.** A static clip has no phase; the conveyor's does: while clipping, stage 1's x follows y late (osc.ph_x1), and the oscillation moves to where the loop makes the lag up. First-order form: pull = -phi/S, S = 2 x_l/(1 + x_l^2) the ideal loop's phase slope (rad per unit of ln f) at its phase zero x_l = f_loop/f_RC, phi = |ph_x1|. Measured, the stages are ideal R || C poles while oscillating (ph_s2 = -atan(f_osc/f_RC) within 0.8 deg at every corner), and the phases sum to zero: 2 atan(x_o) = 90 - |ph_x1| - (90 - ph_int). The small-signal loop the AC bench breaks already holds a lag of its own at its phase zero, 90 - 2 atan(x_l) = 4.1..6.9 deg (the conveyors' linear lags), which the first-order form counts twice: **revised**, x_o = tan(45 deg - (|ph_x1| + 90 - ph_int)/2) and pull = x_o/x_l - 1. The loop gain at the pulled frequency is larger, |S1(x_o)/S1(x_l)| = x_l (1 + x_l^2)/(x_o (1 + x_o^2)), and the clip settles at N(a) G |S1(x_o)/S1(x_l)| = 1 (first order: N(a) G = 1).

**Against the benches** (`tests/cases/mosc_osc_clip.tsv`: commit cd88096, issue 13; f_RC from the MOS-resistor table at the code's vov and the pair widths x scale, C the corner's MiM array). Tolerances: a within 15 %, pull within a third, zero-crossing quadrature within 1.5 deg, THD within a factor 1.5. THD of Vo1 is revised: the symmetric clip gives odd harmonics only, and the bench's Vo1/Vo2 THD ratio (0.37..0.45 against the odd model's 0.33..0.33) shows an even part; an even-order current into R2 || C2 (attributed to stage 1: its two limits and its recovery from them are not symmetric) reaches Vo1 through the integrator halved (second harmonic against the fundamental), so THD_Vo1 = sqrt(odd1^2 + (e2/2)^2) with e2 = sqrt(THD_Vo2,bench^2 - odd2^2) Vo2's even part.

| corner | G | f_RC MHz | x_l / x_o | a pred (first order) / bench | A pred / bench mV | pull pred (first order) / bench % | THD Vo2 pred / bench % | THD Vo1 pred odd / revised / bench % | quad. zc pred (first order) / bench deg | check |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.058 | 4.214 | 0.893 / 0.754 | 0.285 (0.392) / 0.305 | 213 / 194 | -15.6 (-25.6) / -15.7 | 7.77 / 8.36 | 2.56 / 2.99 / 3.06 | 6.78 (5.22) / 7.32 | pass |
| ss | 1.969 | 3.187 | 0.911 / 0.827 | 0.339 (0.411) / 0.357 | 210 / 195 | -9.3 (-17.0) / -9.1 | 6.75 / 7.54 | 2.23 / 2.79 / 3.12 | 5.77 (4.78) / 6.26 | pass |
| ff | 1.912 | 4.045 | 0.930 / 0.782 | 0.303 (0.424) / 0.317 | 236 / 208 | -16.0 (-23.3) / -16.0 | 7.39 / 7.97 | 2.44 / 2.86 / 2.95 | 5.82 (4.10) / 6.37 | pass |
| sf | 1.975 | 3.328 | 0.913 / 0.730 | 0.269 (0.409) / 0.289 | 254 / 217 | -20.1 (-29.2) / -19.9 | 8.14 / 11.29 | 2.68 / 4.74 / 5.12 | 6.70 (4.67) / 6.95 | pass |
| fs | 2.066 | 3.991 | 0.886 / 0.801 | 0.322 (0.390) / 0.344 | 225 / 210 | -9.6 (-19.5) / -10.1 | 7.09 / 7.78 | 2.34 / 2.84 / 2.89 | 6.45 (5.46) / 6.88 | pass |

Every revised prediction agrees with its bench within its tolerance.

What the first-order forms miss: the pull taken from |ph_x1| alone comes out 1.45..1.94 times the bench's (the AC loop's own lag counted twice); a from N(a) G = 1 alone is 13..42 % above the bench (the loop gain rises at the pulled frequency); the odd-only THD of Vo1 is up to 1.91 times low (sf), where Vo1's even part is largest. What the revised model still leaves out: the conveyor's recovery from the limit, which lags the x current, also reshapes it (its edges, hence its higher harmonics), which the ideal clip does not hold; the x follower's overshoot past Ilim at f0 (the bench's a is 4.8..7.3 % above the prediction, as if Ilim were that much larger); the MOS resistors, whose nodes swing only a A (x1) and the stage outputs' amplitudes.

### 2. Where the AGC acts, and why f0 and the quadrature are untouched

The AGC steers a share beta(v) of stage 1's z current away from R2 || C2 (v: its loop filter node); stage 1 then puts alpha Ix1 into it, alpha = 1 - beta. Only the product of the loop's gains carries alpha:

    s^3 + s^2 (C2 G4 + C4 G2)/(C2 C4) + s G2 G4/(C2 C4) + alpha P G1 G3 G5/(C2 C4 C5) = 0

On the boundary s = j w the imaginary part, w (G2 G4/(C2 C4) - w^2) = 0, holds no alpha: w0^2 = G2 G4/(C2 C4), f0 = 1/(2 pi sqrt(R2 R4 C2 C4)) whatever alpha the AGC settles at; the real part fixes alpha P G1 G3 G5 C2 C4 = G2 G4 C5 (C2 G4 + C4 G2). The integrator's relation Vo2/Vo1 = -s R5 C5/(alpha3 beta3) holds no alpha either, so the quadrature stays the integrator's. `lib/ipqosc/sympy/osc_check.py` derives both from the port equations with stage 1's z current scaled by alpha (its checks "AGC: ..."). The AGC can only lower the gain (alpha <= 1): the loop starts at the rest alpha and the AGC takes the excess away; with the amplitude held below the clip, the loop is linear and oscillates at its phase zero, where the clip of issue 13 pulled it 9..20 % down.

The solver at tt (R = 4952.4 ohm, C = 10.000 pF, k = 3.5, full-gain margin 105.8 %): the dominant pair as alpha falls; on the boundary (alpha = P_crit/P_full) its frequency is 1/(2 pi sqrt(R2 R4 C2 C4)) (with the solver's ideal conveyors f0/kappa; the conveyors' lags bring the real loop's to f0).

| alpha | alpha P/P_crit | sigma 1/us | f of the pair MHz |
|---|---|---|---|
| 1.000 | 2.058 | +3.325 | 4.2390 |
| 0.750 | 1.544 | +1.896 | 3.8053 |
| 0.486 | 1.000 | +0.000 | 3.2136 |
| 0.400 | 0.823 | -0.759 | 2.9697 |

f0 = 1/(2 pi sqrt(R2 R4 C2 C4)) = 3.2136 MHz.

### 3. The envelope loop

The envelope grows as dA/dt = sigma(alpha P_full N(A)) A (sigma the dominant root's real part): a plant that integrates. Linearised where the AGC holds it, d(dA/dt)/d alpha = A0 sigma', sigma' = d sigma/d alpha (at tt 8.31e+06 /s per unit alpha; for the ideal cubic at the boundary sigma' = 0.2 (1 + margin) w0 exactly). The growth from rest: the start clamp holds v at v_rest = v_half - n U_T ln(clamp_ratio) (n U_T = 1/(4 G_beta) = 55.6 mV, the steering pair's slope G_beta = 4.5 /V; the clamp at the same inversion level), alpha_rest = 1 - 1/(1 + clamp_ratio) = 0.928 (or the input's agc_alpha_rest), sigma_rest = 2.94e+06 /s at tt against 3.32e+06 /s at full gain.

The detector reads the integrator's x current Ix3 = Vo2/R5 (its second z+ output): |Vo2| = |Vo1|/k, so |Ix3| = |Ix1|/k, unclipped, and with no DC (C5 integrates it). Stage 1's own x current would not do: with alpha near 0 the loop's offsets drive a DC Ix1 of many uA through R1 (the loop's DC gain through stage 1 is alpha R2/R1), which a full-wave detector takes for amplitude, and the oscillator latches with its gain turned off (the benches found that state at ss). The detector puts mean|Ix3|/m_det - I_ref into v (K_d = dI/dA = 2/(pi m_det k R) = 7.346e-06 A/V at tt); the PI filter, C_p from v to ground and R_z + C_i across it (R_z 243.3 kohm, C_i 8.221 pF, C_p 0.3288 pF: zero w_z = 1/(R_z C_i) = 5e+05 rad/s, ripple pole (C_i + C_p)/(R_z C_i C_p) = 1.3e+07 rad/s), and the steering gates' filter R_g C_g (pole w_g = 1.25e+07 rad/s) close L(s) = A0 sigma' G_b K_d Z_f(s)/(s (1 + s/w_g)), Z_f = (R_z + 1/(s C_i)) || 1/(s C_p), G_b = 4 G_beta alpha0 (1 - alpha0) the steering slope where it holds. Crossover and phase margin per corner are in the table below (the full-gain margin of each corner from the issue-13 AC bench, R = kappa/(2 pi f0 C_m) after calibration).

The start-up is `agc_run` from 1 mV at rest (fixed-step RK4, 6000 steps over 25.5 us): t90 the first time A >= 0.9 A_final, settled when |A/A_final - 1| stays within 10 % and 5 %, ringing the envelope's extrema after the first peak (more than 1 % from A_final). Gates: phase margin >= 45 deg, t90 and the 5 % settling within 17 us (20 us less 3 us for the bias cell and the DAC), at most 1 extremum (one undershoot; squegging or an undamped envelope rings on).

| corner | margin % | sigma' 1/us | A0 mV | alpha0 | crossover krad/s | phase margin deg | t90 us | overshoot % | settled 10 % / 5 % us | extrema | gates |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 105.8 | 8.311 | 38.9 | 0.486 | 2457 | 56.7 | 1.21 | 206 | 7.2 / 8.32 | 0 | pass |
| ss | 96.9 | 8.137 | 33.9 | 0.508 | 2412 | 56.9 | 1.22 | 204 | 7.22 / 8.33 | 0 | pass |
| ff | 91.2 | 7.720 | 44.0 | 0.523 | 2297 | 57.3 | 1.46 | 179 | 7.25 / 8.35 | 0 | pass |
| sf | 97.5 | 8.309 | 33.3 | 0.506 | 2458 | 56.7 | 1.12 | 258 | 7.53 / 8.64 | 0 | pass |
| fs | 106.6 | 8.250 | 44.5 | 0.484 | 2441 | 56.7 | 1.32 | 179 | 7.08 / 8.19 | 0 | pass |

The overshoot is the start-up's: while A < A_final the detector's current is negative and the clamp holds v (no wind-up), so the AGC only starts to pull when A passes A_final; v then has delta = n U_T ln(clamp_ratio) to travel, and the envelope, growing at sigma_rest, reaches the clip first. The clip holds it (the issue-13 amplitude) until the AGC takes over; the PI zero's slow tail (1/w_z) sets the 5 % settling. A faster return needs a smaller delta (a smaller clamp ratio: less start-up gain) or a detector that sees A before A_final (a lead in the detector). Without R_z (pure integral control on the integrating envelope) the loop is undamped and rings on: `osc.test` holds that case.

The start-up against the rest alpha at tt (the clamp's travel delta = n U_T ln(alpha_rest/(1 - alpha_rest))): the AGC's rest bench fixes it; the benches' t90 tells which row the circuit is on.

| alpha_rest | delta mV | t90 us | overshoot % | settled 10 % / 5 % us | extrema |
|---|---|---|---|---|---|
| 0.928 | 142 | 1.21 | 206 | 7.2 / 8.32 | 0 |
| 0.900 | 122 | 1.28 | 175 | 6.99 / 8.1 | 0 |
| 0.800 | 77 | 1.61 | 108 | 6.52 / 7.63 | 0 |
| 0.700 | 47 | 2.26 | 66 | 6.37 / 7.48 | 0 |

### 4. The amplitude it holds

The detector balances where mean|Ix3| = m_det I_ref: the integrator's x-current peak is (pi/2) m_det I_ref = (pi/2) x 5 x 285.7 nA, stage 1's k times that, 7.854 uA (0.28 Ilim), below the clip; Vo1 = Ix1 R/beta1 with R = kappa/(2 pi f0 C_m) after calibration (kappa per MOS corner from the measured tuning, C_m the MiM corner's):

| MOS corner | Vo1 mV, MiM nom | Vo1 mV, MiM high | Vo1 mV, MiM low |
|---|---|---|---|
| ff | 38.9 | 34.7 | 44.0 |
| fs | 39.3 | 35.0 | 44.5 |
| sf | 37.3 | 33.3 | 42.2 |
| ss | 38.0 | 33.9 | 43.0 |
| tt | 38.9 | 34.7 | 44.0 |

The detector gain (m_det: the rectifier's mirrors) and the reference (I_ref: a mirror of the bias) spread the product m_det I_ref by +-15 % (input agc_spread, a stated assumption: mirror mismatch, the class-AB rectifier's crossover); the held Vo1 lies in **28..51 mV** (33..44 mV from R and C alone). The AGC holds the x current, not Vo1: R's calibration error and the MiM corner pass straight into the amplitude.

### 5. Residual THD and quadrature

The full-wave rectified x current carries (4/(3 pi)) of its peak at 2 f0; through 1:m_det into Z_f(j 2 w0) (C_p's) and the gates' filter it ripples the steering gates by v_rip = (4/(3 pi)) (Ipk/m_det) |Z_f(j 2 w0)| / |1 + j 2 w0 R_g C_g| = 4.12 mV at tt (Ipk/m_det: the integrator's peak through 1:m_det, Ipk here stage 1's and m_det k), the gain by d_alpha = G_b v_rip = 1.85 %, and alpha(t) Ix1(t) puts a third harmonic d_alpha/(2 alpha0) = 1.90 % of the current into R2 || C2, carried through the loop as in section 1 (x = 1: the loop is linear and oscillates at its phase zero). The MOS resistors at the held amplitude: each pair's table polynomial at the calibrated vov (the revised window's widths), at its node's amplitude, through the closed loop with alpha (lib/ipqosc/amp.tcl `pairs`). Quadrature by zero crossings: the ripple's third harmonic moves the crossings; the fundamentals' quadrature is the integrator's (the issue-13 bench's ph_int per corner; the integrator is unchanged).

| corner | A0 mV | v_rip mV | THD Vo1 from the ripple % | THD Vo1 from the MOS resistors % | THD Vo1 % | THD Vo2 from the ripple % | zero-crossing shift deg | quad. zc deg |
|---|---|---|---|---|---|---|---|---|
| tt | 38.9 | 4.12 | 0.127 | 0.019 | 0.128 | 0.381 | +0.092 | 1.29 |
| ss | 33.9 | 4.12 | 0.122 | 0.212 | 0.245 | 0.365 | +0.088 | 1.07 |
| ff | 44.0 | 4.12 | 0.118 | 0.525 | 0.538 | 0.353 | +0.085 | 0.6 |
| sf | 33.3 | 4.12 | 0.122 | 0.288 | 0.313 | 0.366 | +0.088 | 0.97 |
| fs | 44.5 | 4.12 | 0.127 | 0.115 | 0.172 | 0.382 | +0.092 | 1.46 |

The residual THD of Vo1 stays below 0.54 % (the specification: 5 %), the quadrature by zero crossings 0.6..1.5 deg (the specification: 3 deg): the conveyors' own distortion and the detector's crossover, which this estimate leaves out, take the rest of the benches' figures.

### 6. The window against the measured oscillator

With the AGC the loop oscillates at its phase zero, and kappa = f 2 pi R_table C_m falls with frequency (the conveyors' lags). Measured (`tests/cases/mosc_osc_tuning.tsv`), kappa at f0 per MOS corner: tt 0.9895, ss 0.9668, ff 0.9897, sf 0.9497, fs 1.0008. Revised against it (`::ipqosc::milestone::measured_window`): pair widths x 1.2985, window vov 0.6144..0.8100 V; over MOS x MiM x supply 0 combinations unreached, worst calibration error 1.45 %, largest step 5.42 %; tuning ratio ff 2.87, fs 1.72, sf 3.17, ss 1.99, tt 2.43 (the specification: >= 1.4). Calibrated vov per corner: tt 0.7176 V, ss 0.7949 V, ff 0.6658 V, sf 0.7956 V, fs 0.6257 V.
