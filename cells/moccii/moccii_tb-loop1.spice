* moccii_tb-loop1 -- bias point 1 (ibias 1.606e-05 A): the follower's loop broken at the x-side input gate: Tian's loop gain and phase margin; the step of the injection source (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/moccii/moccii_tb-loop1.spice ?corner? (or: make tb TB=cells/moccii/moccii_tb-loop1.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; one DUT at one bias point (params ib_uses: 16.06e-6 28e-6 A)
* the bench view moccii_brk (dut.spice): the x-side input device's gates on pin xg; the loop is closed through the
*   series injection source from x (the driving side: the output branches, R) to xg (the gate: no DC current, so
*   the operating point is the cell's own). y at agnd, x into R, each z at agnd.
Vy y agnd dc 0
Rl x agnd 5004.9
Iib avdd ibn dc 1.606e-05
Vdd avdd dd 0
Vz_zp z_zp agnd 0
Vz_zp2 z_zp2 agnd 0
Vz_zn z_zn agnd 0
Xd y x z_zp z_zp2 z_zn ibn dd avss xg moccii_brk
* loop break lg1 (Tian's double injection, ipqosc::loop): driving side x, loaded side xg;
*   lg1_a and lg1_b are x and xg through 0 V links; the series source Vlg1_v (+ at lg1_b)
*   injects voltage, Ilg1_i injects current into lg1_b; both dc 0, so the operating point is kept
Vlg1_la x lg1_a dc 0
Vlg1_v lg1_b lg1_a dc 0 ac 1 pulse(0 0.002 0 1e-11 1e-11 1 2)
Ilg1_i 0 lg1_b dc 0 ac 0
Vlg1_lb lg1_b xg dc 0
.control
* loop gain lg1 by Tian's double injection (M. Tian et al., IEEE Circuits & Devices 17(1), 2001)
* run 1, voltage injection: V1 = v(lg1_b), I1 = i(vlg1_v) (through the series source from b to a)
alter @vlg1_v[acmag] = 1
alter @ilg1_i[acmag] = 0
ac dec 50 1e3 1e10
set lg1_pv = $curplot
let lg1_v1 = v(lg1_b)
let lg1_i1 = i(vlg1_v)
* voltage injection alone (single injection, for comparison): Tv = -v(a) / v(b)
let lg1_tvr = -v(lg1_a) / v(lg1_b)
* run 2, current injection into lg1_b: V2 = v(lg1_b), I2 = i(vlg1_v)
alter @vlg1_v[acmag] = 0
alter @ilg1_i[acmag] = 1
ac dec 50 1e3 1e10
let lg1_v2 = v(lg1_b)
let lg1_i2 = i(vlg1_v)
let lg1_v1 = {$lg1_pv}.lg1_v1
let lg1_i1 = {$lg1_pv}.lg1_i1
let lg1_tv = {$lg1_pv}.lg1_tvr
* Tian: X = 2 (I1 V2 - V1 I2) + V1 + I2, T = -1 / (1 - 1/X) (T > 0 at low frequency in a stable loop)
let lg1_x = 2 * (lg1_i1 * lg1_v2 - lg1_v1 * lg1_i2) + lg1_v1 + lg1_i2
let lg1_t = -1 / (1 - 1 / lg1_x)
* the AC magnitudes back as tian_elements set them (voltage injection on)
alter @vlg1_v[acmag] = 1
alter @ilg1_i[acmag] = 0
* figures of T: |T| and its continuous phase (deg; near 0 at low frequency for a stable negative-feedback loop)
let lg1_tm = mag(lg1_t)
let lg1_tp = cph(lg1_t) * 180 / pi
* dc gain (dB) = 20 log10 |T| at the sweep's first point (fstart below the loop's first pole)
let lg1_tm0 = lg1_tm[0]
let lg1_dcg = 20 * log10(lg1_tm0)
echo RESULT lg1_dc_gain_db $&lg1_dcg
* the span of |T| (dB) in the sweep: pm_figure names it when there is no unity crossing
let lg1_tmx = 20 * log10(vecmax(lg1_tm))
let lg1_tmn = 20 * log10(vecmin(lg1_tm))
echo RESULT lg1_tmax_db $&lg1_tmx
echo RESULT lg1_tmin_db $&lg1_tmn
* fu: the first falling crossing of |T| = 1, only when |T| starts above 1 and falls below it somewhere
* (otherwise no fu and no pm are echoed: the figure is a FAIL with the span above);
* pm = 180 + phase(T) at fu (deg)
let lg1_tmz = vecmin(lg1_tm)
if lg1_tm0 > 1
  if lg1_tmz < 1
    meas ac lg1_fu when lg1_tm=1 fall=1
    meas ac lg1_tpu find lg1_tp at=$&lg1_fu
    let lg1_pm = 180 + lg1_tpu
    echo RESULT lg1_fu $&lg1_fu
    echo RESULT lg1_pm $&lg1_pm
  else
    echo LOOP lg1: |T| does not fall to 1 in the sweep (no fu, no pm)
  end
else
  echo LOOP lg1: |T| is not above 1 at the sweep's start (no fu, no pm)
end
* gm (dB) = -20 log10 |T| where the phase first falls through -180 deg; when it never does in the
* sweep, 999 stands for an infinite gain margin (a large number, not a measurement)
let lg1_gm = 999
let lg1_tpmin = vecmin(lg1_tp)
if lg1_tpmin < -180
  meas ac lg1_fpc when lg1_tp=-180 fall=1
  meas ac lg1_tmpc find lg1_tm at=$&lg1_fpc
  let lg1_gm = -20 * log10(lg1_tmpc)
end
echo RESULT lg1_gm_db $&lg1_gm
* figures of T_v: |T_v| and its continuous phase (deg; near 0 at low frequency for a stable negative-feedback loop)
let lg1_v_tm = mag(lg1_tv)
let lg1_v_tp = cph(lg1_tv) * 180 / pi
* dc gain (dB) = 20 log10 |T| at the sweep's first point (fstart below the loop's first pole)
let lg1_v_tm0 = lg1_v_tm[0]
let lg1_v_dcg = 20 * log10(lg1_v_tm0)
echo RESULT lg1_dc_gain_db_v $&lg1_v_dcg
* the span of |T| (dB) in the sweep: pm_figure names it when there is no unity crossing
let lg1_v_tmx = 20 * log10(vecmax(lg1_v_tm))
let lg1_v_tmn = 20 * log10(vecmin(lg1_v_tm))
echo RESULT lg1_tmax_db_v $&lg1_v_tmx
echo RESULT lg1_tmin_db_v $&lg1_v_tmn
* fu: the first falling crossing of |T| = 1, only when |T| starts above 1 and falls below it somewhere
* (otherwise no fu and no pm are echoed: the figure is a FAIL with the span above);
* pm = 180 + phase(T) at fu (deg)
let lg1_v_tmz = vecmin(lg1_v_tm)
if lg1_v_tm0 > 1
  if lg1_v_tmz < 1
    meas ac lg1_v_fu when lg1_v_tm=1 fall=1
    meas ac lg1_v_tpu find lg1_v_tp at=$&lg1_v_fu
    let lg1_v_pm = 180 + lg1_v_tpu
    echo RESULT lg1_fu_v $&lg1_v_fu
    echo RESULT lg1_pm_v $&lg1_v_pm
  else
    echo LOOP lg1_v: |T| does not fall to 1 in the sweep (no fu, no pm)
  end
else
  echo LOOP lg1_v: |T| is not above 1 at the sweep's start (no fu, no pm)
end
* the impedances at the break (the two-port from the two runs): D = -1/I1,
* Zb = z22 = (I1 V2 - V1 I2) / I1 (into b, a open), Za = z11 = D - z22 + z12 + z21 = -1/I1 + z22 + (V1 + I2)/I1
* (into a, b open); |Za|, |Zb| (ohm) and |Za/Zb| at fu: a single injection reads T only when |Za/Zb| << 1
let lg1_zb = (lg1_i1 * lg1_v2 - lg1_v1 * lg1_i2) / lg1_i1
let lg1_za = -1 / lg1_i1 + lg1_zb + (lg1_v1 + lg1_i2) / lg1_i1
let lg1_zam = mag(lg1_za)
let lg1_zbm = mag(lg1_zb)
let lg1_zr = lg1_zam / lg1_zbm
if lg1_tm0 > 1
  if lg1_tmz < 1
    meas ac lg1_zamu find lg1_zam at=$&lg1_fu
    echo RESULT lg1_za_fu $&lg1_zamu
    meas ac lg1_zbmu find lg1_zbm at=$&lg1_fu
    echo RESULT lg1_zb_fu $&lg1_zbmu
    meas ac lg1_zru find lg1_zr at=$&lg1_fu
    echo RESULT lg1_zab_fu $&lg1_zru
  end
end
* the step: 2.0 mV on the injection source, 100 ns (>= 20 / fu)
* step of lg1's series source by 0.002 V: r(t) = -(v(a)(t) - v(a)(0)) / vstep (Tv/(1+Tv), ~T/(1+T))
tran 2.5e-11 1e-7 0 2.5e-11
let lg1_va = v(lg1_a)
let lg1_va0 = lg1_va[0]
let lg1_r = -(lg1_va - lg1_va0) / 0.002
* final value = mean of r over the last tenth; os = (max(r) - final) / final * 100 %
meas tran lg1_rf avg lg1_r from=9e-08 to=1e-7
let lg1_os = (vecmax(lg1_r) - lg1_rf) / lg1_rf * 100
echo RESULT lg1_os $&lg1_os
* second-order mapping: zeta = -ln(os) / sqrt(pi^2 + ln(os)^2) (os a fraction),
* pms = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)) (deg); os <= 0: 76 deg (zeta >= 1)
let lg1_pms = 76
if lg1_os > 0
  let lg1_lo = ln(lg1_os / 100)
  let lg1_ze = -lg1_lo / sqrt(pi^2 + lg1_lo^2)
  let lg1_pms = atan(2 * lg1_ze / sqrt(sqrt(1 + 4 * lg1_ze^4) - 2 * lg1_ze^2)) * 180 / pi
end
echo RESULT lg1_pms $&lg1_pms
.endc
.end
