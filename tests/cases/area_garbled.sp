* area test netlist: a transistor line with its fin count cut off
.subckt leaf in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=
Np out in vdd vdd pmos_lvt l=20n nfin=4
.ends leaf
