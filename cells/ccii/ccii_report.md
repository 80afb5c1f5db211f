# ccii: measured figures

Written by `ipqosc flow` (schematic and extracted netlists at the corners of spec/corners.tsv; limits from spec/spec.tsv; the rows of ccii).

```
row                stage corner     measured          limit       margin  result figure
cc.beta            sch   tt          0.98715    0.97..1.0 -      0.01285  pass   issue 5 milestone
cc.beta            sch   ss          0.98294    0.97..1.0 -      0.01294  pass   issue 5 milestone
cc.beta            sch   ff          0.98909    0.97..1.0 -      0.01091  pass   issue 5 milestone
cc.beta            sch   sf          0.99537    0.97..1.0 -     0.004633  pass   issue 5 milestone
cc.beta            sch   fs          0.97996    0.97..1.0 -      0.00996  pass   issue 5 milestone
cc.beta            pex   tt          0.98717    0.97..1.0 -      0.01283  pass   issue 5 milestone
cc.beta            pex   ss          0.98294    0.97..1.0 -      0.01294  pass   issue 5 milestone
cc.beta            pex   ff          0.98914    0.97..1.0 -      0.01086  pass   issue 5 milestone
cc.beta            pex   sf          0.99586    0.97..1.0 -     0.004136  pass   issue 5 milestone
cc.beta            pex   fs          0.97987    0.97..1.0 -     0.009866  pass   issue 5 milestone
cc.beta_ph         sch   tt          0.80974     -..1.5 deg       0.6903  pass   issue 5 milestone
cc.beta_ph         sch   ss           1.1219     -..1.5 deg       0.3781  pass   issue 5 milestone
cc.beta_ph         sch   ff          0.62303     -..1.5 deg        0.877  pass   issue 5 milestone
cc.beta_ph         sch   sf           1.0974     -..1.5 deg       0.4026  pass   issue 5 milestone
cc.beta_ph         sch   fs           1.1631     -..1.5 deg       0.3369  pass   issue 5 milestone
cc.beta_ph         pex   tt           1.2342     -..1.5 deg       0.2658  pass   issue 5 milestone
cc.beta_ph         pex   ss           1.7221     -..1.5 deg      -0.2221  UNMET  issue 5 milestone
cc.beta_ph         pex   ff           0.9357     -..1.5 deg       0.5643  pass   issue 5 milestone
cc.beta_ph         pex   sf           1.3604     -..1.5 deg       0.1396  pass   issue 5 milestone
cc.beta_ph         pex   fs            1.798     -..1.5 deg       -0.298  UNMET  issue 5 milestone
cc.alpha           sch   tt           1.0028   0.98..1.02 -       0.0172  pass   issue 5 milestone
cc.alpha           sch   ss           1.0036   0.98..1.02 -      0.01637  pass   issue 5 milestone
cc.alpha           sch   ff           1.0026   0.98..1.02 -      0.01743  pass   issue 5 milestone
cc.alpha           sch   sf            1.003   0.98..1.02 -      0.01705  pass   issue 5 milestone
cc.alpha           sch   fs           1.0028   0.98..1.02 -      0.01719  pass   issue 5 milestone
cc.alpha           pex   tt           1.0029   0.98..1.02 -      0.01715  pass   issue 5 milestone
cc.alpha           pex   ss           1.0037   0.98..1.02 -      0.01632  pass   issue 5 milestone
cc.alpha           pex   ff           1.0026   0.98..1.02 -       0.0174  pass   issue 5 milestone
cc.alpha           pex   sf            1.003   0.98..1.02 -      0.01695  pass   issue 5 milestone
cc.alpha           pex   fs           1.0029   0.98..1.02 -       0.0171  pass   issue 5 milestone
cc.alpha_ph        sch   tt         0.061858     -..0.5 deg       0.4381  pass   issue 5 milestone
cc.alpha_ph        sch   ss         0.087547     -..0.5 deg       0.4125  pass   issue 5 milestone
cc.alpha_ph        sch   ff           0.0527     -..0.5 deg       0.4473  pass   issue 5 milestone
cc.alpha_ph        sch   sf           0.2471     -..0.5 deg       0.2529  pass   issue 5 milestone
cc.alpha_ph        sch   fs         0.062705     -..0.5 deg       0.4373  pass   issue 5 milestone
cc.alpha_ph        pex   tt          0.34375     -..0.5 deg       0.1563  pass   issue 5 milestone
cc.alpha_ph        pex   ss          0.37683     -..0.5 deg       0.1232  pass   issue 5 milestone
cc.alpha_ph        pex   ff          0.33073     -..0.5 deg       0.1693  pass   issue 5 milestone
cc.alpha_ph        pex   sf          0.58624     -..0.5 deg     -0.08624  UNMET  issue 5 milestone
cc.alpha_ph        pex   fs           0.3439     -..0.5 deg       0.1561  pass   issue 5 milestone
cc.gain            sch   tt          0.98991 0.9229..1.02 -      0.03009  pass   issue 5 milestone
cc.gain            sch   ss          0.98651 0.9229..1.02 -      0.03349  pass   issue 5 milestone
cc.gain            sch   ff          0.99163 0.9229..1.02 -      0.02837  pass   issue 5 milestone
cc.gain            sch   sf          0.99831 0.9229..1.02 -      0.02169  pass   issue 5 milestone
cc.gain            sch   fs          0.98272 0.9229..1.02 -      0.03728  pass   issue 5 milestone
cc.gain            pex   tt          0.98998 0.9229..1.02 -      0.03002  pass   issue 5 milestone
cc.gain            pex   ss          0.98656 0.9229..1.02 -      0.03344  pass   issue 5 milestone
cc.gain            pex   ff           0.9917 0.9229..1.02 -       0.0283  pass   issue 5 milestone
cc.gain            pex   sf           0.9989 0.9229..1.02 -       0.0211  pass   issue 5 milestone
cc.gain            pex   fs          0.98271 0.9229..1.02 -      0.03729  pass   issue 5 milestone
cc.rx              sch   tt           67.419     -..150 ohm        82.58  pass   issue 5 milestone
cc.rx              sch   ss           96.511     -..150 ohm        53.49  pass   issue 5 milestone
cc.rx              sch   ff           56.002     -..150 ohm           94  pass   issue 5 milestone
cc.rx              sch   sf            63.18     -..150 ohm        86.82  pass   issue 5 milestone
cc.rx              sch   fs           117.35     -..150 ohm        32.65  pass   issue 5 milestone
cc.rx              pex   tt           66.904     -..150 ohm         83.1  pass   issue 5 milestone
cc.rx              pex   ss            95.39     -..150 ohm        54.61  pass   issue 5 milestone
cc.rx              pex   ff           55.624     -..150 ohm        94.38  pass   issue 5 milestone
cc.rx              pex   sf           60.964     -..150 ohm        89.04  pass   issue 5 milestone
cc.rx              pex   fs           116.68     -..150 ohm        33.32  pass   issue 5 milestone
cc.rz              sch   tt             1134  567.4..- kohm        566.6  pass   issue 5 milestone
cc.rz              sch   ss           464.97  567.4..- kohm       -102.4  UNMET  issue 5 milestone
cc.rz              sch   ff           1385.9  567.4..- kohm        818.5  pass   issue 5 milestone
cc.rz              sch   sf           1029.5  567.4..- kohm        462.1  pass   issue 5 milestone
cc.rz              sch   fs           966.54  567.4..- kohm        399.1  pass   issue 5 milestone
cc.rz              pex   tt             1134  567.4..- kohm        566.6  pass   issue 5 milestone
cc.rz              pex   ss           465.73  567.4..- kohm       -101.7  UNMET  issue 5 milestone
cc.rz              pex   ff           1385.6  567.4..- kohm        818.2  pass   issue 5 milestone
cc.rz              pex   sf           1029.8  567.4..- kohm        462.4  pass   issue 5 milestone
cc.rz              pex   fs           999.25  567.4..- kohm        431.8  pass   issue 5 milestone
cc.lin             sch   tt              380    333.3..- mV         46.7  pass   issue 5 milestone
cc.lin             sch   ss              270    333.3..- mV        -63.3  UNMET  issue 5 milestone
cc.lin             sch   ff              380    333.3..- mV         46.7  pass   issue 5 milestone
cc.lin             sch   sf              310    333.3..- mV        -23.3  UNMET  issue 5 milestone
cc.lin             sch   fs              160    333.3..- mV       -173.3  UNMET  issue 5 milestone
cc.lin             pex   tt              380    333.3..- mV         46.7  pass   issue 5 milestone
cc.lin             pex   ss              280    333.3..- mV        -53.3  UNMET  issue 5 milestone
cc.lin             pex   ff              380    333.3..- mV         46.7  pass   issue 5 milestone
cc.lin             pex   sf              300    333.3..- mV        -33.3  UNMET  issue 5 milestone
cc.lin             pex   fs              170    333.3..- mV       -163.3  UNMET  issue 5 milestone
cc.ix              sch   tt           26.863    25.23..- uA        1.633  pass   issue 5 milestone
cc.ix              sch   ss           27.311    25.23..- uA        2.081  pass   issue 5 milestone
cc.ix              sch   ff             25.2    25.23..- uA      -0.0302  UNMET  issue 5 milestone
cc.ix              sch   sf           25.785    25.23..- uA       0.5552  pass   issue 5 milestone
cc.ix              sch   fs           26.656    25.23..- uA        1.426  pass   issue 5 milestone
cc.ix              pex   tt           26.863    25.23..- uA        1.633  pass   issue 5 milestone
cc.ix              pex   ss           27.307    25.23..- uA        2.077  pass   issue 5 milestone
cc.ix              pex   ff           25.266    25.23..- uA       0.0358  pass   issue 5 milestone
cc.ix              pex   sf           25.781    25.23..- uA       0.5512  pass   issue 5 milestone
cc.ix              pex   fs           26.534    25.23..- uA        1.304  pass   issue 5 milestone
cc.vos             sch   tt          0.67543       -..10 mV        9.325  pass   issue 5 milestone
cc.vos             sch   ss          0.95708       -..10 mV        9.043  pass   issue 5 milestone
cc.vos             sch   ff          0.52806       -..10 mV        9.472  pass   issue 5 milestone
cc.vos             sch   sf          0.33447       -..10 mV        9.666  pass   issue 5 milestone
cc.vos             sch   fs           1.2372       -..10 mV        8.763  pass   issue 5 milestone
cc.vos             pex   tt          0.67544       -..10 mV        9.325  pass   issue 5 milestone
cc.vos             pex   ss          0.93288       -..10 mV        9.067  pass   issue 5 milestone
cc.vos             pex   ff          0.54551       -..10 mV        9.454  pass   issue 5 milestone
cc.vos             pex   sf          0.31936       -..10 mV        9.681  pass   issue 5 milestone
cc.vos             pex   fs           1.1926       -..10 mV        8.807  pass   issue 5 milestone
cc.pm              sch   tt           44.919      60..- deg       -15.08  UNMET  issue 5 milestone
cc.pm              sch   ss           52.585      60..- deg       -7.415  UNMET  issue 5 milestone
cc.pm              sch   ff           39.218      60..- deg       -20.78  UNMET  issue 5 milestone
cc.pm              sch   sf            62.04      60..- deg         2.04  pass   issue 5 milestone
cc.pm              sch   fs           52.489      60..- deg       -7.511  UNMET  issue 5 milestone
cc.pm              pex   tt           37.317      60..- deg       -22.68  UNMET  issue 5 milestone
cc.pm              pex   ss           46.809      60..- deg       -13.19  UNMET  issue 5 milestone
cc.pm              pex   ff           30.387      60..- deg       -29.61  UNMET  issue 5 milestone
cc.pm              pex   sf           49.463      60..- deg       -10.54  UNMET  issue 5 milestone
cc.pm              pex   fs           48.046      60..- deg       -11.95  UNMET  issue 5 milestone
cc.idd             sch   tt          0.14364      -..0.3 mA       0.1564  pass   issue 5 milestone
cc.idd             sch   ss          0.14212      -..0.3 mA       0.1579  pass   issue 5 milestone
cc.idd             sch   ff          0.14522      -..0.3 mA       0.1548  pass   issue 5 milestone
cc.idd             sch   sf          0.12285      -..0.3 mA       0.1771  pass   issue 5 milestone
cc.idd             sch   fs            0.149      -..0.3 mA        0.151  pass   issue 5 milestone
cc.idd             pex   tt          0.14364      -..0.3 mA       0.1564  pass   issue 5 milestone
cc.idd             pex   ss           0.1421      -..0.3 mA       0.1579  pass   issue 5 milestone
cc.idd             pex   ff          0.14522      -..0.3 mA       0.1548  pass   issue 5 milestone
cc.idd             pex   sf          0.12269      -..0.3 mA       0.1773  pass   issue 5 milestone
cc.idd             pex   fs          0.14895      -..0.3 mA       0.1511  pass   issue 5 milestone
cc.bw              sch   tt           349.37       -..- MHz            -  info   reported
cc.bw              sch   ss           237.55       -..- MHz            -  info   reported
cc.bw              sch   ff           495.91       -..- MHz            -  info   reported
cc.bw              sch   sf           244.38       -..- MHz            -  info   reported
cc.bw              sch   fs           226.73       -..- MHz            -  info   reported
cc.bw              pex   tt            199.5       -..- MHz            -  info   reported
cc.bw              pex   ss           152.08       -..- MHz            -  info   reported
cc.bw              pex   ff            242.6       -..- MHz            -  info   reported
cc.bw              pex   sf           158.72       -..- MHz            -  info   reported
cc.bw              pex   fs           146.22       -..- MHz            -  info   reported
cc.thd_x           sch   tt          0.39568         -..- %            -  info   reported
cc.thd_x           sch   ss          0.61853         -..- %            -  info   reported
cc.thd_x           sch   ff          0.42055         -..- %            -  info   reported
cc.thd_x           sch   sf           1.9136         -..- %            -  info   reported
cc.thd_x           sch   fs          0.95986         -..- %            -  info   reported
cc.thd_x           pex   tt          0.59419         -..- %            -  info   reported
cc.thd_x           pex   ss          0.86634         -..- %            -  info   reported
cc.thd_x           pex   ff          0.62505         -..- %            -  info   reported
cc.thd_x           pex   sf           2.6458         -..- %            -  info   reported
cc.thd_x           pex   fs           1.1831         -..- %            -  info   reported
cc.thd_z           sch   tt          0.39143         -..- %            -  info   reported
cc.thd_z           sch   ss          0.60549         -..- %            -  info   reported
cc.thd_z           sch   ff          0.42012         -..- %            -  info   reported
cc.thd_z           sch   sf           1.8632         -..- %            -  info   reported
cc.thd_z           sch   fs          0.96912         -..- %            -  info   reported
cc.thd_z           pex   tt          0.58823         -..- %            -  info   reported
cc.thd_z           pex   ss          0.84245         -..- %            -  info   reported
cc.thd_z           pex   ff          0.62829         -..- %            -  info   reported
cc.thd_z           pex   sf           2.5759         -..- %            -  info   reported
cc.thd_z           pex   fs           1.1865         -..- %            -  info   reported
cc.overshoot       sch   tt           19.976         -..- %            -  info   reported
cc.overshoot       sch   ss           16.357         -..- %            -  info   reported
cc.overshoot       sch   ff           12.008         -..- %            -  info   reported
cc.overshoot       sch   sf           10.421         -..- %            -  info   reported
cc.overshoot       sch   fs           16.206         -..- %            -  info   reported
cc.overshoot       pex   tt           22.685         -..- %            -  info   reported
cc.overshoot       pex   ss           15.211         -..- %            -  info   reported
cc.overshoot       pex   ff           21.447         -..- %            -  info   reported
cc.overshoot       pex   sf           20.558         -..- %            -  info   reported
cc.overshoot       pex   fs           14.617         -..- %            -  info   reported
cc.xchk_rx         sch   tt         0.035616        -..10 %        9.964  pass   cross-check
cc.xchk_rx         sch   ss         0.047675        -..10 %        9.952  pass   cross-check
cc.xchk_rx         sch   ff         0.039797        -..10 %         9.96  pass   cross-check
cc.xchk_rx         sch   sf         0.037429        -..10 %        9.963  pass   cross-check
cc.xchk_rx         sch   fs          0.04377        -..10 %        9.956  pass   cross-check
cc.xchk_rx         pex   tt         0.035616        -..10 %        9.964  pass   cross-check
cc.xchk_rx         pex   ss         0.047728        -..10 %        9.952  pass   cross-check
cc.xchk_rx         pex   ff         0.039663        -..10 %         9.96  pass   cross-check
cc.xchk_rx         pex   sf         0.037246        -..10 %        9.963  pass   cross-check
cc.xchk_rx         pex   fs         0.045419        -..10 %        9.955  pass   cross-check
cc.xchk_alpha      sch   tt        0.0039887         -..3 %        2.996  pass   cross-check
cc.xchk_alpha      sch   ss        0.0049817         -..3 %        2.995  pass   cross-check
cc.xchk_alpha      sch   ff        0.0019948         -..3 %        2.998  pass   cross-check
cc.xchk_alpha      sch   sf        0.0019942         -..3 %        2.998  pass   cross-check
cc.xchk_alpha      sch   fs        0.0059828         -..3 %        2.994  pass   cross-check
cc.xchk_alpha      pex   tt       0.00099717         -..3 %        2.999  pass   cross-check
cc.xchk_alpha      pex   ss                0         -..3 %            3  pass   cross-check
cc.xchk_alpha      pex   ff       0.00099742         -..3 %        2.999  pass   cross-check
cc.xchk_alpha      pex   sf         0.011965         -..3 %        2.988  pass   cross-check
cc.xchk_alpha      pex   fs        0.0029914         -..3 %        2.997  pass   cross-check
cc.xchk_ph         sch   tt         0.000727     -..0.5 deg       0.4993  pass   cross-check
cc.xchk_ph         sch   ss          0.00234     -..0.5 deg       0.4977  pass   cross-check
cc.xchk_ph         sch   ff         0.000405     -..0.5 deg       0.4996  pass   cross-check
cc.xchk_ph         sch   sf          0.00286     -..0.5 deg       0.4971  pass   cross-check
cc.xchk_ph         sch   fs          0.00223     -..0.5 deg       0.4978  pass   cross-check
cc.xchk_ph         pex   tt           0.0008     -..0.5 deg       0.4992  pass   cross-check
cc.xchk_ph         pex   ss          0.00306     -..0.5 deg       0.4969  pass   cross-check
cc.xchk_ph         pex   ff         0.000406     -..0.5 deg       0.4996  pass   cross-check
cc.xchk_ph         pex   sf          0.00312     -..0.5 deg       0.4969  pass   cross-check
cc.xchk_ph         pex   fs          0.00289     -..0.5 deg       0.4971  pass   cross-check
cc.xchk_ilim       sch   tt           11.096        -..20 %        8.904  pass   cross-check
cc.xchk_ilim       sch   ss           10.176        -..20 %        9.824  pass   cross-check
cc.xchk_ilim       sch   ff           12.785        -..20 %        7.215  pass   cross-check
cc.xchk_ilim       sch   sf           13.826        -..20 %        6.174  pass   cross-check
cc.xchk_ilim       sch   fs           7.4415        -..20 %        12.56  pass   cross-check
cc.xchk_ilim       pex   tt           15.007        -..20 %        4.993  pass   cross-check
cc.xchk_ilim       pex   ss           14.461        -..20 %        5.539  pass   cross-check
cc.xchk_ilim       pex   ff           15.855        -..20 %        4.145  pass   cross-check
cc.xchk_ilim       pex   sf           27.223        -..20 %       -7.223  UNMET  cross-check
cc.xchk_ilim       pex   fs           12.068        -..20 %        7.932  pass   cross-check
cc.xchk_pm         sch   tt           3.0167      -..20 deg        16.98  pass   cross-check
cc.xchk_pm         sch   ss           2.2398      -..20 deg        17.76  pass   cross-check
cc.xchk_pm         sch   ff           4.6345      -..20 deg        15.37  pass   cross-check
cc.xchk_pm         sch   sf           3.9464      -..20 deg        16.05  pass   cross-check
cc.xchk_pm         sch   fs           2.4559      -..20 deg        17.54  pass   cross-check
cc.xchk_pm         pex   tt           2.0852      -..20 deg        17.91  pass   cross-check
cc.xchk_pm         pex   ss           0.1973      -..20 deg         19.8  pass   cross-check
cc.xchk_pm         pex   ff            4.126      -..20 deg        15.87  pass   cross-check
cc.xchk_pm         pex   sf           0.1363      -..20 deg        19.86  pass   cross-check
cc.xchk_pm         pex   fs           0.3268      -..20 deg        19.67  pass   cross-check
cc.xchk_idd        sch   tt           2.2884        -..25 %        22.71  pass   cross-check
cc.xchk_idd        sch   ss           3.3177        -..25 %        21.68  pass   cross-check
cc.xchk_idd        sch   ff           1.2143        -..25 %        23.79  pass   cross-check
cc.xchk_idd        sch   sf           16.427        -..25 %        8.573  pass   cross-check
cc.xchk_idd        sch   fs           1.3612        -..25 %        23.64  pass   cross-check
cc.xchk_idd        pex   tt           2.2884        -..25 %        22.71  pass   cross-check
cc.xchk_idd        pex   ss           3.3333        -..25 %        21.67  pass   cross-check
cc.xchk_idd        pex   ff           1.2116        -..25 %        23.79  pass   cross-check
cc.xchk_idd        pex   sf           16.534        -..25 %        8.466  pass   cross-check
cc.xchk_idd        pex   fs           1.3252        -..25 %        23.67  pass   cross-check
cc.mc_vos          sch   tt           19.769        -..- mV            -  info   reported
cc.mc_vos          pex   tt           16.519        -..- mV            -  info   reported
cc.mc_beta         sch   tt          0.98671         -..- -            -  info   reported
cc.mc_beta         pex   tt          0.98673         -..- -            -  info   reported
cc.mc_alpha        sch   tt             1.47         -..- %            -  info   reported
cc.mc_alpha        pex   tt            1.959         -..- %            -  info   reported
cc.mc_sym          sch   tt           8.1608         -..- %            -  info   reported
cc.mc_sym          pex   tt           7.0231         -..- %            -  info   reported
cc.mc_fails        sch   tt                3         -..- -            -  info   reported
cc.mc_fails        pex   tt                3         -..- -            -  info   reported
cc.fu              sch   tt           228.71       -..- MHz            -  info   reported
cc.fu              sch   ss           166.89       -..- MHz            -  info   reported
cc.fu              sch   ff           288.85       -..- MHz            -  info   reported
cc.fu              sch   sf            149.8       -..- MHz            -  info   reported
cc.fu              sch   fs           161.71       -..- MHz            -  info   reported
cc.fu              pex   tt           138.45       -..- MHz            -  info   reported
cc.fu              pex   ss           102.52       -..- MHz            -  info   reported
cc.fu              pex   ff           173.71       -..- MHz            -  info   reported
cc.fu              pex   sf           89.665       -..- MHz            -  info   reported
cc.fu              pex   fs           100.34       -..- MHz            -  info   reported
cc.gm              sch   tt           7.2154        -..- dB            -  info   reported
cc.gm              sch   ss           8.3849        -..- dB            -  info   reported
cc.gm              sch   ff           6.5383        -..- dB            -  info   reported
cc.gm              sch   sf           12.388        -..- dB            -  info   reported
cc.gm              sch   fs           7.9641        -..- dB            -  info   reported
cc.gm              pex   tt            7.669        -..- dB            -  info   reported
cc.gm              pex   ss           9.4711        -..- dB            -  info   reported
cc.gm              pex   ff           6.5404        -..- dB            -  info   reported
cc.gm              pex   sf           11.348        -..- dB            -  info   reported
cc.gm              pex   fs           9.4801        -..- dB            -  info   reported
cc.xchk_pm_step    sch   tt           3.0167       -..7 deg        3.983  pass   cross-check
cc.xchk_pm_step    sch   ss           2.2398       -..7 deg         4.76  pass   cross-check
cc.xchk_pm_step    sch   ff           4.6345       -..7 deg        2.366  pass   cross-check
cc.xchk_pm_step    sch   sf           3.9464       -..7 deg        3.054  pass   cross-check
cc.xchk_pm_step    sch   fs           2.4559       -..7 deg        4.544  pass   cross-check
cc.xchk_pm_step    pex   tt           2.0852       -..7 deg        4.915  pass   cross-check
cc.xchk_pm_step    pex   ss           0.1973       -..7 deg        6.803  pass   cross-check
cc.xchk_pm_step    pex   ff            4.126       -..7 deg        2.874  pass   cross-check
cc.xchk_pm_step    pex   sf           0.1363       -..7 deg        6.864  pass   cross-check
cc.xchk_pm_step    pex   fs           0.3268       -..7 deg        6.673  pass   cross-check
cc.mcg_vos         sch   tt           19.769       -..10 mV       -9.769  UNMET  issue 15
cc.mcg_vos         pex   tt           16.519       -..10 mV       -6.519  UNMET  issue 15
cc.mcg_alpha       sch   tt           1.0147   0.98..1.02 -       0.0053  pass   issue 15
cc.mcg_alpha       pex   tt           1.0196   0.98..1.02 -      0.00041  pass   issue 15
cc.mcg_ix          sch   tt           26.152    25.23..- uA       0.9217  pass   issue 15
cc.mcg_ix          pex   tt           25.481    25.23..- uA       0.2512  pass   issue 15
cc.mc_differ       sch   tt           6.7675     0.01..- mV        6.757  pass   issue 15
cc.mc_differ       pex   tt           5.7339     0.01..- mV        5.724  pass   issue 15
cc.area            lay   tt           3429.9       -..- um2            -  ok     reported
sign.magic_drc     lay   tt                0         -..0 -            0  pass   zero errors
sign.klayout_drc   lay   tt                0         -..0 -            0  pass   zero errors
sign.lvs           lay   tt                0         -..0 -            0  pass   match with sizes
sign.guard         lay   tt                0         -..0 -            0  pass   every device ringed
sign.ties          lay   tt                0         -..0 -            0  pass   every tie on its named net
```

Notes (sch, run/ccii/sch.notes):

```
mc: 1 bias point(s) x 30 runs, 3 failing
  bias 1 run 3 seed 4245: offset 19.8 mV
  bias 1 run 6 seed 4248: offset -12.2 mV
  bias 1 run 8 seed 4250: offset 13 mV
```

Notes (pex, run/ccii/pex.notes):

```
mc: 1 bias point(s) x 30 runs, 3 failing
  bias 1 run 5 seed 4247: offset 16.5 mV
  bias 1 run 8 seed 4250: offset 10.1 mV
  bias 1 run 20 seed 4262: offset 10.1 mV
```
