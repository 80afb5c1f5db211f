# mosc_pole sizing report (ipqosc size)

Target: f0 = 3.18 MHz, C = 10 pF -> R = 1/(2 pi f0 C) = 5004.9 ohm; VC window 1.6..1.8 V.

| structure | feasible | Wp/Wn | R(vc_lo)/R(vc_hi) per corner | nonlinearity at 200 mV per corner | Wn, Wp um | reason |
|---|---|---|---|---|---|---|
| nfet | no | 1 | tt 15.123 ss 6.146 ff 44.550 sf 33.387 fs 6.931 | tt 3.608 ss 1.991 ff 5.629 sf 5.136 fs 2.191 | 42.2, 0 | nonlinearity 3.608 > 0.100 at tt |
| pfet | no | 1 | tt 45.008 ss 10.933 ff 229.466 sf 485.666 fs 8.168 | tt 6.499 ss 3.842 ff 8.401 sf 8.725 fs 3.194 | 0, 5.49e+03 | nonlinearity 6.499 > 0.100 at tt |
| pair | no | 6 | tt 15.900 ss 7.418 ff 44.756 sf 33.439 fs 7.518 | tt 1.190 ss 0.487 ff 3.653 sf 4.564 fs 0.486 | 40, 240 | nonlinearity 1.190 > 0.100 at tt |
| pair_lvt | yes | 5 | tt 1.977 ss 1.743 ff 2.162 sf 2.530 fs 1.587 | tt 0.066 ss 0.096 ff 0.058 sf 0.183 fs 0.080 | 2.38, 11.9 | ok |
| pair_lvt_psub | no | 4 | tt 2.500 ss 2.021 ff 3.016 sf 4.742 fs 1.766 | tt 0.112 ss 0.126 ff 0.164 sf 0.341 fs 0.104 | 3.71, 14.8 | nonlinearity 0.112 > 0.100 at tt |

Chosen: pair_lvt, vc_nom = 1.6863 V (R at the geometric middle of the window), Wn = 2.41 um (nf 1), Wp = 12.09 um (nf 3), L = 2.00 um, 1 dummy each side.
Refinement by simulation at tt (AC of the sized pair, fingers included, with the MiM array; W <- W f0/f_c): Wn 2.38 / Wp 11.91 um (table) gave f_c = 3.135 MHz; Wn 2.41 / Wp 12.09 um gave 3.18 MHz; final Wn 2.41 / Wp 12.09 um.
MiM: 3 x 2 units of 30.00 x 27.49 um = 10 pF (nominal model).

| corner | R table (ohm) | C model (pF) | predicted f_c (MHz) |
|---|---|---|---|
| tt | 4938.6 | 10 | 3.223 |
| ss | 5735.0 | 11.22 | 2.473 |
| ff | 4023.9 | 8.842 | 4.473 |
| sf | 5747.2 | 11.22 | 2.467 |
| fs | 4692.5 | 8.842 | 3.836 |
