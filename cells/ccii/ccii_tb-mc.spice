* ccii_tb-mc -- 30-run fixed-seed Monte Carlo at ibias 2.8e-05 A: offset, beta, alpha, limit symmetry (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/ccii/ccii_tb-mc.spice ?corner? (or: make tb TB=cells/ccii/ccii_tb-mc.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; bias points (params ib_uses): 28e-6 A
Vya1 ya1 agnd dc 0 ac 1
Rla1 xa1 agnd 5004.9
Iib_a1 avdd ib_a1 dc 2.8e-05
Vdd_a1 avdd dd_a1 0
Vz_a1_z z_a1_z agnd 0
Xa1 ya1 xa1 z_a1_z ib_a1 dd_a1 avss ccii
Vxl1 xl1 0 dc {agnd}
Iib_l1 avdd ib_l1 dc 2.8e-05
Vdd_l1 avdd dd_l1 0
Vz_l1_z z_l1_z agnd 0
Xl1 agnd xl1 z_l1_z ib_l1 dd_l1 avss ccii
.control
op
let ag = v(agnd)
set agv = $&ag
let xa = ag - 0.15
let xb = ag + 0.15
set xav = $&xa
set xbv = $&xb
setplot const
* per run: vos (mV); beta = |Vx/Vy(f0)|; alpha_z = Re(Iz/Ix) sign-corrected; sym = |I+ - I-| / mean * 100
* results: worst |vos|, least beta, worst |alpha - 1| (%), worst sym, sigma of vos; counts of runs outside the rows
setseed 4242
let n = 0
let vw = 0
let vs1 = 0
let vs2 = 0
let bmin = 10
let aw = 0
let sw = 0
let nvos = 0
let nbeta = 0
let nalpha = 0
let nsym = 0
while n < 30
  mc_source
  op
  let v1 = (v(xa1) - v(ya1)) * 1e3
  set v1v = $&v1
  ac lin 1 3.18e6 3.18e6
  let bt = mag(v(xa1) / v(ya1))
  set btv = $&bt
  let aworst = 0
  let az = real(i(vz_a1_z) / (v(xa1) / 5004.9)) * 1
  if abs(az - 1) > aworst
    let aworst = abs(az - 1)
  end
  set awv = $&aworst
  dc vxl1 $xav $xbv 0.3
  let ip = i(vxl1)[0]
  let in = -i(vxl1)[1]
  let sy = abs(ip - in) / ((ip + in) / 2) * 100
  set syv = $&sy
  setplot const
  let v1 = $v1v
  let bt = $btv
  let aworst = $awv
  let sy = $syv
  echo MCRUN $&n vos $&v1 beta $&bt alpha_dev $&aworst sym $&sy
  let vs1 = vs1 + v1
  let vs2 = vs2 + v1^2
  if abs(v1) > vw
    let vw = abs(v1)
  end
  if bt < bmin
    let bmin = bt
  end
  if aworst > aw
    let aw = aworst
  end
  if sy > sw
    let sw = sy
  end
  if abs(v1) > 10
    let nvos = nvos + 1
  end
  if bt < 0.97
    let nbeta = nbeta + 1
  end
  if aworst > 0.020000000000000018
    let nalpha = nalpha + 1
  end
  if sy > 5
    let nsym = nsym + 1
  end
  let n = n + 1
end
let mc_vos_sd = sqrt((vs2 - vs1^2 / n) / (n - 1))
let mc_alpha = aw * 100
let mc_runs = n
echo RESULT mc_runs $&mc_runs
let mc_vos = vw
echo RESULT mc_vos $&mc_vos
let mc_vos_sd = mc_vos_sd
echo RESULT mc_vos_sd $&mc_vos_sd
let mc_beta = bmin
echo RESULT mc_beta $&mc_beta
let mc_alpha = mc_alpha
echo RESULT mc_alpha $&mc_alpha
let mc_sym = sw
echo RESULT mc_sym $&mc_sym
let mc_nvos = nvos
echo RESULT mc_nvos $&mc_nvos
let mc_nbeta = nbeta
echo RESULT mc_nbeta $&mc_nbeta
let mc_nalpha = nalpha
echo RESULT mc_nalpha $&mc_nalpha
let mc_nsym = nsym
echo RESULT mc_nsym $&mc_nsym
.endc
.end
