# mosc_osc: time-step convergence of the tran bench at tt

Written by `ipqosc converge mosc_osc tt`: the bench with the committed time step and with it halved (proc halve_step), one ngspice process each; the gated figures must agree within their tolerance (rel: |b/a - 1| in %, abs: |b - a|).

| figure | committed step | halved step | difference | tolerance | result |
|---|---|---|---|---|---|
| f0_zc | 3.17233e+06 | 3.1729e+06 | 0.018 % | 0.1 % | pass |
| thd_v1 | 3.05505 | 3.06928 | 0.0142 | 0.05 | pass |
| thd_v2 | 8.35925 | 8.40535 | 0.0461 | - | info |
| lag_zc | 82.6837 | 82.6607 | -0.023 | - | info |
| lag_dft | 88.6204 | 88.6218 | 0.0014 | - | info |
| t90 | 1.30442e-06 | 1.304e-06 | -4.2e-10 | - | info |
| amp1 | 0.193633 | 0.193587 | -4.6e-05 | - | info |

CPU: 133.8 ngspice CPU-s for both runs.
