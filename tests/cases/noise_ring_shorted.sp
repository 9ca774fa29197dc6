* ring with a device across two phase nodes

.subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd vss
Nheader vddr vss vdd vdd pmos_lvt l=40n nfin=640
Nmn0 ph0 ph3 vss vss nmos_lvt l=40n nfin=60
Rpair ph1 ph5 10k
.ends
