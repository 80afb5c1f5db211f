# mosc_agc: measured figures

Written by `ipqosc flow` (schematic and extracted netlists at the corners of spec/corners.tsv; limits from spec/spec.tsv; the rows of mosc_agc).

```
row                stage corner     measured          limit       margin  result figure
agc.alpha_rest     sch   tt          0.92813       0.8..- -       0.1281  pass   the loop starts with most of its margin
agc.alpha_rest     sch   ss          0.93417       0.8..- -       0.1342  pass   the loop starts with most of its margin
agc.alpha_rest     sch   ff          0.91963       0.8..- -       0.1196  pass   the loop starts with most of its margin
agc.alpha_rest     sch   sf          0.96262       0.8..- -       0.1626  pass   the loop starts with most of its margin
agc.alpha_rest     sch   fs          0.90356       0.8..- -       0.1036  pass   the loop starts with most of its margin
agc.alpha_rest     pex   tt          not run       0.8..- -            -  FAIL   not listed
agc.alpha_rest     pex   ss          not run       0.8..- -            -  FAIL   not listed
agc.alpha_rest     pex   ff          not run       0.8..- -            -  FAIL   not listed
agc.alpha_rest     pex   sf          not run       0.8..- -            -  FAIL   not listed
agc.alpha_rest     pex   fs          not run       0.8..- -            -  FAIL   not listed
agc.alpha_max      sch   tt          0.99996     -..1.005 -     0.005043  pass   gain control can only lower the loop gain
agc.alpha_max      sch   ss          0.99943     -..1.005 -     0.005572  pass   gain control can only lower the loop gain
agc.alpha_max      sch   ff                1     -..1.005 -     0.005002  pass   gain control can only lower the loop gain
agc.alpha_max      sch   sf                1     -..1.005 -     0.005003  pass   gain control can only lower the loop gain
agc.alpha_max      sch   fs           0.9995     -..1.005 -     0.005503  pass   gain control can only lower the loop gain
agc.alpha_max      pex   tt          not run     -..1.005 -            -  FAIL   not listed
agc.alpha_max      pex   ss          not run     -..1.005 -            -  FAIL   not listed
agc.alpha_max      pex   ff          not run     -..1.005 -            -  FAIL   not listed
agc.alpha_max      pex   sf          not run     -..1.005 -            -  FAIL   not listed
agc.alpha_max      pex   fs          not run     -..1.005 -            -  FAIL   not listed
agc.alpha_min      sch   tt        0.0079387       -..0.3 -       0.2921  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   ss         0.029545       -..0.3 -       0.2705  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   ff        0.0054856       -..0.3 -       0.2945  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   sf        0.0085097       -..0.3 -       0.2915  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   fs        0.0069902       -..0.3 -        0.293  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   tt          not run       -..0.3 -            -  FAIL   not listed
agc.alpha_min      pex   ss          not run       -..0.3 -            -  FAIL   not listed
agc.alpha_min      pex   ff          not run       -..0.3 -            -  FAIL   not listed
agc.alpha_min      pex   sf          not run       -..0.3 -            -  FAIL   not listed
agc.alpha_min      pex   fs          not run       -..0.3 -            -  FAIL   not listed
agc.gbeta          sch   tt           3.5669       -..- 1/V            -  info   reported
agc.gbeta          sch   ss           2.9721       -..- 1/V            -  info   reported
agc.gbeta          sch   ff           4.2332       -..- 1/V            -  info   reported
agc.gbeta          sch   sf           4.1933       -..- 1/V            -  info   reported
agc.gbeta          sch   fs           2.9956       -..- 1/V            -  info   reported
agc.gbeta          pex   tt          not run       -..- 1/V            -  -      reported
agc.gbeta          pex   ss          not run       -..- 1/V            -  -      reported
agc.gbeta          pex   ff          not run       -..- 1/V            -  -      reported
agc.gbeta          pex   sf          not run       -..- 1/V            -  -      reported
agc.gbeta          pex   fs          not run       -..- 1/V            -  -      reported
agc.xchk_gbeta     sch   tt          0.79265     0.6..1.6 -       0.1926  pass   cross-check
agc.xchk_gbeta     sch   ss          0.66047     0.6..1.6 -      0.06047  pass   cross-check
agc.xchk_gbeta     sch   ff          0.94071     0.6..1.6 -       0.3407  pass   cross-check
agc.xchk_gbeta     sch   sf          0.93184     0.6..1.6 -       0.3318  pass   cross-check
agc.xchk_gbeta     sch   fs           0.6657     0.6..1.6 -       0.0657  pass   cross-check
agc.xchk_gbeta     pex   tt          not run     0.6..1.6 -            -  FAIL   not listed
agc.xchk_gbeta     pex   ss          not run     0.6..1.6 -            -  FAIL   not listed
agc.xchk_gbeta     pex   ff          not run     0.6..1.6 -            -  FAIL   not listed
agc.xchk_gbeta     pex   sf          not run     0.6..1.6 -            -  FAIL   not listed
agc.xchk_gbeta     pex   fs          not run     0.6..1.6 -            -  FAIL   not listed
agc.out_dc         sch   tt          0.63679        -..2 uA        1.363  pass   DC at n2 <= 10 mV
agc.out_dc         sch   ss          0.51392        -..2 uA        1.486  pass   DC at n2 <= 10 mV
agc.out_dc         sch   ff          0.93457        -..2 uA        1.065  pass   DC at n2 <= 10 mV
agc.out_dc         sch   sf          0.24197        -..2 uA        1.758  pass   DC at n2 <= 10 mV
agc.out_dc         sch   fs           1.4878        -..2 uA       0.5122  pass   DC at n2 <= 10 mV
agc.out_dc         pex   tt          not run        -..2 uA            -  FAIL   not listed
agc.out_dc         pex   ss          not run        -..2 uA            -  FAIL   not listed
agc.out_dc         pex   ff          not run        -..2 uA            -  FAIL   not listed
agc.out_dc         pex   sf          not run        -..2 uA            -  FAIL   not listed
agc.out_dc         pex   fs          not run        -..2 uA            -  FAIL   not listed
agc.idd            sch   tt         0.094585      -..0.1 mA     0.005415  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   ss         0.094346      -..0.1 mA     0.005654  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   ff         0.095355      -..0.1 mA     0.004645  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   sf         0.090281      -..0.1 mA     0.009719  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   fs         0.098137      -..0.1 mA     0.001863  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   tt          not run      -..0.1 mA            -  FAIL   not listed
agc.idd            pex   ss          not run      -..0.1 mA            -  FAIL   not listed
agc.idd            pex   ff          not run      -..0.1 mA            -  FAIL   not listed
agc.idd            pex   sf          not run      -..0.1 mA            -  FAIL   not listed
agc.idd            pex   fs          not run      -..0.1 mA            -  FAIL   not listed
agc.v_s            sch   tt         -0.34154         -..- V            -  info   reported
agc.v_s            sch   ss         -0.33883         -..- V            -  info   reported
agc.v_s            sch   ff         -0.33881         -..- V            -  info   reported
agc.v_s            sch   sf         -0.35596         -..- V            -  info   reported
agc.v_s            sch   fs         -0.32949         -..- V            -  info   reported
agc.v_s            pex   tt          not run         -..- V            -  -      reported
agc.v_s            pex   ss          not run         -..- V            -  -      reported
agc.v_s            pex   ff          not run         -..- V            -  -      reported
agc.v_s            pex   sf          not run         -..- V            -  -      reported
agc.v_s            pex   fs          not run         -..- V            -  -      reported
agc.v_rest         sch   tt          0.13507         -..- V            -  info   reported
agc.v_rest         sch   ss          0.17154         -..- V            -  info   reported
agc.v_rest         sch   ff          0.10803         -..- V            -  info   reported
agc.v_rest         sch   sf          0.14149         -..- V            -  info   reported
agc.v_rest         sch   fs          0.14575         -..- V            -  info   reported
agc.v_rest         pex   tt          not run         -..- V            -  -      reported
agc.v_rest         pex   ss          not run         -..- V            -  -      reported
agc.v_rest         pex   ff          not run         -..- V            -  -      reported
agc.v_rest         pex   sf          not run         -..- V            -  -      reported
agc.v_rest         pex   fs          not run         -..- V            -  -      reported
agc.det_n          sch   tt          0.96087     0.7..1.4 -       0.2609  pass   detector gain
agc.det_n          sch   ss          0.93803     0.7..1.4 -        0.238  pass   detector gain
agc.det_n          sch   ff          0.99048     0.7..1.4 -       0.2905  pass   detector gain
agc.det_n          sch   sf          0.95171     0.7..1.4 -       0.2517  pass   detector gain
agc.det_n          sch   fs          0.94695     0.7..1.4 -        0.247  pass   detector gain
agc.det_n          pex   tt          not run     0.7..1.4 -            -  FAIL   not listed
agc.det_n          pex   ss          not run     0.7..1.4 -            -  FAIL   not listed
agc.det_n          pex   ff          not run     0.7..1.4 -            -  FAIL   not listed
agc.det_n          pex   sf          not run     0.7..1.4 -            -  FAIL   not listed
agc.det_n          pex   fs          not run     0.7..1.4 -            -  FAIL   not listed
agc.ahold          sch   tt          0.27404   0.15..0.45 -        0.124  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   ss          0.26136   0.15..0.45 -       0.1114  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   ff          0.29095   0.15..0.45 -        0.141  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   sf           0.3133   0.15..0.45 -       0.1367  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   fs          0.23627   0.15..0.45 -      0.08627  pass   reference: the clip a backstop above the held peak
agc.ahold          pex   tt          not run   0.15..0.45 -            -  FAIL   not listed
agc.ahold          pex   ss          not run   0.15..0.45 -            -  FAIL   not listed
agc.ahold          pex   ff          not run   0.15..0.45 -            -  FAIL   not listed
agc.ahold          pex   sf          not run   0.15..0.45 -            -  FAIL   not listed
agc.ahold          pex   fs          not run   0.15..0.45 -            -  FAIL   not listed
agc.xchk_hold      sch   tt          0.97696     0.6..1.6 -        0.377  pass   cross-check
agc.xchk_hold      sch   ss          0.93176     0.6..1.6 -       0.3318  pass   cross-check
agc.xchk_hold      sch   ff           1.0373     0.6..1.6 -       0.4373  pass   cross-check
agc.xchk_hold      sch   sf           1.1169     0.6..1.6 -       0.4831  pass   cross-check
agc.xchk_hold      sch   fs          0.84232     0.6..1.6 -       0.2423  pass   cross-check
agc.xchk_hold      pex   tt          not run     0.6..1.6 -            -  FAIL   not listed
agc.xchk_hold      pex   ss          not run     0.6..1.6 -            -  FAIL   not listed
agc.xchk_hold      pex   ff          not run     0.6..1.6 -            -  FAIL   not listed
agc.xchk_hold      pex   sf          not run     0.6..1.6 -            -  FAIL   not listed
agc.xchk_hold      pex   fs          not run     0.6..1.6 -            -  FAIL   not listed
agc.dc_reject      sch   tt          0.26256         -..5 %        4.737  pass   a DC never reads as amplitude
agc.dc_reject      sch   ss         0.039476         -..5 %        4.961  pass   a DC never reads as amplitude
agc.dc_reject      sch   ff          0.46172         -..5 %        4.538  pass   a DC never reads as amplitude
agc.dc_reject      sch   sf           0.2315         -..5 %        4.768  pass   a DC never reads as amplitude
agc.dc_reject      sch   fs          0.21803         -..5 %        4.782  pass   a DC never reads as amplitude
agc.dc_reject      pex   tt          not run         -..5 %            -  FAIL   not listed
agc.dc_reject      pex   ss          not run         -..5 %            -  FAIL   not listed
agc.dc_reject      pex   ff          not run         -..5 %            -  FAIL   not listed
agc.dc_reject      pex   sf          not run         -..5 %            -  FAIL   not listed
agc.dc_reject      pex   fs          not run         -..5 %            -  FAIL   not listed
agc.tau_z          sch   tt           1.5993    1.2..2.8 us       0.3993  pass   loop filter
agc.tau_z          sch   ss            1.672    1.2..2.8 us        0.472  pass   loop filter
agc.tau_z          sch   ff           1.5069    1.2..2.8 us       0.3069  pass   loop filter
agc.tau_z          sch   sf           1.6701    1.2..2.8 us       0.4701  pass   loop filter
agc.tau_z          sch   fs           1.5019    1.2..2.8 us       0.3019  pass   loop filter
agc.tau_z          pex   tt          not run    1.2..2.8 us            -  FAIL   not listed
agc.tau_z          pex   ss          not run    1.2..2.8 us            -  FAIL   not listed
agc.tau_z          pex   ff          not run    1.2..2.8 us            -  FAIL   not listed
agc.tau_z          pex   sf          not run    1.2..2.8 us            -  FAIL   not listed
agc.tau_z          pex   fs          not run    1.2..2.8 us            -  FAIL   not listed
agc.xchk_tau       sch   tt          0.79959     0.6..1.4 -       0.1996  pass   cross-check
agc.xchk_tau       sch   ss          0.83593     0.6..1.4 -       0.2359  pass   cross-check
agc.xchk_tau       sch   ff          0.75336     0.6..1.4 -       0.1534  pass   cross-check
agc.xchk_tau       sch   sf          0.83498     0.6..1.4 -        0.235  pass   cross-check
agc.xchk_tau       sch   fs          0.75087     0.6..1.4 -       0.1509  pass   cross-check
agc.xchk_tau       pex   tt          not run     0.6..1.4 -            -  FAIL   not listed
agc.xchk_tau       pex   ss          not run     0.6..1.4 -            -  FAIL   not listed
agc.xchk_tau       pex   ff          not run     0.6..1.4 -            -  FAIL   not listed
agc.xchk_tau       pex   sf          not run     0.6..1.4 -            -  FAIL   not listed
agc.xchk_tau       pex   fs          not run     0.6..1.4 -            -  FAIL   not listed
agc.xchk_ctot      sch   tt            2.766        -..10 %        7.234  pass   cross-check
agc.xchk_ctot      sch   ss           6.5673        -..10 %        3.433  pass   cross-check
agc.xchk_ctot      sch   ff           1.6532        -..10 %        8.347  pass   cross-check
agc.xchk_ctot      sch   sf           6.4236        -..10 %        3.576  pass   cross-check
agc.xchk_ctot      sch   fs           0.4824        -..10 %        9.518  pass   cross-check
agc.xchk_ctot      pex   tt          not run        -..10 %            -  FAIL   not listed
agc.xchk_ctot      pex   ss          not run        -..10 %            -  FAIL   not listed
agc.xchk_ctot      pex   ff          not run        -..10 %            -  FAIL   not listed
agc.xchk_ctot      pex   sf          not run        -..10 %            -  FAIL   not listed
agc.xchk_ctot      pex   fs          not run        -..10 %            -  FAIL   not listed
agc.xchk_rz        sch   tt           13.653        -..25 %        11.35  pass   cross-check
agc.xchk_rz        sch   ss           15.631        -..25 %        9.369  pass   cross-check
agc.xchk_rz        sch   ff           11.056        -..25 %        13.94  pass   cross-check
agc.xchk_rz        sch   sf           15.103        -..25 %        9.897  pass   cross-check
agc.xchk_rz        sch   fs           14.216        -..25 %        10.78  pass   cross-check
agc.xchk_rz        pex   tt          not run        -..25 %            -  FAIL   not listed
agc.xchk_rz        pex   ss          not run        -..25 %            -  FAIL   not listed
agc.xchk_rz        pex   ff          not run        -..25 %            -  FAIL   not listed
agc.xchk_rz        pex   sf          not run        -..25 %            -  FAIL   not listed
agc.xchk_rz        pex   fs          not run        -..25 %            -  FAIL   not listed
agc.mc_out_dc      sch   tt           1.5333        -..2 uA       0.4667  pass   in every run
agc.mc_out_dc      pex   tt          not run        -..2 uA            -  FAIL   not listed
agc.mc_differ      sch   tt          0.78527    0.0001..- %       0.7852  pass   two runs differ
agc.mc_differ      pex   tt          not run    0.0001..- %            -  FAIL   not listed
```
