# mosc_pole: measured figures

Written by `ipqosc flow` (schematic and extracted netlists at the corners of spec/corners.tsv; limits from spec/spec.tsv).

```
row                stage corner     measured          limit       margin  result figure
osc.f0             pex   all         not run 3.0846..3.2754 MHz            -  UNMET  3.18 MHz +-3 % at all corners
osc.tuning         pex   all         not run       1.4..- -            -  UNMET  >= 1.4
osc.quad_err       pex   all         not run       -..3 deg            -  UNMET  <= 3 degrees
osc.thd_vo1        pex   all         not run         -..5 %            -  UNMET  <= 5 %
osc.idd            pex   all         not run      -..1.5 mA            -  UNMET  <= 1.5 mA
osc.startup        pex   all         not run       -..20 us            -  UNMET  <= 20 us
osc.area           lay   tt          not run    -..0.06 mm2            -  UNMET  <= 0.06 mm2
osc.amp_ratio      pex   all         not run         -..- -            -  UNMET  reported
osc.jitter         pex   tt          not run        -..- ps            -  UNMET  reported
pole.r_nom         sch   tt           4.9458  4.5..5.5 kohm       0.4458  pass   5.0 kohm +-10 %
pole.r_nom         pex   tt           4.9458  4.5..5.5 kohm       0.4458  pass   5.0 kohm +-10 %
pole.fc            sch   tt           3.1762 2.862..3.498 MHz       0.3142  pass   3.18 MHz +-10 %
pole.fc            pex   tt           3.1484 2.862..3.498 MHz       0.2864  pass   3.18 MHz +-10 %
pole.fc_corner     sch   tt           3.1762       -..- MHz            -  info   reported at every corner
pole.fc_corner     sch   ss           2.4486       -..- MHz            -  info   reported at every corner
pole.fc_corner     sch   ff           4.4165       -..- MHz            -  info   reported at every corner
pole.fc_corner     sch   sf           2.4531       -..- MHz            -  info   reported at every corner
pole.fc_corner     sch   fs           3.7809       -..- MHz            -  info   reported at every corner
pole.fc_corner     pex   tt           3.1484       -..- MHz            -  info   reported at every corner
pole.fc_corner     pex   ss           2.4263       -..- MHz            -  info   reported at every corner
pole.fc_corner     pex   ff           4.3644       -..- MHz            -  info   reported at every corner
pole.fc_corner     pex   sf           2.4267       -..- MHz            -  info   reported at every corner
pole.fc_corner     pex   fs           3.7334       -..- MHz            -  info   reported at every corner
pole.r_ratio       sch   tt           1.9774       1.4..- -       0.5774  pass   >= 1.4 at every corner
pole.r_ratio       sch   ss           1.7421       1.4..- -       0.3421  pass   >= 1.4 at every corner
pole.r_ratio       sch   ff            2.165       1.4..- -        0.765  pass   >= 1.4 at every corner
pole.r_ratio       sch   sf           2.5342       1.4..- -        1.134  pass   >= 1.4 at every corner
pole.r_ratio       sch   fs           1.5879       1.4..- -       0.1879  pass   >= 1.4 at every corner
pole.r_ratio       pex   tt           1.9774       1.4..- -       0.5774  pass   >= 1.4 at every corner
pole.r_ratio       pex   ss           1.7431       1.4..- -       0.3431  pass   >= 1.4 at every corner
pole.r_ratio       pex   ff            2.163       1.4..- -        0.763  pass   >= 1.4 at every corner
pole.r_ratio       pex   sf           2.5331       1.4..- -        1.133  pass   >= 1.4 at every corner
pole.r_ratio       pex   fs            1.587       1.4..- -        0.187  pass   >= 1.4 at every corner
pole.thd_tt        sch   tt           0.6152         -..1 %       0.3848  pass   <= 1 % at tt
pole.thd_tt        pex   tt          0.61264         -..1 %       0.3874  pass   <= 1 % at tt
pole.thd           sch   tt           0.6152         -..3 %        2.385  pass   <= 3 % at every corner
pole.thd           sch   ss           1.3117         -..3 %        1.688  pass   <= 3 % at every corner
pole.thd           sch   ff          0.45008         -..3 %         2.55  pass   <= 3 % at every corner
pole.thd           sch   sf           1.8724         -..3 %        1.128  pass   <= 3 % at every corner
pole.thd           sch   fs          0.94618         -..3 %        2.054  pass   <= 3 % at every corner
pole.thd           pex   tt          0.61264         -..3 %        2.387  pass   <= 3 % at every corner
pole.thd           pex   ss           1.3128         -..3 %        1.687  pass   <= 3 % at every corner
pole.thd           pex   ff          0.44982         -..3 %         2.55  pass   <= 3 % at every corner
pole.thd           pex   sf            1.894         -..3 %        1.106  pass   <= 3 % at every corner
pole.thd           pex   fs          0.94375         -..3 %        2.056  pass   <= 3 % at every corner
pole.r_mismatch    sch   tt           0.4966         -..1 %       0.5034  pass   <= 1 %
pole.r_mismatch    pex   tt          0.41456         -..1 %       0.5854  pass   <= 1 %
pole.ivc           sch   tt                0        -..- nA            -  info   reported
pole.ivc           sch   ss                0        -..- nA            -  info   reported
pole.ivc           sch   ff                0        -..- nA            -  info   reported
pole.ivc           sch   sf                0        -..- nA            -  info   reported
pole.ivc           sch   fs                0        -..- nA            -  info   reported
pole.pex_fc_dev    pex   tt          0.87526         -..3 %        2.125  pass   within 3 % of the schematic
pole.area          lay   tt           6903.1       -..- um2            -  ok     reported
pole.xchk_r        sch   tt           0.2032         -..2 %        1.797  pass   cross-check
pole.xchk_r        sch   ss          0.22395         -..2 %        1.776  pass   cross-check
pole.xchk_r        sch   ff          0.13883         -..2 %        1.861  pass   cross-check
pole.xchk_r        sch   sf          0.12925         -..2 %        1.871  pass   cross-check
pole.xchk_r        sch   fs          0.21338         -..2 %        1.787  pass   cross-check
pole.xchk_r        pex   tt           0.2032         -..2 %        1.797  pass   cross-check
pole.xchk_r        pex   ss          0.22405         -..2 %        1.776  pass   cross-check
pole.xchk_r        pex   ff          0.13875         -..2 %        1.861  pass   cross-check
pole.xchk_r        pex   sf          0.12748         -..2 %        1.873  pass   cross-check
pole.xchk_r        pex   fs          0.21339         -..2 %        1.787  pass   cross-check
pole.xchk_fc_step  sch   tt           2.2785         -..5 %        2.721  pass   cross-check
pole.xchk_fc_step  sch   ss           3.8271         -..5 %        1.173  pass   cross-check
pole.xchk_fc_step  sch   ff          0.13925         -..5 %        4.861  pass   cross-check
pole.xchk_fc_step  sch   sf            1.598         -..5 %        3.402  pass   cross-check
pole.xchk_fc_step  sch   fs           2.4949         -..5 %        2.505  pass   cross-check
pole.xchk_fc_step  pex   tt           2.2631         -..5 %        2.737  pass   cross-check
pole.xchk_fc_step  pex   ss           3.8383         -..5 %        1.162  pass   cross-check
pole.xchk_fc_step  pex   ff          0.16359         -..5 %        4.836  pass   cross-check
pole.xchk_fc_step  pex   sf           1.6879         -..5 %        3.312  pass   cross-check
pole.xchk_fc_step  pex   fs           2.8631         -..5 %        2.137  pass   cross-check
pole.xchk_fc_table sch   tt           1.3229         -..8 %        6.677  pass   cross-check
pole.xchk_fc_table sch   ss          0.83014         -..8 %         7.17  pass   cross-check
pole.xchk_fc_table sch   ff           1.1683         -..8 %        6.832  pass   cross-check
pole.xchk_fc_table sch   sf          0.53714         -..8 %        7.463  pass   cross-check
pole.xchk_fc_table sch   fs           1.2798         -..8 %         6.72  pass   cross-check
pole.xchk_fc_table pex   tt           2.1866         -..8 %        5.813  pass   cross-check
pole.xchk_fc_table pex   ss           1.7325         -..8 %        6.268  pass   cross-check
pole.xchk_fc_table pex   ff           2.3337         -..8 %        5.666  pass   cross-check
pole.xchk_fc_table pex   sf           1.6051         -..8 %        6.395  pass   cross-check
pole.xchk_fc_table pex   fs           2.5208         -..8 %        5.479  pass   cross-check
pole.xchk_thd      sch   tt          0.99991     0.9..1.1 -      0.09991  pass   cross-check
pole.xchk_thd      sch   ss          0.99984     0.9..1.1 -      0.09984  pass   cross-check
pole.xchk_thd      sch   ff                1     0.9..1.1 -      0.09999  pass   cross-check
pole.xchk_thd      sch   sf          0.99997     0.9..1.1 -      0.09997  pass   cross-check
pole.xchk_thd      sch   fs           1.0003     0.9..1.1 -      0.09971  pass   cross-check
pole.xchk_thd      pex   tt           1.0001     0.9..1.1 -       0.0999  pass   cross-check
pole.xchk_thd      pex   ss          0.99982     0.9..1.1 -      0.09982  pass   cross-check
pole.xchk_thd      pex   ff           0.9997     0.9..1.1 -       0.0997  pass   cross-check
pole.xchk_thd      pex   sf          0.99997     0.9..1.1 -      0.09997  pass   cross-check
pole.xchk_thd      pex   fs          0.99985     0.9..1.1 -      0.09985  pass   cross-check
pole.xchk_mm       sch   tt           1.1169     0.6..1.6 -       0.4831  pass   cross-check
pole.xchk_mm       pex   tt           1.1661     0.6..1.6 -       0.4339  pass   cross-check
sign.magic_drc     lay   tt                0         -..0 -            0  pass   zero errors
sign.klayout_drc   lay   tt                0         -..0 -            0  pass   zero errors
sign.lvs           lay   tt                0         -..0 -            0  pass   match with sizes
sign.guard         lay   tt                0         -..0 -            0  pass   every device ringed
```
