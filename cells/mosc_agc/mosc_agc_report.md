# mosc_agc: measured figures

Written by `ipqosc flow` (schematic and extracted netlists at the corners of spec/corners.tsv; limits from spec/spec.tsv; the rows of mosc_agc).

```
row                stage corner     measured          limit       margin  result figure
agc.alpha_rest     sch   tt          0.92819       0.8..- -       0.1282  pass   the loop starts with most of its margin
agc.alpha_rest     sch   ss          0.97089       0.8..- -       0.1709  pass   the loop starts with most of its margin
agc.alpha_rest     sch   ff          0.90363       0.8..- -       0.1036  pass   the loop starts with most of its margin
agc.alpha_rest     sch   sf          0.91932       0.8..- -       0.1193  pass   the loop starts with most of its margin
agc.alpha_rest     sch   fs          0.92723       0.8..- -       0.1272  pass   the loop starts with most of its margin
agc.alpha_rest     pex   tt          0.92819       0.8..- -       0.1282  pass   the loop starts with most of its margin
agc.alpha_rest     pex   ss          0.97335       0.8..- -       0.1734  pass   the loop starts with most of its margin
agc.alpha_rest     pex   ff          0.89644       0.8..- -      0.09644  pass   the loop starts with most of its margin
agc.alpha_rest     pex   sf          0.90449       0.8..- -       0.1045  pass   the loop starts with most of its margin
agc.alpha_rest     pex   fs          0.93855       0.8..- -       0.1385  pass   the loop starts with most of its margin
agc.alpha_max      sch   tt          0.99996     -..1.005 -     0.005043  pass   gain control can only lower the loop gain
agc.alpha_max      sch   ss          0.99946     -..1.005 -     0.005543  pass   gain control can only lower the loop gain
agc.alpha_max      sch   ff                1     -..1.005 -     0.005003  pass   gain control can only lower the loop gain
agc.alpha_max      sch   sf                1     -..1.005 -     0.005003  pass   gain control can only lower the loop gain
agc.alpha_max      sch   fs          0.99952     -..1.005 -     0.005479  pass   gain control can only lower the loop gain
agc.alpha_max      pex   tt          0.99996     -..1.005 -     0.005043  pass   gain control can only lower the loop gain
agc.alpha_max      pex   ss          0.99946     -..1.005 -      0.00554  pass   gain control can only lower the loop gain
agc.alpha_max      pex   ff                1     -..1.005 -     0.005003  pass   gain control can only lower the loop gain
agc.alpha_max      pex   sf                1     -..1.005 -     0.005003  pass   gain control can only lower the loop gain
agc.alpha_max      pex   fs          0.99953     -..1.005 -     0.005474  pass   gain control can only lower the loop gain
agc.alpha_min      sch   tt        0.0079387       -..0.3 -       0.2921  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   ss          0.13614       -..0.3 -       0.1639  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   ff        0.0059558       -..0.3 -        0.294  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   sf        0.0066056       -..0.3 -       0.2934  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      sch   fs         0.041254       -..0.3 -       0.2587  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   tt        0.0079387       -..0.3 -       0.2921  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   ss          0.13597       -..0.3 -        0.164  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   ff        0.0059716       -..0.3 -        0.294  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   sf        0.0066328       -..0.3 -       0.2934  pass   control range below alpha0 = 1/(1 + m)
agc.alpha_min      pex   fs         0.041551       -..0.3 -       0.2584  pass   control range below alpha0 = 1/(1 + m)
agc.gbeta          sch   tt           3.5669       -..- 1/V            -  info   reported
agc.gbeta          sch   ss           2.9564       -..- 1/V            -  info   reported
agc.gbeta          sch   ff           4.2169       -..- 1/V            -  info   reported
agc.gbeta          sch   sf           4.1754       -..- 1/V            -  info   reported
agc.gbeta          sch   fs           2.9752       -..- 1/V            -  info   reported
agc.gbeta          pex   tt           3.5669       -..- 1/V            -  info   reported
agc.gbeta          pex   ss           2.9609       -..- 1/V            -  info   reported
agc.gbeta          pex   ff           4.2093       -..- 1/V            -  info   reported
agc.gbeta          pex   sf           4.1612       -..- 1/V            -  info   reported
agc.gbeta          pex   fs           2.9829       -..- 1/V            -  info   reported
agc.xchk_gbeta     sch   tt          0.79265     0.6..1.6 -       0.1926  pass   cross-check
agc.xchk_gbeta     sch   ss          0.65698     0.6..1.6 -      0.05698  pass   cross-check
agc.xchk_gbeta     sch   ff           0.9371     0.6..1.6 -       0.3371  pass   cross-check
agc.xchk_gbeta     sch   sf          0.92787     0.6..1.6 -       0.3279  pass   cross-check
agc.xchk_gbeta     sch   fs          0.66115     0.6..1.6 -      0.06115  pass   cross-check
agc.xchk_gbeta     pex   tt          0.79265     0.6..1.6 -       0.1926  pass   cross-check
agc.xchk_gbeta     pex   ss          0.65797     0.6..1.6 -      0.05797  pass   cross-check
agc.xchk_gbeta     pex   ff           0.9354     0.6..1.6 -       0.3354  pass   cross-check
agc.xchk_gbeta     pex   sf           0.9247     0.6..1.6 -       0.3247  pass   cross-check
agc.xchk_gbeta     pex   fs          0.66287     0.6..1.6 -      0.06287  pass   cross-check
agc.out_dc         sch   tt          0.63685        -..2 uA        1.363  pass   DC at n2 <= 10 mV
agc.out_dc         sch   ss          0.57502        -..2 uA        1.425  pass   DC at n2 <= 10 mV
agc.out_dc         sch   ff          0.89767        -..2 uA        1.102  pass   DC at n2 <= 10 mV
agc.out_dc         sch   sf          0.22198        -..2 uA        1.778  pass   DC at n2 <= 10 mV
agc.out_dc         sch   fs           1.5885        -..2 uA       0.4115  pass   DC at n2 <= 10 mV
agc.out_dc         pex   tt          0.63685        -..2 uA        1.363  pass   DC at n2 <= 10 mV
agc.out_dc         pex   ss          0.57415        -..2 uA        1.426  pass   DC at n2 <= 10 mV
agc.out_dc         pex   ff          0.90022        -..2 uA          1.1  pass   DC at n2 <= 10 mV
agc.out_dc         pex   sf          0.22858        -..2 uA        1.771  pass   DC at n2 <= 10 mV
agc.out_dc         pex   fs           1.5892        -..2 uA       0.4108  pass   DC at n2 <= 10 mV
agc.idd            sch   tt         0.094586      -..0.1 mA     0.005414  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   ss         0.094971      -..0.1 mA     0.005029  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   ff         0.094497      -..0.1 mA     0.005503  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   sf         0.089475      -..0.1 mA      0.01053  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            sch   fs         0.098761      -..0.1 mA     0.001239  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   tt         0.094586      -..0.1 mA     0.005414  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   ss         0.094729      -..0.1 mA     0.005271  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   ff         0.094799      -..0.1 mA     0.005201  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   sf         0.090276      -..0.1 mA     0.009724  pass   inside the 0.25 mA reserve of the supply-current split
agc.idd            pex   fs         0.098101      -..0.1 mA     0.001899  pass   inside the 0.25 mA reserve of the supply-current split
agc.v_s            sch   tt          -0.3414         -..- V            -  info   reported
agc.v_s            sch   ss         -0.24518         -..- V            -  info   reported
agc.v_s            sch   ff         -0.43683         -..- V            -  info   reported
agc.v_s            sch   sf         -0.44991         -..- V            -  info   reported
agc.v_s            sch   fs         -0.23495         -..- V            -  info   reported
agc.v_s            pex   tt          -0.3414         -..- V            -  info   reported
agc.v_s            pex   ss         -0.24385         -..- V            -  info   reported
agc.v_s            pex   ff         -0.44025         -..- V            -  info   reported
agc.v_s            pex   sf         -0.45542         -..- V            -  info   reported
agc.v_s            pex   fs         -0.23237         -..- V            -  info   reported
agc.v_rest         sch   tt           0.1351         -..- V            -  info   reported
agc.v_rest         sch   ss          0.21522         -..- V            -  info   reported
agc.v_rest         sch   ff          0.10084         -..- V            -  info   reported
agc.v_rest         sch   sf          0.11139         -..- V            -  info   reported
agc.v_rest         sch   fs           0.1619         -..- V            -  info   reported
agc.v_rest         pex   tt           0.1351         -..- V            -  info   reported
agc.v_rest         pex   ss           0.2196         -..- V            -  info   reported
agc.v_rest         pex   ff          0.09773         -..- V            -  info   reported
agc.v_rest         pex   sf          0.10422         -..- V            -  info   reported
agc.v_rest         pex   fs          0.17126         -..- V            -  info   reported
agc.det_n          sch   tt          0.96087     0.7..1.4 -       0.2609  pass   detector gain
agc.det_n          sch   ss          0.93037     0.7..1.4 -       0.2304  pass   detector gain
agc.det_n          sch   ff          0.99404     0.7..1.4 -        0.294  pass   detector gain
agc.det_n          sch   sf          0.95589     0.7..1.4 -       0.2559  pass   detector gain
agc.det_n          sch   fs          0.94231     0.7..1.4 -       0.2423  pass   detector gain
agc.det_n          pex   tt          0.97041     0.7..1.4 -       0.2704  pass   detector gain
agc.det_n          pex   ss          0.95233     0.7..1.4 -       0.2523  pass   detector gain
agc.det_n          pex   ff          0.98626     0.7..1.4 -       0.2863  pass   detector gain
agc.det_n          pex   sf          0.94121     0.7..1.4 -       0.2412  pass   detector gain
agc.det_n          pex   fs          0.96814     0.7..1.4 -       0.2681  pass   detector gain
agc.ahold          sch   tt          0.27405   0.15..0.45 -       0.1241  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   ss          0.26958   0.15..0.45 -       0.1196  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   ff          0.28228   0.15..0.45 -       0.1323  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   sf          0.29973   0.15..0.45 -       0.1497  pass   reference: the clip a backstop above the held peak
agc.ahold          sch   fs           0.2429   0.15..0.45 -       0.0929  pass   reference: the clip a backstop above the held peak
agc.ahold          pex   tt          0.27334   0.15..0.45 -       0.1233  pass   reference: the clip a backstop above the held peak
agc.ahold          pex   ss          0.28056   0.15..0.45 -       0.1306  pass   reference: the clip a backstop above the held peak
agc.ahold          pex   ff          0.26492   0.15..0.45 -       0.1149  pass   reference: the clip a backstop above the held peak
agc.ahold          pex   sf          0.26833   0.15..0.45 -       0.1183  pass   reference: the clip a backstop above the held peak
agc.ahold          pex   fs           0.2687   0.15..0.45 -       0.1187  pass   reference: the clip a backstop above the held peak
agc.xchk_hold      sch   tt          0.97702     0.6..1.6 -        0.377  pass   cross-check
agc.xchk_hold      sch   ss          0.96107     0.6..1.6 -       0.3611  pass   cross-check
agc.xchk_hold      sch   ff           1.0064     0.6..1.6 -       0.4064  pass   cross-check
agc.xchk_hold      sch   sf           1.0685     0.6..1.6 -       0.4685  pass   cross-check
agc.xchk_hold      sch   fs          0.86596     0.6..1.6 -        0.266  pass   cross-check
agc.xchk_hold      pex   tt          0.97446     0.6..1.6 -       0.3745  pass   cross-check
agc.xchk_hold      pex   ss           1.0002     0.6..1.6 -       0.4002  pass   cross-check
agc.xchk_hold      pex   ff          0.94445     0.6..1.6 -       0.3444  pass   cross-check
agc.xchk_hold      pex   sf           0.9566     0.6..1.6 -       0.3566  pass   cross-check
agc.xchk_hold      pex   fs          0.95792     0.6..1.6 -       0.3579  pass   cross-check
agc.dc_reject      sch   tt          0.26255         -..5 %        4.737  pass   a DC never reads as amplitude
agc.dc_reject      sch   ss         0.038485         -..5 %        4.962  pass   a DC never reads as amplitude
agc.dc_reject      sch   ff          0.46196         -..5 %        4.538  pass   a DC never reads as amplitude
agc.dc_reject      sch   sf          0.23218         -..5 %        4.768  pass   a DC never reads as amplitude
agc.dc_reject      sch   fs          0.21784         -..5 %        4.782  pass   a DC never reads as amplitude
agc.dc_reject      pex   tt          0.56359         -..5 %        4.436  pass   a DC never reads as amplitude
agc.dc_reject      pex   ss          0.10633         -..5 %        4.894  pass   a DC never reads as amplitude
agc.dc_reject      pex   ff          0.98424         -..5 %        4.016  pass   a DC never reads as amplitude
agc.dc_reject      pex   sf          0.59966         -..5 %          4.4  pass   a DC never reads as amplitude
agc.dc_reject      pex   fs          0.42399         -..5 %        4.576  pass   a DC never reads as amplitude
agc.tau_z          sch   tt           1.5993    1.2..2.8 us       0.3993  pass   loop filter
agc.tau_z          sch   ss           1.3635    1.2..2.8 us       0.1635  pass   loop filter
agc.tau_z          sch   ff           1.7117    1.2..2.8 us       0.5117  pass   loop filter
agc.tau_z          sch   sf           1.7587    1.2..2.8 us       0.5587  pass   loop filter
agc.tau_z          sch   fs           1.1403    1.2..2.8 us     -0.05968  UNMET  loop filter
agc.tau_z          pex   tt           1.5472    1.2..2.8 us       0.3472  pass   loop filter
agc.tau_z          pex   ss           1.3429    1.2..2.8 us       0.1429  pass   loop filter
agc.tau_z          pex   ff           1.6242    1.2..2.8 us       0.4242  pass   loop filter
agc.tau_z          pex   sf           1.6682    1.2..2.8 us       0.4682  pass   loop filter
agc.tau_z          pex   fs            1.132    1.2..2.8 us     -0.06802  UNMET  loop filter
agc.xchk_tau       sch   tt          0.79961     0.6..1.4 -       0.1996  pass   cross-check
agc.xchk_tau       sch   ss          0.68167     0.6..1.4 -      0.08167  pass   cross-check
agc.xchk_tau       sch   ff          0.85577     0.6..1.4 -       0.2558  pass   cross-check
agc.xchk_tau       sch   sf          0.87928     0.6..1.4 -       0.2793  pass   cross-check
agc.xchk_tau       sch   fs          0.57011     0.6..1.4 -     -0.02989  UNMET  cross-check
agc.xchk_tau       pex   tt          0.77352     0.6..1.4 -       0.1735  pass   cross-check
agc.xchk_tau       pex   ss          0.67138     0.6..1.4 -      0.07138  pass   cross-check
agc.xchk_tau       pex   ff          0.81201     0.6..1.4 -        0.212  pass   cross-check
agc.xchk_tau       pex   sf          0.83405     0.6..1.4 -        0.234  pass   cross-check
agc.xchk_tau       pex   fs          0.56594     0.6..1.4 -     -0.03406  UNMET  cross-check
agc.xchk_ctot      sch   tt            2.775        -..10 %        7.225  pass   cross-check
agc.xchk_ctot      sch   ss          0.60418        -..10 %        9.396  pass   cross-check
agc.xchk_ctot      sch   ff           4.8521        -..10 %        5.148  pass   cross-check
agc.xchk_ctot      sch   sf           14.975        -..10 %       -4.975  UNMET  cross-check
agc.xchk_ctot      sch   fs           2.1248        -..10 %        7.875  pass   cross-check
agc.xchk_ctot      pex   tt           4.1912        -..10 %        5.809  pass   cross-check
agc.xchk_ctot      pex   ss           1.2163        -..10 %        8.784  pass   cross-check
agc.xchk_ctot      pex   ff           7.2022        -..10 %        2.798  pass   cross-check
agc.xchk_ctot      pex   sf           16.854        -..10 %       -6.854  UNMET  cross-check
agc.xchk_ctot      pex   fs           1.7622        -..10 %        8.238  pass   cross-check
agc.xchk_rz        sch   tt           13.659        -..25 %        11.34  pass   cross-check
agc.xchk_rz        sch   ss           16.808        -..25 %        8.192  pass   cross-check
agc.xchk_rz        sch   ff           9.4065        -..25 %        15.59  pass   cross-check
agc.xchk_rz        sch   sf           14.849        -..25 %        10.15  pass   cross-check
agc.xchk_rz        sch   fs           20.427        -..25 %        4.573  pass   cross-check
agc.xchk_rz        pex   tt           15.641        -..25 %        9.359  pass   cross-check
agc.xchk_rz        pex   ss           18.024        -..25 %        6.976  pass   cross-check
agc.xchk_rz        pex   ff           12.321        -..25 %        12.68  pass   cross-check
agc.xchk_rz        pex   sf           17.116        -..25 %        7.884  pass   cross-check
agc.xchk_rz        pex   fs            21.38        -..25 %         3.62  pass   cross-check
agc.mc_out_dc      sch   tt           1.5267        -..2 uA       0.4733  pass   in every run
agc.mc_out_dc      pex   tt           1.7546        -..2 uA       0.2454  pass   in every run
agc.mc_differ      sch   tt         0.055254    0.0001..- %      0.05515  pass   two runs differ
agc.mc_differ      pex   tt         0.025476    0.0001..- %      0.02538  pass   two runs differ
agc.area           lay   tt            23593       -..- um2            -  ok     reported
sign.magic_drc     lay   tt                0         -..0 -            0  pass   zero errors
sign.klayout_drc   lay   tt                0         -..0 -            0  pass   zero errors
sign.lvs           lay   tt                0         -..0 -            0  pass   match with sizes
sign.guard         lay   tt                0         -..0 -            0  pass   every device ringed
sign.ties          lay   tt                0         -..0 -            0  pass   every tie on its named net
agc.xchk_alpha_rest sch   tt         0.001043      -..0.01 -     0.008957  pass   cross-check
agc.xchk_alpha_rest sch   ss         0.000797      -..0.01 -     0.009203  pass   cross-check
agc.xchk_alpha_rest sch   ff         0.001208      -..0.01 -     0.008792  pass   cross-check
agc.xchk_alpha_rest sch   sf         0.001261      -..0.01 -     0.008739  pass   cross-check
agc.xchk_alpha_rest sch   fs         0.000712      -..0.01 -     0.009288  pass   cross-check
agc.xchk_alpha_rest pex   tt         0.000965      -..0.01 -     0.009035  pass   cross-check
agc.xchk_alpha_rest pex   ss         0.000748      -..0.01 -     0.009252  pass   cross-check
agc.xchk_alpha_rest pex   ff         0.001028      -..0.01 -     0.008972  pass   cross-check
agc.xchk_alpha_rest pex   sf          0.00099      -..0.01 -      0.00901  pass   cross-check
agc.xchk_alpha_rest pex   fs         0.000726      -..0.01 -     0.009274  pass   cross-check
agc.xchk_alpha_max sch   tt            2e-05      -..0.01 -      0.00998  pass   cross-check
agc.xchk_alpha_max sch   ss            2e-05      -..0.01 -      0.00998  pass   cross-check
agc.xchk_alpha_max sch   ff          1.3e-05      -..0.01 -     0.009987  pass   cross-check
agc.xchk_alpha_max sch   sf          1.6e-05      -..0.01 -     0.009984  pass   cross-check
agc.xchk_alpha_max sch   fs            1e-06      -..0.01 -     0.009999  pass   cross-check
agc.xchk_alpha_max pex   tt          1.8e-05      -..0.01 -     0.009982  pass   cross-check
agc.xchk_alpha_max pex   ss          1.8e-05      -..0.01 -     0.009982  pass   cross-check
agc.xchk_alpha_max pex   ff          2.3e-05      -..0.01 -     0.009977  pass   cross-check
agc.xchk_alpha_max pex   sf          2.3e-05      -..0.01 -     0.009977  pass   cross-check
agc.xchk_alpha_max pex   fs          6.4e-05      -..0.01 -     0.009936  pass   cross-check
agc.xchk_alpha_min sch   tt          0.33154        -..10 %        9.668  pass   cross-check
agc.xchk_alpha_min sch   ss         0.089617        -..10 %         9.91  pass   cross-check
agc.xchk_alpha_min sch   ff          0.53595        -..10 %        9.464  pass   cross-check
agc.xchk_alpha_min sch   sf           2.3368        -..10 %        7.663  pass   cross-check
agc.xchk_alpha_min sch   fs          0.01212        -..10 %        9.988  pass   cross-check
agc.xchk_alpha_min pex   tt          0.50902        -..10 %        9.491  pass   cross-check
agc.xchk_alpha_min pex   ss         0.029419        -..10 %        9.971  pass   cross-check
agc.xchk_alpha_min pex   ff           0.4081        -..10 %        9.592  pass   cross-check
agc.xchk_alpha_min pex   sf           1.3881        -..10 %        8.612  pass   cross-check
agc.xchk_alpha_min pex   fs          0.45511        -..10 %        9.545  pass   cross-check
agc.xchk_out_dc    sch   tt          2.5e-05     -..0.05 uA      0.04998  pass   cross-check
agc.xchk_out_dc    sch   ss            1e-05     -..0.05 uA      0.04999  pass   cross-check
agc.xchk_out_dc    sch   ff          6.4e-05     -..0.05 uA      0.04994  pass   cross-check
agc.xchk_out_dc    sch   sf          6.7e-05     -..0.05 uA      0.04993  pass   cross-check
agc.xchk_out_dc    sch   fs            2e-05     -..0.05 uA      0.04998  pass   cross-check
agc.xchk_out_dc    pex   tt          5.8e-05     -..0.05 uA      0.04994  pass   cross-check
agc.xchk_out_dc    pex   ss          3.1e-05     -..0.05 uA      0.04997  pass   cross-check
agc.xchk_out_dc    pex   ff         0.000115     -..0.05 uA      0.04989  pass   cross-check
agc.xchk_out_dc    pex   sf         0.000113     -..0.05 uA      0.04989  pass   cross-check
agc.xchk_out_dc    pex   fs            4e-05     -..0.05 uA      0.04996  pass   cross-check
agc.xchk_idd       sch   tt          0.48977         -..8 %         7.51  pass   cross-check
agc.xchk_idd       sch   ss           0.8988         -..8 %        7.101  pass   cross-check
agc.xchk_idd       sch   ff          0.39501         -..8 %        7.605  pass   cross-check
agc.xchk_idd       sch   sf           4.9406         -..8 %        3.059  pass   cross-check
agc.xchk_idd       sch   fs            4.925         -..8 %        3.075  pass   cross-check
agc.xchk_idd       pex   tt          0.48977         -..8 %         7.51  pass   cross-check
agc.xchk_idd       pex   ss           0.6417         -..8 %        7.358  pass   cross-check
agc.xchk_idd       pex   ff          0.71607         -..8 %        7.284  pass   cross-check
agc.xchk_idd       pex   sf           4.0895         -..8 %        3.911  pass   cross-check
agc.xchk_idd       pex   fs            4.224         -..8 %        3.776  pass   cross-check
agc.xchk_dc_reject sch   tt          0.60561        -..25 %        24.39  pass   cross-check
agc.xchk_dc_reject sch   ss         0.046639        -..25 %        24.95  pass   cross-check
agc.xchk_dc_reject sch   ff          0.52429        -..25 %        24.48  pass   cross-check
agc.xchk_dc_reject sch   sf          0.57561        -..25 %        24.42  pass   cross-check
agc.xchk_dc_reject sch   fs           9.6636        -..25 %        15.34  pass   cross-check
agc.xchk_dc_reject pex   tt           3.1546        -..25 %        21.85  pass   cross-check
agc.xchk_dc_reject pex   ss          0.24812        -..25 %        24.75  pass   cross-check
agc.xchk_dc_reject pex   ff            5.752        -..25 %        19.25  pass   cross-check
agc.xchk_dc_reject pex   sf           4.9968        -..25 %           20  pass   cross-check
agc.xchk_dc_reject pex   fs           5.2367        -..25 %        19.76  pass   cross-check
```
