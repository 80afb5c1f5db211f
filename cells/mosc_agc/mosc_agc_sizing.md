# mosc_agc sizing report (ipqosc size)

The analysis: spec/milestone.md, section "Amplitude control". Bias ibias = 8 uA; unit currents: nb finger 2.667 uA, pb finger 2 uA.

| quantity | value | from |
|---|---|---|
| tail I_T | 32 uA (12 nb fingers) | tail_ratio x Ilim = 32.2 uA, at least Ilim (stage 1's z- current never empties a side) |
| steering pair Ma, Mb (and replica) | nfet_01v8_lvt L 1, 2 x 9.70 um | gm/ID 18 /V at I_T/2 (table: 0.825 uA/um, VGS 0.611 V): G_beta = (gm/ID)/4 = 4.5 /V |
| vb replica MVB1 | one steering finger at I_vb = 8 uA (4 pb fingers) | I_T/(2 nf_st): Ma, Mb balanced (beta = 1/2) at vagc = vb |
| R_off (agnd to vbs) | 67.2 kohm, res_xhigh_po w 0.35 l 9.18 um | v_off / I_r, I_r = 5 nb - I_vb - I_h = 5.208 uA; rho = 7340 ohm/um (ngspice, tt) |
| reference I_ref | 285.7 nA (pb finger into 7 ndp, one out) | (2/pi) amp_ratio Ilim / (k m_det) = 285.2 nA |
| held x-current peak | integrator 2.244 uA; stage 1 k x that = 7.854 uA = 0.280 Ilim | (pi/2) m_det I_ref (full-wave mean); |Vo2/Vo1| = 1/k |
| envelope plant | sigma' = 7.992e+06 /s per unit alpha at alpha0 = 0.5000; full-gain growth 3.143e+06 /s | solver, equal R, margin 1 |
| loop constant K = A0 sigma' G_beta K_d | 10.28 /(s ohm) | A0 = 39.31 mV, K_d = 2/(pi m_det k R) = 7.269e-06 A/V (detector current per volt of Vo1 amplitude) |
| R_z | 243.3 kohm (l 33.18 um) | wc / K, wc = 2.5e+06 rad/s |
| C_i | 8.221 pF: 30.00 27.12 5 | nz / (wc R_z): the PI zero at wc/5 |
| C_p | 0.3288 pF: 30.00 5.30 1 | 1 / (np wc R_z): the ripple pole at 5 wc |
| gate filter R_g, C_g | 80 kohm (l 10.93 um), 1 pF: 30.00 16.43 1 | the steering gates' pole at wg_ratio wc = 1.25e+07 rad/s: R_g = 1/(wg_ratio wc C_g) |
| vagc ripple at 2 f0 | 14.5 mV (gain ripple 6.51 %) | (4/(3 pi)) Ipk3 / m_det / (2 w0 C_p), x G_beta |
| detector DC servo | Msv at 2 uA (gm about 16 uS), C_s 3.203 pF: 30.00 26.41 2 | w_s = gm/(5 C_s) = w0/20: the DC of the integrator's z+ output sunk, the AC passed |
| start clamp | MCR 2 x 5 um at I_h = 125 nA, MCL 1 x 0.5 um at I_ref: density ratio 45.7 | rest at vb - nUT ln(ratio) |
