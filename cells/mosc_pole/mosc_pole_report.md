# mosc_pole: measured figures

Written by `ipqosc flow` (schematic and extracted netlists at the corners of spec/corners.tsv; limits from spec/spec.tsv; the rows of mosc_pole).

```
row                stage corner     measured          limit       margin  result figure
pole.r_nom         sch   tt           4.9397  4.5..5.5 kohm       0.4397  pass   5.0 kohm +-10 %
pole.r_nom         pex   tt           4.9397  4.5..5.5 kohm       0.4397  pass   5.0 kohm +-10 %
pole.fc            sch   tt             3.18 2.862..3.498 MHz        0.318  pass   3.18 MHz +-10 %
pole.fc            pex   tt           3.1522 2.862..3.498 MHz       0.2902  pass   3.18 MHz +-10 %
pole.fc_step       sch   tt           3.2529 2.862..3.498 MHz       0.2451  pass   3.18 MHz +-10 %
pole.fc_step       pex   tt            3.224 2.862..3.498 MHz        0.274  pass   3.18 MHz +-10 %
pole.fc_corner     sch   tt             3.18       -..- MHz            -  info   reported at every corner
pole.fc_corner     sch   ss           2.4521       -..- MHz            -  info   reported at every corner
pole.fc_corner     sch   ff           4.4212       -..- MHz            -  info   reported at every corner
pole.fc_corner     sch   sf            2.454       -..- MHz            -  info   reported at every corner
pole.fc_corner     sch   fs            3.787       -..- MHz            -  info   reported at every corner
pole.fc_corner     pex   tt           3.1522       -..- MHz            -  info   reported at every corner
pole.fc_corner     pex   ss           2.4298       -..- MHz            -  info   reported at every corner
pole.fc_corner     pex   ff            4.369       -..- MHz            -  info   reported at every corner
pole.fc_corner     pex   sf           2.4276       -..- MHz            -  info   reported at every corner
pole.fc_corner     pex   fs           3.7393       -..- MHz            -  info   reported at every corner
pole.r_ratio       sch   tt           1.9777       1.4..- -       0.5777  pass   >= 1.4 at every corner
pole.r_ratio       sch   ss           1.4011       1.4..- -     0.001083  pass   >= 1.4 at every corner
pole.r_ratio       sch   ff           2.1654       1.4..- -       0.7654  pass   >= 1.4 at every corner
pole.r_ratio       sch   sf            1.765       1.4..- -        0.365  pass   >= 1.4 at every corner
pole.r_ratio       sch   fs           1.5878       1.4..- -       0.1878  pass   >= 1.4 at every corner
pole.r_ratio       pex   tt           1.9777       1.4..- -       0.5777  pass   >= 1.4 at every corner
pole.r_ratio       pex   ss           1.4016       1.4..- -     0.001649  pass   >= 1.4 at every corner
pole.r_ratio       pex   ff           2.1634       1.4..- -       0.7634  pass   >= 1.4 at every corner
pole.r_ratio       pex   sf           1.7635       1.4..- -       0.3635  pass   >= 1.4 at every corner
pole.r_ratio       pex   fs            1.587       1.4..- -        0.187  pass   >= 1.4 at every corner
pole.thd_tt        sch   tt          0.63793         -..1 %       0.3621  pass   <= 1 % at tt
pole.thd_tt        pex   tt          0.63809         -..1 %       0.3619  pass   <= 1 % at tt
pole.thd           sch   tt          0.63793         -..3 %        2.362  pass   <= 3 % at every corner
pole.thd           sch   ss           1.3392         -..3 %        1.661  pass   <= 3 % at every corner
pole.thd           sch   ff          0.44383         -..3 %        2.556  pass   <= 3 % at every corner
pole.thd           sch   sf           1.9176         -..3 %        1.082  pass   <= 3 % at every corner
pole.thd           sch   fs          0.97285         -..3 %        2.027  pass   <= 3 % at every corner
pole.thd           pex   tt          0.63809         -..3 %        2.362  pass   <= 3 % at every corner
pole.thd           pex   ss             1.34         -..3 %         1.66  pass   <= 3 % at every corner
pole.thd           pex   ff          0.44368         -..3 %        2.556  pass   <= 3 % at every corner
pole.thd           pex   sf           1.9449         -..3 %        1.055  pass   <= 3 % at every corner
pole.thd           pex   fs          0.97293         -..3 %        2.027  pass   <= 3 % at every corner
pole.r_mismatch    sch   tt          0.49618         -..1 %       0.5038  pass   <= 1 %
pole.r_mismatch    pex   tt          0.41417         -..1 %       0.5858  pass   <= 1 %
pole.r_vdd         sch   tt       3.6758e-05         -..2 %            2  pass   R set by vc - agnd alone
pole.r_vdd         sch   ss        7.172e-05         -..2 %            2  pass   R set by vc - agnd alone
pole.r_vdd         sch   ff       8.1887e-05         -..2 %            2  pass   R set by vc - agnd alone
pole.r_vdd         sch   sf       3.4856e-06         -..2 %            2  pass   R set by vc - agnd alone
pole.r_vdd         sch   fs       2.6163e-05         -..2 %            2  pass   R set by vc - agnd alone
pole.r_vdd         pex   tt       3.6017e-05         -..2 %            2  pass   R set by vc - agnd alone
pole.r_vdd         pex   ss       8.8606e-06         -..2 %            2  pass   R set by vc - agnd alone
pole.r_vdd         pex   ff       3.2878e-05         -..2 %            2  pass   R set by vc - agnd alone
pole.r_vdd         pex   sf       7.8546e-05         -..2 %            2  pass   R set by vc - agnd alone
pole.r_vdd         pex   fs       4.7006e-06         -..2 %            2  pass   R set by vc - agnd alone
pole.r_vddm_vc     sch   tt          -24.182         -..- %            -  info   reported
pole.r_vddm_vc     sch   ss          -18.797         -..- %            -  info   reported
pole.r_vddm_vc     sch   ff          -28.541         -..- %            -  info   reported
pole.r_vddm_vc     sch   sf          -29.601         -..- %            -  info   reported
pole.r_vddm_vc     sch   fs          -19.142         -..- %            -  info   reported
pole.r_vddp_vc     sch   tt           43.123         -..- %            -  info   reported
pole.r_vddp_vc     sch   ss           28.878         -..- %            -  info   reported
pole.r_vddp_vc     sch   ff            59.01         -..- %            -  info   reported
pole.r_vddp_vc     sch   sf           53.248         -..- %            -  info   reported
pole.r_vddp_vc     sch   fs            29.37         -..- %            -  info   reported
pole.r_vddm_x      sch   tt           35.939         -..- %            -  info   reported
pole.r_vddm_x      sch   ss           27.817         -..- %            -  info   reported
pole.r_vddm_x      sch   ff           42.344         -..- %            -  info   reported
pole.r_vddm_x      sch   sf           51.168         -..- %            -  info   reported
pole.r_vddm_x      sch   fs           22.122         -..- %            -  info   reported
pole.r_vddp_x      sch   tt           -21.74         -..- %            -  info   reported
pole.r_vddp_x      sch   ss          -18.341         -..- %            -  info   reported
pole.r_vddp_x      sch   ff          -23.964         -..- %            -  info   reported
pole.r_vddp_x      sch   sf          -28.948         -..- %            -  info   reported
pole.r_vddp_x      sch   fs          -15.772         -..- %            -  info   reported
pole.pex_fc_dev    pex   tt          0.87546         -..3 %        2.125  pass   within 3 % of the schematic
pole.area          lay   tt           6903.1       -..- um2            -  ok     reported
pole.xchk_r        sch   tt          0.20325         -..2 %        1.797  pass   cross-check
pole.xchk_r        sch   ss          0.22393         -..2 %        1.776  pass   cross-check
pole.xchk_r        sch   ff          0.13898         -..2 %        1.861  pass   cross-check
pole.xchk_r        sch   sf           0.1293         -..2 %        1.871  pass   cross-check
pole.xchk_r        sch   fs          0.21351         -..2 %        1.786  pass   cross-check
pole.xchk_r        pex   tt          0.20325         -..2 %        1.797  pass   cross-check
pole.xchk_r        pex   ss           0.2242         -..2 %        1.776  pass   cross-check
pole.xchk_r        pex   ff           0.1389         -..2 %        1.861  pass   cross-check
pole.xchk_r        pex   sf          0.12735         -..2 %        1.873  pass   cross-check
pole.xchk_r        pex   fs          0.21352         -..2 %        1.786  pass   cross-check
pole.xchk_fc_step  sch   tt           2.2918         -..5 %        2.708  pass   cross-check
pole.xchk_fc_step  sch   ss           3.8465         -..5 %        1.154  pass   cross-check
pole.xchk_fc_step  sch   ff          0.11354         -..5 %        4.886  pass   cross-check
pole.xchk_fc_step  sch   sf            1.564         -..5 %        3.436  pass   cross-check
pole.xchk_fc_step  sch   fs           2.5141         -..5 %        2.486  pass   cross-check
pole.xchk_fc_step  pex   tt           2.2784         -..5 %        2.722  pass   cross-check
pole.xchk_fc_step  pex   ss           3.8509         -..5 %        1.149  pass   cross-check
pole.xchk_fc_step  pex   ff          0.19135         -..5 %        4.809  pass   cross-check
pole.xchk_fc_step  pex   sf            1.653         -..5 %        3.347  pass   cross-check
pole.xchk_fc_step  pex   fs           2.8834         -..5 %        2.117  pass   cross-check
pole.xchk_fc_table sch   tt           1.3213         -..8 %        6.679  pass   cross-check
pole.xchk_fc_table sch   ss          0.82733         -..8 %        7.173  pass   cross-check
pole.xchk_fc_table sch   ff           1.1665         -..8 %        6.834  pass   cross-check
pole.xchk_fc_table sch   sf          0.54052         -..8 %        7.459  pass   cross-check
pole.xchk_fc_table sch   fs           1.2794         -..8 %        6.721  pass   cross-check
pole.xchk_fc_table pex   tt           2.1852         -..8 %        5.815  pass   cross-check
pole.xchk_fc_table pex   ss           1.7288         -..8 %        6.271  pass   cross-check
pole.xchk_fc_table pex   ff           2.3336         -..8 %        5.666  pass   cross-check
pole.xchk_fc_table pex   sf           1.6081         -..8 %        6.392  pass   cross-check
pole.xchk_fc_table pex   fs           2.5226         -..8 %        5.477  pass   cross-check
pole.thd_amp       sch   tt              200    199..201 mV        0.998  pass   200 mV pk
pole.thd_amp       sch   ss              200    199..201 mV        0.999  pass   200 mV pk
pole.thd_amp       sch   ff              200    199..201 mV        0.999  pass   200 mV pk
pole.thd_amp       sch   sf           199.98    199..201 mV        0.975  pass   200 mV pk
pole.thd_amp       sch   fs              200    199..201 mV        0.999  pass   200 mV pk
pole.thd_amp       pex   tt              200    199..201 mV        0.998  pass   200 mV pk
pole.thd_amp       pex   ss              200    199..201 mV        0.999  pass   200 mV pk
pole.thd_amp       pex   ff              200    199..201 mV        0.999  pass   200 mV pk
pole.thd_amp       pex   sf           199.98    199..201 mV        0.978  pass   200 mV pk
pole.thd_amp       pex   fs              200    199..201 mV        0.999  pass   200 mV pk
pole.xchk_thd      sch   tt           0.9994     0.9..1.1 -       0.0994  pass   cross-check
pole.xchk_thd      sch   ss          0.99974     0.9..1.1 -      0.09974  pass   cross-check
pole.xchk_thd      sch   ff           1.0005     0.9..1.1 -      0.09951  pass   cross-check
pole.xchk_thd      sch   sf                1     0.9..1.1 -      0.09995  pass   cross-check
pole.xchk_thd      sch   fs           1.0001     0.9..1.1 -      0.09993  pass   cross-check
pole.xchk_thd      pex   tt           1.0003     0.9..1.1 -      0.09971  pass   cross-check
pole.xchk_thd      pex   ss          0.99998     0.9..1.1 -      0.09998  pass   cross-check
pole.xchk_thd      pex   ff          0.99963     0.9..1.1 -      0.09963  pass   cross-check
pole.xchk_thd      pex   sf          0.99991     0.9..1.1 -      0.09991  pass   cross-check
pole.xchk_thd      pex   fs          0.99971     0.9..1.1 -      0.09971  pass   cross-check
pole.xchk_mm       sch   tt            1.117     0.6..1.6 -        0.483  pass   cross-check
pole.xchk_mm       pex   tt            1.166     0.6..1.6 -        0.434  pass   cross-check
sign.magic_drc     lay   tt                0         -..0 -            0  pass   zero errors
sign.klayout_drc   lay   tt                0         -..0 -            0  pass   zero errors
sign.lvs           lay   tt                0         -..0 -            0  pass   match with sizes
sign.guard         lay   tt                0         -..0 -            0  pass   every device ringed
sign.ties          lay   tt                0         -..0 -            0  pass   every tie on its named net
```
