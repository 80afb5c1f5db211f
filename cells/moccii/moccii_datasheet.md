# moccii: characterisation

Written by `ipqosc flow` (full form: every corner of spec/corners.tsv, Monte Carlo at tt_mm). Limits from spec/spec.tsv; a failed run is a measurement that yielded no number (its reason in the check).

## Stage sch (corners run: tt, ss, ff, sf, fs)

| row | unit | spec min | spec max | tt | ss | ff | sf | fs | min | typ (tt) | max | pass | fail | failed runs | kind |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cc.beta | - | 0.97 | 1.0 | 0.9784 | 0.9734 | 0.9813 | 0.9853 | 0.9717 | 0.9717 | 0.9784 | 0.9853 | 5 | 0 | 0 | binding |
| cc.beta_ph | deg | - | 1.5 | **2.76** | **3.559** | **2.241** | **3.381** | **3.579** | 2.241 | 2.76 | 3.579 | 0 | 5 | 0 | binding |
| cc.alpha | - | 0.98 | 1.02 | 1.005 | 1.007 | 1.003 | **0.9772** | 1.011 | 0.9772 | 1.005 | 1.011 | 4 | 1 | 0 | binding |
| cc.alpha_ph | deg | - | 0.5 | 0.36 | **0.521** | 0.235 | 0.2472 | 0.382 | 0.235 | 0.36 | 0.521 | 4 | 1 | 0 | binding |
| cc.gain | - | 0.9229 | 1.02 | 0.9899 | 0.9876 | 0.9915 | 0.9984 | 0.9893 | 0.9876 | 0.9899 | 0.9984 | 5 | 0 | 0 | binding |
| cc.rx | ohm | - | 150 | 106.5 | 132.4 | 92.47 | 100.1 | 146.1 | 92.47 | 106.5 | 146.1 | 5 | 0 | 0 | binding |
| cc.rz | kohm | 567.4 | - | 1115 | **445.2** | 1344 | 1007 | 1137 | 445.2 | 1115 | 1344 | 4 | 1 | 0 | binding |
| cc.lin | mV | 333.3 | - | 370 | **260** | 380 | 360 | **160** | 160 | 370 | 380 | 3 | 2 | 0 | binding |
| cc.ix | uA | 25.23 | - | **24.96** | 26.23 | **23.28** | **25.1** | **24.96** | 23.28 | 24.96 | 26.23 | 1 | 4 | 0 | binding |
| cc.ilim | uA | 12.85 | 19.27 | 13.42 | 14.25 | **12.28** | 13.31 | 13.5 | 12.28 | 13.42 | 14.25 | 4 | 1 | 0 | binding |
| cc.ilim_sym | % | - | 5 | **17.09** | **10.9** | **27.08** | **11.72** | **21.01** | 10.9 | 17.09 | 27.08 | 0 | 5 | 0 | binding |
| cc.vos | mV | - | 10 | 0.6879 | 0.9365 | 0.5371 | 0.3475 | 1.174 | 0.3475 | 0.6879 | 1.174 | 5 | 0 | 0 | binding |
| cc.pm | deg | 60 | - | **58.95** | 63.46 | **54.89** | 71.44 | 62.35 | 54.89 | 58.95 | 71.44 | 3 | 2 | 0 | binding |
| cc.idd | mA | - | 0.3 | 0.2325 | 0.2308 | 0.2352 | 0.2042 | 0.242 | 0.2042 | 0.2325 | 0.242 | 5 | 0 | 0 | binding |
| cc.bw | MHz | - | - | 69.98 | 54.37 | 85.5 | 59.93 | 54 | 54 | 69.98 | 85.5 | 5 | 0 | 0 | info |
| cc.thd_x | % | - | - | 2.008 | 1.817 | 3.295 | 2.968 | 2.227 | 1.817 | 2.008 | 3.295 | 5 | 0 | 0 | info |
| cc.thd_z | % | - | - | 2.377 | 2.123 | 3.655 | 5.294 | 2.389 | 2.123 | 2.377 | 5.294 | 5 | 0 | 0 | info |
| cc.overshoot | % | - | - | 10.18 | 6.712 | 15.33 | 0.6394 | 7.706 | 0.6394 | 10.18 | 15.33 | 5 | 0 | 0 | info |
| cc.xchk_rx | % | - | 10 | 0.1335 | 0.1233 | 0.1624 | 0.1498 | 0.1363 | 0.1233 | 0.1335 | 0.1624 | 5 | 0 | 0 | binding |
| cc.xchk_alpha | % | - | 3 | 0.6687 | 0.8451 | 0.5644 | 0.7058 | 0.8885 | 0.5644 | 0.6687 | 0.8885 | 5 | 0 | 0 | binding |
| cc.xchk_ph | deg | - | 0.5 | 0.00493 | 0.01175 | 0.00186 | 0.00415 | 0.01054 | 0.00186 | 0.00493 | 0.01175 | 5 | 0 | 0 | binding |
| cc.xchk_ilim | % | - | 20 | **48.42** | **47.48** | **47.34** | **36.47** | **51.64** | 36.47 | 48.42 | 51.64 | 0 | 5 | 0 | binding |
| cc.xchk_pm | deg | - | 20 | 4.991 | 7.338 | 3.579 | 8.734 | 6.979 | 3.579 | 4.991 | 8.734 | 5 | 0 | 0 | binding |
| cc.xchk_idd | % | - | 25 | 2.297 | 3.027 | 1.169 | 14.19 | 3.31 | 1.169 | 2.297 | 14.19 | 5 | 0 | 0 | binding |
| cc.mc_vos | mV | - | - | 15.99 | - | - | - | - | 15.99 | 15.99 | 15.99 | 1 | 0 | 0 | info |
| cc.mc_beta | - | - | - | 0.9757 | - | - | - | - | 0.9757 | 0.9757 | 0.9757 | 1 | 0 | 0 | info |
| cc.mc_alpha | % | - | - | 4.827 | - | - | - | - | 4.827 | 4.827 | 4.827 | 1 | 0 | 0 | info |
| cc.mc_sym | % | - | - | 24.57 | - | - | - | - | 24.57 | 24.57 | 24.57 | 1 | 0 | 0 | info |
| cc.mc_fails | - | - | - | 53 | - | - | - | - | 53 | 53 | 53 | 1 | 0 | 0 | info |
| cc.fu | MHz | - | - | 65.47 | 50.75 | 80.03 | 50.14 | 50.68 | 50.14 | 65.47 | 80.03 | 5 | 0 | 0 | info |
| cc.gm | dB | - | - | 10.95 | 11.58 | 10.52 | 17.56 | 10.93 | 10.52 | 10.95 | 17.56 | 5 | 0 | 0 | info |
| cc.xchk_pm_step | deg | - | 7 | 3.469 | 4.213 | 3.579 | 0 | 4.778 | 0 | 3.469 | 4.778 | 5 | 0 | 0 | binding |
| cc.mcg_vos | mV | - | 10 | **15.99** | - | - | - | - | 15.99 | 15.99 | 15.99 | 0 | 1 | 0 | binding |
| cc.mcg_alpha | - | 0.98 | 1.02 | **1.048** | - | - | - | - | 1.048 | 1.048 | 1.048 | 0 | 1 | 0 | binding |
| cc.mcg_ix | uA | 25.23 | - | **24.01** | - | - | - | - | 24.01 | 24.01 | 24.01 | 0 | 1 | 0 | binding |
| cc.mcg_ilim | uA | 12.85 | 19.27 | 12.91 | - | - | - | - | 12.91 | 12.91 | 12.91 | 1 | 0 | 0 | binding |
| cc.mcg_sym | % | - | 5 | **24.57** | - | - | - | - | 24.57 | 24.57 | 24.57 | 0 | 1 | 0 | binding |
| cc.mc_differ | mV | 0.01 | - | 7.423 | - | - | - | - | 7.423 | 7.423 | 7.423 | 1 | 0 | 0 | binding |

Notes (sch):

- mc: 2 bias point(s) x 30 runs, 53 failing
-   bias 1 run 0 seed 4242: limit symmetry 12.2 %
-   bias 1 run 1 seed 4243: limit symmetry 16.5 %
-   bias 1 run 2 seed 4244: alpha zn 0.9562, limit symmetry 14.3 %
-   bias 1 run 3 seed 4245: offset -11.3 mV, alpha zp 0.9799, limit symmetry 15.6 %
-   bias 1 run 4 seed 4246: alpha zn 1.042, limit symmetry 14.5 %
-   bias 1 run 5 seed 4247: limit symmetry 8.39 %
-   bias 1 run 6 seed 4248: offset 14.2 mV, limit symmetry 15.2 %
-   bias 1 run 7 seed 4249: limit symmetry 16.4 %
-   bias 1 run 8 seed 4250: limit symmetry 13.5 %
-   bias 1 run 9 seed 4251: limit symmetry 19.4 %
-   bias 1 run 10 seed 4252: alpha zn 0.9682, limit symmetry 17.9 %
-   bias 1 run 11 seed 4253: limit symmetry 16 %
-   bias 1 run 12 seed 4254: limit symmetry 15.9 %
-   bias 1 run 13 seed 4255: limit symmetry 14.2 %
-   bias 1 run 14 seed 4256: limit symmetry 15.8 %
-   bias 1 run 15 seed 4257: offset -13.4 mV, alpha zp 1.036, alpha zp2 1.034, alpha zn 1.022, limit symmetry 24.6 %
-   bias 1 run 16 seed 4258: limit symmetry 16.9 %
-   bias 1 run 17 seed 4259: limit symmetry 13 %
-   bias 1 run 18 seed 4260: alpha zn 0.9744, limit symmetry 13.4 %
-   bias 1 run 19 seed 4261: limit symmetry 15.2 %
-   bias 1 run 20 seed 4262: limit symmetry 16.9 %
-   bias 1 run 21 seed 4263: limit symmetry 17 %
-   bias 1 run 22 seed 4264: limit symmetry 18.1 %
-   bias 1 run 23 seed 4265: limit symmetry 14.1 %
-   bias 1 run 24 seed 4266: limit symmetry 11.1 %
-   bias 1 run 25 seed 4267: offset -16 mV, alpha zn 1.048, limit symmetry 16 %
-   bias 1 run 26 seed 4268: offset 12.9 mV, limit symmetry 20.7 %
-   bias 1 run 27 seed 4269: limit symmetry 14.4 %
-   bias 1 run 28 seed 4270: limit symmetry 17.7 %
-   bias 1 run 29 seed 4271: offset 13.1 mV, limit symmetry 13.4 %
-   bias 2 run 0 seed 5242: x capability 25 uA
-   bias 2 run 1 seed 5243: alpha zn 0.9765, x capability 25.2 uA
-   bias 2 run 2 seed 5244: x capability 24.6 uA
-   bias 2 run 3 seed 5245: x capability 25.1 uA
-   bias 2 run 7 seed 5249: x capability 25.1 uA
-   bias 2 run 9 seed 5251: alpha zn 1.036, x capability 24.4 uA
-   bias 2 run 10 seed 5252: x capability 24.9 uA
-   bias 2 run 11 seed 5253: x capability 24.4 uA
-   bias 2 run 12 seed 5254: x capability 25.1 uA
-   bias 2 run 13 seed 5255: x capability 24.8 uA
-   bias 2 run 14 seed 5256: x capability 24.6 uA
-   bias 2 run 15 seed 5257: alpha zn 0.9713
-   bias 2 run 16 seed 5258: x capability 24.6 uA
-   bias 2 run 18 seed 5260: alpha zp2 1.022, x capability 24 uA
-   bias 2 run 19 seed 5261: offset 13.4 mV, x capability 25.1 uA
-   bias 2 run 20 seed 5262: offset -10.5 mV, x capability 24.3 uA
-   bias 2 run 21 seed 5263: x capability 25 uA
-   bias 2 run 22 seed 5264: x capability 25 uA
-   bias 2 run 24 seed 5266: offset -10.6 mV, x capability 24.7 uA
-   bias 2 run 25 seed 5267: x capability 24.3 uA
-   bias 2 run 26 seed 5268: alpha zn 0.973, x capability 25.1 uA
-   bias 2 run 27 seed 5269: x capability 24.5 uA
-   bias 2 run 28 seed 5270: x capability 25.2 uA

## Stage pex (corners run: tt, ss, ff, sf, fs)

| row | unit | spec min | spec max | tt | ss | ff | sf | fs | min | typ (tt) | max | pass | fail | failed runs | kind |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cc.beta | - | 0.97 | 1.0 | 0.9775 | 0.9717 | 0.9809 | 0.9856 | **0.9694** | 0.9694 | 0.9775 | 0.9856 | 4 | 1 | 0 | binding |
| cc.beta_ph | deg | - | 1.5 | **4.279** | **5.635** | **3.385** | **4.707** | **5.705** | 3.385 | 4.279 | 5.705 | 0 | 5 | 0 | binding |
| cc.alpha | - | 0.98 | 1.02 | 1.006 | 1.009 | 1.004 | **0.9765** | 1.012 | 0.9765 | 1.006 | 1.012 | 4 | 1 | 0 | binding |
| cc.alpha_ph | deg | - | 0.5 | **0.502** | **0.78** | 0.4436 | **0.7182** | **0.609** | 0.4436 | 0.502 | 0.78 | 1 | 4 | 0 | binding |
| cc.gain | - | 0.9229 | 1.02 | 0.9906 | 0.988 | 0.9916 | 0.9994 | 0.9899 | 0.988 | 0.9906 | 0.9994 | 5 | 0 | 0 | binding |
| cc.rx | ohm | - | 150 | 103.7 | 127.9 | 90.51 | 90.1 | 143.8 | 90.1 | 103.7 | 143.8 | 5 | 0 | 0 | binding |
| cc.rz | kohm | 567.4 | - | 1115 | **444.7** | 1344 | 1008 | 1137 | 444.7 | 1115 | 1344 | 4 | 1 | 0 | binding |
| cc.lin | mV | 333.3 | - | 370 | **260** | 380 | 360 | **160** | 160 | 370 | 380 | 3 | 2 | 0 | binding |
| cc.ix | uA | 25.23 | - | **24.96** | 26.18 | **23.35** | 25.3 | **24.82** | 23.35 | 24.96 | 26.18 | 2 | 3 | 0 | binding |
| cc.ilim | uA | 12.85 | 19.27 | 13.42 | 14.22 | **12.33** | 13.47 | 13.41 | 12.33 | 13.42 | 14.22 | 4 | 1 | 0 | binding |
| cc.ilim_sym | % | - | 5 | **17.09** | **11.11** | **26.74** | **10.58** | **21.7** | 10.58 | 17.09 | 26.74 | 0 | 5 | 0 | binding |
| cc.vos | mV | - | 10 | 0.6879 | 0.9131 | 0.5549 | 0.3318 | 1.14 | 0.3318 | 0.6879 | 1.14 | 5 | 0 | 0 | binding |
| cc.pm | deg | 60 | - | **49.11** | **56.16** | **43** | **58.12** | **56.51** | 43 | 49.11 | 58.12 | 0 | 5 | 0 | binding |
| cc.idd | mA | - | 0.3 | 0.2325 | 0.2308 | 0.2352 | 0.204 | 0.242 | 0.204 | 0.2325 | 0.242 | 5 | 0 | 0 | binding |
| cc.bw | MHz | - | - | 49.21 | 36.37 | 63.48 | 46.53 | 35.58 | 35.58 | 49.21 | 63.48 | 5 | 0 | 0 | info |
| cc.thd_x | % | - | - | 2.772 | 2.645 | 4.075 | 4.069 | 3.145 | 2.645 | 2.772 | 4.075 | 5 | 0 | 0 | info |
| cc.thd_z | % | - | - | 3.23 | 3.082 | 4.508 | 6.206 | 3.398 | 3.082 | 3.23 | 6.206 | 5 | 0 | 0 | info |
| cc.overshoot | % | - | - | 13.76 | 8.677 | 16.83 | 12.17 | 8.183 | 8.183 | 13.76 | 16.83 | 5 | 0 | 0 | info |
| cc.xchk_rx | % | - | 10 | 0.1335 | 0.1239 | 0.1611 | 0.1448 | 0.139 | 0.1239 | 0.1335 | 0.1611 | 5 | 0 | 0 | binding |
| cc.xchk_alpha | % | - | 3 | 0.7992 | 1.017 | 0.6674 | 0.8099 | 1.074 | 0.6674 | 0.7992 | 1.074 | 5 | 0 | 0 | binding |
| cc.xchk_ph | deg | - | 0.5 | 0.01041 | 0.02252 | 0.00392 | 0.00766 | 0.02073 | 0.00392 | 0.01041 | 0.02252 | 5 | 0 | 0 | binding |
| cc.xchk_ilim | % | - | 20 | **47.75** | **46.77** | **46.21** | **38.05** | **48.79** | 38.05 | 47.75 | 48.79 | 0 | 5 | 0 | binding |
| cc.xchk_pm | deg | - | 20 | 0.9941 | 3.995 | 3.541 | 2.406 | 4.44 | 0.9941 | 0.9941 | 4.44 | 5 | 0 | 0 | binding |
| cc.xchk_idd | % | - | 25 | 2.295 | 3.034 | 1.181 | 14.27 | 3.31 | 1.181 | 2.295 | 14.27 | 5 | 0 | 0 | binding |
| cc.mc_vos | mV | - | - | 12.61 | - | - | - | - | 12.61 | 12.61 | 12.61 | 1 | 0 | 0 | info |
| cc.mc_beta | - | - | - | 0.9747 | - | - | - | - | 0.9747 | 0.9747 | 0.9747 | 1 | 0 | 0 | info |
| cc.mc_alpha | % | - | - | 5.499 | - | - | - | - | 5.499 | 5.499 | 5.499 | 1 | 0 | 0 | info |
| cc.mc_sym | % | - | - | 22.44 | - | - | - | - | 22.44 | 22.44 | 22.44 | 1 | 0 | 0 | info |
| cc.mc_fails | - | - | - | 53 | - | - | - | - | 53 | 53 | 53 | 1 | 0 | 0 | info |
| cc.fu | MHz | - | - | 42.3 | 31.85 | 53.48 | 32.51 | 31.56 | 31.56 | 42.3 | 53.48 | 5 | 0 | 0 | info |
| cc.gm | dB | - | - | 11.96 | 13.61 | 10.76 | 15.96 | 13.34 | 10.76 | 11.96 | 15.96 | 5 | 0 | 0 | info |
| cc.xchk_pm_step | deg | - | 7 | 0.9941 | 0.3172 | 2.124 | 0.08 | 0.6899 | 0.08 | 0.9941 | 2.124 | 5 | 0 | 0 | binding |
| cc.mcg_vos | mV | - | 10 | **12.63** | - | - | - | - | 12.63 | 12.63 | 12.63 | 0 | 1 | 0 | binding |
| cc.mcg_alpha | - | 0.98 | 1.02 | **0.945** | - | - | - | - | 0.945 | 0.945 | 0.945 | 0 | 1 | 0 | binding |
| cc.mcg_ix | uA | 25.23 | - | **23.83** | - | - | - | - | 23.83 | 23.83 | 23.83 | 0 | 1 | 0 | binding |
| cc.mcg_ilim | uA | 12.85 | 19.27 | 12.87 | - | - | - | - | 12.87 | 12.87 | 12.87 | 1 | 0 | 0 | binding |
| cc.mcg_sym | % | - | 5 | **22.44** | - | - | - | - | 22.44 | 22.44 | 22.44 | 0 | 1 | 0 | binding |
| cc.mc_differ | mV | 0.01 | - | 6.616 | - | - | - | - | 6.616 | 6.616 | 6.616 | 1 | 0 | 0 | binding |

Notes (pex):

- mc: 2 bias point(s) x 30 runs, 53 failing
-   bias 1 run 0 seed 4242: alpha zn 1.025, limit symmetry 16.3 %
-   bias 1 run 1 seed 4243: alpha zn 0.9467, limit symmetry 16.6 %
-   bias 1 run 2 seed 4244: limit symmetry 14.6 %
-   bias 1 run 3 seed 4245: alpha zn 1.02, limit symmetry 20.2 %
-   bias 1 run 4 seed 4246: limit symmetry 20.2 %
-   bias 1 run 5 seed 4247: limit symmetry 17.2 %
-   bias 1 run 6 seed 4248: limit symmetry 18.4 %
-   bias 1 run 7 seed 4249: alpha zn 1.031, limit symmetry 11.7 %
-   bias 1 run 8 seed 4250: limit symmetry 18.6 %
-   bias 1 run 9 seed 4251: offset 12.5 mV, limit symmetry 19.5 %
-   bias 1 run 10 seed 4252: offset -10.3 mV, alpha zn 1.027, limit symmetry 17.3 %
-   bias 1 run 11 seed 4253: alpha zp 0.9751, alpha zp2 0.979, limit symmetry 6.63 %
-   bias 1 run 12 seed 4254: limit symmetry 15.3 %
-   bias 1 run 13 seed 4255: offset -11.3 mV, alpha zp2 1.031, limit symmetry 22.4 %
-   bias 1 run 14 seed 4256: alpha zp 1.021, alpha zn 1.047, limit symmetry 19.2 %
-   bias 1 run 15 seed 4257: alpha zn 0.9694, limit symmetry 9.86 %
-   bias 1 run 16 seed 4258: alpha zn 0.9529, limit symmetry 11.9 %
-   bias 1 run 17 seed 4259: alpha zn 1.039, limit symmetry 16.3 %
-   bias 1 run 18 seed 4260: limit symmetry 15.4 %
-   bias 1 run 19 seed 4261: alpha zn 0.9733, limit symmetry 18.9 %
-   bias 1 run 20 seed 4262: offset 12.6 mV, alpha zp 0.9764, limit symmetry 17.4 %
-   bias 1 run 21 seed 4263: offset 11.7 mV, alpha zn 0.9757, limit symmetry 10.1 %
-   bias 1 run 22 seed 4264: alpha zn 0.9731, limit symmetry 19.3 %
-   bias 1 run 23 seed 4265: limit symmetry 12.8 %
-   bias 1 run 24 seed 4266: alpha zn 0.9646, limit symmetry 19.5 %
-   bias 1 run 25 seed 4267: alpha zn 1.023, limit symmetry 20.3 %
-   bias 1 run 26 seed 4268: alpha zn 0.945, limit symmetry 19.7 %
-   bias 1 run 27 seed 4269: limit symmetry 15.6 %
-   bias 1 run 28 seed 4270: limit symmetry 20.4 %
-   bias 1 run 29 seed 4271: alpha zn 1.04, limit symmetry 21.4 %
-   bias 2 run 1 seed 5243: alpha zn 0.9745
-   bias 2 run 2 seed 5244: x capability 24.1 uA
-   bias 2 run 4 seed 5246: alpha zn 0.9759, x capability 24.8 uA
-   bias 2 run 5 seed 5247: alpha zn 0.974, x capability 24.6 uA
-   bias 2 run 6 seed 5248: x capability 25 uA
-   bias 2 run 8 seed 5250: x capability 24.6 uA
-   bias 2 run 9 seed 5251: alpha zn 0.9798
-   bias 2 run 11 seed 5253: x capability 24.8 uA
-   bias 2 run 12 seed 5254: offset 10.6 mV
-   bias 2 run 13 seed 5255: alpha zn 0.9683
-   bias 2 run 14 seed 5256: x capability 25 uA
-   bias 2 run 15 seed 5257: alpha zn 1.028, x capability 24.6 uA
-   bias 2 run 16 seed 5258: x capability 24.7 uA
-   bias 2 run 17 seed 5259: x capability 24.6 uA
-   bias 2 run 19 seed 5261: alpha zn 1.03, x capability 24.5 uA
-   bias 2 run 20 seed 5262: offset -12.6 mV, alpha zn 1.029
-   bias 2 run 21 seed 5263: x capability 25 uA
-   bias 2 run 23 seed 5265: alpha zn 1.042, x capability 24.1 uA
-   bias 2 run 25 seed 5267: alpha zn 0.9694, x capability 25 uA
-   bias 2 run 26 seed 5268: x capability 24.7 uA
-   bias 2 run 27 seed 5269: x capability 24.9 uA
-   bias 2 run 28 seed 5270: x capability 23.8 uA
-   bias 2 run 29 seed 5271: offset 10.8 mV, alpha zn 1.025, x capability 24.8 uA

## Stage lay (corners run: tt, ss, ff, sf, fs)

| row | unit | spec min | spec max | tt | ss | ff | sf | fs | min | typ (tt) | max | pass | fail | failed runs | kind |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cc.area | um2 | - | - | 7026 | - | - | - | - | 7026 | 7026 | 7026 | 1 | 0 | 0 | stretch |
| sign.magic_drc | - | - | 0 | 0 | - | - | - | - | 0 | 0 | 0 | 1 | 0 | 0 | binding |
| sign.klayout_drc | - | - | 0 | 0 | - | - | - | - | 0 | 0 | 0 | 1 | 0 | 0 | binding |
| sign.lvs | - | - | 0 | 0 | - | - | - | - | 0 | 0 | 0 | 1 | 0 | 0 | binding |
| sign.guard | - | - | 0 | 0 | - | - | - | - | 0 | 0 | 0 | 1 | 0 | 0 | binding |
| sign.ties | - | - | 0 | 0 | - | - | - | - | 0 | 0 | 0 | 1 | 0 | 0 | binding |

