* injection gating

.subckt gating pulse sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 ig0 ig1 ig2 ig3 ig4 ig5 ig6 ig7 vdd vss

* BIT 0
Npass0 pulse sel0 ig0 vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins: passes the foot of the pulse
Nppass0 pulse selb0 ig0 vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins: passes the pulse top, where the injector conducts
Nhold0 ig0 selb0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: holds an idle gate at vss, only leakage to sink
Cig0 ig0 vss {1f*cfac*wire_gating}

* BIT 1
Npass1 pulse sel1 ig1 vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Npass0
Nppass1 pulse selb1 ig1 vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nppass0
Nhold1 ig1 selb1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nhold0
Cig1 ig1 vss {1f*cfac*wire_gating}

* BIT 2
Npass2 pulse sel2 ig2 vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Npass0
Nppass2 pulse selb2 ig2 vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nppass0
Nhold2 ig2 selb2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nhold0
Cig2 ig2 vss {1f*cfac*wire_gating}

* BIT 3
Npass3 pulse sel3 ig3 vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Npass0
Nppass3 pulse selb3 ig3 vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nppass0
Nhold3 ig3 selb3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nhold0
Cig3 ig3 vss {1f*cfac*wire_gating}

* BIT 4
Npass4 pulse sel4 ig4 vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Npass0
Nppass4 pulse selb4 ig4 vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nppass0
Nhold4 ig4 selb4 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nhold0
Cig4 ig4 vss {1f*cfac*wire_gating}

* BIT 5
Npass5 pulse sel5 ig5 vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Npass0
Nppass5 pulse selb5 ig5 vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nppass0
Nhold5 ig5 selb5 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nhold0
Cig5 ig5 vss {1f*cfac*wire_gating}

* BIT 6
Npass6 pulse sel6 ig6 vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Npass0
Nppass6 pulse selb6 ig6 vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nppass0
Nhold6 ig6 selb6 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nhold0
Cig6 ig6 vss {1f*cfac*wire_gating}

* BIT 7
Npass7 pulse sel7 ig7 vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Npass0
Nppass7 pulse selb7 ig7 vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nppass0
Nhold7 ig7 selb7 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nhold0
Cig7 ig7 vss {1f*cfac*wire_gating}
.ends
