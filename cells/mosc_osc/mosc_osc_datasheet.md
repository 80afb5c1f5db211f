# mosc_osc: characterisation

Written by `ipqosc flow` (full form: every corner of spec/corners.tsv, Monte Carlo at tt_mm). Limits from spec/spec.tsv; a failed run is a measurement that yielded no number (its reason in the check).

## Stage sch (corners run: tt, ss, ff, sf, fs)

| row | unit | spec min | spec max | tt | ss | ff | sf | fs | min | typ (tt) | max | pass | fail | failed runs | kind |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| osc.f0 | MHz | 3.0846 | 3.2754 | 3.172 | **2.64** | 3.161 | **2.434** | 3.178 | 2.434 | 3.172 | 3.178 | 3 | 2 | 0 | binding |
| osc.tuning | - | 1.4 | - | 1.762 | 1.597 | 1.861 | 2.235 | **1.363** | 1.363 | 1.762 | 2.235 | 4 | 1 | 0 | binding |
| osc.quad_err | deg | - | 3 | **7.316** | **6.26** | **6.369** | **6.946** | **6.885** | 6.26 | 7.316 | 7.316 | 0 | 5 | 0 | binding |
| osc.thd_vo1 | % | - | 5 | 3.055 | 3.118 | 2.946 | **5.117** | 2.894 | 2.894 | 3.055 | 5.117 | 4 | 1 | 0 | binding |
| osc.idd | mA | - | 1.5 | 0.5067 | 0.5056 | 0.5091 | 0.4513 | 0.5243 | 0.4513 | 0.5067 | 0.5243 | 5 | 0 | 0 | binding |
| osc.startup | us | - | 20 | 1.304 | 1.98 | 1.55 | 1.972 | 1.378 | 1.304 | 1.304 | 1.98 | 5 | 0 | 0 | binding |
| osc.margin | % | 7.31 | - | 105.8 | 96.88 | 91.21 | 97.48 | 106.6 | 91.21 | 105.8 | 106.6 | 5 | 0 | 0 | binding |
| osc.amp_ratio | - | - | - | 4.331 | 3.906 | 4.121 | 4.363 | 4.065 | 3.906 | 4.331 | 4.363 | 5 | 0 | 0 | stretch |
| osc.cal_reach | - | 0 | 1 | FAIL | FAIL | 0.5272 | FAIL | 0.5529 | 0.5272 | - | 0.5529 | 2 | 0 | 3 | binding |
| osc.cal_code | - | - | - | 31 | 31 | 16 | 31 | 17 | 16 | 31 | 31 | 5 | 0 | 0 | info |
| osc.vov_code | V | - | - | 0.81 | 0.81 | 0.7201 | 0.81 | 0.7261 | 0.7201 | 0.81 | 0.81 | 5 | 0 | 0 | info |
| osc.tuning_mono | - | - | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 5 | 0 | 0 | binding |
| osc.quad_zc | deg | - | - | 7.316 | 6.26 | 6.369 | 6.946 | 6.885 | 6.26 | 7.316 | 7.316 | 5 | 0 | 0 | info |
| osc.quad_dft | deg | - | - | 1.38 | 1.159 | 0.6935 | 1.064 | 1.549 | 0.6935 | 1.38 | 1.549 | 5 | 0 | 0 | info |
| osc.thd_vo2 | % | - | - | 8.359 | 7.541 | 7.971 | 11.29 | 7.782 | 7.541 | 8.359 | 11.29 | 5 | 0 | 0 | info |
| osc.amp_vo1 | mV | - | - | 193.6 | 194.8 | 207.8 | 217.2 | 209.8 | 193.6 | 193.6 | 217.2 | 5 | 0 | 0 | info |
| osc.amp_vo2 | mV | - | - | 44.71 | 49.88 | 50.43 | 49.79 | 51.61 | 44.71 | 44.71 | 51.61 | 5 | 0 | 0 | info |
| osc.amp_k | - | - | - | 0.8081 | 0.896 | 0.8494 | 0.8023 | 0.8611 | 0.8023 | 0.8081 | 0.896 | 5 | 0 | 0 | info |
| osc.s1_xy | - | - | - | 0.3049 | 0.357 | 0.317 | 0.2887 | 0.344 | 0.2887 | 0.3049 | 0.357 | 5 | 0 | 0 | info |
| osc.s1_clip | % | - | - | 96.51 | 96.38 | 96.49 | 93.83 | 96.3 | 93.83 | 96.51 | 96.51 | 5 | 0 | 0 | info |
| osc.ph_s1 | deg | - | - | -51.05 | -48.73 | -50.94 | -52.2 | -49.09 | -52.2 | -51.05 | -48.73 | 5 | 0 | 0 | info |
| osc.ph_s2 | deg | - | - | -37.57 | -40.11 | -38.37 | -36.73 | -39.36 | -40.11 | -37.57 | -36.73 | 5 | 0 | 0 | info |
| osc.ph_int | deg | - | - | 88.62 | 88.84 | 89.31 | 88.94 | 88.45 | 88.45 | 88.62 | 89.31 | 5 | 0 | 0 | info |
| osc.ph_x1 | deg | - | - | -14.57 | -9.69 | -13.29 | -16.69 | -11.09 | -16.69 | -14.57 | -9.69 | 5 | 0 | 0 | info |
| osc.loop_f | MHz | - | - | 3.765 | 2.904 | 3.764 | 3.039 | 3.534 | 2.904 | 3.765 | 3.765 | 5 | 0 | 0 | info |
| osc.margin_solver | % | - | - | 75 | 75 | 75 | 75 | 75 | 75 | 75 | 75 | 5 | 0 | 0 | info |
| osc.pull | % | - | - | -15.74 | -9.078 | -16.02 | -19.92 | -10.07 | -19.92 | -15.74 | -9.078 | 5 | 0 | 0 | info |
| osc.margin_growth | % | - | - | 140.6 | 121.2 | 107.3 | 126.3 | 144.3 | 107.3 | 140.6 | 144.3 | 5 | 0 | 0 | info |
| osc.xchk_margin | % | - | 25 | 16.93 | 12.35 | 8.431 | 14.57 | 18.21 | 8.431 | 16.93 | 18.21 | 5 | 0 | 0 | binding |
| osc.xchk_f0 | % | - | 0.5 | 0.0003152 | 0.0007576 | 0.005062 | 0 | 0.004091 | 0 | 0.0003152 | 0.005062 | 5 | 0 | 0 | binding |
| osc.xchk_thd | - | 0.9 | 1.1 | 1.001 | 1 | 1.003 | 0.9995 | 1.001 | 0.9995 | 1.001 | 1.003 | 5 | 0 | 0 | binding |
| osc.xchk_t90 | us | - | 0.6 | 0.1475 | 0.1818 | 0.1519 | 0.1961 | 0.1453 | 0.1453 | 0.1475 | 0.1961 | 5 | 0 | 0 | binding |
| osc.xchk_amp | % | - | 10 | 0.273 | 0.6416 | 0.6583 | 0.2784 | 0.5961 | 0.273 | 0.273 | 0.6583 | 5 | 0 | 0 | binding |
| osc.xchk_idd | % | - | 5 | 0.004145 | 0 | 0.004911 | 0.004122 | 0.0001907 | 0 | 0.004145 | 0.004911 | 5 | 0 | 0 | binding |
| osc.c4x2_ratio | - | 0.6859 | 0.7283 | **0.7486** | - | - | - | - | 0.7486 | 0.7486 | 0.7486 | 0 | 1 | 0 | binding |
| osc.mc_nostart | - | - | 0 | 0 | - | - | - | - | 0 | 0 | 0 | 1 | 0 | 0 | binding |
| osc.mc_thd | % | - | 5 | **7.95** | - | - | - | - | 7.95 | 7.95 | 7.95 | 0 | 1 | 0 | binding |
| osc.mc_quad | deg | - | 3 | **7.439** | - | - | - | - | 7.439 | 7.439 | 7.439 | 0 | 1 | 0 | binding |
| osc.mc_t90 | us | - | 20 | 1.615 | - | - | - | - | 1.615 | 1.615 | 1.615 | 1 | 0 | 0 | binding |
| osc.mc_thd_mean | % | - | - | 5.242 | - | - | - | - | 5.242 | 5.242 | 5.242 | 1 | 0 | 0 | info |
| osc.mc_thd_sigma | % | - | - | 1.784 | - | - | - | - | 1.784 | 1.784 | 1.784 | 1 | 0 | 0 | info |
| osc.mc_quad_mean | deg | - | - | 6.996 | - | - | - | - | 6.996 | 6.996 | 6.996 | 1 | 0 | 0 | info |
| osc.mc_quad_sigma | deg | - | - | 0.3119 | - | - | - | - | 0.3119 | 0.3119 | 0.3119 | 1 | 0 | 0 | info |
| osc.mc_f0_mean | MHz | - | - | 3.154 | - | - | - | - | 3.154 | 3.154 | 3.154 | 1 | 0 | 0 | info |
| osc.mc_f0_sigma | % | - | - | 0.8742 | - | - | - | - | 0.8742 | 0.8742 | 0.8742 | 1 | 0 | 0 | info |
| osc.mc_amp_min | mV | - | - | 183.6 | - | - | - | - | 183.6 | 183.6 | 183.6 | 1 | 0 | 0 | info |
| osc.mc_amp_max | mV | - | - | 203.8 | - | - | - | - | 203.8 | 203.8 | 203.8 | 1 | 0 | 0 | info |
| osc.mc_differ | % | 0.0001 | - | 0.3209 | - | - | - | - | 0.3209 | 0.3209 | 0.3209 | 1 | 0 | 0 | binding |
| osc.mc_fails | - | - | - | 20 | - | - | - | - | 20 | 20 | 20 | 1 | 0 | 0 | info |

Notes (sch):

- tt: tune 0.6243 V 1.8 MHz, 0.6707 V 2.203 MHz, 0.7171 V 2.569 MHz, 0.7636 V 2.89 MHz, 0.81 V 3.172 MHz; code 31 (vov 0.81 V); cannot reach 3.18 MHz: f0 at the window's top end (vov 0.81 V, vc = agnd + vov <= avdd) is 3.172 MHz
- ss: tune 0.6243 V 1.653 MHz, 0.6707 V 1.926 MHz, 0.7171 V 2.185 MHz, 0.7636 V 2.423 MHz, 0.81 V 2.64 MHz; code 31 (vov 0.81 V); cannot reach 3.18 MHz: f0 at the window's top end (vov 0.81 V, vc = agnd + vov <= avdd) is 2.64 MHz
- ff: tune 0.6243 V 2.087 MHz, 0.6707 V 2.65 MHz, 0.7171 V 3.132 MHz, 0.7636 V 3.537 MHz, 0.81 V 3.883 MHz; secant 0.7226 V 3.1837 MHz, 0.72221 V 3.1801 MHz; code 16 (vov 0.7201 V)
- sf: tune 0.6243 V 1.089 MHz, 0.6707 V 1.462 MHz, 0.7171 V 1.822 MHz, 0.7636 V 2.145 MHz, 0.81 V 2.434 MHz; code 31 (vov 0.81 V); cannot reach 3.18 MHz: f0 at the window's top end (vov 0.81 V, vc = agnd + vov <= avdd) is 2.434 MHz
- fs: tune 0.6243 V 2.613 MHz, 0.6707 V 2.885 MHz, 0.7171 V 3.133 MHz, 0.7636 V 3.357 MHz, 0.81 V 3.56 MHz; secant 0.72697 V 3.1819 MHz; code 17 (vov 0.7261 V)
- mc: 20 runs, 20 failing: run 0 seed 4242: THD 6.27 %, quadrature error 6.95 deg; run 1 seed 4243: THD 5.05 %, quadrature error 7.1 deg; run 2 seed 4244: quadrature error 7.2 deg; run 3 seed 4245: THD 6.03 %, quadrature error 7.02 deg; run 4 seed 4246: quadrature error 7.26 deg; run 5 seed 4247: THD 7.37 %, quadrature error 6.53 deg; run 6 seed 4248: THD 7.95 %, quadrature error 6.41 deg; run 7 seed 4249: THD 7.63 %, quadrature error 6.57 deg; run 8 seed 4250: quadrature error 7.21 deg; run 9 seed 4251: THD 7.37 %, quadrature error 6.69 deg; run 10 seed 4252: THD 7.35 %, quadrature error 6.55 deg; run 11 seed 4253: quadrature error 7.29 deg; run 12 seed 4254: THD 5.24 %, quadrature error 6.85 deg; run 13 seed 4255: quadrature error 7.44 deg; run 14 seed 4256: quadrature error 7.35 deg; run 15 seed 4257: THD 6.29 %, quadrature error 7.08 deg; run 16 seed 4258: THD 5.34 %, quadrature error 6.91 deg; run 17 seed 4259: quadrature error 7.25 deg; run 18 seed 4260: THD 6.3 %, quadrature error 6.91 deg; run 19 seed 4261: quadrature error 7.36 deg

