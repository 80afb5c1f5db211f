# mosc_agc sizing report (ipqosc size)

The analysis: spec/milestone.md, section "Amplitude control". Bias ibias = 8 uA; unit currents: nb finger 2.667 uA, pb finger 2 uA.

| quantity | value | from |
|---|---|---|
| tail I_T | 24 uA (9 nb fingers) | tail_ratio x Ilim = 24.09 uA, at least Ilim (stage 1's z- current never empties a side) |
| steering pair Ma, Mb (and replica) | nfet_01v8_lvt L 0.5, 2 x 3.78 um | gm/ID 18 /V at I_T/2 (table: 1.59 uA/um, VGS 0.641 V): G_beta = (gm/ID)/4 = 4.5 /V |
| vb replica MVB1 | one steering finger at I_vb = 6 uA (3 pb fingers) | I_T/(2 nf_st): Ma, Mb balanced (beta = 1/2) at vagc = vb |
| R_off (agnd to vbs) | 77.06 kohm, res_xhigh_po w 0.35 l 10.48 um | v_off / I_r, I_r = 4 nb - I_vb - I_h = 4.542 uA; rho = 7376 ohm/um (ngspice, tt) |
| reference I_ref | 222.2 nA (pb finger into 9 ndp, one out) | (2/pi) amp_ratio Ilim / m_det = 224.9 nA |
| held x-current peak | 8.727 uA = 0.543 Ilim | (pi/2) m_det I_ref (full-wave mean) |
| envelope plant | sigma' = 7.992e+06 /s per unit alpha at alpha0 = 0.5000; full-gain growth 3.143e+06 /s | solver, equal R, margin 1 |
| loop constant K = A0 sigma' G_beta K_d | 7.992 /(s ohm) | A0 = 43.68 mV, K_d = 2/(pi m_det R) = 5.088e-06 A/V |
| R_z | 250.2 kohm (l 33.96 um) | wc / K, wc = 2e+06 rad/s |
| C_i | 7.992 pF: 30.00 26.36 5 | nz / (wc R_z): the PI zero at wc/4 |
| C_p | 0.666 pF: 30.00 10.90 1 | 1 / (np wc R_z): the ripple pole at 3 wc |
| vagc ripple at 2 f0 | 5.63 mV (gain ripple 2.54 %) | (4/(3 pi)) Ipk / m_det / (2 w0 C_p), x G_beta |
| start clamp | MCR 2 x 5 um at I_h = 125 nA, MCL 1 x 0.5 um at I_ref: density ratio 35.6 | rest at vb - nUT ln(ratio) |
