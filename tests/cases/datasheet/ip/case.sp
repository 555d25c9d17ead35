* a netlist of the case, an input of the run
.subckt case a b
R1 a b 1k
.ends
