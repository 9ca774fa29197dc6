* small ring for the noise budget's assembly

.subckt inverter a y vdd vss
Nmp y a vdd vdd pmos_lvt l=20n nfin=2
Nmn y a vss vss nmos_lvt l=20n nfin=2
.ends

.subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd vss
Nheader vddr vss vdd vdd pmos_lvt l=40n nfin=640
Cvddr vddr vss 1f
Nmp2 ph2 ph5 vddr vdd pmos_lvt l=40n nfin=60
Nmn0 ph0 ph3 vss vss nmos_lvt l=40n nfin=60
Cb3_1 ph3 b3_1 8f
Nb3_1 b3_1 band1 vss vss nmos_lvt l=20n nfin=12
Rb3_1 b3_1 vdd 100k
Rleak0 ph0 b0_0 1meg
Ndecap vdd vss vdd vdd nmos_lvt l=20n nfin=4
.ends
