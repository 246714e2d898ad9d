* extracted netlist with no summing node
.subckt mdac outp outn vss
Cw0 outp outn 0.01f
Cw1 outp vss 2f
.ends
