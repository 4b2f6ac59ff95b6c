* area test netlist: an ideal resistor, which no block may hold
.subckt leaf in out vdd vss
Rload out vss 1k
Nn out in vss vss nmos_lvt l=20n nfin=4
.ends leaf
