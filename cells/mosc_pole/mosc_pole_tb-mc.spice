* mosc_pole_tb-mc -- R mismatch sigma, 30-run fixed-seed Monte Carlo (mismatch section) (written by ipqosc bench)
* by hand: tclsh bin/ipqosc tb cells/mosc_pole/mosc_pole_tb-mc.spice ?corner? (or: make tb TB=cells/mosc_pole/mosc_pole_tb-mc.spice CORNER=..)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
* vc = agnd + vov, vcb = avdd - vc; measured through Vmc, Vmcb
Vvc vcs agnd 0.7863
Vmc vcs vc 0
Evcb vcbs 0 avdd vc 1
Vmcb vcbs vcb 0
Vn node 0 {agnd}
Vm1 node n1 0
X1 n1 agnd vc vcb avdd avss mosc_pole
Vm2 node n2 0
X2 n2 agnd vc vcb avdd avss mosc_pole
.control
* per run n: R_j = -(0.02 V) / (i(vm_j)(+10 mV) - i(vm_j)(-10 mV)), printed per run (mcr1_n, mcr2_n);
*   the figure rules take the statistics over the runs (derive)
op
let ag = v(agnd)
let vdd0 = v(avdd)
let vsa = ag - 0.01
let vsb = ag + 0.01
set agv = $&ag
set vdd0v = $&vdd0
set vsav = $&vsa
set vsbv = $&vsb
* later vectors go to the const plot, seen from every analysis' plot
setplot const
setseed 4242
let n = 0
while n < 30
  mc_source
  set nv = $&n
  dc vn $vsav $vsbv 0.01
  let r1 = 0.02 / (i(vm1)[2] - i(vm1)[0])
  let r2 = 0.02 / (i(vm2)[2] - i(vm2)[0])
  echo RESULT mcr1_$nv $&r1
  echo RESULT mcr2_$nv $&r2
  destroy all
  setplot const
  let n = n + 1
end
echo RESULT mm_runs $&n
.endc
.end
