* reference buffer

.subckt refbuf ref ref_en refb refbn vdd vss

* ENABLE GATE
Nnandpa gate ref vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: light load on the reference input
Nnandpb gate ref_en vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ matches nandpa
Nnandna gate ref stack vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins in series, fans out 3 to buf
Nnandnb stack ref_en vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ matches nandna

* TAPERED CHAIN
Nbufp drive gate vdd vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins: fanout 2 into comp
Nbufn drive gate vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins: fanout 2 into comp
Ncompp refbn drive vdd vdd pmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=4.12e-07 pdej=4.12e-07 $ 6 fins: drives the 48 retime clock fins and the true stage
Ncompn refbn drive vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=4.12e-07 pdej=4.12e-07 $ 6 fins: drives the 48 retime clock fins and the true stage
Ntruep refb refbn vdd vdd pmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: drives the 40 injection generator fins and the bus
Ntruen refb refbn vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: drives the 40 injection generator fins and the bus

* WIRE LOADS
Cgate gate vss {0.15f*cfac*wire}
Cstack stack vss {0.15f*cfac*wire}
Cdrive drive vss {0.15f*cfac*wire}
Crefbn refbn vss {0.15f*cfac*wire}
Crefb refb vss {1f*cfac*wire}

.ends refbuf
