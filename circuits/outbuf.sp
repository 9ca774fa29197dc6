* output buffer

.subckt outbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkout vdd vss

* INPUT STAGES
Nin0p ph0b ph0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: smallest gate load on the ring node
Nin0n ph0b ph0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: smallest gate load on the ring node
Nin4p ph4b ph4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Nin4n ph4b ph4 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0

* SQUARING LATCH
Nlatch0p ph0b ph4b vdd vdd pmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 40 nm: weaker than the input stage so it never holds against it
Nlatch0n ph0b ph4b vss vss nmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 40 nm: weaker than the input stage so it never holds against it
Nlatch4p ph4b ph0b vdd vdd pmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches latch0
Nlatch4n ph4b ph0b vss vss nmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches latch0

* OUTPUT CHAIN
* mirror repeats stage1 on ph4b so that both latch nodes carry the same load, which keeps the duty cycle at 50 %.
Nstage1p early ph0b vdd vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins: fanout 3 from the input stage
Nstage1n early ph0b vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins: fanout 3 from the input stage
Nmirrorp mirror ph4b vdd vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ matches stage1
Nmirrorn mirror ph4b vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ matches stage1
Nstage2p late early vdd vdd pmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: fanout near 3
Nstage2n late early vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: fanout near 3
Ndrivep clkout late vdd vdd pmos_lvt l=20n nfin=20 asej=2.4e-14 adej=2.4e-14 psej=1.17e-06 pdej=1.17e-06 $ 20 fins: fanout 2.5 from stage2 into the 20 fF serializer load
Ndriven clkout late vss vss nmos_lvt l=20n nfin=20 asej=2.4e-14 adej=2.4e-14 psej=1.17e-06 pdej=1.17e-06 $ 20 fins: fanout 2.5 from stage2 into the 20 fF serializer load

* DUMMY INPUT STAGES
* ph4 is loaded by its own input stage, so six dummies complete the set of eight.
Ndummy1p dummy1 ph1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy1n dummy1 ph1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy2p dummy2 ph2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy2n dummy2 ph2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy3p dummy3 ph3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy3n dummy3 ph3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy5p dummy5 ph5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy5n dummy5 ph5 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy6p dummy6 ph6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy6n dummy6 ph6 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy7p dummy7 ph7 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0
Ndummy7n dummy7 ph7 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ matches in0

* WIRE LOADS
Cph0b ph0b vss {0.15f*cfac*wire}
Cph4b ph4b vss {0.15f*cfac*wire}
Cearly early vss {0.15f*cfac*wire}
Cmirror mirror vss {0.15f*cfac*wire}
Clate late vss {0.15f*cfac*wire}
Cclkout clkout vss {0.15f*cfac*wire}
Cdummy1 dummy1 vss {0.15f*cfac*wire}
Cdummy2 dummy2 vss {0.15f*cfac*wire}
Cdummy3 dummy3 vss {0.15f*cfac*wire}
Cdummy5 dummy5 vss {0.15f*cfac*wire}
Cdummy6 dummy6 vss {0.15f*cfac*wire}
Cdummy7 dummy7 vss {0.15f*cfac*wire}

.ends outbuf
