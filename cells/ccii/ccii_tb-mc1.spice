* ccii_tb-mc1 -- bias point 1 (ibias 2.8e-05 A): 30-run fixed-seed Monte Carlo, the seed set per run: offset, beta, alpha per z, the limit (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/ccii/ccii_tb-mc1.spice ?corner? (or: make tb TB=cells/ccii/ccii_tb-mc1.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* this corner's agnd and rail come from corner.spice; one DUT at one bias point (params ib_uses: 28e-6 A)
* y from Vy (ac 1), x into Rl to Vl (agnd); the limit with Rl = 1 ohm and Vl at agnd -+ 0.15 V
Vy y agnd dc 0 ac 1
Rl x l 5004.9
Vl l 0 dc {agnd}
Iib avdd ibn dc 2.8e-05
Vdd avdd dd 0
Vz_z z_z agnd 0
Xd y x z_z ibn dd avss ccii
.control
op
let ag = v(agnd)
set agv = $&ag
let xa = ag - 0.15
let xb = ag + 0.15
set xav = $&xa
set xbv = $&xb
setplot const
* per run n: setseed 4242 + n, mc_source (a new draw of every device); vos = (Vx - Vy) mV at the op; beta = |Vx/Vy(f0)|;
*   alpha_z = |Iz/Ix| Re/|Re| (its sign) at f0 (Ix = v(x)/R); ilp = out of x at agnd - 0.15 V, iln = into x at agnd + 0.15 V (uA)
let n = 0
while n < 30
  let sd = 4242 + n
  set sdv = $&sd
  setseed $sdv
  mc_source
  setplot const
  set nv = $&n
  echo RESULT mcseed_b1_$nv $sdv
  op
  let v1 = (v(x) - v(y)) * 1e3
  echo RESULT mcvos_b1_$nv $&v1
  ac lin 1 3.18e6 3.18e6
  let bt = mag(v(x) / v(y))
  echo RESULT mcbeta_b1_$nv $&bt
  let az = i(vz_z) / (v(x) / 5004.9)
  let azs = mag(az) * real(az) / abs(real(az))
  echo RESULT mcal_z_b1_$nv $&azs
  alter rl = 1
  dc vl $xav $xbv 0.3
  let ip = i(vl)[0] * 1e6
  let in = -i(vl)[1] * 1e6
  echo RESULT mcilp_b1_$nv $&ip
  echo RESULT mciln_b1_$nv $&in
  alter rl = 5004.9
  setplot const
  let n = n + 1
end
echo RESULT mcruns_b1 $&n
.endc
.end
