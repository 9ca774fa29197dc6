* cells for the mismatch bench tests

.subckt refbuf a y vdd vss
Nbufp y a vdd vdd pmos_lvt l=20n nfin=2
Nbufn y a vss vss nmos_lvt l=20n nfin=2
.ends refbuf

.subckt ring a b vdd vss
* stage
Nmp0 b a vdd vdd pmos_lvt l=40n nfin=60 $ 60 fins
Nmn0 b a vss vss nmos_lvt l=40n
+ nfin=60 $ continued card
Cb b vss 1f
.ends ring

.subckt outbuf a y vdd vss
Ndrivep y a vdd vdd pmos_lvt l=20n nfin=20
Ndriven y a vss vss nmos_lvt l=20n nfin=20
.ends outbuf
