* area test netlist: two placements of one leaf, one bank unit, and wire loads
.subckt top a b vdd vss
xleft a b vdd vss leaf
xright b a vdd vss leaf
xbank a vdd vss bank
Cw_top a vss {0.15f*wire_scale}
.ends top

.subckt leaf in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=4
Np out in vdd vdd pmos_lvt l=40n nfin=20 nf=2  $ 40 fins in all
.ends leaf

.subckt bank n vdd vss
Cunit n plate {1f*cap_scale}
Nsw plate vdd vss vss nmos_lvt l=20n nfin=1
Cw_plate plate vss {0.15f*wire_scale}
.ends bank
