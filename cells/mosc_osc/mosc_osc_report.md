# mosc_osc: measured figures

Written by `ipqosc flow` (schematic and extracted netlists at the corners of spec/corners.tsv; limits from spec/spec.tsv; the rows of mosc_osc).

```
row                stage corner     measured          limit       margin  result figure
osc.f0             sch   tt           3.1464 3.0846..3.2754 MHz      0.06178  pass   3.18 MHz +-3 % at all corners
osc.f0             sch   ss           3.1835 3.0846..3.2754 MHz      0.09193  pass   3.18 MHz +-3 % at all corners
osc.f0             sch   ff           3.1662 3.0846..3.2754 MHz      0.08164  pass   3.18 MHz +-3 % at all corners
osc.f0             sch   sf           3.1992 3.0846..3.2754 MHz      0.07623  pass   3.18 MHz +-3 % at all corners
osc.f0             sch   fs           3.1533 3.0846..3.2754 MHz      0.06866  pass   3.18 MHz +-3 % at all corners
osc.f0             pex   tt          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   ss          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   ff          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   sf          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   fs          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.tuning         sch   tt           2.2486       1.4..- -       0.8486  pass   >= 1.4
osc.tuning         sch   ss           1.8553       1.4..- -       0.4553  pass   >= 1.4
osc.tuning         sch   ff           2.6255       1.4..- -        1.226  pass   >= 1.4
osc.tuning         sch   sf           2.7462       1.4..- -        1.346  pass   >= 1.4
osc.tuning         sch   fs           1.5494       1.4..- -       0.1494  pass   >= 1.4
osc.tuning         pex   tt          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   ss          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   ff          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   sf          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   fs          not run       1.4..- -            -  UNMET  >= 1.4
osc.quad_err       sch   tt           0.6823       -..3 deg        2.318  pass   <= 3 degrees
osc.quad_err       sch   ss           1.4436       -..3 deg        1.556  pass   <= 3 degrees
osc.quad_err       sch   ff           0.2421       -..3 deg        2.758  pass   <= 3 degrees
osc.quad_err       sch   sf           1.5149       -..3 deg        1.485  pass   <= 3 degrees
osc.quad_err       sch   fs           0.8533       -..3 deg        2.147  pass   <= 3 degrees
osc.quad_err       pex   tt          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   ss          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   ff          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   sf          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   fs          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.thd_vo1        sch   tt          0.44968         -..5 %         4.55  pass   <= 5 %
osc.thd_vo1        sch   ss          0.55559         -..5 %        4.444  pass   <= 5 %
osc.thd_vo1        sch   ff          0.40273         -..5 %        4.597  pass   <= 5 %
osc.thd_vo1        sch   sf          0.94624         -..5 %        4.054  pass   <= 5 %
osc.thd_vo1        sch   fs          0.61113         -..5 %        4.389  pass   <= 5 %
osc.thd_vo1        pex   tt          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   ss          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   ff          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   sf          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   fs          not run         -..5 %            -  UNMET  <= 5 %
osc.idd            sch   tt          0.70131      -..1.5 mA       0.7987  pass   <= 1.5 mA
osc.idd            sch   ss          0.69804      -..1.5 mA        0.802  pass   <= 1.5 mA
osc.idd            sch   ff          0.70622      -..1.5 mA       0.7938  pass   <= 1.5 mA
osc.idd            sch   sf          0.62488      -..1.5 mA       0.8751  pass   <= 1.5 mA
osc.idd            sch   fs           0.7275      -..1.5 mA       0.7725  pass   <= 1.5 mA
osc.idd            pex   tt          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   ss          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   ff          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   sf          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   fs          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.startup        sch   tt           1.8433       -..20 us        18.16  pass   <= 20 us
osc.startup        sch   ss           1.5379       -..20 us        18.46  pass   <= 20 us
osc.startup        sch   ff           1.8664       -..20 us        18.13  pass   <= 20 us
osc.startup        sch   sf           1.4889       -..20 us        18.51  pass   <= 20 us
osc.startup        sch   fs           1.6073       -..20 us        18.39  pass   <= 20 us
osc.startup        pex   tt          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   ss          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   ff          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   sf          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   fs          not run       -..20 us            -  UNMET  <= 20 us
osc.margin         sch   tt           65.956      7.31..- %        58.65  pass   held at every corner (invariant)
osc.margin         sch   ss           74.094      7.31..- %        66.78  pass   held at every corner (invariant)
osc.margin         sch   ff           60.398      7.31..- %        53.09  pass   held at every corner (invariant)
osc.margin         sch   sf            81.25      7.31..- %        73.94  pass   held at every corner (invariant)
osc.margin         sch   fs           61.821      7.31..- %        54.51  pass   held at every corner (invariant)
osc.margin         pex   tt          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   ss          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   ff          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   sf          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   fs          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.area           lay   tt          not run    -..0.06 mm2            -  UNMET  <= 0.06 mm2
osc.amp_ratio      sch   tt           3.5213         -..- -            -  ok     reported
osc.amp_ratio      sch   ss           3.6016         -..- -            -  ok     reported
osc.amp_ratio      sch   ff           3.4781         -..- -            -  ok     reported
osc.amp_ratio      sch   sf           3.5639         -..- -            -  ok     reported
osc.amp_ratio      sch   fs           3.5424         -..- -            -  ok     reported
osc.amp_ratio      pex   tt          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   ss          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   ff          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   sf          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   fs          not run         -..- -            -  UNMET  reported
osc.jitter         sch,pex tt          not run        -..- ps            -  UNMET  reported
osc.cal_reach      sch   tt          0.53063         0..1 -       0.4694  pass   f0 reached inside the window
osc.cal_reach      sch   ss          0.93456         0..1 -      0.06544  pass   f0 reached inside the window
osc.cal_reach      sch   ff          0.26183         0..1 -       0.2618  pass   f0 reached inside the window
osc.cal_reach      sch   sf          0.92738         0..1 -      0.07262  pass   f0 reached inside the window
osc.cal_reach      sch   fs         0.080031         0..1 -      0.08003  pass   f0 reached inside the window
osc.cal_reach      pex   tt          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   ss          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   ff          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   sf          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   fs          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_code       sch   tt               16         -..- -            -  info   reported
osc.cal_code       sch   ss               29         -..- -            -  info   reported
osc.cal_code       sch   ff                8         -..- -            -  info   reported
osc.cal_code       sch   sf               29         -..- -            -  info   reported
osc.cal_code       sch   fs                2         -..- -            -  info   reported
osc.cal_code       pex   tt          not run         -..- -            -  -      reported
osc.cal_code       pex   ss          not run         -..- -            -  -      reported
osc.cal_code       pex   ff          not run         -..- -            -  -      reported
osc.cal_code       pex   sf          not run         -..- -            -  -      reported
osc.cal_code       pex   fs          not run         -..- -            -  -      reported
osc.vov_code       sch   tt          0.71535         -..- V            -  info   reported
osc.vov_code       sch   ss          0.79738         -..- V            -  info   reported
osc.vov_code       sch   ff          0.66488         -..- V            -  info   reported
osc.vov_code       sch   sf          0.79738         -..- V            -  info   reported
osc.vov_code       sch   fs          0.62702         -..- V            -  info   reported
osc.vov_code       pex   tt          not run         -..- V            -  -      reported
osc.vov_code       pex   ss          not run         -..- V            -  -      reported
osc.vov_code       pex   ff          not run         -..- V            -  -      reported
osc.vov_code       pex   sf          not run         -..- V            -  -      reported
osc.vov_code       pex   fs          not run         -..- V            -  -      reported
osc.xchk_vcal      sch   tt            0.592       -..20 mV        19.41  pass   cross-check
osc.xchk_vcal      sch   ss            2.299       -..20 mV         17.7  pass   cross-check
osc.xchk_vcal      sch   ff            0.186       -..20 mV        19.81  pass   cross-check
osc.xchk_vcal      sch   sf            0.196       -..20 mV         19.8  pass   cross-check
osc.xchk_vcal      sch   fs            4.354       -..20 mV        15.65  pass   cross-check
osc.xchk_vcal      pex   tt          not run       -..20 mV            -  FAIL   not listed
osc.xchk_vcal      pex   ss          not run       -..20 mV            -  FAIL   not listed
osc.xchk_vcal      pex   ff          not run       -..20 mV            -  FAIL   not listed
osc.xchk_vcal      pex   sf          not run       -..20 mV            -  FAIL   not listed
osc.xchk_vcal      pex   fs          not run       -..20 mV            -  FAIL   not listed
osc.tune_v0        sch   tt           0.6144         -..- V            -  info   reported
osc.tune_v0        sch   ss           0.6144         -..- V            -  info   reported
osc.tune_v0        sch   ff           0.6144         -..- V            -  info   reported
osc.tune_v0        sch   sf           0.6144         -..- V            -  info   reported
osc.tune_v0        sch   fs           0.6144         -..- V            -  info   reported
osc.tune_v0        pex   tt          not run         -..- V            -  -      reported
osc.tune_v0        pex   ss          not run         -..- V            -  -      reported
osc.tune_v0        pex   ff          not run         -..- V            -  -      reported
osc.tune_v0        pex   sf          not run         -..- V            -  -      reported
osc.tune_v0        pex   fs          not run         -..- V            -  -      reported
osc.tune_f0        sch   tt           1.8966       -..- MHz            -  info   reported
osc.tune_f0        sch   ss           1.7652       -..- MHz            -  info   reported
osc.tune_f0        sch   ff           2.2023       -..- MHz            -  info   reported
osc.tune_f0        sch   sf           1.2208       -..- MHz            -  info   reported
osc.tune_f0        sch   fs           3.0366       -..- MHz            -  info   reported
osc.tune_f0        pex   tt          not run       -..- MHz            -  -      reported
osc.tune_f0        pex   ss          not run       -..- MHz            -  -      reported
osc.tune_f0        pex   ff          not run       -..- MHz            -  -      reported
osc.tune_f0        pex   sf          not run       -..- MHz            -  -      reported
osc.tune_f0        pex   fs          not run       -..- MHz            -  -      reported
osc.tune_v1        sch   tt           0.6633         -..- V            -  info   reported
osc.tune_v1        sch   ss           0.6633         -..- V            -  info   reported
osc.tune_v1        sch   ff           0.6633         -..- V            -  info   reported
osc.tune_v1        sch   sf           0.6633         -..- V            -  info   reported
osc.tune_v1        sch   fs           0.6633         -..- V            -  info   reported
osc.tune_v1        pex   tt          not run         -..- V            -  -      reported
osc.tune_v1        pex   ss          not run         -..- V            -  -      reported
osc.tune_v1        pex   ff          not run         -..- V            -  -      reported
osc.tune_v1        pex   sf          not run         -..- V            -  -      reported
osc.tune_v1        pex   fs          not run         -..- V            -  -      reported
osc.tune_f1        sch   tt           2.4996       -..- MHz            -  info   reported
osc.tune_f1        sch   ss           2.1509       -..- MHz            -  info   reported
osc.tune_f1        sch   ff           3.1357       -..- MHz            -  info   reported
osc.tune_f1        sch   sf           1.6804       -..- MHz            -  info   reported
osc.tune_f1        sch   fs           3.4846       -..- MHz            -  info   reported
osc.tune_f1        pex   tt          not run       -..- MHz            -  -      reported
osc.tune_f1        pex   ss          not run       -..- MHz            -  -      reported
osc.tune_f1        pex   ff          not run       -..- MHz            -  -      reported
osc.tune_f1        pex   sf          not run       -..- MHz            -  -      reported
osc.tune_f1        pex   fs          not run       -..- MHz            -  -      reported
osc.tune_v2        sch   tt           0.7122         -..- V            -  info   reported
osc.tune_v2        sch   ss           0.7122         -..- V            -  info   reported
osc.tune_v2        sch   ff           0.7122         -..- V            -  info   reported
osc.tune_v2        sch   sf           0.7122         -..- V            -  info   reported
osc.tune_v2        sch   fs           0.7122         -..- V            -  info   reported
osc.tune_v2        pex   tt          not run         -..- V            -  -      reported
osc.tune_v2        pex   ss          not run         -..- V            -  -      reported
osc.tune_v2        pex   ff          not run         -..- V            -  -      reported
osc.tune_v2        pex   sf          not run         -..- V            -  -      reported
osc.tune_v2        pex   fs          not run         -..- V            -  -      reported
osc.tune_f2        sch   tt           3.1074       -..- MHz            -  info   reported
osc.tune_f2        sch   ss           2.5363       -..- MHz            -  info   reported
osc.tune_f2        sch   ff           4.0712       -..- MHz            -  info   reported
osc.tune_f2        sch   sf           2.1954       -..- MHz            -  info   reported
osc.tune_f2        sch   fs           3.9153       -..- MHz            -  info   reported
osc.tune_f2        pex   tt          not run       -..- MHz            -  -      reported
osc.tune_f2        pex   ss          not run       -..- MHz            -  -      reported
osc.tune_f2        pex   ff          not run       -..- MHz            -  -      reported
osc.tune_f2        pex   sf          not run       -..- MHz            -  -      reported
osc.tune_f2        pex   fs          not run       -..- MHz            -  -      reported
osc.tune_v3        sch   tt           0.7611         -..- V            -  info   reported
osc.tune_v3        sch   ss           0.7611         -..- V            -  info   reported
osc.tune_v3        sch   ff           0.7611         -..- V            -  info   reported
osc.tune_v3        sch   sf           0.7611         -..- V            -  info   reported
osc.tune_v3        sch   fs           0.7611         -..- V            -  info   reported
osc.tune_v3        pex   tt          not run         -..- V            -  -      reported
osc.tune_v3        pex   ss          not run         -..- V            -  -      reported
osc.tune_v3        pex   ff          not run         -..- V            -  -      reported
osc.tune_v3        pex   sf          not run         -..- V            -  -      reported
osc.tune_v3        pex   fs          not run         -..- V            -  -      reported
osc.tune_f3        sch   tt           3.6999       -..- MHz            -  info   reported
osc.tune_f3        sch   ss           2.9125       -..- MHz            -  info   reported
osc.tune_f3        sch   ff           4.9615       -..- MHz            -  info   reported
osc.tune_f3        sch   sf           2.7585       -..- MHz            -  info   reported
osc.tune_f3        sch   fs            4.323       -..- MHz            -  info   reported
osc.tune_f3        pex   tt          not run       -..- MHz            -  -      reported
osc.tune_f3        pex   ss          not run       -..- MHz            -  -      reported
osc.tune_f3        pex   ff          not run       -..- MHz            -  -      reported
osc.tune_f3        pex   sf          not run       -..- MHz            -  -      reported
osc.tune_f3        pex   fs          not run       -..- MHz            -  -      reported
osc.tune_v4        sch   tt             0.81         -..- V            -  info   reported
osc.tune_v4        sch   ss             0.81         -..- V            -  info   reported
osc.tune_v4        sch   ff             0.81         -..- V            -  info   reported
osc.tune_v4        sch   sf             0.81         -..- V            -  info   reported
osc.tune_v4        sch   fs             0.81         -..- V            -  info   reported
osc.tune_v4        pex   tt          not run         -..- V            -  -      reported
osc.tune_v4        pex   ss          not run         -..- V            -  -      reported
osc.tune_v4        pex   ff          not run         -..- V            -  -      reported
osc.tune_v4        pex   sf          not run         -..- V            -  -      reported
osc.tune_v4        pex   fs          not run         -..- V            -  -      reported
osc.tune_f4        sch   tt           4.2647       -..- MHz            -  info   reported
osc.tune_f4        sch   ss           3.2749       -..- MHz            -  info   reported
osc.tune_f4        sch   ff           5.7821       -..- MHz            -  info   reported
osc.tune_f4        sch   sf           3.3526       -..- MHz            -  info   reported
osc.tune_f4        sch   fs           4.7049       -..- MHz            -  info   reported
osc.tune_f4        pex   tt          not run       -..- MHz            -  -      reported
osc.tune_f4        pex   ss          not run       -..- MHz            -  -      reported
osc.tune_f4        pex   ff          not run       -..- MHz            -  -      reported
osc.tune_f4        pex   sf          not run       -..- MHz            -  -      reported
osc.tune_f4        pex   fs          not run       -..- MHz            -  -      reported
osc.tuning_mono    sch   tt                0         -..0 -            0  pass   monotonic, f0 rises with vov
osc.tuning_mono    sch   ss                0         -..0 -            0  pass   monotonic, f0 rises with vov
osc.tuning_mono    sch   ff                0         -..0 -            0  pass   monotonic, f0 rises with vov
osc.tuning_mono    sch   sf                0         -..0 -            0  pass   monotonic, f0 rises with vov
osc.tuning_mono    sch   fs                0         -..0 -            0  pass   monotonic, f0 rises with vov
osc.tuning_mono    pex   tt          not run         -..0 -            -  UNMET  monotonic, f0 rises with vov
osc.tuning_mono    pex   ss          not run         -..0 -            -  UNMET  monotonic, f0 rises with vov
osc.tuning_mono    pex   ff          not run         -..0 -            -  UNMET  monotonic, f0 rises with vov
osc.tuning_mono    pex   sf          not run         -..0 -            -  UNMET  monotonic, f0 rises with vov
osc.tuning_mono    pex   fs          not run         -..0 -            -  UNMET  monotonic, f0 rises with vov
osc.quad_zc        sch   tt           0.6823       -..- deg            -  info   reported
osc.quad_zc        sch   ss           1.4436       -..- deg            -  info   reported
osc.quad_zc        sch   ff           0.2325       -..- deg            -  info   reported
osc.quad_zc        sch   sf           1.5149       -..- deg            -  info   reported
osc.quad_zc        sch   fs           0.8515       -..- deg            -  info   reported
osc.quad_zc        pex   tt          not run       -..- deg            -  -      reported
osc.quad_zc        pex   ss          not run       -..- deg            -  -      reported
osc.quad_zc        pex   ff          not run       -..- deg            -  -      reported
osc.quad_zc        pex   sf          not run       -..- deg            -  -      reported
osc.quad_zc        pex   fs          not run       -..- deg            -  -      reported
osc.quad_dft       sch   tt           0.6652       -..- deg            -  info   reported
osc.quad_dft       sch   ss           1.4027       -..- deg            -  info   reported
osc.quad_dft       sch   ff           0.2421       -..- deg            -  info   reported
osc.quad_dft       sch   sf           1.4712       -..- deg            -  info   reported
osc.quad_dft       sch   fs           0.8533       -..- deg            -  info   reported
osc.quad_dft       pex   tt          not run       -..- deg            -  -      reported
osc.quad_dft       pex   ss          not run       -..- deg            -  -      reported
osc.quad_dft       pex   ff          not run       -..- deg            -  -      reported
osc.quad_dft       pex   sf          not run       -..- deg            -  -      reported
osc.quad_dft       pex   fs          not run       -..- deg            -  -      reported
osc.thd_vo2        sch   tt           0.7947         -..- %            -  info   reported
osc.thd_vo2        sch   ss           0.8808         -..- %            -  info   reported
osc.thd_vo2        sch   ff          0.81993         -..- %            -  info   reported
osc.thd_vo2        sch   sf           1.6426         -..- %            -  info   reported
osc.thd_vo2        sch   fs          0.96399         -..- %            -  info   reported
osc.thd_vo2        pex   tt          not run         -..- %            -  -      reported
osc.thd_vo2        pex   ss          not run         -..- %            -  -      reported
osc.thd_vo2        pex   ff          not run         -..- %            -  -      reported
osc.thd_vo2        pex   sf          not run         -..- %            -  -      reported
osc.thd_vo2        pex   fs          not run         -..- %            -  -      reported
osc.amp_vo1        sch   tt           39.649        -..- mV            -  info   reported
osc.amp_vo1        sch   ss            34.18        -..- mV            -  info   reported
osc.amp_vo1        sch   ff           46.554        -..- mV            -  info   reported
osc.amp_vo1        sch   sf           39.035        -..- mV            -  info   reported
osc.amp_vo1        sch   fs           38.675        -..- mV            -  info   reported
osc.amp_vo1        pex   tt          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   ss          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   ff          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   sf          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   fs          not run        -..- mV            -  -      reported
osc.amp_vo2        sch   tt            11.26        -..- mV            -  info   reported
osc.amp_vo2        sch   ss           9.4901        -..- mV            -  info   reported
osc.amp_vo2        sch   ff           13.385        -..- mV            -  info   reported
osc.amp_vo2        sch   sf           10.953        -..- mV            -  info   reported
osc.amp_vo2        sch   fs           10.918        -..- mV            -  info   reported
osc.amp_vo2        pex   tt          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   ss          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   ff          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   sf          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   fs          not run        -..- mV            -  -      reported
osc.amp_k          sch   tt          0.99396         -..- -            -  info   reported
osc.amp_k          sch   ss          0.97178         -..- -            -  info   reported
osc.amp_k          sch   ff           1.0063         -..- -            -  info   reported
osc.amp_k          sch   sf          0.98206         -..- -            -  info   reported
osc.amp_k          sch   fs          0.98803         -..- -            -  info   reported
osc.amp_k          pex   tt          not run         -..- -            -  -      reported
osc.amp_k          pex   ss          not run         -..- -            -  -      reported
osc.amp_k          pex   ff          not run         -..- -            -  -      reported
osc.amp_k          pex   sf          not run         -..- -            -  -      reported
osc.amp_k          pex   fs          not run         -..- -            -  -      reported
osc.s1_xy          sch   tt          0.98655         -..- -            -  info   reported
osc.s1_xy          sch   ss          0.98045         -..- -            -  info   reported
osc.s1_xy          sch   ff          0.98974         -..- -            -  info   reported
osc.s1_xy          sch   sf          0.99176         -..- -            -  info   reported
osc.s1_xy          sch   fs          0.98409         -..- -            -  info   reported
osc.s1_xy          pex   tt          not run         -..- -            -  -      reported
osc.s1_xy          pex   ss          not run         -..- -            -  -      reported
osc.s1_xy          pex   ff          not run         -..- -            -  -      reported
osc.s1_xy          pex   sf          not run         -..- -            -  -      reported
osc.s1_xy          pex   fs          not run         -..- -            -  -      reported
osc.s1_clip        sch   tt                0         -..- %            -  info   reported
osc.s1_clip        sch   ss                0         -..- %            -  info   reported
osc.s1_clip        sch   ff                0         -..- %            -  info   reported
osc.s1_clip        sch   sf                0         -..- %            -  info   reported
osc.s1_clip        sch   fs                0         -..- %            -  info   reported
osc.s1_clip        pex   tt          not run         -..- %            -  -      reported
osc.s1_clip        pex   ss          not run         -..- %            -  -      reported
osc.s1_clip        pex   ff          not run         -..- %            -  -      reported
osc.s1_clip        pex   sf          not run         -..- %            -  -      reported
osc.s1_clip        pex   fs          not run         -..- %            -  -      reported
osc.ph_s1          sch   tt          -44.485       -..- deg            -  info   reported
osc.ph_s1          sch   ss          -44.098       -..- deg            -  info   reported
osc.ph_s1          sch   ff          -44.735       -..- deg            -  info   reported
osc.ph_s1          sch   sf          -44.385       -..- deg            -  info   reported
osc.ph_s1          sch   fs           -44.24       -..- deg            -  info   reported
osc.ph_s1          pex   tt          not run       -..- deg            -  -      reported
osc.ph_s1          pex   ss          not run       -..- deg            -  -      reported
osc.ph_s1          pex   ff          not run       -..- deg            -  -      reported
osc.ph_s1          pex   sf          not run       -..- deg            -  -      reported
osc.ph_s1          pex   fs          not run       -..- deg            -  -      reported
osc.ph_s2          sch   tt           -44.85       -..- deg            -  info   reported
osc.ph_s2          sch   ss          -44.499       -..- deg            -  info   reported
osc.ph_s2          sch   ff          -45.023       -..- deg            -  info   reported
osc.ph_s2          sch   sf          -44.144       -..- deg            -  info   reported
osc.ph_s2          sch   fs          -44.907       -..- deg            -  info   reported
osc.ph_s2          pex   tt          not run       -..- deg            -  -      reported
osc.ph_s2          pex   ss          not run       -..- deg            -  -      reported
osc.ph_s2          pex   ff          not run       -..- deg            -  -      reported
osc.ph_s2          pex   sf          not run       -..- deg            -  -      reported
osc.ph_s2          pex   fs          not run       -..- deg            -  -      reported
osc.ph_int         sch   tt           89.335       -..- deg            -  info   reported
osc.ph_int         sch   ss           88.597       -..- deg            -  info   reported
osc.ph_int         sch   ff           89.758       -..- deg            -  info   reported
osc.ph_int         sch   sf           88.529       -..- deg            -  info   reported
osc.ph_int         sch   fs           89.147       -..- deg            -  info   reported
osc.ph_int         pex   tt          not run       -..- deg            -  -      reported
osc.ph_int         pex   ss          not run       -..- deg            -  -      reported
osc.ph_int         pex   ff          not run       -..- deg            -  -      reported
osc.ph_int         pex   sf          not run       -..- deg            -  -      reported
osc.ph_int         pex   fs          not run       -..- deg            -  -      reported
osc.ph_x1          sch   tt          -1.2169       -..- deg            -  info   reported
osc.ph_x1          sch   ss          -1.8871       -..- deg            -  info   reported
osc.ph_x1          sch   ff         -0.85713       -..- deg            -  info   reported
osc.ph_x1          sch   sf          -2.1843       -..- deg            -  info   reported
osc.ph_x1          sch   fs          -1.4444       -..- deg            -  info   reported
osc.ph_x1          pex   tt          not run       -..- deg            -  -      reported
osc.ph_x1          pex   ss          not run       -..- deg            -  -      reported
osc.ph_x1          pex   ff          not run       -..- deg            -  -      reported
osc.ph_x1          pex   sf          not run       -..- deg            -  -      reported
osc.ph_x1          pex   fs          not run       -..- deg            -  -      reported
osc.loop_f         sch   tt           3.0994       -..- MHz            -  info   reported
osc.loop_f         sch   ss           3.1288       -..- MHz            -  info   reported
osc.loop_f         sch   ff           3.1321       -..- MHz            -  info   reported
osc.loop_f         sch   sf           3.1822       -..- MHz            -  info   reported
osc.loop_f         sch   fs           3.1026       -..- MHz            -  info   reported
osc.loop_f         pex   tt          not run       -..- MHz            -  -      reported
osc.loop_f         pex   ss          not run       -..- MHz            -  -      reported
osc.loop_f         pex   ff          not run       -..- MHz            -  -      reported
osc.loop_f         pex   sf          not run       -..- MHz            -  -      reported
osc.loop_f         pex   fs          not run       -..- MHz            -  -      reported
osc.margin_solver  sch   tt           75.003         -..- %            -  info   reported
osc.margin_solver  sch   ss           75.003         -..- %            -  info   reported
osc.margin_solver  sch   ff           75.003         -..- %            -  info   reported
osc.margin_solver  sch   sf           75.003         -..- %            -  info   reported
osc.margin_solver  sch   fs           75.003         -..- %            -  info   reported
osc.margin_solver  pex   tt          not run         -..- %            -  -      reported
osc.margin_solver  pex   ss          not run         -..- %            -  -      reported
osc.margin_solver  pex   ff          not run         -..- %            -  -      reported
osc.margin_solver  pex   sf          not run         -..- %            -  -      reported
osc.margin_solver  pex   fs          not run         -..- %            -  -      reported
osc.pull           sch   tt           1.5168         -..- %            -  info   reported
osc.pull           sch   ss           1.7463         -..- %            -  info   reported
osc.pull           sch   ff           1.0903         -..- %            -  info   reported
osc.pull           sch   sf          0.53328         -..- %            -  info   reported
osc.pull           sch   fs           1.6335         -..- %            -  info   reported
osc.pull           pex   tt          not run         -..- %            -  -      reported
osc.pull           pex   ss          not run         -..- %            -  -      reported
osc.pull           pex   ff          not run         -..- %            -  -      reported
osc.pull           pex   sf          not run         -..- %            -  -      reported
osc.pull           pex   fs          not run         -..- %            -  -      reported
osc.margin_growth  sch   tt           69.612         -..- %            -  info   reported
osc.margin_growth  sch   ss           84.022         -..- %            -  info   reported
osc.margin_growth  sch   ff           60.812         -..- %            -  info   reported
osc.margin_growth  sch   sf           94.962         -..- %            -  info   reported
osc.margin_growth  sch   fs             66.5         -..- %            -  info   reported
osc.margin_growth  pex   tt          not run         -..- %            -  -      reported
osc.margin_growth  pex   ss          not run         -..- %            -  -      reported
osc.margin_growth  pex   ff          not run         -..- %            -  -      reported
osc.margin_growth  pex   sf          not run         -..- %            -  -      reported
osc.margin_growth  pex   fs          not run         -..- %            -  -      reported
osc.xchk_margin    sch   tt            2.203        -..25 %         22.8  pass   cross-check
osc.xchk_margin    sch   ss           5.7029        -..25 %         19.3  pass   cross-check
osc.xchk_margin    sch   ff          0.25824        -..25 %        24.74  pass   cross-check
osc.xchk_margin    sch   sf           7.5649        -..25 %        17.44  pass   cross-check
osc.xchk_margin    sch   fs           2.8915        -..25 %        22.11  pass   cross-check
osc.xchk_margin    pex   tt          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   ss          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   ff          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   sf          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   fs          not run        -..25 %            -  UNMET  cross-check
osc.xchk_f0        sch   tt         0.001907       -..0.5 %       0.4981  pass   cross-check
osc.xchk_f0        sch   ss        0.0047118       -..0.5 %       0.4953  pass   cross-check
osc.xchk_f0        sch   ff       0.00063166       -..0.5 %       0.4994  pass   cross-check
osc.xchk_f0        sch   sf       0.00093774       -..0.5 %       0.4991  pass   cross-check
osc.xchk_f0        sch   fs        0.0028542       -..0.5 %       0.4971  pass   cross-check
osc.xchk_f0        pex   tt          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   ss          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   ff          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   sf          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   fs          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_thd       sch   tt          0.99815     0.9..1.1 -      0.09815  pass   cross-check
osc.xchk_thd       sch   ss          0.99945     0.9..1.1 -      0.09945  pass   cross-check
osc.xchk_thd       sch   ff          0.99957     0.9..1.1 -      0.09957  pass   cross-check
osc.xchk_thd       sch   sf          0.99905     0.9..1.1 -      0.09905  pass   cross-check
osc.xchk_thd       sch   fs           1.0001     0.9..1.1 -      0.09988  pass   cross-check
osc.xchk_thd       pex   tt          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   ss          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   ff          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   sf          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   fs          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_t90       sch   tt          0.10955      -..0.6 us       0.4904  pass   cross-check
osc.xchk_t90       sch   ss          0.09885      -..0.6 us       0.5011  pass   cross-check
osc.xchk_t90       sch   ff          0.13335      -..0.6 us       0.4666  pass   cross-check
osc.xchk_t90       sch   sf           0.1152      -..0.6 us       0.4848  pass   cross-check
osc.xchk_t90       sch   fs          0.38746      -..0.6 us       0.2125  pass   cross-check
osc.xchk_t90       pex   tt          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   ss          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   ff          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   sf          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   fs          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_amp       sch   tt         0.010846        -..10 %        9.989  pass   cross-check
osc.xchk_amp       sch   ss         0.037463        -..10 %        9.963  pass   cross-check
osc.xchk_amp       sch   ff        0.0036516        -..10 %        9.996  pass   cross-check
osc.xchk_amp       sch   sf         0.010761        -..10 %        9.989  pass   cross-check
osc.xchk_amp       sch   fs           0.0388        -..10 %        9.961  pass   cross-check
osc.xchk_amp       pex   tt          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   ss          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   ff          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   sf          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   fs          not run        -..10 %            -  UNMET  cross-check
osc.xchk_idd       sch   tt        0.0005561         -..5 %        4.999  pass   cross-check
osc.xchk_idd       sch   ss       7.1629e-05         -..5 %            5  pass   cross-check
osc.xchk_idd       sch   ff        8.496e-05         -..5 %            5  pass   cross-check
osc.xchk_idd       sch   sf       8.0016e-05         -..5 %            5  pass   cross-check
osc.xchk_idd       sch   fs       0.00041237         -..5 %            5  pass   cross-check
osc.xchk_idd       pex   tt          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   ss          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   ff          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   sf          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   fs          not run         -..5 %            -  UNMET  cross-check
osc.mc_nostart     sch   tt                0         -..0 -            0  pass   every run starts
osc.mc_nostart     pex   tt          not run         -..0 -            -  UNMET  every run starts
osc.mc_thd         sch   tt          0.66367         -..5 %        4.336  pass   <= 5 % in every run
osc.mc_thd         pex   tt          not run         -..5 %            -  UNMET  <= 5 % in every run
osc.mc_quad        sch   tt           0.7532       -..3 deg        2.247  pass   <= 3 degrees in every run
osc.mc_quad        pex   tt          not run       -..3 deg            -  UNMET  <= 3 degrees in every run
osc.mc_t90         sch   tt           2.1644       -..20 us        17.84  pass   <= 20 us in every run
osc.mc_t90         pex   tt          not run       -..20 us            -  UNMET  <= 20 us in every run
osc.mc_thd_mean    sch   tt          0.40988         -..- %            -  info   reported
osc.mc_thd_mean    pex   tt          not run         -..- %            -  -      reported
osc.mc_thd_sigma   sch   tt           0.1085         -..- %            -  info   reported
osc.mc_thd_sigma   pex   tt          not run         -..- %            -  -      reported
osc.mc_quad_mean   sch   tt          0.67309       -..- deg            -  info   reported
osc.mc_quad_mean   pex   tt          not run       -..- deg            -  -      reported
osc.mc_quad_sigma  sch   tt         0.043905       -..- deg            -  info   reported
osc.mc_quad_sigma  pex   tt          not run       -..- deg            -  -      reported
osc.mc_f0_mean     sch   tt            3.149       -..- MHz            -  info   reported
osc.mc_f0_mean     pex   tt          not run       -..- MHz            -  -      reported
osc.mc_f0_sigma    sch   tt          0.49507         -..- %            -  info   reported
osc.mc_f0_sigma    pex   tt          not run         -..- %            -  -      reported
osc.mc_amp_min     sch   tt           32.343        -..- mV            -  info   reported
osc.mc_amp_min     pex   tt          not run        -..- mV            -  -      reported
osc.mc_amp_max     sch   tt           47.177        -..- mV            -  info   reported
osc.mc_amp_max     pex   tt          not run        -..- mV            -  -      reported
osc.mc_differ      sch   tt          0.32836    0.0001..- %       0.3283  pass   two runs differ
osc.mc_differ      pex   tt          not run    0.0001..- %            -  UNMET  two runs differ
osc.mc_fails       sch   tt                0         -..- -            -  info   reported
osc.mc_fails       pex   tt          not run         -..- -            -  -      reported
osc.agc_amp        sch   tt           39.649      20..60 mV        19.65  pass   stated band
osc.agc_amp        sch   ss            34.18      20..60 mV        14.18  pass   stated band
osc.agc_amp        sch   ff           46.554      20..60 mV        13.45  pass   stated band
osc.agc_amp        sch   sf           39.035      20..60 mV        19.04  pass   stated band
osc.agc_amp        sch   fs           38.675      20..60 mV        18.68  pass   stated band
osc.agc_amp        pex   tt          not run      20..60 mV            -  FAIL   not listed
osc.agc_amp        pex   ss          not run      20..60 mV            -  FAIL   not listed
osc.agc_amp        pex   ff          not run      20..60 mV            -  FAIL   not listed
osc.agc_amp        pex   sf          not run      20..60 mV            -  FAIL   not listed
osc.agc_amp        pex   fs          not run      20..60 mV            -  FAIL   not listed
osc.agc_settle     sch   tt           6.9738       -..20 us        13.03  pass   start-up with the AGC settled within the start-up budget
osc.agc_settle     sch   ss           8.1526       -..20 us        11.85  pass   start-up with the AGC settled within the start-up budget
osc.agc_settle     sch   ff           6.2973       -..20 us         13.7  pass   start-up with the AGC settled within the start-up budget
osc.agc_settle     sch   sf           7.4818       -..20 us        12.52  pass   start-up with the AGC settled within the start-up budget
osc.agc_settle     sch   fs            6.642       -..20 us        13.36  pass   start-up with the AGC settled within the start-up budget
osc.agc_settle     pex   tt          not run       -..20 us            -  FAIL   not listed
osc.agc_settle     pex   ss          not run       -..20 us            -  FAIL   not listed
osc.agc_settle     pex   ff          not run       -..20 us            -  FAIL   not listed
osc.agc_settle     pex   sf          not run       -..20 us            -  FAIL   not listed
osc.agc_settle     pex   fs          not run       -..20 us            -  FAIL   not listed
osc.agc_ripple     sch   tt         0.010593         -..1 %       0.9894  pass   no squegging or envelope ringing
osc.agc_ripple     sch   ss         0.036278         -..1 %       0.9637  pass   no squegging or envelope ringing
osc.agc_ripple     sch   ff        0.0098811         -..1 %       0.9901  pass   no squegging or envelope ringing
osc.agc_ripple     sch   sf         0.036121         -..1 %       0.9639  pass   no squegging or envelope ringing
osc.agc_ripple     sch   fs         0.016484         -..1 %       0.9835  pass   no squegging or envelope ringing
osc.agc_ripple     pex   tt          not run         -..1 %            -  FAIL   not listed
osc.agc_ripple     pex   ss          not run         -..1 %            -  FAIL   not listed
osc.agc_ripple     pex   ff          not run         -..1 %            -  FAIL   not listed
osc.agc_ripple     pex   sf          not run         -..1 %            -  FAIL   not listed
osc.agc_ripple     pex   fs          not run         -..1 %            -  FAIL   not listed
osc.agc_linear     sch   tt          0.98655       0.9..- -      0.08655  pass   the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     sch   ss          0.98045       0.9..- -      0.08045  pass   the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     sch   ff          0.98974       0.9..- -      0.08974  pass   the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     sch   sf          0.99176       0.9..- -      0.09176  pass   the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     sch   fs          0.98409       0.9..- -      0.08409  pass   the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     pex   tt          not run       0.9..- -            -  FAIL   not listed
osc.agc_linear     pex   ss          not run       0.9..- -            -  FAIL   not listed
osc.agc_linear     pex   ff          not run       0.9..- -            -  FAIL   not listed
osc.agc_linear     pex   sf          not run       0.9..- -            -  FAIL   not listed
osc.agc_linear     pex   fs          not run       0.9..- -            -  FAIL   not listed
osc.agc_overshoot  sch   tt           260.21         -..- %            -  info   reported
osc.agc_overshoot  sch   ss           357.56         -..- %            -  info   reported
osc.agc_overshoot  sch   ff           167.17         -..- %            -  info   reported
osc.agc_overshoot  sch   sf           364.96         -..- %            -  info   reported
osc.agc_overshoot  sch   fs           275.15         -..- %            -  info   reported
osc.agc_overshoot  pex   tt          not run         -..- %            -  -      reported
osc.agc_overshoot  pex   ss          not run         -..- %            -  -      reported
osc.agc_overshoot  pex   ff          not run         -..- %            -  -      reported
osc.agc_overshoot  pex   sf          not run         -..- %            -  -      reported
osc.agc_overshoot  pex   fs          not run         -..- %            -  -      reported
osc.agc_vagc       sch   tt           1.1626         -..- V            -  info   reported
osc.agc_vagc       sch   ss           1.0386         -..- V            -  info   reported
osc.agc_vagc       sch   ff           1.2875         -..- V            -  info   reported
osc.agc_vagc       sch   sf           1.0647         -..- V            -  info   reported
osc.agc_vagc       sch   fs           1.2571         -..- V            -  info   reported
osc.agc_vagc       pex   tt          not run         -..- V            -  -      reported
osc.agc_vagc       pex   ss          not run         -..- V            -  -      reported
osc.agc_vagc       pex   ff          not run         -..- V            -  -      reported
osc.agc_vagc       pex   sf          not run         -..- V            -  -      reported
osc.agc_vagc       pex   fs          not run         -..- V            -  -      reported
osc.agc_vripple    sch   tt           18.275        -..- mV            -  info   reported
osc.agc_vripple    sch   ss           16.254        -..- mV            -  info   reported
osc.agc_vripple    sch   ff           20.706        -..- mV            -  info   reported
osc.agc_vripple    sch   sf           21.363        -..- mV            -  info   reported
osc.agc_vripple    sch   fs           14.902        -..- mV            -  info   reported
osc.agc_vripple    pex   tt          not run        -..- mV            -  -      reported
osc.agc_vripple    pex   ss          not run        -..- mV            -  -      reported
osc.agc_vripple    pex   ff          not run        -..- mV            -  -      reported
osc.agc_vripple    pex   sf          not run        -..- mV            -  -      reported
osc.agc_vripple    pex   fs          not run        -..- mV            -  -      reported
osc.mc_settle      sch   tt           7.2918       -..20 us        12.71  pass   <= 20 us in every run
osc.mc_settle      pex   tt          not run       -..20 us            -  FAIL   not listed
osc.mc_linear      sch   tt          0.98376       0.9..- -      0.08376  pass   the clip a backstop in every run
osc.mc_linear      pex   tt          not run       0.9..- -            -  FAIL   not listed
osc.mc_agc_amp_min sch   tt           32.343       20..- mV        12.34  pass   inside the stated band in every run
osc.mc_agc_amp_min pex   tt          not run       20..- mV            -  FAIL   not listed
osc.mc_agc_amp_max sch   tt           47.177       -..60 mV        12.82  pass   inside the stated band in every run
osc.mc_agc_amp_max pex   tt          not run       -..60 mV            -  FAIL   not listed
```
