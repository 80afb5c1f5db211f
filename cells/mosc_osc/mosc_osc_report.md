# mosc_osc: measured figures

Written by `ipqosc flow` (schematic and extracted netlists at the corners of spec/corners.tsv; limits from spec/spec.tsv; the rows of mosc_osc).

```
row                stage corner     measured          limit       margin  result figure
osc.f0             sch   tt           3.1723 3.0846..3.2754 MHz      0.08773  pass   3.18 MHz +-3 % at all corners
osc.f0             sch   ss             2.64 3.0846..3.2754 MHz      -0.4446  UNMET  3.18 MHz +-3 % at all corners
osc.f0             sch   ff           3.1607 3.0846..3.2754 MHz      0.07611  pass   3.18 MHz +-3 % at all corners
osc.f0             sch   sf           2.4337 3.0846..3.2754 MHz      -0.6509  UNMET  3.18 MHz +-3 % at all corners
osc.f0             sch   fs           3.1777 3.0846..3.2754 MHz      0.09313  pass   3.18 MHz +-3 % at all corners
osc.f0             pex   tt          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   ss          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   ff          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   sf          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.f0             pex   fs          not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.tuning         sch   tt            1.762       1.4..- -        0.362  pass   >= 1.4
osc.tuning         sch   ss           1.5975       1.4..- -       0.1975  pass   >= 1.4
osc.tuning         sch   ff           1.8609       1.4..- -       0.4609  pass   >= 1.4
osc.tuning         sch   sf           2.2346       1.4..- -       0.8346  pass   >= 1.4
osc.tuning         sch   fs           1.3625       1.4..- -     -0.03745  UNMET  >= 1.4
osc.tuning         pex   tt          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   ss          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   ff          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   sf          not run       1.4..- -            -  UNMET  >= 1.4
osc.tuning         pex   fs          not run       1.4..- -            -  UNMET  >= 1.4
osc.quad_err       sch   tt           7.3163       -..3 deg       -4.316  UNMET  <= 3 degrees
osc.quad_err       sch   ss           6.2604       -..3 deg        -3.26  UNMET  <= 3 degrees
osc.quad_err       sch   ff           6.3687       -..3 deg       -3.369  UNMET  <= 3 degrees
osc.quad_err       sch   sf           6.9464       -..3 deg       -3.946  UNMET  <= 3 degrees
osc.quad_err       sch   fs           6.8851       -..3 deg       -3.885  UNMET  <= 3 degrees
osc.quad_err       pex   tt          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   ss          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   ff          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   sf          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.quad_err       pex   fs          not run       -..3 deg            -  UNMET  <= 3 degrees
osc.thd_vo1        sch   tt           3.0551         -..5 %        1.945  pass   <= 5 %
osc.thd_vo1        sch   ss           3.1178         -..5 %        1.882  pass   <= 5 %
osc.thd_vo1        sch   ff            2.946         -..5 %        2.054  pass   <= 5 %
osc.thd_vo1        sch   sf            5.117         -..5 %       -0.117  UNMET  <= 5 %
osc.thd_vo1        sch   fs           2.8936         -..5 %        2.106  pass   <= 5 %
osc.thd_vo1        pex   tt          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   ss          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   ff          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   sf          not run         -..5 %            -  UNMET  <= 5 %
osc.thd_vo1        pex   fs          not run         -..5 %            -  UNMET  <= 5 %
osc.idd            sch   tt           0.5067      -..1.5 mA       0.9933  pass   <= 1.5 mA
osc.idd            sch   ss          0.50563      -..1.5 mA       0.9944  pass   <= 1.5 mA
osc.idd            sch   ff          0.50906      -..1.5 mA       0.9909  pass   <= 1.5 mA
osc.idd            sch   sf           0.4513      -..1.5 mA        1.049  pass   <= 1.5 mA
osc.idd            sch   fs          0.52427      -..1.5 mA       0.9757  pass   <= 1.5 mA
osc.idd            pex   tt          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   ss          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   ff          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   sf          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.idd            pex   fs          not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.startup        sch   tt           1.3044       -..20 us         18.7  pass   <= 20 us
osc.startup        sch   ss           1.9804       -..20 us        18.02  pass   <= 20 us
osc.startup        sch   ff           1.5499       -..20 us        18.45  pass   <= 20 us
osc.startup        sch   sf           1.9723       -..20 us        18.03  pass   <= 20 us
osc.startup        sch   fs           1.3784       -..20 us        18.62  pass   <= 20 us
osc.startup        pex   tt          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   ss          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   ff          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   sf          not run       -..20 us            -  UNMET  <= 20 us
osc.startup        pex   fs          not run       -..20 us            -  UNMET  <= 20 us
osc.margin         sch   tt           105.76      7.31..- %        98.45  pass   held at every corner (invariant)
osc.margin         sch   ss           96.877      7.31..- %        89.57  pass   held at every corner (invariant)
osc.margin         sch   ff           91.206      7.31..- %         83.9  pass   held at every corner (invariant)
osc.margin         sch   sf           97.484      7.31..- %        90.17  pass   held at every corner (invariant)
osc.margin         sch   fs           106.62      7.31..- %        99.31  pass   held at every corner (invariant)
osc.margin         pex   tt          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   ss          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   ff          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   sf          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.margin         pex   fs          not run      7.31..- %            -  UNMET  held at every corner (invariant)
osc.area           lay   tt          not run    -..0.06 mm2            -  UNMET  <= 0.06 mm2
osc.amp_ratio      sch   tt            4.331         -..- -            -  ok     reported
osc.amp_ratio      sch   ss           3.9061         -..- -            -  ok     reported
osc.amp_ratio      sch   ff           4.1206         -..- -            -  ok     reported
osc.amp_ratio      sch   sf           4.3626         -..- -            -  ok     reported
osc.amp_ratio      sch   fs           4.0646         -..- -            -  ok     reported
osc.amp_ratio      pex   tt          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   ss          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   ff          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   sf          not run         -..- -            -  UNMET  reported
osc.amp_ratio      pex   fs          not run         -..- -            -  UNMET  reported
osc.jitter         sch,pex tt          not run        -..- ps            -  UNMET  reported
osc.cal_reach      sch   tt             FAIL         0..1 -            -  UNMET  no cal_pos from the tran bench at tt (sch): cannot reach 3.18 MHz: f0 at the window's top end (vov 0.81 V, vc = agnd + vov <= avdd) is 3.172 MHz
osc.cal_reach      sch   ss             FAIL         0..1 -            -  UNMET  no cal_pos from the tran bench at ss (sch): cannot reach 3.18 MHz: f0 at the window's top end (vov 0.81 V, vc = agnd + vov <= avdd) is 2.64 MHz
osc.cal_reach      sch   ff          0.52723         0..1 -       0.4728  pass   f0 reached inside the window
osc.cal_reach      sch   sf             FAIL         0..1 -            -  UNMET  no cal_pos from the tran bench at sf (sch): cannot reach 3.18 MHz: f0 at the window's top end (vov 0.81 V, vc = agnd + vov <= avdd) is 2.434 MHz
osc.cal_reach      sch   fs          0.55289         0..1 -       0.4471  pass   f0 reached inside the window
osc.cal_reach      pex   tt          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   ss          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   ff          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   sf          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_reach      pex   fs          not run         0..1 -            -  UNMET  f0 reached inside the window
osc.cal_code       sch   tt               31         -..- -            -  info   reported
osc.cal_code       sch   ss               31         -..- -            -  info   reported
osc.cal_code       sch   ff               16         -..- -            -  info   reported
osc.cal_code       sch   sf               31         -..- -            -  info   reported
osc.cal_code       sch   fs               17         -..- -            -  info   reported
osc.cal_code       pex   tt          not run         -..- -            -  -      reported
osc.cal_code       pex   ss          not run         -..- -            -  -      reported
osc.cal_code       pex   ff          not run         -..- -            -  -      reported
osc.cal_code       pex   sf          not run         -..- -            -  -      reported
osc.cal_code       pex   fs          not run         -..- -            -  -      reported
osc.vov_code       sch   tt             0.81         -..- V            -  info   reported
osc.vov_code       sch   ss             0.81         -..- V            -  info   reported
osc.vov_code       sch   ff          0.72015         -..- V            -  info   reported
osc.vov_code       sch   sf             0.81         -..- V            -  info   reported
osc.vov_code       sch   fs          0.72613         -..- V            -  info   reported
osc.vov_code       pex   tt          not run         -..- V            -  -      reported
osc.vov_code       pex   ss          not run         -..- V            -  -      reported
osc.vov_code       pex   ff          not run         -..- V            -  -      reported
osc.vov_code       pex   sf          not run         -..- V            -  -      reported
osc.vov_code       pex   fs          not run         -..- V            -  -      reported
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
osc.quad_zc        sch   tt           7.3163       -..- deg            -  info   reported
osc.quad_zc        sch   ss           6.2604       -..- deg            -  info   reported
osc.quad_zc        sch   ff           6.3687       -..- deg            -  info   reported
osc.quad_zc        sch   sf           6.9464       -..- deg            -  info   reported
osc.quad_zc        sch   fs           6.8851       -..- deg            -  info   reported
osc.quad_zc        pex   tt          not run       -..- deg            -  -      reported
osc.quad_zc        pex   ss          not run       -..- deg            -  -      reported
osc.quad_zc        pex   ff          not run       -..- deg            -  -      reported
osc.quad_zc        pex   sf          not run       -..- deg            -  -      reported
osc.quad_zc        pex   fs          not run       -..- deg            -  -      reported
osc.quad_dft       sch   tt           1.3796       -..- deg            -  info   reported
osc.quad_dft       sch   ss            1.159       -..- deg            -  info   reported
osc.quad_dft       sch   ff           0.6935       -..- deg            -  info   reported
osc.quad_dft       sch   sf           1.0644       -..- deg            -  info   reported
osc.quad_dft       sch   fs           1.5489       -..- deg            -  info   reported
osc.quad_dft       pex   tt          not run       -..- deg            -  -      reported
osc.quad_dft       pex   ss          not run       -..- deg            -  -      reported
osc.quad_dft       pex   ff          not run       -..- deg            -  -      reported
osc.quad_dft       pex   sf          not run       -..- deg            -  -      reported
osc.quad_dft       pex   fs          not run       -..- deg            -  -      reported
osc.thd_vo2        sch   tt           8.3592         -..- %            -  info   reported
osc.thd_vo2        sch   ss           7.5411         -..- %            -  info   reported
osc.thd_vo2        sch   ff           7.9707         -..- %            -  info   reported
osc.thd_vo2        sch   sf           11.293         -..- %            -  info   reported
osc.thd_vo2        sch   fs           7.7821         -..- %            -  info   reported
osc.thd_vo2        pex   tt          not run         -..- %            -  -      reported
osc.thd_vo2        pex   ss          not run         -..- %            -  -      reported
osc.thd_vo2        pex   ff          not run         -..- %            -  -      reported
osc.thd_vo2        pex   sf          not run         -..- %            -  -      reported
osc.thd_vo2        pex   fs          not run         -..- %            -  -      reported
osc.amp_vo1        sch   tt           193.63        -..- mV            -  info   reported
osc.amp_vo1        sch   ss           194.83        -..- mV            -  info   reported
osc.amp_vo1        sch   ff            207.8        -..- mV            -  info   reported
osc.amp_vo1        sch   sf            217.2        -..- mV            -  info   reported
osc.amp_vo1        sch   fs           209.78        -..- mV            -  info   reported
osc.amp_vo1        pex   tt          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   ss          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   ff          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   sf          not run        -..- mV            -  -      reported
osc.amp_vo1        pex   fs          not run        -..- mV            -  -      reported
osc.amp_vo2        sch   tt           44.709        -..- mV            -  info   reported
osc.amp_vo2        sch   ss           49.878        -..- mV            -  info   reported
osc.amp_vo2        sch   ff           50.429        -..- mV            -  info   reported
osc.amp_vo2        sch   sf           49.787        -..- mV            -  info   reported
osc.amp_vo2        sch   fs           51.612        -..- mV            -  info   reported
osc.amp_vo2        pex   tt          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   ss          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   ff          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   sf          not run        -..- mV            -  -      reported
osc.amp_vo2        pex   fs          not run        -..- mV            -  -      reported
osc.amp_k          sch   tt          0.80814         -..- -            -  info   reported
osc.amp_k          sch   ss          0.89604         -..- -            -  info   reported
osc.amp_k          sch   ff          0.84939         -..- -            -  info   reported
osc.amp_k          sch   sf          0.80227         -..- -            -  info   reported
osc.amp_k          sch   fs           0.8611         -..- -            -  info   reported
osc.amp_k          pex   tt          not run         -..- -            -  -      reported
osc.amp_k          pex   ss          not run         -..- -            -  -      reported
osc.amp_k          pex   ff          not run         -..- -            -  -      reported
osc.amp_k          pex   sf          not run         -..- -            -  -      reported
osc.amp_k          pex   fs          not run         -..- -            -  -      reported
osc.s1_xy          sch   tt          0.30487         -..- -            -  info   reported
osc.s1_xy          sch   ss          0.35695         -..- -            -  info   reported
osc.s1_xy          sch   ff          0.31704         -..- -            -  info   reported
osc.s1_xy          sch   sf          0.28866         -..- -            -  info   reported
osc.s1_xy          sch   fs          0.34395         -..- -            -  info   reported
osc.s1_xy          pex   tt          not run         -..- -            -  -      reported
osc.s1_xy          pex   ss          not run         -..- -            -  -      reported
osc.s1_xy          pex   ff          not run         -..- -            -  -      reported
osc.s1_xy          pex   sf          not run         -..- -            -  -      reported
osc.s1_xy          pex   fs          not run         -..- -            -  -      reported
osc.s1_clip        sch   tt            96.51         -..- %            -  info   reported
osc.s1_clip        sch   ss           96.383         -..- %            -  info   reported
osc.s1_clip        sch   ff           96.491         -..- %            -  info   reported
osc.s1_clip        sch   sf            93.83         -..- %            -  info   reported
osc.s1_clip        sch   fs           96.297         -..- %            -  info   reported
osc.s1_clip        pex   tt          not run         -..- %            -  -      reported
osc.s1_clip        pex   ss          not run         -..- %            -  -      reported
osc.s1_clip        pex   ff          not run         -..- %            -  -      reported
osc.s1_clip        pex   sf          not run         -..- %            -  -      reported
osc.s1_clip        pex   fs          not run         -..- %            -  -      reported
osc.ph_s1          sch   tt          -51.054       -..- deg            -  info   reported
osc.ph_s1          sch   ss          -48.733       -..- deg            -  info   reported
osc.ph_s1          sch   ff          -50.939       -..- deg            -  info   reported
osc.ph_s1          sch   sf          -52.203       -..- deg            -  info   reported
osc.ph_s1          sch   fs          -49.095       -..- deg            -  info   reported
osc.ph_s1          pex   tt          not run       -..- deg            -  -      reported
osc.ph_s1          pex   ss          not run       -..- deg            -  -      reported
osc.ph_s1          pex   ff          not run       -..- deg            -  -      reported
osc.ph_s1          pex   sf          not run       -..- deg            -  -      reported
osc.ph_s1          pex   fs          not run       -..- deg            -  -      reported
osc.ph_s2          sch   tt          -37.566       -..- deg            -  info   reported
osc.ph_s2          sch   ss          -40.108       -..- deg            -  info   reported
osc.ph_s2          sch   ff          -38.368       -..- deg            -  info   reported
osc.ph_s2          sch   sf          -36.733       -..- deg            -  info   reported
osc.ph_s2          sch   fs          -39.356       -..- deg            -  info   reported
osc.ph_s2          pex   tt          not run       -..- deg            -  -      reported
osc.ph_s2          pex   ss          not run       -..- deg            -  -      reported
osc.ph_s2          pex   ff          not run       -..- deg            -  -      reported
osc.ph_s2          pex   sf          not run       -..- deg            -  -      reported
osc.ph_s2          pex   fs          not run       -..- deg            -  -      reported
osc.ph_int         sch   tt            88.62       -..- deg            -  info   reported
osc.ph_int         sch   ss           88.841       -..- deg            -  info   reported
osc.ph_int         sch   ff           89.306       -..- deg            -  info   reported
osc.ph_int         sch   sf           88.936       -..- deg            -  info   reported
osc.ph_int         sch   fs           88.451       -..- deg            -  info   reported
osc.ph_int         pex   tt          not run       -..- deg            -  -      reported
osc.ph_int         pex   ss          not run       -..- deg            -  -      reported
osc.ph_int         pex   ff          not run       -..- deg            -  -      reported
osc.ph_int         pex   sf          not run       -..- deg            -  -      reported
osc.ph_int         pex   fs          not run       -..- deg            -  -      reported
osc.ph_x1          sch   tt          -14.573       -..- deg            -  info   reported
osc.ph_x1          sch   ss            -9.69       -..- deg            -  info   reported
osc.ph_x1          sch   ff          -13.294       -..- deg            -  info   reported
osc.ph_x1          sch   sf           -16.69       -..- deg            -  info   reported
osc.ph_x1          sch   fs          -11.089       -..- deg            -  info   reported
osc.ph_x1          pex   tt          not run       -..- deg            -  -      reported
osc.ph_x1          pex   ss          not run       -..- deg            -  -      reported
osc.ph_x1          pex   ff          not run       -..- deg            -  -      reported
osc.ph_x1          pex   sf          not run       -..- deg            -  -      reported
osc.ph_x1          pex   fs          not run       -..- deg            -  -      reported
osc.loop_f         sch   tt           3.7649       -..- MHz            -  info   reported
osc.loop_f         sch   ss           2.9036       -..- MHz            -  info   reported
osc.loop_f         sch   ff           3.7639       -..- MHz            -  info   reported
osc.loop_f         sch   sf           3.0389       -..- MHz            -  info   reported
osc.loop_f         sch   fs           3.5337       -..- MHz            -  info   reported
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
osc.pull           sch   tt          -15.739         -..- %            -  info   reported
osc.pull           sch   ss          -9.0784         -..- %            -  info   reported
osc.pull           sch   ff          -16.025         -..- %            -  info   reported
osc.pull           sch   sf          -19.915         -..- %            -  info   reported
osc.pull           sch   fs          -10.073         -..- %            -  info   reported
osc.pull           pex   tt          not run         -..- %            -  -      reported
osc.pull           pex   ss          not run         -..- %            -  -      reported
osc.pull           pex   ff          not run         -..- %            -  -      reported
osc.pull           pex   sf          not run         -..- %            -  -      reported
osc.pull           pex   fs          not run         -..- %            -  -      reported
osc.margin_growth  sch   tt           140.59         -..- %            -  info   reported
osc.margin_growth  sch   ss            121.2         -..- %            -  info   reported
osc.margin_growth  sch   ff           107.33         -..- %            -  info   reported
osc.margin_growth  sch   sf           126.25         -..- %            -  info   reported
osc.margin_growth  sch   fs           144.26         -..- %            -  info   reported
osc.margin_growth  pex   tt          not run         -..- %            -  -      reported
osc.margin_growth  pex   ss          not run         -..- %            -  -      reported
osc.margin_growth  pex   ff          not run         -..- %            -  -      reported
osc.margin_growth  pex   sf          not run         -..- %            -  -      reported
osc.margin_growth  pex   fs          not run         -..- %            -  -      reported
osc.xchk_margin    sch   tt           16.929        -..25 %        8.071  pass   cross-check
osc.xchk_margin    sch   ss           12.353        -..25 %        12.65  pass   cross-check
osc.xchk_margin    sch   ff           8.4312        -..25 %        16.57  pass   cross-check
osc.xchk_margin    sch   sf           14.568        -..25 %        10.43  pass   cross-check
osc.xchk_margin    sch   fs           18.213        -..25 %        6.787  pass   cross-check
osc.xchk_margin    pex   tt          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   ss          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   ff          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   sf          not run        -..25 %            -  UNMET  cross-check
osc.xchk_margin    pex   fs          not run        -..25 %            -  UNMET  cross-check
osc.xchk_f0        sch   tt       0.00031523       -..0.5 %       0.4997  pass   cross-check
osc.xchk_f0        sch   ss       0.00075758       -..0.5 %       0.4992  pass   cross-check
osc.xchk_f0        sch   ff        0.0050622       -..0.5 %       0.4949  pass   cross-check
osc.xchk_f0        sch   sf                0       -..0.5 %          0.5  pass   cross-check
osc.xchk_f0        sch   fs         0.004091       -..0.5 %       0.4959  pass   cross-check
osc.xchk_f0        pex   tt          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   ss          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   ff          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   sf          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_f0        pex   fs          not run       -..0.5 %            -  UNMET  cross-check
osc.xchk_thd       sch   tt           1.0005     0.9..1.1 -      0.09947  pass   cross-check
osc.xchk_thd       sch   ss           1.0001     0.9..1.1 -      0.09991  pass   cross-check
osc.xchk_thd       sch   ff           1.0027     0.9..1.1 -      0.09728  pass   cross-check
osc.xchk_thd       sch   sf          0.99953     0.9..1.1 -      0.09953  pass   cross-check
osc.xchk_thd       sch   fs           1.0005     0.9..1.1 -      0.09946  pass   cross-check
osc.xchk_thd       pex   tt          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   ss          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   ff          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   sf          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_thd       pex   fs          not run     0.9..1.1 -            -  UNMET  cross-check
osc.xchk_t90       sch   tt          0.14747      -..0.6 us       0.4525  pass   cross-check
osc.xchk_t90       sch   ss          0.18178      -..0.6 us       0.4182  pass   cross-check
osc.xchk_t90       sch   ff          0.15192      -..0.6 us       0.4481  pass   cross-check
osc.xchk_t90       sch   sf          0.19614      -..0.6 us       0.4039  pass   cross-check
osc.xchk_t90       sch   fs          0.14532      -..0.6 us       0.4547  pass   cross-check
osc.xchk_t90       pex   tt          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   ss          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   ff          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   sf          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_t90       pex   fs          not run      -..0.6 us            -  UNMET  cross-check
osc.xchk_amp       sch   tt          0.27297        -..10 %        9.727  pass   cross-check
osc.xchk_amp       sch   ss          0.64155        -..10 %        9.358  pass   cross-check
osc.xchk_amp       sch   ff           0.6583        -..10 %        9.342  pass   cross-check
osc.xchk_amp       sch   sf           0.2784        -..10 %        9.722  pass   cross-check
osc.xchk_amp       sch   fs           0.5961        -..10 %        9.404  pass   cross-check
osc.xchk_amp       pex   tt          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   ss          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   ff          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   sf          not run        -..10 %            -  UNMET  cross-check
osc.xchk_amp       pex   fs          not run        -..10 %            -  UNMET  cross-check
osc.xchk_idd       sch   tt        0.0041447         -..5 %        4.996  pass   cross-check
osc.xchk_idd       sch   ss                0         -..5 %            5  pass   cross-check
osc.xchk_idd       sch   ff        0.0049113         -..5 %        4.995  pass   cross-check
osc.xchk_idd       sch   sf        0.0041216         -..5 %        4.996  pass   cross-check
osc.xchk_idd       sch   fs       0.00019074         -..5 %            5  pass   cross-check
osc.xchk_idd       pex   tt          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   ss          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   ff          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   sf          not run         -..5 %            -  UNMET  cross-check
osc.xchk_idd       pex   fs          not run         -..5 %            -  UNMET  cross-check
osc.c4x2_ratio     sch   tt          0.74861 0.6859..0.7283 -     -0.02031  UNMET  C4 doubled: f0 falls by 1/sqrt2 (0.7071 +- 3 %)
osc.c4x2_ratio     pex   tt          not run 0.6859..0.7283 -            -  UNMET  C4 doubled: f0 falls by 1/sqrt2 (0.7071 +- 3 %)
osc.mc_nostart     sch   tt                0         -..0 -            0  pass   every run starts
osc.mc_nostart     pex   tt          not run         -..0 -            -  UNMET  every run starts
osc.mc_thd         sch   tt           7.9503         -..5 %        -2.95  UNMET  <= 5 % in every run
osc.mc_thd         pex   tt          not run         -..5 %            -  UNMET  <= 5 % in every run
osc.mc_quad        sch   tt           7.4392       -..3 deg       -4.439  UNMET  <= 3 degrees in every run
osc.mc_quad        pex   tt          not run       -..3 deg            -  UNMET  <= 3 degrees in every run
osc.mc_t90         sch   tt            1.615       -..20 us        18.38  pass   <= 20 us in every run
osc.mc_t90         pex   tt          not run       -..20 us            -  UNMET  <= 20 us in every run
osc.mc_thd_mean    sch   tt           5.2415         -..- %            -  info   reported
osc.mc_thd_mean    pex   tt          not run         -..- %            -  -      reported
osc.mc_thd_sigma   sch   tt           1.7835         -..- %            -  info   reported
osc.mc_thd_sigma   pex   tt          not run         -..- %            -  -      reported
osc.mc_quad_mean   sch   tt           6.9964       -..- deg            -  info   reported
osc.mc_quad_mean   pex   tt          not run       -..- deg            -  -      reported
osc.mc_quad_sigma  sch   tt          0.31188       -..- deg            -  info   reported
osc.mc_quad_sigma  pex   tt          not run       -..- deg            -  -      reported
osc.mc_f0_mean     sch   tt           3.1541       -..- MHz            -  info   reported
osc.mc_f0_mean     pex   tt          not run       -..- MHz            -  -      reported
osc.mc_f0_sigma    sch   tt          0.87422         -..- %            -  info   reported
osc.mc_f0_sigma    pex   tt          not run         -..- %            -  -      reported
osc.mc_amp_min     sch   tt           183.59        -..- mV            -  info   reported
osc.mc_amp_min     pex   tt          not run        -..- mV            -  -      reported
osc.mc_amp_max     sch   tt           203.84        -..- mV            -  info   reported
osc.mc_amp_max     pex   tt          not run        -..- mV            -  -      reported
osc.mc_differ      sch   tt          0.32094    0.0001..- %       0.3208  pass   two runs differ
osc.mc_differ      pex   tt          not run    0.0001..- %            -  UNMET  two runs differ
osc.mc_fails       sch   tt               20         -..- -            -  info   reported
osc.mc_fails       pex   tt          not run         -..- -            -  -      reported
```
