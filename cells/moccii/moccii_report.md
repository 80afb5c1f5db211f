# moccii: measured figures

Written by `ipqosc flow` (schematic and extracted netlists at the corners of spec/corners.tsv; limits from spec/spec.tsv; the rows of moccii).

```
row                stage corner     measured          limit       margin  result figure
cc.beta            sch   tt          0.97838    0.97..1.0 -     0.008385  pass   issue 5 milestone
cc.beta            sch   ss          0.97345    0.97..1.0 -     0.003449  pass   issue 5 milestone
cc.beta            sch   ff          0.98129    0.97..1.0 -      0.01129  pass   issue 5 milestone
cc.beta            sch   sf          0.98532    0.97..1.0 -      0.01468  pass   issue 5 milestone
cc.beta            sch   fs          0.97166    0.97..1.0 -     0.001657  pass   issue 5 milestone
cc.beta            pex   tt          0.97754    0.97..1.0 -     0.007537  pass   issue 5 milestone
cc.beta            pex   ss          0.97169    0.97..1.0 -     0.001689  pass   issue 5 milestone
cc.beta            pex   ff           0.9809    0.97..1.0 -       0.0109  pass   issue 5 milestone
cc.beta            pex   sf          0.98559    0.97..1.0 -      0.01441  pass   issue 5 milestone
cc.beta            pex   fs           0.9694    0.97..1.0 -    -0.000595  UNMET  issue 5 milestone
cc.beta_ph         sch   tt           2.7596     -..1.5 deg        -1.26  UNMET  issue 5 milestone
cc.beta_ph         sch   ss           3.5594     -..1.5 deg       -2.059  UNMET  issue 5 milestone
cc.beta_ph         sch   ff           2.2407     -..1.5 deg      -0.7407  UNMET  issue 5 milestone
cc.beta_ph         sch   sf           3.3813     -..1.5 deg       -1.881  UNMET  issue 5 milestone
cc.beta_ph         sch   fs           3.5795     -..1.5 deg       -2.079  UNMET  issue 5 milestone
cc.beta_ph         pex   tt           4.2785     -..1.5 deg       -2.779  UNMET  issue 5 milestone
cc.beta_ph         pex   ss            5.635     -..1.5 deg       -4.135  UNMET  issue 5 milestone
cc.beta_ph         pex   ff           3.3852     -..1.5 deg       -1.885  UNMET  issue 5 milestone
cc.beta_ph         pex   sf           4.7066     -..1.5 deg       -3.207  UNMET  issue 5 milestone
cc.beta_ph         pex   fs           5.7052     -..1.5 deg       -4.205  UNMET  issue 5 milestone
cc.alpha           sch   tt           1.0046   0.98..1.02 -      0.01541  pass   issue 5 milestone
cc.alpha           sch   ss           1.0073   0.98..1.02 -       0.0127  pass   issue 5 milestone
cc.alpha           sch   ff           1.0027   0.98..1.02 -      0.01726  pass   issue 5 milestone
cc.alpha           sch   sf          0.97721   0.98..1.02 -    -0.002788  UNMET  issue 5 milestone
cc.alpha           sch   fs           1.0106   0.98..1.02 -      0.00943  pass   issue 5 milestone
cc.alpha           pex   tt           1.0059   0.98..1.02 -       0.0141  pass   issue 5 milestone
cc.alpha           pex   ss            1.009   0.98..1.02 -      0.01096  pass   issue 5 milestone
cc.alpha           pex   ff           1.0037   0.98..1.02 -      0.01627  pass   issue 5 milestone
cc.alpha           pex   sf           0.9765   0.98..1.02 -    -0.003503  UNMET  issue 5 milestone
cc.alpha           pex   fs           1.0125   0.98..1.02 -      0.00755  pass   issue 5 milestone
cc.alpha_ph        sch   tt             0.36     -..0.5 deg         0.14  pass   issue 5 milestone
cc.alpha_ph        sch   ss            0.521     -..0.5 deg       -0.021  UNMET  issue 5 milestone
cc.alpha_ph        sch   ff            0.235     -..0.5 deg        0.265  pass   issue 5 milestone
cc.alpha_ph        sch   sf          0.24722     -..0.5 deg       0.2528  pass   issue 5 milestone
cc.alpha_ph        sch   fs            0.382     -..0.5 deg        0.118  pass   issue 5 milestone
cc.alpha_ph        pex   tt            0.502     -..0.5 deg       -0.002  UNMET  issue 5 milestone
cc.alpha_ph        pex   ss             0.78     -..0.5 deg        -0.28  UNMET  issue 5 milestone
cc.alpha_ph        pex   ff          0.44361     -..0.5 deg      0.05639  pass   issue 5 milestone
cc.alpha_ph        pex   sf          0.71822     -..0.5 deg      -0.2182  UNMET  issue 5 milestone
cc.alpha_ph        pex   fs            0.609     -..0.5 deg       -0.109  UNMET  issue 5 milestone
cc.gain            sch   tt          0.98985 0.9229..1.02 -      0.03015  pass   issue 5 milestone
cc.gain            sch   ss          0.98763 0.9229..1.02 -      0.03237  pass   issue 5 milestone
cc.gain            sch   ff          0.99147 0.9229..1.02 -      0.02853  pass   issue 5 milestone
cc.gain            sch   sf          0.99839 0.9229..1.02 -      0.02161  pass   issue 5 milestone
cc.gain            sch   fs          0.98934 0.9229..1.02 -      0.03066  pass   issue 5 milestone
cc.gain            pex   tt          0.99058 0.9229..1.02 -      0.02942  pass   issue 5 milestone
cc.gain            pex   ss          0.98798 0.9229..1.02 -      0.03202  pass   issue 5 milestone
cc.gain            pex   ff          0.99157 0.9229..1.02 -      0.02843  pass   issue 5 milestone
cc.gain            pex   sf          0.99935 0.9229..1.02 -      0.02065  pass   issue 5 milestone
cc.gain            pex   fs          0.98994 0.9229..1.02 -      0.03006  pass   issue 5 milestone
cc.rx              sch   tt           106.48     -..150 ohm        43.52  pass   issue 5 milestone
cc.rx              sch   ss           132.44     -..150 ohm        17.56  pass   issue 5 milestone
cc.rx              sch   ff           92.465     -..150 ohm        57.53  pass   issue 5 milestone
cc.rx              sch   sf           100.11     -..150 ohm        49.89  pass   issue 5 milestone
cc.rx              sch   fs           146.14     -..150 ohm        3.861  pass   issue 5 milestone
cc.rx              pex   tt           103.66     -..150 ohm        46.34  pass   issue 5 milestone
cc.rx              pex   ss           127.89     -..150 ohm        22.11  pass   issue 5 milestone
cc.rx              pex   ff           90.509     -..150 ohm        59.49  pass   issue 5 milestone
cc.rx              pex   sf           90.101     -..150 ohm         59.9  pass   issue 5 milestone
cc.rx              pex   fs           143.77     -..150 ohm        6.231  pass   issue 5 milestone
cc.rz              sch   tt           1115.2  567.4..- kohm        547.8  pass   issue 5 milestone
cc.rz              sch   ss           445.25  567.4..- kohm       -122.1  UNMET  issue 5 milestone
cc.rz              sch   ff           1344.4  567.4..- kohm          777  pass   issue 5 milestone
cc.rz              sch   sf           1006.7  567.4..- kohm        439.3  pass   issue 5 milestone
cc.rz              sch   fs           1137.2  567.4..- kohm        569.8  pass   issue 5 milestone
cc.rz              pex   tt           1115.3  567.4..- kohm        547.9  pass   issue 5 milestone
cc.rz              pex   ss           444.74  567.4..- kohm       -122.7  UNMET  issue 5 milestone
cc.rz              pex   ff           1344.3  567.4..- kohm        776.9  pass   issue 5 milestone
cc.rz              pex   sf           1008.3  567.4..- kohm        440.9  pass   issue 5 milestone
cc.rz              pex   fs           1136.7  567.4..- kohm        569.3  pass   issue 5 milestone
cc.lin             sch   tt              370    333.3..- mV         36.7  pass   issue 5 milestone
cc.lin             sch   ss              260    333.3..- mV        -73.3  UNMET  issue 5 milestone
cc.lin             sch   ff              380    333.3..- mV         46.7  pass   issue 5 milestone
cc.lin             sch   sf              360    333.3..- mV         26.7  pass   issue 5 milestone
cc.lin             sch   fs              160    333.3..- mV       -173.3  UNMET  issue 5 milestone
cc.lin             pex   tt              370    333.3..- mV         36.7  pass   issue 5 milestone
cc.lin             pex   ss              260    333.3..- mV        -73.3  UNMET  issue 5 milestone
cc.lin             pex   ff              380    333.3..- mV         46.7  pass   issue 5 milestone
cc.lin             pex   sf              360    333.3..- mV         26.7  pass   issue 5 milestone
cc.lin             pex   fs              160    333.3..- mV       -173.3  UNMET  issue 5 milestone
cc.ix              sch   tt            24.96    25.23..- uA        -0.27  UNMET  issue 5 milestone
cc.ix              sch   ss           26.226    25.23..- uA       0.9956  pass   issue 5 milestone
cc.ix              sch   ff           23.279    25.23..- uA       -1.951  UNMET  issue 5 milestone
cc.ix              sch   sf           25.097    25.23..- uA       -0.133  UNMET  issue 5 milestone
cc.ix              sch   fs           24.959    25.23..- uA       -0.271  UNMET  issue 5 milestone
cc.ix              pex   tt            24.96    25.23..- uA        -0.27  UNMET  issue 5 milestone
cc.ix              pex   ss           26.176    25.23..- uA       0.9464  pass   issue 5 milestone
cc.ix              pex   ff           23.348    25.23..- uA       -1.882  UNMET  issue 5 milestone
cc.ix              pex   sf           25.296    25.23..- uA       0.0658  pass   issue 5 milestone
cc.ix              pex   fs           24.825    25.23..- uA      -0.4055  UNMET  issue 5 milestone
cc.ilim            sch   tt           13.423 12.85..19.27 uA       0.5732  pass   issue 5 milestone
cc.ilim            sch   ss           14.255 12.85..19.27 uA        1.405  pass   issue 5 milestone
cc.ilim            sch   ff           12.281 12.85..19.27 uA      -0.5685  UNMET  issue 5 milestone
cc.ilim            sch   sf           13.314 12.85..19.27 uA       0.4636  pass   issue 5 milestone
cc.ilim            sch   fs           13.501 12.85..19.27 uA       0.6507  pass   issue 5 milestone
cc.ilim            pex   tt           13.423 12.85..19.27 uA       0.5732  pass   issue 5 milestone
cc.ilim            pex   ss           14.223 12.85..19.27 uA        1.373  pass   issue 5 milestone
cc.ilim            pex   ff           12.326 12.85..19.27 uA      -0.5236  UNMET  issue 5 milestone
cc.ilim            pex   sf           13.467 12.85..19.27 uA       0.6168  pass   issue 5 milestone
cc.ilim            pex   fs           13.406 12.85..19.27 uA       0.5563  pass   issue 5 milestone
cc.ilim_sym        sch   tt           17.085         -..5 %       -12.09  UNMET  issue 5 milestone
cc.ilim_sym        sch   ss           10.902         -..5 %       -5.902  UNMET  issue 5 milestone
cc.ilim_sym        sch   ff           27.077         -..5 %       -22.08  UNMET  issue 5 milestone
cc.ilim_sym        sch   sf           11.722         -..5 %       -6.722  UNMET  issue 5 milestone
cc.ilim_sym        sch   fs           21.009         -..5 %       -16.01  UNMET  issue 5 milestone
cc.ilim_sym        pex   tt           17.085         -..5 %       -12.09  UNMET  issue 5 milestone
cc.ilim_sym        pex   ss           11.106         -..5 %       -6.106  UNMET  issue 5 milestone
cc.ilim_sym        pex   ff           26.739         -..5 %       -21.74  UNMET  issue 5 milestone
cc.ilim_sym        pex   sf           10.576         -..5 %       -5.576  UNMET  issue 5 milestone
cc.ilim_sym        pex   fs           21.699         -..5 %        -16.7  UNMET  issue 5 milestone
cc.vos             sch   tt           0.6879       -..10 mV        9.312  pass   issue 5 milestone
cc.vos             sch   ss          0.93651       -..10 mV        9.063  pass   issue 5 milestone
cc.vos             sch   ff          0.53705       -..10 mV        9.463  pass   issue 5 milestone
cc.vos             sch   sf          0.34746       -..10 mV        9.653  pass   issue 5 milestone
cc.vos             sch   fs           1.1736       -..10 mV        8.826  pass   issue 5 milestone
cc.vos             pex   tt           0.6879       -..10 mV        9.312  pass   issue 5 milestone
cc.vos             pex   ss           0.9131       -..10 mV        9.087  pass   issue 5 milestone
cc.vos             pex   ff           0.5549       -..10 mV        9.445  pass   issue 5 milestone
cc.vos             pex   sf          0.33181       -..10 mV        9.668  pass   issue 5 milestone
cc.vos             pex   fs           1.1403       -..10 mV         8.86  pass   issue 5 milestone
cc.pm              sch   tt           58.953      60..- deg       -1.047  UNMET  issue 5 milestone
cc.pm              sch   ss           63.462      60..- deg        3.462  pass   issue 5 milestone
cc.pm              sch   ff           54.892      60..- deg       -5.108  UNMET  issue 5 milestone
cc.pm              sch   sf           71.437      60..- deg        11.44  pass   issue 5 milestone
cc.pm              sch   fs           62.349      60..- deg        2.349  pass   issue 5 milestone
cc.pm              pex   tt           49.108      60..- deg       -10.89  UNMET  issue 5 milestone
cc.pm              pex   ss           56.162      60..- deg       -3.838  UNMET  issue 5 milestone
cc.pm              pex   ff           42.996      60..- deg          -17  UNMET  issue 5 milestone
cc.pm              pex   sf            58.12      60..- deg        -1.88  UNMET  issue 5 milestone
cc.pm              pex   fs           56.507      60..- deg       -3.493  UNMET  issue 5 milestone
cc.idd             sch   tt          0.23253      -..0.3 mA      0.06747  pass   issue 5 milestone
cc.idd             sch   ss           0.2308      -..0.3 mA       0.0692  pass   issue 5 milestone
cc.idd             sch   ff          0.23522      -..0.3 mA      0.06478  pass   issue 5 milestone
cc.idd             sch   sf          0.20422      -..0.3 mA      0.09578  pass   issue 5 milestone
cc.idd             sch   fs          0.24197      -..0.3 mA      0.05803  pass   issue 5 milestone
cc.idd             pex   tt          0.23254      -..0.3 mA      0.06746  pass   issue 5 milestone
cc.idd             pex   ss          0.23078      -..0.3 mA      0.06922  pass   issue 5 milestone
cc.idd             pex   ff          0.23519      -..0.3 mA      0.06481  pass   issue 5 milestone
cc.idd             pex   sf          0.20403      -..0.3 mA      0.09597  pass   issue 5 milestone
cc.idd             pex   fs          0.24199      -..0.3 mA      0.05801  pass   issue 5 milestone
cc.bw              sch   tt           69.978       -..- MHz            -  info   reported
cc.bw              sch   ss           54.371       -..- MHz            -  info   reported
cc.bw              sch   ff           85.496       -..- MHz            -  info   reported
cc.bw              sch   sf           59.929       -..- MHz            -  info   reported
cc.bw              sch   fs           54.002       -..- MHz            -  info   reported
cc.bw              pex   tt           49.213       -..- MHz            -  info   reported
cc.bw              pex   ss            36.37       -..- MHz            -  info   reported
cc.bw              pex   ff           63.477       -..- MHz            -  info   reported
cc.bw              pex   sf            46.53       -..- MHz            -  info   reported
cc.bw              pex   fs           35.582       -..- MHz            -  info   reported
cc.thd_x           sch   tt            2.008         -..- %            -  info   reported
cc.thd_x           sch   ss            1.817         -..- %            -  info   reported
cc.thd_x           sch   ff           3.2948         -..- %            -  info   reported
cc.thd_x           sch   sf           2.9683         -..- %            -  info   reported
cc.thd_x           sch   fs           2.2269         -..- %            -  info   reported
cc.thd_x           pex   tt           2.7721         -..- %            -  info   reported
cc.thd_x           pex   ss           2.6447         -..- %            -  info   reported
cc.thd_x           pex   ff           4.0753         -..- %            -  info   reported
cc.thd_x           pex   sf           4.0687         -..- %            -  info   reported
cc.thd_x           pex   fs           3.1452         -..- %            -  info   reported
cc.thd_z           sch   tt           2.3768         -..- %            -  info   reported
cc.thd_z           sch   ss            2.123         -..- %            -  info   reported
cc.thd_z           sch   ff            3.655         -..- %            -  info   reported
cc.thd_z           sch   sf           5.2943         -..- %            -  info   reported
cc.thd_z           sch   fs           2.3895         -..- %            -  info   reported
cc.thd_z           pex   tt           3.2302         -..- %            -  info   reported
cc.thd_z           pex   ss           3.0816         -..- %            -  info   reported
cc.thd_z           pex   ff           4.5084         -..- %            -  info   reported
cc.thd_z           pex   sf           6.2058         -..- %            -  info   reported
cc.thd_z           pex   fs            3.398         -..- %            -  info   reported
cc.overshoot       sch   tt           10.176         -..- %            -  info   reported
cc.overshoot       sch   ss           6.7117         -..- %            -  info   reported
cc.overshoot       sch   ff           15.326         -..- %            -  info   reported
cc.overshoot       sch   sf          0.63942         -..- %            -  info   reported
cc.overshoot       sch   fs           7.7057         -..- %            -  info   reported
cc.overshoot       pex   tt           13.759         -..- %            -  info   reported
cc.overshoot       pex   ss           8.6766         -..- %            -  info   reported
cc.overshoot       pex   ff           16.831         -..- %            -  info   reported
cc.overshoot       pex   sf           12.168         -..- %            -  info   reported
cc.overshoot       pex   fs           8.1834         -..- %            -  info   reported
cc.xchk_rx         sch   tt          0.13353        -..10 %        9.866  pass   cross-check
cc.xchk_rx         sch   ss          0.12326        -..10 %        9.877  pass   cross-check
cc.xchk_rx         sch   ff           0.1624        -..10 %        9.838  pass   cross-check
cc.xchk_rx         sch   sf           0.1498        -..10 %         9.85  pass   cross-check
cc.xchk_rx         sch   fs          0.13626        -..10 %        9.864  pass   cross-check
cc.xchk_rx         pex   tt          0.13353        -..10 %        9.866  pass   cross-check
cc.xchk_rx         pex   ss          0.12389        -..10 %        9.876  pass   cross-check
cc.xchk_rx         pex   ff          0.16114        -..10 %        9.839  pass   cross-check
cc.xchk_rx         pex   sf          0.14482        -..10 %        9.855  pass   cross-check
cc.xchk_rx         pex   fs          0.13904        -..10 %        9.861  pass   cross-check
cc.xchk_alpha      sch   tt          0.66869         -..3 %        2.331  pass   cross-check
cc.xchk_alpha      sch   ss          0.84506         -..3 %        2.155  pass   cross-check
cc.xchk_alpha      sch   ff          0.56443         -..3 %        2.436  pass   cross-check
cc.xchk_alpha      sch   sf          0.70578         -..3 %        2.294  pass   cross-check
cc.xchk_alpha      sch   fs          0.88852         -..3 %        2.111  pass   cross-check
cc.xchk_alpha      pex   tt          0.79916         -..3 %        2.201  pass   cross-check
cc.xchk_alpha      pex   ss           1.0172         -..3 %        1.983  pass   cross-check
cc.xchk_alpha      pex   ff          0.66735         -..3 %        2.333  pass   cross-check
cc.xchk_alpha      pex   sf          0.80989         -..3 %         2.19  pass   cross-check
cc.xchk_alpha      pex   fs           1.0742         -..3 %        1.926  pass   cross-check
cc.xchk_ph         sch   tt          0.00493     -..0.5 deg       0.4951  pass   cross-check
cc.xchk_ph         sch   ss          0.01175     -..0.5 deg       0.4883  pass   cross-check
cc.xchk_ph         sch   ff          0.00186     -..0.5 deg       0.4981  pass   cross-check
cc.xchk_ph         sch   sf          0.00415     -..0.5 deg       0.4958  pass   cross-check
cc.xchk_ph         sch   fs          0.01054     -..0.5 deg       0.4895  pass   cross-check
cc.xchk_ph         pex   tt          0.01041     -..0.5 deg       0.4896  pass   cross-check
cc.xchk_ph         pex   ss          0.02252     -..0.5 deg       0.4775  pass   cross-check
cc.xchk_ph         pex   ff          0.00392     -..0.5 deg       0.4961  pass   cross-check
cc.xchk_ph         pex   sf          0.00766     -..0.5 deg       0.4923  pass   cross-check
cc.xchk_ph         pex   fs          0.02073     -..0.5 deg       0.4793  pass   cross-check
cc.xchk_ilim       sch   tt           48.417        -..20 %       -28.42  UNMET  cross-check
cc.xchk_ilim       sch   ss           47.478        -..20 %       -27.48  UNMET  cross-check
cc.xchk_ilim       sch   ff           47.344        -..20 %       -27.34  UNMET  cross-check
cc.xchk_ilim       sch   sf           36.466        -..20 %       -16.47  UNMET  cross-check
cc.xchk_ilim       sch   fs           51.643        -..20 %       -31.64  UNMET  cross-check
cc.xchk_ilim       pex   tt           47.749        -..20 %       -27.75  UNMET  cross-check
cc.xchk_ilim       pex   ss           46.772        -..20 %       -26.77  UNMET  cross-check
cc.xchk_ilim       pex   ff           46.213        -..20 %       -26.21  UNMET  cross-check
cc.xchk_ilim       pex   sf           38.048        -..20 %       -18.05  UNMET  cross-check
cc.xchk_ilim       pex   fs           48.788        -..20 %       -28.79  UNMET  cross-check
cc.xchk_pm         sch   tt            4.991      -..20 deg        15.01  pass   cross-check
cc.xchk_pm         sch   ss            7.338      -..20 deg        12.66  pass   cross-check
cc.xchk_pm         sch   ff           3.5794      -..20 deg        16.42  pass   cross-check
cc.xchk_pm         sch   sf            8.734      -..20 deg        11.27  pass   cross-check
cc.xchk_pm         sch   fs           6.9788      -..20 deg        13.02  pass   cross-check
cc.xchk_pm         pex   tt           0.9941      -..20 deg        19.01  pass   cross-check
cc.xchk_pm         pex   ss           3.9947      -..20 deg        16.01  pass   cross-check
cc.xchk_pm         pex   ff           3.5408      -..20 deg        16.46  pass   cross-check
cc.xchk_pm         pex   sf           2.4058      -..20 deg        17.59  pass   cross-check
cc.xchk_pm         pex   fs           4.4399      -..20 deg        15.56  pass   cross-check
cc.xchk_idd        sch   tt           2.2975        -..25 %         22.7  pass   cross-check
cc.xchk_idd        sch   ss           3.0273        -..25 %        21.97  pass   cross-check
cc.xchk_idd        sch   ff           1.1689        -..25 %        23.83  pass   cross-check
cc.xchk_idd        sch   sf           14.193        -..25 %        10.81  pass   cross-check
cc.xchk_idd        sch   fs           3.3104        -..25 %        21.69  pass   cross-check
cc.xchk_idd        pex   tt            2.295        -..25 %        22.71  pass   cross-check
cc.xchk_idd        pex   ss           3.0345        -..25 %        21.97  pass   cross-check
cc.xchk_idd        pex   ff           1.1807        -..25 %        23.82  pass   cross-check
cc.xchk_idd        pex   sf           14.273        -..25 %        10.73  pass   cross-check
cc.xchk_idd        pex   fs           3.3096        -..25 %        21.69  pass   cross-check
cc.mc_vos          sch   tt           15.995        -..- mV            -  info   reported
cc.mc_vos          pex   tt           12.607        -..- mV            -  info   reported
cc.mc_beta         sch   tt          0.97566         -..- -            -  info   reported
cc.mc_beta         pex   tt          0.97469         -..- -            -  info   reported
cc.mc_alpha        sch   tt            4.827         -..- %            -  info   reported
cc.mc_alpha        pex   tt           5.4993         -..- %            -  info   reported
cc.mc_sym          sch   tt           24.566         -..- %            -  info   reported
cc.mc_sym          pex   tt           22.435         -..- %            -  info   reported
cc.mc_fails        sch   tt               53         -..- -            -  info   reported
cc.mc_fails        pex   tt               53         -..- -            -  info   reported
cc.fu              sch   tt           65.471       -..- MHz            -  info   reported
cc.fu              sch   ss           50.746       -..- MHz            -  info   reported
cc.fu              sch   ff           80.027       -..- MHz            -  info   reported
cc.fu              sch   sf           50.137       -..- MHz            -  info   reported
cc.fu              sch   fs           50.678       -..- MHz            -  info   reported
cc.fu              pex   tt           42.296       -..- MHz            -  info   reported
cc.fu              pex   ss           31.849       -..- MHz            -  info   reported
cc.fu              pex   ff           53.484       -..- MHz            -  info   reported
cc.fu              pex   sf           32.506       -..- MHz            -  info   reported
cc.fu              pex   fs           31.559       -..- MHz            -  info   reported
cc.gm              sch   tt           10.949        -..- dB            -  info   reported
cc.gm              sch   ss           11.582        -..- dB            -  info   reported
cc.gm              sch   ff           10.521        -..- dB            -  info   reported
cc.gm              sch   sf           17.557        -..- dB            -  info   reported
cc.gm              sch   fs           10.934        -..- dB            -  info   reported
cc.gm              pex   tt            11.96        -..- dB            -  info   reported
cc.gm              pex   ss           13.608        -..- dB            -  info   reported
cc.gm              pex   ff           10.757        -..- dB            -  info   reported
cc.gm              pex   sf            15.96        -..- dB            -  info   reported
cc.gm              pex   fs           13.341        -..- dB            -  info   reported
cc.xchk_pm_step    sch   tt           3.4693       -..7 deg        3.531  pass   cross-check
cc.xchk_pm_step    sch   ss           4.2134       -..7 deg        2.787  pass   cross-check
cc.xchk_pm_step    sch   ff           3.5794       -..7 deg        3.421  pass   cross-check
cc.xchk_pm_step    sch   sf                0       -..7 deg            7  pass   cross-check
cc.xchk_pm_step    sch   fs           4.7779       -..7 deg        2.222  pass   cross-check
cc.xchk_pm_step    pex   tt           0.9941       -..7 deg        6.006  pass   cross-check
cc.xchk_pm_step    pex   ss           0.3172       -..7 deg        6.683  pass   cross-check
cc.xchk_pm_step    pex   ff            2.124       -..7 deg        4.876  pass   cross-check
cc.xchk_pm_step    pex   sf             0.08       -..7 deg         6.92  pass   cross-check
cc.xchk_pm_step    pex   fs           0.6899       -..7 deg         6.31  pass   cross-check
cc.mcg_vos         sch   tt           15.995       -..10 mV       -5.995  UNMET  issue 15
cc.mcg_vos         pex   tt            12.63       -..10 mV        -2.63  UNMET  issue 15
cc.mcg_alpha       sch   tt           1.0483   0.98..1.02 -     -0.02827  UNMET  issue 15
cc.mcg_alpha       pex   tt          0.94501   0.98..1.02 -     -0.03499  UNMET  issue 15
cc.mcg_ix          sch   tt           24.009    25.23..- uA       -1.221  UNMET  issue 15
cc.mcg_ix          pex   tt           23.826    25.23..- uA       -1.404  UNMET  issue 15
cc.mcg_ilim        sch   tt           12.906 12.85..19.27 uA       0.0561  pass   issue 15
cc.mcg_ilim        pex   tt           12.866 12.85..19.27 uA       0.0163  pass   issue 15
cc.mcg_sym         sch   tt           24.566         -..5 %       -19.57  UNMET  issue 15
cc.mcg_sym         pex   tt           22.435         -..5 %       -17.44  UNMET  issue 15
cc.mc_differ       sch   tt           7.4226     0.01..- mV        7.413  pass   issue 15
cc.mc_differ       pex   tt           6.6155     0.01..- mV        6.606  pass   issue 15
cc.area            lay   tt           7025.9       -..- um2            -  ok     reported
sign.magic_drc     lay   tt                0         -..0 -            0  pass   zero errors
sign.klayout_drc   lay   tt                0         -..0 -            0  pass   zero errors
sign.lvs           lay   tt                0         -..0 -            0  pass   match with sizes
sign.guard         lay   tt                0         -..0 -            0  pass   every device ringed
sign.ties          lay   tt                0         -..0 -            0  pass   every tie on its named net
```

Notes (sch, run/moccii/sch.notes):

```
mc: 2 bias point(s) x 30 runs, 53 failing
  bias 1 run 0 seed 4242: limit symmetry 12.2 %
  bias 1 run 1 seed 4243: limit symmetry 16.5 %
  bias 1 run 2 seed 4244: alpha zn 0.9562, limit symmetry 14.3 %
  bias 1 run 3 seed 4245: offset -11.3 mV, alpha zp 0.9799, limit symmetry 15.6 %
  bias 1 run 4 seed 4246: alpha zn 1.042, limit symmetry 14.5 %
  bias 1 run 5 seed 4247: limit symmetry 8.39 %
  bias 1 run 6 seed 4248: offset 14.2 mV, limit symmetry 15.2 %
  bias 1 run 7 seed 4249: limit symmetry 16.4 %
  bias 1 run 8 seed 4250: limit symmetry 13.5 %
  bias 1 run 9 seed 4251: limit symmetry 19.4 %
  bias 1 run 10 seed 4252: alpha zn 0.9682, limit symmetry 17.9 %
  bias 1 run 11 seed 4253: limit symmetry 16 %
  bias 1 run 12 seed 4254: limit symmetry 15.9 %
  bias 1 run 13 seed 4255: limit symmetry 14.2 %
  bias 1 run 14 seed 4256: limit symmetry 15.8 %
  bias 1 run 15 seed 4257: offset -13.4 mV, alpha zp 1.036, alpha zp2 1.034, alpha zn 1.022, limit symmetry 24.6 %
  bias 1 run 16 seed 4258: limit symmetry 16.9 %
  bias 1 run 17 seed 4259: limit symmetry 13 %
  bias 1 run 18 seed 4260: alpha zn 0.9744, limit symmetry 13.4 %
  bias 1 run 19 seed 4261: limit symmetry 15.2 %
  bias 1 run 20 seed 4262: limit symmetry 16.9 %
  bias 1 run 21 seed 4263: limit symmetry 17 %
  bias 1 run 22 seed 4264: limit symmetry 18.1 %
  bias 1 run 23 seed 4265: limit symmetry 14.1 %
  bias 1 run 24 seed 4266: limit symmetry 11.1 %
  bias 1 run 25 seed 4267: offset -16 mV, alpha zn 1.048, limit symmetry 16 %
  bias 1 run 26 seed 4268: offset 12.9 mV, limit symmetry 20.7 %
  bias 1 run 27 seed 4269: limit symmetry 14.4 %
  bias 1 run 28 seed 4270: limit symmetry 17.7 %
  bias 1 run 29 seed 4271: offset 13.1 mV, limit symmetry 13.4 %
  bias 2 run 0 seed 5242: x capability 25 uA
  bias 2 run 1 seed 5243: alpha zn 0.9765, x capability 25.2 uA
  bias 2 run 2 seed 5244: x capability 24.6 uA
  bias 2 run 3 seed 5245: x capability 25.1 uA
  bias 2 run 7 seed 5249: x capability 25.1 uA
  bias 2 run 9 seed 5251: alpha zn 1.036, x capability 24.4 uA
  bias 2 run 10 seed 5252: x capability 24.9 uA
  bias 2 run 11 seed 5253: x capability 24.4 uA
  bias 2 run 12 seed 5254: x capability 25.1 uA
  bias 2 run 13 seed 5255: x capability 24.8 uA
  bias 2 run 14 seed 5256: x capability 24.6 uA
  bias 2 run 15 seed 5257: alpha zn 0.9713
  bias 2 run 16 seed 5258: x capability 24.6 uA
  bias 2 run 18 seed 5260: alpha zp2 1.022, x capability 24 uA
  bias 2 run 19 seed 5261: offset 13.4 mV, x capability 25.1 uA
  bias 2 run 20 seed 5262: offset -10.5 mV, x capability 24.3 uA
  bias 2 run 21 seed 5263: x capability 25 uA
  bias 2 run 22 seed 5264: x capability 25 uA
  bias 2 run 24 seed 5266: offset -10.6 mV, x capability 24.7 uA
  bias 2 run 25 seed 5267: x capability 24.3 uA
  bias 2 run 26 seed 5268: alpha zn 0.973, x capability 25.1 uA
  bias 2 run 27 seed 5269: x capability 24.5 uA
  bias 2 run 28 seed 5270: x capability 25.2 uA
```

Notes (pex, run/moccii/pex.notes):

```
mc: 2 bias point(s) x 30 runs, 53 failing
  bias 1 run 0 seed 4242: alpha zn 1.025, limit symmetry 16.3 %
  bias 1 run 1 seed 4243: alpha zn 0.9467, limit symmetry 16.6 %
  bias 1 run 2 seed 4244: limit symmetry 14.6 %
  bias 1 run 3 seed 4245: alpha zn 1.02, limit symmetry 20.2 %
  bias 1 run 4 seed 4246: limit symmetry 20.2 %
  bias 1 run 5 seed 4247: limit symmetry 17.2 %
  bias 1 run 6 seed 4248: limit symmetry 18.4 %
  bias 1 run 7 seed 4249: alpha zn 1.031, limit symmetry 11.7 %
  bias 1 run 8 seed 4250: limit symmetry 18.6 %
  bias 1 run 9 seed 4251: offset 12.5 mV, limit symmetry 19.5 %
  bias 1 run 10 seed 4252: offset -10.3 mV, alpha zn 1.027, limit symmetry 17.3 %
  bias 1 run 11 seed 4253: alpha zp 0.9751, alpha zp2 0.979, limit symmetry 6.63 %
  bias 1 run 12 seed 4254: limit symmetry 15.3 %
  bias 1 run 13 seed 4255: offset -11.3 mV, alpha zp2 1.031, limit symmetry 22.4 %
  bias 1 run 14 seed 4256: alpha zp 1.021, alpha zn 1.047, limit symmetry 19.2 %
  bias 1 run 15 seed 4257: alpha zn 0.9694, limit symmetry 9.86 %
  bias 1 run 16 seed 4258: alpha zn 0.9529, limit symmetry 11.9 %
  bias 1 run 17 seed 4259: alpha zn 1.039, limit symmetry 16.3 %
  bias 1 run 18 seed 4260: limit symmetry 15.4 %
  bias 1 run 19 seed 4261: alpha zn 0.9733, limit symmetry 18.9 %
  bias 1 run 20 seed 4262: offset 12.6 mV, alpha zp 0.9764, limit symmetry 17.4 %
  bias 1 run 21 seed 4263: offset 11.7 mV, alpha zn 0.9757, limit symmetry 10.1 %
  bias 1 run 22 seed 4264: alpha zn 0.9731, limit symmetry 19.3 %
  bias 1 run 23 seed 4265: limit symmetry 12.8 %
  bias 1 run 24 seed 4266: alpha zn 0.9646, limit symmetry 19.5 %
  bias 1 run 25 seed 4267: alpha zn 1.023, limit symmetry 20.3 %
  bias 1 run 26 seed 4268: alpha zn 0.945, limit symmetry 19.7 %
  bias 1 run 27 seed 4269: limit symmetry 15.6 %
  bias 1 run 28 seed 4270: limit symmetry 20.4 %
  bias 1 run 29 seed 4271: alpha zn 1.04, limit symmetry 21.4 %
  bias 2 run 1 seed 5243: alpha zn 0.9745
  bias 2 run 2 seed 5244: x capability 24.1 uA
  bias 2 run 4 seed 5246: alpha zn 0.9759, x capability 24.8 uA
  bias 2 run 5 seed 5247: alpha zn 0.974, x capability 24.6 uA
  bias 2 run 6 seed 5248: x capability 25 uA
  bias 2 run 8 seed 5250: x capability 24.6 uA
  bias 2 run 9 seed 5251: alpha zn 0.9798
  bias 2 run 11 seed 5253: x capability 24.8 uA
  bias 2 run 12 seed 5254: offset 10.6 mV
  bias 2 run 13 seed 5255: alpha zn 0.9683
  bias 2 run 14 seed 5256: x capability 25 uA
  bias 2 run 15 seed 5257: alpha zn 1.028, x capability 24.6 uA
  bias 2 run 16 seed 5258: x capability 24.7 uA
  bias 2 run 17 seed 5259: x capability 24.6 uA
  bias 2 run 19 seed 5261: alpha zn 1.03, x capability 24.5 uA
  bias 2 run 20 seed 5262: offset -12.6 mV, alpha zn 1.029
  bias 2 run 21 seed 5263: x capability 25 uA
  bias 2 run 23 seed 5265: alpha zn 1.042, x capability 24.1 uA
  bias 2 run 25 seed 5267: alpha zn 0.9694, x capability 25 uA
  bias 2 run 26 seed 5268: x capability 24.7 uA
  bias 2 run 27 seed 5269: x capability 24.9 uA
  bias 2 run 28 seed 5270: x capability 23.8 uA
  bias 2 run 29 seed 5271: offset 10.8 mV, alpha zn 1.025, x capability 24.8 uA
```
