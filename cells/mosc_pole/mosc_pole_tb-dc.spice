* mosc_pole_tb-dc -- R by DC slope at vc_lo, vc_nom, vc_hi; current drawn from vc (written by ipqosc bench)
.include corner.spice
.include dut.spice
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vagnd agnd 0 {agnd}
Vvc vc 0 1.6863
* vcb = avdd - vc (ideal source: bench only), measured through Vmcb
Evcb vcbs 0 avdd vc 1
Vmcb vcbs vcb 0
Vn node 0 {agnd}
X1 node agnd vc vcb avdd avss mosc_pole
.control
* R = -(v2 - v0) / (i(vn)2 - i(vn)0): i(vn) is the current out of the DUT's node pin
alter vvc dc=1.6
dc vn 0.8900 0.9100 0.01
let r_lo = -(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0])
echo RESULT r_lo $&r_lo
alter vvc dc=1.6863
dc vn 0.8900 0.9100 0.01
let r_nom = -(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0])
echo RESULT r_nom $&r_nom
* current drawn from vc and vcb at node = agnd, nA (sources report current into their + pin)
let ivc = max(abs(i(vvc)[1]), abs(i(vmcb)[1])) * 1e9
echo RESULT ivc $&ivc
alter vvc dc=1.8
dc vn 0.8900 0.9100 0.01
let r_hi = -(v(node)[2] - v(node)[0]) / (i(vn)[2] - i(vn)[0])
echo RESULT r_hi $&r_hi
.endc
.end
