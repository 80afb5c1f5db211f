* moccii_tb-loop2 -- bias point 2 (ibias 2.8e-05 A): the follower's loop broken at the x-side input gate: Tian's loop gain and phase margin; the step of the injection source (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/moccii/moccii_tb-loop2.spice ?corner? (or: make tb TB=cells/moccii/moccii_tb-loop2.spice CORNER=..)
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
Iib avdd ibn dc 2.8e-05
Vdd avdd dd 0
Vz_zp z_zp agnd 0
Vz_zp2 z_zp2 agnd 0
Vz_zn z_zn agnd 0
Xd y x z_zp z_zp2 z_zn ibn dd avss xg moccii_brk
* loop break lg2 (Tian's double injection, ipqosc::loop): driving side x, loaded side xg;
*   lg2_a and lg2_b are x and xg through 0 V links; the series source Vlg2_v (+ at lg2_b)
*   injects voltage, Ilg2_i injects current into lg2_b; both dc 0, so the operating point is kept
Vlg2_la x lg2_a dc 0
Vlg2_v lg2_b lg2_a dc 0 ac 1 pulse(0 0.002 0 1e-11 1e-11 1 2)
Ilg2_i 0 lg2_b dc 0 ac 0
Vlg2_lb lg2_b xg dc 0
.control
* loop gain lg2 by Tian's double injection (M. Tian et al., IEEE Circuits & Devices 17(1), 2001)
* run 1, voltage injection: V1 = v(lg2_b), I1 = i(vlg2_v) (through the series source from b to a)
alter @vlg2_v[acmag] = 1
alter @ilg2_i[acmag] = 0
ac dec 50 1e3 1e10
set lg2_pv = $curplot
let lg2_v1 = v(lg2_b)
let lg2_i1 = i(vlg2_v)
* voltage injection alone (single injection, for comparison): Tv = -v(a) / v(b)
let lg2_tvr = -v(lg2_a) / v(lg2_b)
* run 2, current injection into lg2_b: V2 = v(lg2_b), I2 = i(vlg2_v)
alter @vlg2_v[acmag] = 0
alter @ilg2_i[acmag] = 1
ac dec 50 1e3 1e10
let lg2_v2 = v(lg2_b)
let lg2_i2 = i(vlg2_v)
let lg2_v1 = {$lg2_pv}.lg2_v1
let lg2_i1 = {$lg2_pv}.lg2_i1
let lg2_tv = {$lg2_pv}.lg2_tvr
* Tian: X = 2 (I1 V2 - V1 I2) + V1 + I2, T = -1 / (1 - 1/X) (T > 0 at low frequency in a stable loop)
let lg2_x = 2 * (lg2_i1 * lg2_v2 - lg2_v1 * lg2_i2) + lg2_v1 + lg2_i2
let lg2_t = -1 / (1 - 1 / lg2_x)
* the AC magnitudes back as tian_elements set them (voltage injection on)
alter @vlg2_v[acmag] = 1
alter @ilg2_i[acmag] = 0
* figures of T: |T| and its continuous phase (deg; near 0 at low frequency for a stable negative-feedback loop)
let lg2_tm = mag(lg2_t)
let lg2_tp = cph(lg2_t) * 180 / pi
* dc gain (dB) = 20 log10 |T| at the sweep's first point (fstart below the loop's first pole)
let lg2_tm0 = lg2_tm[0]
let lg2_dcg = 20 * log10(lg2_tm0)
echo RESULT lg2_dc_gain_db $&lg2_dcg
* the span of |T| (dB) in the sweep: pm_figure names it when there is no unity crossing
let lg2_tmx = 20 * log10(vecmax(lg2_tm))
let lg2_tmn = 20 * log10(vecmin(lg2_tm))
echo RESULT lg2_tmax_db $&lg2_tmx
echo RESULT lg2_tmin_db $&lg2_tmn
* fu: the first falling crossing of |T| = 1, only when |T| starts above 1 and falls below it somewhere
* (otherwise no fu and no pm are echoed: the figure is a FAIL with the span above);
* pm = 180 + phase(T) at fu (deg)
let lg2_tmz = vecmin(lg2_tm)
if lg2_tm0 > 1
  if lg2_tmz < 1
    meas ac lg2_fu when lg2_tm=1 fall=1
    meas ac lg2_tpu find lg2_tp at=$&lg2_fu
    let lg2_pm = 180 + lg2_tpu
    echo RESULT lg2_fu $&lg2_fu
    echo RESULT lg2_pm $&lg2_pm
  else
    echo LOOP lg2: |T| does not fall to 1 in the sweep (no fu, no pm)
  end
else
  echo LOOP lg2: |T| is not above 1 at the sweep's start (no fu, no pm)
end
* gm (dB) = -20 log10 |T| where the phase first falls through -180 deg; when it never does in the
* sweep, 999 stands for an infinite gain margin (a large number, not a measurement)
let lg2_gm = 999
let lg2_tpmin = vecmin(lg2_tp)
if lg2_tpmin < -180
  meas ac lg2_fpc when lg2_tp=-180 fall=1
  meas ac lg2_tmpc find lg2_tm at=$&lg2_fpc
  let lg2_gm = -20 * log10(lg2_tmpc)
end
echo RESULT lg2_gm_db $&lg2_gm
* figures of T_v: |T_v| and its continuous phase (deg; near 0 at low frequency for a stable negative-feedback loop)
let lg2_v_tm = mag(lg2_tv)
let lg2_v_tp = cph(lg2_tv) * 180 / pi
* dc gain (dB) = 20 log10 |T| at the sweep's first point (fstart below the loop's first pole)
let lg2_v_tm0 = lg2_v_tm[0]
let lg2_v_dcg = 20 * log10(lg2_v_tm0)
echo RESULT lg2_dc_gain_db_v $&lg2_v_dcg
* the span of |T| (dB) in the sweep: pm_figure names it when there is no unity crossing
let lg2_v_tmx = 20 * log10(vecmax(lg2_v_tm))
let lg2_v_tmn = 20 * log10(vecmin(lg2_v_tm))
echo RESULT lg2_tmax_db_v $&lg2_v_tmx
echo RESULT lg2_tmin_db_v $&lg2_v_tmn
* fu: the first falling crossing of |T| = 1, only when |T| starts above 1 and falls below it somewhere
* (otherwise no fu and no pm are echoed: the figure is a FAIL with the span above);
* pm = 180 + phase(T) at fu (deg)
let lg2_v_tmz = vecmin(lg2_v_tm)
if lg2_v_tm0 > 1
  if lg2_v_tmz < 1
    meas ac lg2_v_fu when lg2_v_tm=1 fall=1
    meas ac lg2_v_tpu find lg2_v_tp at=$&lg2_v_fu
    let lg2_v_pm = 180 + lg2_v_tpu
    echo RESULT lg2_fu_v $&lg2_v_fu
    echo RESULT lg2_pm_v $&lg2_v_pm
  else
    echo LOOP lg2_v: |T| does not fall to 1 in the sweep (no fu, no pm)
  end
else
  echo LOOP lg2_v: |T| is not above 1 at the sweep's start (no fu, no pm)
end
* the impedances at the break (the two-port from the two runs): D = -1/I1,
* Zb = z22 = (I1 V2 - V1 I2) / I1 (into b, a open), Za = z11 = D - z22 + z12 + z21 = -1/I1 + z22 + (V1 + I2)/I1
* (into a, b open); |Za|, |Zb| (ohm) and |Za/Zb| at fu: a single injection reads T only when |Za/Zb| << 1
let lg2_zb = (lg2_i1 * lg2_v2 - lg2_v1 * lg2_i2) / lg2_i1
let lg2_za = -1 / lg2_i1 + lg2_zb + (lg2_v1 + lg2_i2) / lg2_i1
let lg2_zam = mag(lg2_za)
let lg2_zbm = mag(lg2_zb)
let lg2_zr = lg2_zam / lg2_zbm
if lg2_tm0 > 1
  if lg2_tmz < 1
    meas ac lg2_zamu find lg2_zam at=$&lg2_fu
    echo RESULT lg2_za_fu $&lg2_zamu
    meas ac lg2_zbmu find lg2_zbm at=$&lg2_fu
    echo RESULT lg2_zb_fu $&lg2_zbmu
    meas ac lg2_zru find lg2_zr at=$&lg2_fu
    echo RESULT lg2_zab_fu $&lg2_zru
  end
end
* the step: 2.0 mV on the injection source, 100 ns (>= 20 / fu)
* step of lg2's series source by 0.002 V: r(t) = -(v(a)(t) - v(a)(0)) / vstep (Tv/(1+Tv), ~T/(1+T))
tran 2.5e-11 1e-7 0 2.5e-11
let lg2_va = v(lg2_a)
let lg2_va0 = lg2_va[0]
let lg2_r = -(lg2_va - lg2_va0) / 0.002
* final value = mean of r over the last tenth; os = (max(r) - final) / final * 100 %
meas tran lg2_rf avg lg2_r from=9e-08 to=1e-7
let lg2_os = (vecmax(lg2_r) - lg2_rf) / lg2_rf * 100
echo RESULT lg2_os $&lg2_os
* second-order mapping: zeta = -ln(os) / sqrt(pi^2 + ln(os)^2) (os a fraction),
* pms = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)) (deg); os <= 0: 76 deg (zeta >= 1)
let lg2_pms = 76
if lg2_os > 0
  let lg2_lo = ln(lg2_os / 100)
  let lg2_ze = -lg2_lo / sqrt(pi^2 + lg2_lo^2)
  let lg2_pms = atan(2 * lg2_ze / sqrt(sqrt(1 + 4 * lg2_ze^4) - 2 * lg2_ze^2)) * 180 / pi
end
echo RESULT lg2_pms $&lg2_pms
.endc
.end
