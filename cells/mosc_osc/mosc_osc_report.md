# mosc_osc: measured figures

Written by `ipqosc flow` (the schematic netlist at the corners of spec/corners.tsv; the layout signed off and extracted, the extracted netlist run only by its smoke run at tt, below; limits from spec/spec.tsv; the rows of mosc_osc).

```
row                stage corner     measured          limit       margin  result figure
osc.f0             sch   tt           3.1464 3.0846..3.2754 MHz      0.06179  pass   3.18 MHz +-3 % at all corners
osc.f0             sch   ss           3.1828 3.0846..3.2754 MHz      0.09259  pass   3.18 MHz +-3 % at all corners
osc.f0             sch   ff           3.1718 3.0846..3.2754 MHz      0.08718  pass   3.18 MHz +-3 % at all corners
osc.f0             sch   sf           3.2039 3.0846..3.2754 MHz      0.07148  pass   3.18 MHz +-3 % at all corners
osc.f0             sch   fs             3.21 3.0846..3.2754 MHz      0.06545  pass   3.18 MHz +-3 % at all corners
osc.f0             pex   tt          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   ss          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   ff          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   sf          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   fs          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.tuning         sch   tt           2.2486       1.4..- -       0.8486  pass   >= 1.4
osc.tuning         sch   ss             1.83       1.4..- -         0.43  pass   >= 1.4
osc.tuning         sch   ff           2.6163       1.4..- -        1.216  pass   >= 1.4
osc.tuning         sch   sf           2.7718       1.4..- -        1.372  pass   >= 1.4
osc.tuning         sch   fs           1.5548       1.4..- -       0.1548  pass   >= 1.4
osc.tuning         pex   tt          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   ss          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   ff          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   sf          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   fs          not run       1.4..- -            -  UNMET  >= 1.4
osc.quad_err       sch   tt           0.6822       -..3 deg        2.318  pass   <= 3 degrees
osc.quad_err       sch   ss           1.4437       -..3 deg        1.556  pass   <= 3 degrees
osc.quad_err       sch   ff           0.2502       -..3 deg         2.75  pass   <= 3 degrees
osc.quad_err       sch   sf            1.515       -..3 deg        1.485  pass   <= 3 degrees
osc.quad_err       sch   fs           0.9213       -..3 deg        2.079  pass   <= 3 degrees
osc.quad_err       pex   tt          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   ss          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   ff          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   sf          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   fs          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.thd_vo1        sch   tt          0.44971         -..5 %         4.55  pass   <= 5 %
osc.thd_vo1        sch   ss          0.57807         -..5 %        4.422  pass   <= 5 %
osc.thd_vo1        sch   ff          0.47118         -..5 %        4.529  pass   <= 5 %
osc.thd_vo1        sch   sf           0.9328         -..5 %        4.067  pass   <= 5 %
osc.thd_vo1        sch   fs          0.63457         -..5 %        4.365  pass   <= 5 %
osc.thd_vo1        pex   tt          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   ss          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   ff          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   sf          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   fs          not run         -..5 %            -  UNMET  <= 5 %
osc.idd            sch   tt          0.70131      -..1.5 mA       0.7987  pass   <= 1.5 mA
osc.idd            sch   ss           0.6988      -..1.5 mA       0.8012  pass   <= 1.5 mA
osc.idd            sch   ff          0.70522      -..1.5 mA       0.7948  pass   <= 1.5 mA
osc.idd            sch   sf          0.62414      -..1.5 mA       0.8759  pass   <= 1.5 mA
osc.idd            sch   fs          0.72832      -..1.5 mA       0.7717  pass   <= 1.5 mA
osc.idd            pex   tt          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   ss          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   ff          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   sf          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   fs          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.startup        sch   tt           1.8433       -..20 us        18.16  pass   <= 20 us
osc.startup        sch   ss           1.2931       -..20 us        18.71  pass   <= 20 us
osc.startup        sch   ff           1.8933       -..20 us        18.11  pass   <= 20 us
osc.startup        sch   sf           1.5256       -..20 us        18.47  pass   <= 20 us
osc.startup        sch   fs           1.5477       -..20 us        18.45  pass   <= 20 us
osc.startup        pex   tt          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   ss          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   ff          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   sf          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   fs          not run       -..20 us            -  UNMET  <= 20 us
osc.margin         sch   tt           65.966      7.31..- %        58.66  pass   held at every corner (invariant)
osc.margin         sch   ss           81.153      7.31..- %        73.84  pass   held at every corner (invariant)
osc.margin         sch   ff           57.388      7.31..- %        50.08  pass   held at every corner (invariant)
osc.margin         sch   sf           72.826      7.31..- %        65.52  pass   held at every corner (invariant)
osc.margin         sch   fs           67.208      7.31..- %         59.9  pass   held at every corner (invariant)
osc.margin         pex   tt          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   ss          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   ff          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   sf          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   fs          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.area           lay   tt         0.080083    -..0.06 mm2     -0.02008  miss   <= 0.06 mm2
osc.amp_ratio      sch   tt           3.5213         -..- -            -  ok     reported
osc.amp_ratio      sch   ss            3.601         -..- -            -  ok     reported
osc.amp_ratio      sch   ff           3.4739         -..- -            -  ok     reported
osc.amp_ratio      sch   sf           3.5621         -..- -            -  ok     reported
osc.amp_ratio      sch   fs           3.5511         -..- -            -  ok     reported
osc.amp_ratio      pex   tt          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   ss          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   ff          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   sf          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   fs          not run         -..- -            -  UNMET  reported
osc.jitter         sch,pex tt          not run        -..- ps            -  UNMET  reported
osc.cal_reach      sch   tt          0.53063         0..1 -       0.4694  pass   f0 reached inside the window
osc.cal_reach      sch   ss          0.93466         0..1 -      0.06534  pass   f0 reached inside the window
osc.cal_reach      sch   ff          0.26054         0..1 -       0.2605  pass   f0 reached inside the window
osc.cal_reach      sch   sf          0.92602         0..1 -      0.07398  pass   f0 reached inside the window
osc.cal_reach      sch   fs         0.083707         0..1 -      0.08371  pass   f0 reached inside the window
osc.cal_reach      pex   tt          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   ss          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   ff          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   sf          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   fs          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_code       sch   tt               16         -..- -            -  info   reported
osc.cal_code       sch   ss               29         -..- -            -  info   reported
osc.cal_code       sch   ff                8         -..- -            -  info   reported
osc.cal_code       sch   sf               29         -..- -            -  info   reported
osc.cal_code       sch   fs                3         -..- -            -  info   reported
osc.cal_code       pex   tt          not run         -..- -            -  -      reported
osc.cal_code       pex   ss          not run         -..- -            -  -      reported
osc.cal_code       pex   ff          not run         -..- -            -  -      reported
osc.cal_code       pex   sf          not run         -..- -            -  -      reported
osc.cal_code       pex   fs          not run         -..- -            -  -      reported
osc.vov_code       sch   tt          0.71535         -..- V            -  info   reported
osc.vov_code       sch   ss          0.79738         -..- V            -  info   reported
osc.vov_code       sch   ff          0.66488         -..- V            -  info   reported
osc.vov_code       sch   sf          0.79738         -..- V            -  info   reported
osc.vov_code       sch   fs          0.63333         -..- V            -  info   reported
osc.vov_code       pex   tt          not run         -..- V            -  -      reported
osc.vov_code       pex   ss          not run         -..- V            -  -      reported
osc.vov_code       pex   ff          not run         -..- V            -  -      reported
osc.vov_code       pex   sf          not run         -..- V            -  -      reported
osc.vov_code       pex   fs          not run         -..- V            -  -      reported
osc.xchk_vcal      sch   tt            0.591       -..20 mV        19.41  pass   cross-check
osc.xchk_vcal      sch   ss             2.32       -..20 mV        17.68  pass   cross-check
osc.xchk_vcal      sch   ff            0.439       -..20 mV        19.56  pass   cross-check
osc.xchk_vcal      sch   sf            0.071       -..20 mV        19.93  pass   cross-check
osc.xchk_vcal      sch   fs            5.073       -..20 mV        14.93  pass   cross-check
osc.xchk_vcal      pex   tt          not run       -..20 mV            -  UNMET  cross-check
osc.xchk_vcal      pex   ss          not run       -..20 mV            -  UNMET  cross-check
osc.xchk_vcal      pex   ff          not run       -..20 mV            -  UNMET  cross-check
osc.xchk_vcal      pex   sf          not run       -..20 mV            -  UNMET  cross-check
osc.xchk_vcal      pex   fs          not run       -..20 mV            -  UNMET  cross-check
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
osc.tune_f0        sch   ss           1.7895       -..- MHz            -  info   reported
osc.tune_f0        sch   ff           2.2069       -..- MHz            -  info   reported
osc.tune_f0        sch   sf           1.2107       -..- MHz            -  info   reported
osc.tune_f0        sch   fs           3.0284       -..- MHz            -  info   reported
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
osc.tune_f1        sch   ss            2.159       -..- MHz            -  info   reported
osc.tune_f1        sch   ff           3.1407       -..- MHz            -  info   reported
osc.tune_f1        sch   sf            1.684       -..- MHz            -  info   reported
osc.tune_f1        sch   fs           3.4811       -..- MHz            -  info   reported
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
osc.tune_f2        sch   ff           4.0736       -..- MHz            -  info   reported
osc.tune_f2        sch   sf           2.1988       -..- MHz            -  info   reported
osc.tune_f2        sch   fs           3.9147       -..- MHz            -  info   reported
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
osc.tune_f3        sch   tt              3.7       -..- MHz            -  info   reported
osc.tune_f3        sch   ss           2.9121       -..- MHz            -  info   reported
osc.tune_f3        sch   ff           4.9593       -..- MHz            -  info   reported
osc.tune_f3        sch   sf           2.7618       -..- MHz            -  info   reported
osc.tune_f3        sch   fs           4.3245       -..- MHz            -  info   reported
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
osc.tune_f4        sch   ss           3.2748       -..- MHz            -  info   reported
osc.tune_f4        sch   ff            5.774       -..- MHz            -  info   reported
osc.tune_f4        sch   sf           3.3558       -..- MHz            -  info   reported
osc.tune_f4        sch   fs           4.7086       -..- MHz            -  info   reported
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
osc.quad_zc        sch   tt           0.6822       -..- deg            -  info   reported
osc.quad_zc        sch   ss           1.4437       -..- deg            -  info   reported
osc.quad_zc        sch   ff           0.2502       -..- deg            -  info   reported
osc.quad_zc        sch   sf            1.515       -..- deg            -  info   reported
osc.quad_zc        sch   fs           0.9057       -..- deg            -  info   reported
osc.quad_zc        pex   tt          not run       -..- deg            -  -      reported
osc.quad_zc        pex   ss          not run       -..- deg            -  -      reported
osc.quad_zc        pex   ff          not run       -..- deg            -  -      reported
osc.quad_zc        pex   sf          not run       -..- deg            -  -      reported
osc.quad_zc        pex   fs          not run       -..- deg            -  -      reported
osc.quad_dft       sch   tt           0.6652       -..- deg            -  info   reported
osc.quad_dft       sch   ss           1.4041       -..- deg            -  info   reported
osc.quad_dft       sch   ff           0.2437       -..- deg            -  info   reported
osc.quad_dft       sch   sf           1.4708       -..- deg            -  info   reported
osc.quad_dft       sch   fs           0.9213       -..- deg            -  info   reported
osc.quad_dft       pex   tt          not run       -..- deg            -  -      reported
osc.quad_dft       pex   ss          not run       -..- deg            -  -      reported
osc.quad_dft       pex   ff          not run       -..- deg            -  -      reported
osc.quad_dft       pex   sf          not run       -..- deg            -  -      reported
osc.quad_dft       pex   fs          not run       -..- deg            -  -      reported
osc.thd_vo2        sch   tt          0.79433         -..- %            -  info   reported
osc.thd_vo2        sch   ss          0.97574         -..- %            -  info   reported
osc.thd_vo2        sch   ff          0.95559         -..- %            -  info   reported
osc.thd_vo2        sch   sf           1.6235         -..- %            -  info   reported
osc.thd_vo2        sch   fs           1.0536         -..- %            -  info   reported
osc.thd_vo2        pex   tt          not run         -..- %            -  -      reported
osc.thd_vo2        pex   ss          not run         -..- %            -  -      reported
osc.thd_vo2        pex   ff          not run         -..- %            -  -      reported
osc.thd_vo2        pex   sf          not run         -..- %            -  -      reported
osc.thd_vo2        pex   fs          not run         -..- %            -  -      reported
osc.amp_vo1        sch   tt           39.651        -..- mV            -  info   reported
osc.amp_vo1        sch   ss           35.358        -..- mV            -  info   reported
osc.amp_vo1        sch   ff           44.828        -..- mV            -  info   reported
osc.amp_vo1        sch   sf           37.313        -..- mV            -  info   reported
osc.amp_vo1        sch   fs           39.292        -..- mV            -  info   reported
osc.amp_vo1        pex   tt          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   ss          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   ff          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   sf          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   fs          not run        -..- mV            -  -      reported
osc.amp_vo2        sch   tt           11.261        -..- mV            -  info   reported
osc.amp_vo2        sch   ss           9.8189        -..- mV            -  info   reported
osc.amp_vo2        sch   ff           12.904        -..- mV            -  info   reported
osc.amp_vo2        sch   sf           10.475        -..- mV            -  info   reported
osc.amp_vo2        sch   fs           11.065        -..- mV            -  info   reported
osc.amp_vo2        pex   tt          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   ss          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   ff          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   sf          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   fs          not run        -..- mV            -  -      reported
osc.amp_end        sch   tt           39.651        -..- mV            -  info   reported
osc.amp_end        sch   ss           35.358        -..- mV            -  info   reported
osc.amp_end        sch   ff           44.828        -..- mV            -  info   reported
osc.amp_end        sch   sf           37.313        -..- mV            -  info   reported
osc.amp_end        sch   fs           39.292        -..- mV            -  info   reported
osc.amp_end        pex   tt          not run        -..- mV            -  -      reported
osc.amp_end        pex   ss          not run        -..- mV            -  -      reported
osc.amp_end        pex   ff          not run        -..- mV            -  -      reported
osc.amp_end        pex   sf          not run        -..- mV            -  -      reported
osc.amp_end        pex   fs          not run        -..- mV            -  -      reported
osc.amp_k          sch   tt          0.99396         -..- -            -  info   reported
osc.amp_k          sch   ss          0.97195         -..- -            -  info   reported
osc.amp_k          sch   ff           1.0075         -..- -            -  info   reported
osc.amp_k          sch   sf          0.98258         -..- -            -  info   reported
osc.amp_k          sch   fs          0.98561         -..- -            -  info   reported
osc.amp_k          pex   tt          not run         -..- -            -  -      reported
osc.amp_k          pex   ss          not run         -..- -            -  -      reported
osc.amp_k          pex   ff          not run         -..- -            -  -      reported
osc.amp_k          pex   sf          not run         -..- -            -  -      reported
osc.amp_k          pex   fs          not run         -..- -            -  -      reported
osc.s1_xy          sch   tt          0.98658         -..- -            -  info   reported
osc.s1_xy          sch   ss          0.98034         -..- -            -  info   reported
osc.s1_xy          sch   ff          0.98982         -..- -            -  info   reported
osc.s1_xy          sch   sf          0.99171         -..- -            -  info   reported
osc.s1_xy          sch   fs          0.98354         -..- -            -  info   reported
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
osc.ph_s1          sch   ss          -44.092       -..- deg            -  info   reported
osc.ph_s1          sch   ff          -44.682       -..- deg            -  info   reported
osc.ph_s1          sch   sf          -44.343       -..- deg            -  info   reported
osc.ph_s1          sch   fs          -44.209       -..- deg            -  info   reported
osc.ph_s1          pex   tt          not run       -..- deg            -  -      reported
osc.ph_s1          pex   ss          not run       -..- deg            -  -      reported
osc.ph_s1          pex   ff          not run       -..- deg            -  -      reported
osc.ph_s1          pex   sf          not run       -..- deg            -  -      reported
osc.ph_s1          pex   fs          not run       -..- deg            -  -      reported
osc.ph_s2          sch   tt           -44.85       -..- deg            -  info   reported
osc.ph_s2          sch   ss          -44.504       -..- deg            -  info   reported
osc.ph_s2          sch   ff          -45.074       -..- deg            -  info   reported
osc.ph_s2          sch   sf          -44.186       -..- deg            -  info   reported
osc.ph_s2          sch   fs           -44.87       -..- deg            -  info   reported
osc.ph_s2          pex   tt          not run       -..- deg            -  -      reported
osc.ph_s2          pex   ss          not run       -..- deg            -  -      reported
osc.ph_s2          pex   ff          not run       -..- deg            -  -      reported
osc.ph_s2          pex   sf          not run       -..- deg            -  -      reported
osc.ph_s2          pex   fs          not run       -..- deg            -  -      reported
osc.ph_int         sch   tt           89.335       -..- deg            -  info   reported
osc.ph_int         sch   ss           88.596       -..- deg            -  info   reported
osc.ph_int         sch   ff           89.756       -..- deg            -  info   reported
osc.ph_int         sch   sf           88.529       -..- deg            -  info   reported
osc.ph_int         sch   fs           89.079       -..- deg            -  info   reported
osc.ph_int         pex   tt          not run       -..- deg            -  -      reported
osc.ph_int         pex   ss          not run       -..- deg            -  -      reported
osc.ph_int         pex   ff          not run       -..- deg            -  -      reported
osc.ph_int         pex   sf          not run       -..- deg            -  -      reported
osc.ph_int         pex   fs          not run       -..- deg            -  -      reported
osc.ph_x1          sch   tt          -1.2169       -..- deg            -  info   reported
osc.ph_x1          sch   ss          -1.8876       -..- deg            -  info   reported
osc.ph_x1          sch   ff         -0.85655       -..- deg            -  info   reported
osc.ph_x1          sch   sf          -2.1728       -..- deg            -  info   reported
osc.ph_x1          sch   fs          -1.5011       -..- deg            -  info   reported
osc.ph_x1          pex   tt          not run       -..- deg            -  -      reported
osc.ph_x1          pex   ss          not run       -..- deg            -  -      reported
osc.ph_x1          pex   ff          not run       -..- deg            -  -      reported
osc.ph_x1          pex   sf          not run       -..- deg            -  -      reported
osc.ph_x1          pex   fs          not run       -..- deg            -  -      reported
osc.loop_f         sch   tt           3.0994       -..- MHz            -  info   reported
osc.loop_f         sch   ss           3.1269       -..- MHz            -  info   reported
osc.loop_f         sch   ff           3.1341       -..- MHz            -  info   reported
osc.loop_f         sch   sf           3.1863       -..- MHz            -  info   reported
osc.loop_f         sch   fs           3.1565       -..- MHz            -  info   reported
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
osc.pull           sch   tt           1.5171         -..- %            -  info   reported
osc.pull           sch   ss           1.7893         -..- %            -  info   reported
osc.pull           sch   ff           1.2019         -..- %            -  info   reported
osc.pull           sch   sf          0.55362         -..- %            -  info   reported
osc.pull           sch   fs           1.6927         -..- %            -  info   reported
osc.pull           pex   tt          not run         -..- %            -  -      reported
osc.pull           pex   ss          not run         -..- %            -  -      reported
osc.pull           pex   ff          not run         -..- %            -  -      reported
osc.pull           pex   sf          not run         -..- %            -  -      reported
osc.pull           pex   fs          not run         -..- %            -  -      reported
osc.margin_growth  sch   tt           69.626         -..- %            -  info   reported
osc.margin_growth  sch   ss           92.569         -..- %            -  info   reported
osc.margin_growth  sch   ff           57.821         -..- %            -  info   reported
osc.margin_growth  sch   sf           84.442         -..- %            -  info   reported
osc.margin_growth  sch   fs           72.964         -..- %            -  info   reported
osc.margin_growth  pex   tt          not run         -..- %            -  -      reported
osc.margin_growth  pex   ss          not run         -..- %            -  -      reported
osc.margin_growth  pex   ff          not run         -..- %            -  -      reported
osc.margin_growth  pex   sf          not run         -..- %            -  -      reported
osc.margin_growth  pex   fs          not run         -..- %            -  -      reported
osc.xchk_margin    sch   tt            2.205        -..25 %        22.79  pass   cross-check
osc.xchk_margin    sch   ss           6.3019        -..25 %         18.7  pass   cross-check
osc.xchk_margin    sch   ff          0.27521        -..25 %        24.72  pass   cross-check
osc.xchk_margin    sch   sf            6.721        -..25 %        18.28  pass   cross-check
osc.xchk_margin    sch   fs           3.4424        -..25 %        21.56  pass   cross-check
osc.xchk_margin    pex   tt          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   ss          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   ff          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   sf          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   fs          not run        -..25 %            -  UNMET  cross-check
osc.xchk_f0        sch   tt        0.0019069       -..0.5 %       0.4981  pass   cross-check
osc.xchk_f0        sch   ss        0.0031419       -..0.5 %       0.4969  pass   cross-check
osc.xchk_f0        sch   ff        0.0018917       -..0.5 %       0.4981  pass   cross-check
osc.xchk_f0        sch   sf        0.0028091       -..0.5 %       0.4972  pass   cross-check
osc.xchk_f0        sch   fs         0.019938       -..0.5 %       0.4801  pass   cross-check
osc.xchk_f0        pex   tt          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   ss          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   ff          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   sf          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   fs          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_thd       sch   tt          0.99902     0.9..1.1 -      0.09902  pass   cross-check
osc.xchk_thd       sch   ss          0.99907     0.9..1.1 -      0.09907  pass   cross-check
osc.xchk_thd       sch   ff           0.9994     0.9..1.1 -       0.0994  pass   cross-check
osc.xchk_thd       sch   sf          0.99855     0.9..1.1 -      0.09855  pass   cross-check
osc.xchk_thd       sch   fs           1.0009     0.9..1.1 -      0.09908  pass   cross-check
osc.xchk_thd       pex   tt          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   ss          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   ff          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   sf          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   fs          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_t90       sch   tt          0.10959      -..0.6 us       0.4904  pass   cross-check
osc.xchk_t90       sch   ss          0.10509      -..0.6 us       0.4949  pass   cross-check
osc.xchk_t90       sch   ff           0.1291      -..0.6 us       0.4709  pass   cross-check
osc.xchk_t90       sch   sf          0.10798      -..0.6 us        0.492  pass   cross-check
osc.xchk_t90       sch   fs          0.14114      -..0.6 us       0.4589  pass   cross-check
osc.xchk_t90       pex   tt          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   ss          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   ff          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   sf          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   fs          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_amp       sch   tt         0.011098        -..10 %        9.989  pass   cross-check
osc.xchk_amp       sch   ss        0.0045249        -..10 %        9.995  pass   cross-check
osc.xchk_amp       sch   ff         0.019858        -..10 %         9.98  pass   cross-check
osc.xchk_amp       sch   sf        0.0088433        -..10 %        9.991  pass   cross-check
osc.xchk_amp       sch   fs         0.057551        -..10 %        9.942  pass   cross-check
osc.xchk_amp       pex   tt          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   ss          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   ff          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   sf          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   fs          not run        -..10 %            -  UNMET  cross-check
osc.xchk_idd       sch   tt       1.4259e-05         -..5 %            5  pass   cross-check
osc.xchk_idd       sch   ss       0.00055809         -..5 %        4.999  pass   cross-check
osc.xchk_idd       sch   ff       0.00022688         -..5 %            5  pass   cross-check
osc.xchk_idd       sch   sf         0.001442         -..5 %        4.999  pass   cross-check
osc.xchk_idd       sch   fs       0.00096111         -..5 %        4.999  pass   cross-check
osc.xchk_idd       pex   tt          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   ss          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   ff          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   sf          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   fs          not run         -..5 %            -  UNMET  cross-check
osc.mc_nostart     sch   tt                0         -..0 -            0  pass   every run starts
osc.mc_nostart     pex   tt          not run         -..0 -            -  UNMET  every run starts
osc.mc_thd         sch   tt          0.61975         -..5 %         4.38  pass   <= 5 % in every run
osc.mc_thd         pex   tt          not run         -..5 %            -  UNMET  <= 5 % in every run
osc.mc_quad        sch   tt            0.818       -..3 deg        2.182  pass   <= 3 degrees in every run
osc.mc_quad        pex   tt          not run       -..3 deg            -  UNMET  <= 3 degrees in every run
osc.mc_t90         sch   tt           1.9015       -..20 us         18.1  pass   <= 20 us in every run
osc.mc_t90         pex   tt          not run       -..20 us            -  UNMET  <= 20 us in every run
osc.mc_thd_mean    sch   tt          0.41216         -..- %            -  info   reported
osc.mc_thd_mean    pex   tt          not run         -..- %            -  -      reported
osc.mc_thd_sigma   sch   tt          0.10899         -..- %            -  info   reported
osc.mc_thd_sigma   pex   tt          not run         -..- %            -  -      reported
osc.mc_quad_mean   sch   tt          0.71329       -..- deg            -  info   reported
osc.mc_quad_mean   pex   tt          not run       -..- deg            -  -      reported
osc.mc_quad_sigma  sch   tt         0.057612       -..- deg            -  info   reported
osc.mc_quad_sigma  pex   tt          not run       -..- deg            -  -      reported
osc.mc_f0_mean     sch   tt            3.148       -..- MHz            -  info   reported
osc.mc_f0_mean     pex   tt          not run       -..- MHz            -  -      reported
osc.mc_f0_sigma    sch   tt          0.58895         -..- %            -  info   reported
osc.mc_f0_sigma    pex   tt          not run         -..- %            -  -      reported
osc.mc_amp_min     sch   tt           32.537        -..- mV            -  info   reported
osc.mc_amp_min     pex   tt          not run        -..- mV            -  -      reported
osc.mc_amp_max     sch   tt           48.402        -..- mV            -  info   reported
osc.mc_amp_max     pex   tt          not run        -..- mV            -  -      reported
osc.mc_differ      sch   tt          0.40986    0.0001..- %       0.4098  pass   two runs differ
osc.mc_differ      pex   tt          not run    0.0001..- %            -  UNMET  two runs differ
osc.mc_fails       sch   tt                0         -..- -            -  info   reported
osc.mc_fails       pex   tt          not run         -..- -            -  -      reported
osc.agc_amp        sch   tt           39.651      20..60 mV        19.65  pass   stated band
osc.agc_amp        sch   ss           35.358      20..60 mV        15.36  pass   stated band
osc.agc_amp        sch   ff           44.828      20..60 mV        15.17  pass   stated band
osc.agc_amp        sch   sf           37.313      20..60 mV        17.31  pass   stated band
osc.agc_amp        sch   fs           39.292      20..60 mV        19.29  pass   stated band
osc.agc_amp        pex   tt          not run      20..60 mV            -  UNMET  stated band
osc.agc_amp        pex   ss          not run      20..60 mV            -  UNMET  stated band
osc.agc_amp        pex   ff          not run      20..60 mV            -  UNMET  stated band
osc.agc_amp        pex   sf          not run      20..60 mV            -  UNMET  stated band
osc.agc_amp        pex   fs          not run      20..60 mV            -  UNMET  stated band
osc.agc_settle     sch   tt           6.9738       -..20 us        13.03  pass   start-up with the AGC settled within the start-up budget
osc.agc_settle     sch   ss            6.267       -..20 us        13.73  pass   start-up with the AGC settled within the start-up budget
osc.agc_settle     sch   ff           7.2337       -..20 us        12.77  pass   start-up with the AGC settled within the start-up budget
osc.agc_settle     sch   sf           8.0987       -..20 us         11.9  pass   start-up with the AGC settled within the start-up budget
osc.agc_settle     sch   fs           8.4078       -..20 us        11.59  pass   start-up with the AGC settled within the start-up budget
osc.agc_settle     pex   tt          not run       -..20 us            -  UNMET  start-up with the AGC settled within the start-up budget
osc.agc_settle     pex   ss          not run       -..20 us            -  UNMET  start-up with the AGC settled within the start-up budget
osc.agc_settle     pex   ff          not run       -..20 us            -  UNMET  start-up with the AGC settled within the start-up budget
osc.agc_settle     pex   sf          not run       -..20 us            -  UNMET  start-up with the AGC settled within the start-up budget
osc.agc_settle     pex   fs          not run       -..20 us            -  UNMET  start-up with the AGC settled within the start-up budget
osc.agc_ripple     sch   tt        0.0079442         -..1 %       0.9921  pass   no squegging or envelope ringing
osc.agc_ripple     sch   ss         0.055787         -..1 %       0.9442  pass   no squegging or envelope ringing
osc.agc_ripple     sch   ff           0.0145         -..1 %       0.9855  pass   no squegging or envelope ringing
osc.agc_ripple     sch   sf         0.051256         -..1 %       0.9487  pass   no squegging or envelope ringing
osc.agc_ripple     sch   fs         0.093339         -..1 %       0.9067  pass   no squegging or envelope ringing
osc.agc_ripple     pex   tt          not run         -..1 %            -  UNMET  no squegging or envelope ringing
osc.agc_ripple     pex   ss          not run         -..1 %            -  UNMET  no squegging or envelope ringing
osc.agc_ripple     pex   ff          not run         -..1 %            -  UNMET  no squegging or envelope ringing
osc.agc_ripple     pex   sf          not run         -..1 %            -  UNMET  no squegging or envelope ringing
osc.agc_ripple     pex   fs          not run         -..1 %            -  UNMET  no squegging or envelope ringing
osc.agc_linear     sch   tt          0.98658       0.9..- -      0.08658  pass   the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     sch   ss          0.98034       0.9..- -      0.08034  pass   the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     sch   ff          0.98982       0.9..- -      0.08982  pass   the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     sch   sf          0.99171       0.9..- -      0.09171  pass   the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     sch   fs          0.98354       0.9..- -      0.08354  pass   the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     pex   tt          not run       0.9..- -            -  UNMET  the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     pex   ss          not run       0.9..- -            -  UNMET  the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     pex   ff          not run       0.9..- -            -  UNMET  the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     pex   sf          not run       0.9..- -            -  UNMET  the clip a backstop, engaged at most during the start-up overshoot
osc.agc_linear     pex   fs          not run       0.9..- -            -  UNMET  the clip a backstop, engaged at most during the start-up overshoot
osc.agc_overshoot  sch   tt           260.23         -..- %            -  info   reported
osc.agc_overshoot  sch   ss           429.62         -..- %            -  info   reported
osc.agc_overshoot  sch   ff           134.34         -..- %            -  info   reported
osc.agc_overshoot  sch   sf           249.12         -..- %            -  info   reported
osc.agc_overshoot  sch   fs           345.95         -..- %            -  info   reported
osc.agc_overshoot  pex   tt          not run         -..- %            -  -      reported
osc.agc_overshoot  pex   ss          not run         -..- %            -  -      reported
osc.agc_overshoot  pex   ff          not run         -..- %            -  -      reported
osc.agc_overshoot  pex   sf          not run         -..- %            -  -      reported
osc.agc_overshoot  pex   fs          not run         -..- %            -  -      reported
osc.agc_vagc       sch   tt           1.1628         -..- V            -  info   reported
osc.agc_vagc       sch   ss           1.1473         -..- V            -  info   reported
osc.agc_vagc       sch   ff           1.1737         -..- V            -  info   reported
osc.agc_vagc       sch   sf          0.95448         -..- V            -  info   reported
osc.agc_vagc       sch   fs           1.3669         -..- V            -  info   reported
osc.agc_vagc       pex   tt          not run         -..- V            -  -      reported
osc.agc_vagc       pex   ss          not run         -..- V            -  -      reported
osc.agc_vagc       pex   ff          not run         -..- V            -  -      reported
osc.agc_vagc       pex   sf          not run         -..- V            -  -      reported
osc.agc_vagc       pex   fs          not run         -..- V            -  -      reported
osc.agc_vripple    sch   tt           18.283        -..- mV            -  info   reported
osc.agc_vripple    sch   ss           13.126        -..- mV            -  info   reported
osc.agc_vripple    sch   ff           23.973        -..- mV            -  info   reported
osc.agc_vripple    sch   sf           23.968        -..- mV            -  info   reported
osc.agc_vripple    sch   fs           12.127        -..- mV            -  info   reported
osc.agc_vripple    pex   tt          not run        -..- mV            -  -      reported
osc.agc_vripple    pex   ss          not run        -..- mV            -  -      reported
osc.agc_vripple    pex   ff          not run        -..- mV            -  -      reported
osc.agc_vripple    pex   sf          not run        -..- mV            -  -      reported
osc.agc_vripple    pex   fs          not run        -..- mV            -  -      reported
osc.mc_settle      sch   tt           7.2917       -..20 us        12.71  pass   <= 20 us in every run
osc.mc_settle      pex   tt          not run       -..20 us            -  UNMET  <= 20 us in every run
osc.mc_linear      sch   tt          0.97867       0.9..- -      0.07866  pass   the clip a backstop in every run
osc.mc_linear      pex   tt          not run       0.9..- -            -  UNMET  the clip a backstop in every run
osc.mc_agc_amp_min sch   tt           32.537       20..- mV        12.54  pass   inside the stated band in every run
osc.mc_agc_amp_min pex   tt          not run       20..- mV            -  UNMET  inside the stated band in every run
osc.mc_agc_amp_max sch   tt           48.402       -..60 mV         11.6  pass   inside the stated band in every run
osc.mc_agc_amp_max pex   tt          not run       -..60 mV            -  UNMET  inside the stated band in every run
sign.magic_drc     lay   tt                0         -..0 -            0  pass   zero errors
sign.klayout_drc   lay   tt                0         -..0 -            0  pass   zero errors
sign.lvs           lay   tt                0         -..0 -            0  pass   match with sizes
sign.guard         lay   tt                0         -..0 -            0  pass   every device ringed
sign.ties          lay   tt                0         -..0 -            0  pass   every tie on its named net
```

Notes (sch, run/mosc_osc/sch.notes):

```
tt: tune 0.6144 V 1.897 MHz, 0.6633 V 2.5 MHz, 0.7122 V 3.107 MHz, 0.7611 V 3.7 MHz, 0.81 V 4.265 MHz; secant 0.71819 V 3.1811 MHz; code 16 (vov 0.7154 V)
ss: tune 0.6144 V 1.789 MHz, 0.6633 V 2.159 MHz, 0.7122 V 2.536 MHz, 0.7611 V 2.912 MHz, 0.81 V 3.275 MHz; secant 0.79722 V 3.1814 MHz; code 29 (vov 0.7974 V)
ff: tune 0.6144 V 2.207 MHz, 0.6633 V 3.141 MHz, 0.7122 V 4.074 MHz, 0.7611 V 4.959 MHz, 0.81 V 5.774 MHz; secant 0.66536 V 3.1804 MHz; code 8 (vov 0.6649 V)
sf: tune 0.6144 V 1.211 MHz, 0.6633 V 1.684 MHz, 0.7122 V 2.199 MHz, 0.7611 V 2.762 MHz, 0.81 V 3.356 MHz; secant 0.79553 V 3.1793 MHz; code 29 (vov 0.7974 V)
fs: tune 0.6144 V 3.028 MHz, 0.6633 V 3.481 MHz, 0.7122 V 3.915 MHz, 0.7611 V 4.324 MHz, 0.81 V 4.709 MHz; secant 0.63077 V 3.1815 MHz; code 3 (vov 0.6333 V)
mc: 20 runs, 0 failing
```

Extracted capacitance of the sensitive nets (run/mosc_osc/pex_nets.tsv):

```
# mosc_osc: extracted capacitance of its sensitive nets (cell variable pex_nets) in run/mosc_osc/layout/mosc_osc.pex.spice:
# the sum of the capacitors on the net, to every other net (fF), and the three largest shares
net	total_fF	largest
x1	95.011	XCC1/d3 18.78, XCC1/ta 15.86, n2 10.20
x2	81.898	XCC2/ta 14.40, XCC2/d3 11.64, vo2 10.02
x3	106.363	XCC3/d3 18.62, XCC3/ta 15.77, io2 10.17
n2	251.458	avss 95.44, agnd 39.61, vo2 12.79
vo2	200.572	avss 108.67, n2 12.79, XCC2/vbnc 11.34
vo1	128.927	avss 31.70, idet3 24.79, XCC3/vbnc 18.43
izn1	114.991	agnd 20.72, XCC1/vbnc 18.43, ibias4 12.56
idet3	168.395	io2 27.48, avss 27.05, vo1 24.79
```

Smoke run of the extracted netlist (run/mosc_osc/smoke-pex.tsv):

```
# mosc_osc smoke run at tt (stage pex, vov 0.715355 V, fest 3.14639e+06 Hz): DUT run/mosc_osc/layout/mosc_osc.pex.spice, run folder run/mosc_osc/pex/tt-smoke (written by ipqosc smoke)
# id	schematic	smoke	unit
osc.f0	3.14639	2.99259	MHz
osc.amp_vo1	39.6515	41.4126	mV
osc.thd_vo1	0.449709	0.734174	%
osc.startup	1.84325	1.65863	us
osc.quad_err	0.6821999999999946	2.8074000000000012	deg
osc.idd	0.701311	0.701336	mA
started	-	1
```
