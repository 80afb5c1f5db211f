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

## Layout (cells/mosc_agc/mosc_agc.tcl from the plan of cells/mosc_agc/agc_plan.tcl)

Each unit is one guard ring (nfet units: P+ rings on one avss ladder; pfet units: N+ rings in the n-well of their rail) with a dummy finger or strip at each end, all its terminals on the rail. Finger order left to right; the centroid offset of each device's fingers from the array's middle in finger pitches (0: centred).

| unit (rail) | array | finger order | arrangement |
|---|---|---|---|
| nmir (avss) | MB0 MB1 MT MTR | MB0 MT MT MTR MTR MT MT MTR MTR MT MT MTR MTR MB0 MB0 MB1 MB1 MTR MTR MT MT MTR MTR MT MT MTR MTR MT MT MB1 | offset: MB0 3 (-5.50), MB1 3 (+5.50), MT 12 (+0.00), MTR 12 (+0.00) |
| nmir (avss) | MB7 | MB7 MB7 MB7 MB7 MB7 | single: 5 finger(s) |
| nst (avss) | MA MAR MB MBR | MA MB MBR MAR MAR MBR MB MA | common-centroid: MA 2 (+0.00), MAR 2 (+0.00), MB 2 (+0.00), MBR 2 (+0.00) |
| nst (avss) | MVB1 | MVB1 | single: 1 finger(s) |
| ndp (avss) | MB5 MRD | MRD MB5 MB5 MRD MRD MB5 MB5 MRD MRD MB5 MB5 MRD MRD MB5 | offset: MB5 7 (+0.07), MRD 7 (-0.07) |
| ndp (avss) | MREF | MREF | single: 1 finger(s) |
| ndp (avss) | MNN MNNO | MNNO MNN MNN MNN MNN MNN MNN MNN MNN MNN MNN MNNO | common-centroid: MNN 10 (+0.00), MNNO 2 (+0.00) |
| ndp (avss) | MNS MNSO | MNS MNSO | offset: MNS 1 (-0.50), MNSO 1 (+0.50) |
| nmisc (avss) | MRN | MRN MRN MRN MRN MRN MRN MRN MRN MRN MRN | single: 10 finger(s) |
| nmisc (avss) | MN | MN | single: 1 finger(s) |
| nmisc (avss) | MSV | MSV | single: 1 finger(s) |
| nmisc (avss) | MCR | MCR MCR | single: 2 finger(s) |
| nmisc (avss) | MCL | MCL | single: 1 finger(s) |
| npoly (avss) | ROFF | strip l 9.180 um: agnd (channel side) to vbs | one strip of ROFF |
| npoly (avss) | RZ_1 | strip l 11.060 um: vagc (channel side) to RZ_1 | one strip of RZ |
| npoly (avss) | RZ_2 | strip l 11.060 um: RZ_2 (channel side) to RZ_1 | one strip of RZ |
| npoly (avss) | RZ_3 | strip l 11.060 um: RZ_2 (channel side) to vi | one strip of RZ |
| npoly (avss) | RG | strip l 10.930 um: vagc (channel side) to vg | one strip of RG |
| pbm (avdd) | MB2 MB3 MB6 MB4 | MB6 MB2 MB2 MB3 MB3 MB3 MB3 MB2 MB2 MB4 | offset: MB2 4 (+0.00), MB3 4 (+0.00), MB4 1 (+4.50), MB6 1 (-4.50) |
| pbm (avdd) | MBSV | MBSV | single: 1 finger(s) |
| pbm (avdd) | MBH | MBH | single: 1 finger(s) |
| ppr (avdd) | MPR MPO | MPR MPR MPO MPO MPO MPO MPR MPR | common-centroid: MPO 4 (+0.00), MPR 4 (+0.00) |
| pdet (avdd) | MPP MPPO | MPP MPP MPP MPP MPP MPPO | offset: MPP 5 (-0.50), MPPO 1 (+2.50) |
| pdet (avdd) | MPPS | MPPS | single: 1 finger(s) |
| pdet (avdd) | MPQ MPQO | MPQ MPQO | offset: MPQ 1 (-0.50), MPQO 1 (+0.50) |
| pdet (avdd) | MPQS | MPQS | single: 1 finger(s) |
| prp (agnd) | MRP | MRP MRP MRP MRP MRP MRP MRP MRP MRP MRP | single: 10 finger(s) |
| pmp (idet) | MP | MP | single: 1 finger(s) |

- Poly resistors: R_z in 3 equal series strips (met1 bridges between neighbouring ends), R_g and the reference's replica R_off beside them in one unit, one width and orientation, a dummy strip at each end (LVS adds the series strips: netgen's series merge, l added).
- MiM capacitors (cap_mim_m3_1 units, C_i (vi) 5 x 30.00 x 27.12 um; C_p (vagc) 1 x 30.00 x 5.30 um; C_g (vg) 1 x 30.00 x 16.43 um; C_s (vs) 2 x 30.00 x 26.41 um): C_i's units in a row under the channel's height, the others in a row over it; neighbouring units face each other in pairs, plate to plate at the MiM spacing (capm.2a), each unit's top plate strapped in met4 to its net's channel track.
- Pins: iin, iout, idet, vagc, ibias and agnd on the left edge (met2, the channel tracks' ends), avss on the nfet ladder's bottom side, avdd on the avdd ladder's top side: the oscillator's top places the amplitude control right of the conveyors, whose z outputs (iin, idet), the R2 || C2 node (iout) and bias reach it from the left.
