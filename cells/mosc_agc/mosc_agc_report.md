# mosc_agc: measured figures

Written by `ipqosc flow` (schematic and extracted netlists at the corners of spec/corners.tsv; limits from spec/spec.tsv; the rows of mosc_agc).

```
row                stage corner     measured          limit       margin  result figure
agc.alpha_rest     sch   tt          0.92819       0.8..- -       0.1282  pass   the loop starts with most of its margin
agc.alpha_rest     sch   ss          0.97089       0.8..- -       0.1709  pass   the loop starts with most of its margin
agc.alpha_rest     sch   ff          0.90363       0.8..- -       0.1036  pass   the loop starts with most of its margin
agc.alpha_rest     sch   sf          0.91932       0.8..- -       0.1193  pass   the loop starts with most of its margin
agc.alpha_rest     sch   fs          0.92723       0.8..- -       0.1272  pass   the loop starts with most of its margin
agc.alpha_rest     pex   tt          not run       0.8..- -            -  UNMET  the loop starts with most of its margin
agc.alpha_rest     pex   ss          not run       0.8..- -            -  UNMET  the loop starts with most of its margin
agc.alpha_rest     pex   ff          not run       0.8..- -            -  UNMET  the loop starts with most of its margin
agc.alpha_rest     pex   sf          not run       0.8..- -            -  UNMET  the loop starts with most of its margin
agc.alpha_rest     pex   fs          not run       0.8..- -            -  UNMET  the loop starts with most of its margin
agc.alpha_max      sch   tt          0.99996     -..1.005 -     0.005043  pass   gain control can only lower the loop gain
agc.alpha_max      sch   ss          0.99946     -..1.005 -     0.005543  pass   gain control can only lower the loop gain
agc.alpha_max      sch   ff                1     -..1.005 -     0.005003  pass   gain control can only lower the loop gain
agc.alpha_max      sch   sf                1     -..1.005 -     0.005003  pass   gain control can only lower the loop gain
agc.alpha_max      sch   fs          0.99952     -..1.005 -     0.005479  pass   gain control can only lower the loop gain
agc.alpha_max      pex   tt          not run     -..1.005 -            -  UNMET  gain control can only lower the loop gain
agc.alpha_max      pex   ss          not run     -..1.005 -            -  UNMET  gain control can only lower the loop gain
agc.alpha_max      pex   ff          not run     -..1.005 -            -  UNMET  gain control can only lower the loop gain
agc.alpha_max      pex   sf          not run     -..1.005 -            -  UNMET  gain control can only lower the loop gain
agc.alpha_max      pex   fs          not run     -..1.005 -            -  UNMET  gain control can only lower the loop gain
agc.alpha_min      sch   tt        0.0079387       -..0.3 -       0.2921  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   ss          0.13614       -..0.3 -       0.1639  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   ff        0.0059558       -..0.3 -        0.294  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   sf        0.0066056       -..0.3 -       0.2934  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   fs         0.041254       -..0.3 -       0.2587  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   tt          not run       -..0.3 -            -  UNMET  control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   ss          not run       -..0.3 -            -  UNMET  control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   ff          not run       -..0.3 -            -  UNMET  control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   sf          not run       -..0.3 -            -  UNMET  control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   fs          not run       -..0.3 -            -  UNMET  control range below alpha0 = 1/(1 + m)
agc.gbeta          sch   tt           3.5669       -..- 1/V            -  info   reported
agc.gbeta          sch   ss           2.9564       -..- 1/V            -  info   reported
agc.gbeta          sch   ff           4.2169       -..- 1/V            -  info   reported
agc.gbeta          sch   sf           4.1754       -..- 1/V            -  info   reported
agc.gbeta          sch   fs           2.9752       -..- 1/V            -  info   reported
agc.gbeta          pex   tt          not run       -..- 1/V            -  -      reported
agc.gbeta          pex   ss          not run       -..- 1/V            -  -      reported
agc.gbeta          pex   ff          not run       -..- 1/V            -  -      reported
agc.gbeta          pex   sf          not run       -..- 1/V            -  -      reported
agc.gbeta          pex   fs          not run       -..- 1/V            -  -      reported
agc.xchk_gbeta     sch   tt          0.79265     0.6..1.6 -       0.1926  pass   cross-check
agc.xchk_gbeta     sch   ss          0.65698     0.6..1.6 -      0.05698  pass   cross-check
agc.xchk_gbeta     sch   ff           0.9371     0.6..1.6 -       0.3371  pass   cross-check
agc.xchk_gbeta     sch   sf          0.92787     0.6..1.6 -       0.3279  pass   cross-check
agc.xchk_gbeta     sch   fs          0.66115     0.6..1.6 -      0.06115  pass   cross-check
agc.xchk_gbeta     pex   tt          not run     0.6..1.6 -            -  UNMET  cross-check
agc.xchk_gbeta     pex   ss          not run     0.6..1.6 -            -  UNMET  cross-check
agc.xchk_gbeta     pex   ff          not run     0.6..1.6 -            -  UNMET  cross-check
agc.xchk_gbeta     pex   sf          not run     0.6..1.6 -            -  UNMET  cross-check
agc.xchk_gbeta     pex   fs          not run     0.6..1.6 -            -  UNMET  cross-check
agc.out_dc         sch   tt          0.63685        -..2 uA        1.363  pass   DC at n2 <= 10 mV
agc.out_dc         sch   ss          0.57502        -..2 uA        1.425  pass   DC at n2 <= 10 mV
agc.out_dc         sch   ff          0.89767        -..2 uA        1.102  pass   DC at n2 <= 10 mV
agc.out_dc         sch   sf          0.22198        -..2 uA        1.778  pass   DC at n2 <= 10 mV
agc.out_dc         sch   fs           1.5885        -..2 uA       0.4115  pass   DC at n2 <= 10 mV
agc.out_dc         pex   tt          not run        -..2 uA            -  UNMET  DC at n2 <= 10 mV
agc.out_dc         pex   ss          not run        -..2 uA            -  UNMET  DC at n2 <= 10 mV
agc.out_dc         pex   ff          not run        -..2 uA            -  UNMET  DC at n2 <= 10 mV
agc.out_dc         pex   sf          not run        -..2 uA            -  UNMET  DC at n2 <= 10 mV
agc.out_dc         pex   fs          not run        -..2 uA            -  UNMET  DC at n2 <= 10 mV
agc.idd            sch   tt         0.094586      -..0.1 mA     0.005414  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   ss         0.094971      -..0.1 mA     0.005029  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   ff         0.094497      -..0.1 mA     0.005503  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   sf         0.089475      -..0.1 mA      0.01053  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   fs         0.098761      -..0.1 mA     0.001239  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   tt          not run      -..0.1 mA            -  UNMET  inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   ss          not run      -..0.1 mA            -  UNMET  inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   ff          not run      -..0.1 mA            -  UNMET  inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   sf          not run      -..0.1 mA            -  UNMET  inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   fs          not run      -..0.1 mA            -  UNMET  inside the 0.25 mA reserve of the supply-current split
agc.v_s            sch   tt          -0.3414         -..- V            -  info   reported
agc.v_s            sch   ss         -0.24518         -..- V            -  info   reported
agc.v_s            sch   ff         -0.43683         -..- V            -  info   reported
agc.v_s            sch   sf         -0.44991         -..- V            -  info   reported
agc.v_s            sch   fs         -0.23495         -..- V            -  info   reported
agc.v_s            pex   tt          not run         -..- V            -  -      reported
agc.v_s            pex   ss          not run         -..- V            -  -      reported
agc.v_s            pex   ff          not run         -..- V            -  -      reported
agc.v_s            pex   sf          not run         -..- V            -  -      reported
agc.v_s            pex   fs          not run         -..- V            -  -      reported
agc.v_rest         sch   tt           0.1351         -..- V            -  info   reported
agc.v_rest         sch   ss          0.21522         -..- V            -  info   reported
agc.v_rest         sch   ff          0.10084         -..- V            -  info   reported
agc.v_rest         sch   sf          0.11139         -..- V            -  info   reported
agc.v_rest         sch   fs           0.1619         -..- V            -  info   reported
agc.v_rest         pex   tt          not run         -..- V            -  -      reported
agc.v_rest         pex   ss          not run         -..- V            -  -      reported
agc.v_rest         pex   ff          not run         -..- V            -  -      reported
agc.v_rest         pex   sf          not run         -..- V            -  -      reported
agc.v_rest         pex   fs          not run         -..- V            -  -      reported
agc.det_n          sch   tt          0.96087     0.7..1.4 -       0.2609  pass   detector gain
agc.det_n          sch   ss          0.93037     0.7..1.4 -       0.2304  pass   detector gain
agc.det_n          sch   ff          0.99404     0.7..1.4 -        0.294  pass   detector gain
agc.det_n          sch   sf          0.95589     0.7..1.4 -       0.2559  pass   detector gain
agc.det_n          sch   fs          0.94231     0.7..1.4 -       0.2423  pass   detector gain
agc.det_n          pex   tt          not run     0.7..1.4 -            -  UNMET  detector gain
agc.det_n          pex   ss          not run     0.7..1.4 -            -  UNMET  detector gain
agc.det_n          pex   ff          not run     0.7..1.4 -            -  UNMET  detector gain
agc.det_n          pex   sf          not run     0.7..1.4 -            -  UNMET  detector gain
agc.det_n          pex   fs          not run     0.7..1.4 -            -  UNMET  detector gain
agc.ahold          sch   tt          0.27405   0.15..0.45 -       0.1241  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   ss          0.26958   0.15..0.45 -       0.1196  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   ff          0.28228   0.15..0.45 -       0.1323  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   sf          0.29973   0.15..0.45 -       0.1497  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   fs           0.2429   0.15..0.45 -       0.0929  pass   reference: the clip a backstop above the held peak
agc.ahold          pex   tt          not run   0.15..0.45 -            -  UNMET  reference: the clip a backstop above the held peak
agc.ahold          pex   ss          not run   0.15..0.45 -            -  UNMET  reference: the clip a backstop above the held peak
agc.ahold          pex   ff          not run   0.15..0.45 -            -  UNMET  reference: the clip a backstop above the held peak
agc.ahold          pex   sf          not run   0.15..0.45 -            -  UNMET  reference: the clip a backstop above the held peak
agc.ahold          pex   fs          not run   0.15..0.45 -            -  UNMET  reference: the clip a backstop above the held peak
agc.xchk_hold      sch   tt          0.97702     0.6..1.6 -        0.377  pass   cross-check
agc.xchk_hold      sch   ss          0.96107     0.6..1.6 -       0.3611  pass   cross-check
agc.xchk_hold      sch   ff           1.0064     0.6..1.6 -       0.4064  pass   cross-check
agc.xchk_hold      sch   sf           1.0685     0.6..1.6 -       0.4685  pass   cross-check
agc.xchk_hold      sch   fs          0.86596     0.6..1.6 -        0.266  pass   cross-check
agc.xchk_hold      pex   tt          not run     0.6..1.6 -            -  UNMET  cross-check
agc.xchk_hold      pex   ss          not run     0.6..1.6 -            -  UNMET  cross-check
agc.xchk_hold      pex   ff          not run     0.6..1.6 -            -  UNMET  cross-check
agc.xchk_hold      pex   sf          not run     0.6..1.6 -            -  UNMET  cross-check
agc.xchk_hold      pex   fs          not run     0.6..1.6 -            -  UNMET  cross-check
agc.dc_reject      sch   tt          0.26255         -..5 %        4.737  pass   a DC never reads as amplitude
agc.dc_reject      sch   ss         0.038485         -..5 %        4.962  pass   a DC never reads as amplitude
agc.dc_reject      sch   ff          0.46196         -..5 %        4.538  pass   a DC never reads as amplitude
agc.dc_reject      sch   sf          0.23218         -..5 %        4.768  pass   a DC never reads as amplitude
agc.dc_reject      sch   fs          0.21784         -..5 %        4.782  pass   a DC never reads as amplitude
agc.dc_reject      pex   tt          not run         -..5 %            -  UNMET  a DC never reads as amplitude
agc.dc_reject      pex   ss          not run         -..5 %            -  UNMET  a DC never reads as amplitude
agc.dc_reject      pex   ff          not run         -..5 %            -  UNMET  a DC never reads as amplitude
agc.dc_reject      pex   sf          not run         -..5 %            -  UNMET  a DC never reads as amplitude
agc.dc_reject      pex   fs          not run         -..5 %            -  UNMET  a DC never reads as amplitude
agc.tau_z          sch   tt           1.5993    1.2..2.8 us       0.3993  pass   loop filter
agc.tau_z          sch   ss           1.3635    1.2..2.8 us       0.1635  pass   loop filter
agc.tau_z          sch   ff           1.7117    1.2..2.8 us       0.5117  pass   loop filter
agc.tau_z          sch   sf           1.7586    1.2..2.8 us       0.5586  pass   loop filter
agc.tau_z          sch   fs           1.1403    1.2..2.8 us     -0.05968  UNMET  loop filter
agc.tau_z          pex   tt          not run    1.2..2.8 us            -  UNMET  loop filter
agc.tau_z          pex   ss          not run    1.2..2.8 us            -  UNMET  loop filter
agc.tau_z          pex   ff          not run    1.2..2.8 us            -  UNMET  loop filter
agc.tau_z          pex   sf          not run    1.2..2.8 us            -  UNMET  loop filter
agc.tau_z          pex   fs          not run    1.2..2.8 us            -  UNMET  loop filter
agc.xchk_tau       sch   tt          0.79961     0.6..1.4 -       0.1996  pass   cross-check
agc.xchk_tau       sch   ss          0.68167     0.6..1.4 -      0.08167  pass   cross-check
agc.xchk_tau       sch   ff          0.85577     0.6..1.4 -       0.2558  pass   cross-check
agc.xchk_tau       sch   sf          0.87924     0.6..1.4 -       0.2792  pass   cross-check
agc.xchk_tau       sch   fs          0.57011     0.6..1.4 -     -0.02989  UNMET  cross-check
agc.xchk_tau       pex   tt          not run     0.6..1.4 -            -  UNMET  cross-check
agc.xchk_tau       pex   ss          not run     0.6..1.4 -            -  UNMET  cross-check
agc.xchk_tau       pex   ff          not run     0.6..1.4 -            -  UNMET  cross-check
agc.xchk_tau       pex   sf          not run     0.6..1.4 -            -  UNMET  cross-check
agc.xchk_tau       pex   fs          not run     0.6..1.4 -            -  UNMET  cross-check
agc.xchk_ctot      sch   tt            2.775        -..10 %        7.225  pass   cross-check
agc.xchk_ctot      sch   ss          0.60418        -..10 %        9.396  pass   cross-check
agc.xchk_ctot      sch   ff           4.8521        -..10 %        5.148  pass   cross-check
agc.xchk_ctot      sch   sf           14.977        -..10 %       -4.977  UNMET  cross-check
agc.xchk_ctot      sch   fs           2.1248        -..10 %        7.875  pass   cross-check
agc.xchk_ctot      pex   tt          not run        -..10 %            -  UNMET  cross-check
agc.xchk_ctot      pex   ss          not run        -..10 %            -  UNMET  cross-check
agc.xchk_ctot      pex   ff          not run        -..10 %            -  UNMET  cross-check
agc.xchk_ctot      pex   sf          not run        -..10 %            -  UNMET  cross-check
agc.xchk_ctot      pex   fs          not run        -..10 %            -  UNMET  cross-check
agc.xchk_rz        sch   tt           13.659        -..25 %        11.34  pass   cross-check
agc.xchk_rz        sch   ss           16.808        -..25 %        8.192  pass   cross-check
agc.xchk_rz        sch   ff           9.4065        -..25 %        15.59  pass   cross-check
agc.xchk_rz        sch   sf           14.851        -..25 %        10.15  pass   cross-check
agc.xchk_rz        sch   fs           20.427        -..25 %        4.573  pass   cross-check
agc.xchk_rz        pex   tt          not run        -..25 %            -  UNMET  cross-check
agc.xchk_rz        pex   ss          not run        -..25 %            -  UNMET  cross-check
agc.xchk_rz        pex   ff          not run        -..25 %            -  UNMET  cross-check
agc.xchk_rz        pex   sf          not run        -..25 %            -  UNMET  cross-check
agc.xchk_rz        pex   fs          not run        -..25 %            -  UNMET  cross-check
agc.mc_out_dc      sch   tt           1.5333        -..2 uA       0.4667  pass   in every run
agc.mc_out_dc      pex   tt          not run        -..2 uA            -  UNMET  in every run
agc.mc_differ      sch   tt          0.79049    0.0001..- %       0.7904  pass   two runs differ
agc.mc_differ      pex   tt          not run    0.0001..- %            -  UNMET  two runs differ
```
