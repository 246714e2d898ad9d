* extracted netlist with an unreadable capacitor
.subckt mdac sump sumn outp outn vss
Cw0 sump outp many
.ends
