# mosres_pair_bench.tcl -- the tunable MOS resistor has no benches of its
# own (the pole's benches measure it); what the flow needs of it here is the
# planted layout fault knobs its layout script (mosres_pair.tcl) understands
# (none is always allowed).
variable faults {short_node_vc met_space noguard_n noguard_p notie_avdd notie_avss}
