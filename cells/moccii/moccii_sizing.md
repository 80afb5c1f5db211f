# moccii sizing report (ipqosc size)

Nominal bias ibias = Ib = 28 uA (the x-current limit is +-Ib); the benches measure at ibias = 16.06, 28 uA. Outputs: zp (z+), zp2 (z+), zn (z-).

Widths from the gm/ID tables (tests/cases/gmid_*.tsv) at tt, VDS 0.9 V, VSB 0: W = I / (I/W at the role's gm/ID and L).

| role | device | L um | gm/ID 1/V | I uA | W um | fingers | VGS V | f_T MHz |
|---|---|---|---|---|---|---|---|---|
| nu | nfet_01v8 | 1 | 18 | 28 | 42.21 | 9 | 0.633 | 368 |
| pu | pfet_01v8 | 2 | 6.5 | 28 | 18.88 | 4 | 1.285 | 140 |
| nd | nfet_01v8 | 0.5 | 15.5 | 28 | 11.28 | 3 | 0.709 | 2027 |
| nc | nfet_01v8 | 0.5 | 12.5 | 28 | 5.72 | 2 | 0.758 | 3104 |
| pa | pfet_01v8_lvt | 1 | 11.5 | 14 | 30.73 | 7 | 0.539 | 233 |
| nl | nfet_01v8 | 0.5 | 11 | 14 | 2.07 | 1 | 0.786 | 3723 |
| nlc | nfet_01v8 | 0.5 | 14.5 | 14 | 4.45 | 1 | 0.725 | 2359 |
| pm | pfet_01v8 | 0.5 | 8 | 28 | 7.72 | 2 | 1.169 | 1604 |
| pc | pfet_01v8 | 0.5 | 8 | 28 | 7.72 | 2 | 1.169 | 1604 |
| nb4 | nfet_01v8 | 4 | - | 7 | 1 | 1 | - | - |
| pb6 | pfet_01v8 | 2 | - | 7 | 1 | 1 | - | - |
| ncc | nfet_01v8 | 2 | - | 7 | 5 | 1 | - | - |

Supply current by the mirror ratios (ibias included): Ib (ibias) + Ib (vbp) + Ib/4 (vbnc) + Ib/4 (vbpc) + 1 Ib (stage A) + 4 x Ib (x and 3 z) + 1 x Ib (z- mirror) = 8.5 x Ib = 238 uA at the nominal bias.
Loop: stage A gm = (gm/ID) I = 161 uS per side; driver gm = 434 uS; the x limit is Ib = 28 uA each way.
