* ring divider and prescaler state sampler

.subckt divider ph0 tsam rst pre1 spre0 spre1 vdd vss

* PRESCALER
* In reset the first node is pulled low and the precharge node high, so each stage clears without a clock edge.
Nin0p ps0a q0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins lvt: toggles at 7.1 GHz at ff and 5.6 GHz at ss
Nck0p pa0 ph0 ps0a vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input on ph0, sized with the first stage
Nin0n pa0 q0 vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: toggle feedback
Npre0 pb0 ph0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: clock input on ph0, precharges within half a ring period at ss; the second fin went to the ph0 buffer
Nev0 pb0 pa0 ps0b vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: evaluate stack
Nevck0 ps0b ph0 vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input on ph0, evaluate stack
Nout0p q0 pb0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: output stage
Nout0n q0 pb0 ps0c vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: output stack
Noutck0 ps0c ph0 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: clock input on ph0; the second fin went to the ph0 buffer
Nrsta0 pa0 rst vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: reset overrides the two-high pull-up
Nrstb0 pb0 rstn vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: reset holds the precharge
Nq0bp q0b q0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clocks the second stage
Nq0bn q0b q0 vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clocks the second stage
Nin1p ps1a q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: second stage at half the ring rate
Nck1p pa1 q0b ps1a vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input
Nin1n pa1 q1 vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: toggle feedback
Npre1 pb1 q0b vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input
Nev1 pb1 pa1 ps1b vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: evaluate stack
Nevck1 ps1b q0b vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input
Nout1p q1 pb1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: output stage
Nout1n q1 pb1 ps1c vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: output stack
Noutck1 ps1c q0b vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input
Nrsta1 pa1 rst vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: reset overrides the two-high pull-up
Nrstb1 pb1 rstn vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: reset holds the precharge

* RESET AND PRE1
Nrstnp rstn rst vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slow reset net
Nrstnn rstn rst vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slow reset net
Npre1np pre1n q1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: light load on the prescaler output
Npre1nn pre1n q1 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: light load on the prescaler output
Npre1p pre1 pre1n vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: one logic input
Npre1n pre1 pre1n vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: one logic input

* PH0 BUFFER
* The edge flop sees ph0 through a static inverter, so the ring's load does not change with tsam. Its two fins
* were taken from the first stage's clock devices to keep the load on ph0 as it was.
Nphbp phb ph0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: input load on ph0
Nphbn phb ph0 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: input load on ph0

* SAMPLE CLOCKS
* ckh clocks the edge flop, ck0 the early state, ck1 the late state and ck2 the late q1. The four stages
* ahead of ckh make up for the edge flop's setup, so that h takes ph0 within 3 ps of the tsam crossing.
* ck1 must trail the edge by more than the latency of q0 behind ph0 and by less than half a ring period,
* and ck2 must trail ck1 by more than the latency of q1 behind q0.
Ntsaminp ck0b tsam vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: keeps the load on tsam as it was
Ntsaminn ck0b tsam vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: keeps the load on tsam as it was
Ntsambufp ck0 ck0b vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: eight pass gate and keeper gates
Ntsambufn ck0 ck0b vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: eight pass gate and keeper gates
Nda1p da1 ck0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda1n da1 ck0 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda2p da2 da1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda2n da2 da1 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda3p da3 da2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda3n da3 da2 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda4p da4 da3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda4n da4 da3 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda5p ck1b da4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda5n ck1b da4 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda6p ck1 ck1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Nda6n ck1 ck1b vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck1 delay, 6 stages
Ndb1p db1 ck1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb1n db1 ck1 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb2p db2 db1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb2n db2 db1 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb3p db3 db2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb3n db3 db2 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb4p db4 db3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb4n db4 db3 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb5p db5 db4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb5n db5 db4 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb6p db6 db5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb6n db6 db5 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb7p ck2b db6 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb7n ck2b db6 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb8p ck2 ck2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndb8n ck2 ck2b vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: ck2 delay, 8 stages
Ndh1p dh1 ck0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: sets the edge flop's sampling instant
Ndh1n dh1 ck0 vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: sets the edge flop's sampling instant
Ndh2p dh2 dh1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: sets the edge flop's sampling instant
Ndh2n dh2 dh1 vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: sets the edge flop's sampling instant
Ndh3p ckhb dh2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: sets the edge flop's sampling instant
Ndh3n ckhb dh2 vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: sets the edge flop's sampling instant
Ndh4p ckh ckhb vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: sets the edge flop's sampling instant
Ndh4n ckh ckhb vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: sets the edge flop's sampling instant

* EDGE AND EARLY STATE
* h is ph0 at tsam. a is q0 on the earlier ck0, and q0 trails ph0 by a stage or two, so a sees the count
* somewhat before tsam but never after it.
Nmthn mh ckhb phb vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master pass gate, follows phb at 7.1 GHz at ff
Nmthp mh ckh phb vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master pass gate, data at f_ring/2 or slower
Nmihp mbh mh vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives the slave pass gate only
Nmihn mbh mh vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives the slave pass gate only
Nmkhp mkph mbh vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkhpc mh ckhb mkph vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkhnc mh ckh mknh vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkhn mknh mbh vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nsthn sh ckh mbh vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave pass gate
Nsthp sh ckhb mbh vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave pass gate
Nsihp qh sh vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: output into one pass gate or logic gate
Nsihn qh sh vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: output into one pass gate or logic gate
Nskhp skph qh vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskhpc sh ckh skph vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskhnc sh ckhb sknh vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskhn sknh qh vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nmtan ma ck0b q0b vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master pass gate, data at f_ring/2 or slower
Nmtap ma ck0 q0b vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master pass gate, data at f_ring/2 or slower
Nmiap mba ma vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives the slave pass gate only
Nmian mba ma vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives the slave pass gate only
Nmkap mkpa mba vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkapc ma ck0b mkpa vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkanc ma ck0 mkna vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkan mkna mba vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nstan sa ck0 mba vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave pass gate
Nstap sa ck0b mba vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave pass gate
Nsiap qa sa vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: output into one pass gate or logic gate
Nsian qa sa vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: output into one pass gate or logic gate
Nskap skpa qa vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskapc sa ck0 skpa vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskanc sa ck0b skna vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskan skna qa vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam

* LATE STATE
* Every flop takes a static copy (q0b, pre1n). q0 and q1 float while their stage precharges, and a
* master pass gate opening onto them would share its charge with them.
* b0 is q0 at ck1. q1 is taken at ck1 when b0 is high, because q1 cannot toggle before q0 falls, and at ck2
* when b0 is low, after the toggle that the fall of q0 started. b is then a whole prescaler state.
Nmtb0n mb0 ck1b q0b vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master pass gate, data at f_ring/2 or slower
Nmtb0p mb0 ck1 q0b vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master pass gate, data at f_ring/2 or slower
Nmib0p mbb0 mb0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives the slave pass gate only
Nmib0n mbb0 mb0 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives the slave pass gate only
Nmkb0p mkpb0 mbb0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkb0pc mb0 ck1b mkpb0 vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkb0nc mb0 ck1 mknb0 vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkb0n mknb0 mbb0 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nstb0n sb0 ck1 mbb0 vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave pass gate
Nstb0p sb0 ck1b mbb0 vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave pass gate
Nsib0p qb0 sb0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: output into one pass gate or logic gate
Nsib0n qb0 sb0 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: output into one pass gate or logic gate
Nskb0p skpb0 qb0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskb0pc sb0 ck1 skpb0 vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskb0nc sb0 ck1b sknb0 vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskb0n sknb0 qb0 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nmten me ck1b pre1n vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master pass gate, data at f_ring/2 or slower
Nmtep me ck1 pre1n vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master pass gate, data at f_ring/2 or slower
Nmiep mbe me vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives the slave pass gate only
Nmien mbe me vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives the slave pass gate only
Nmkep mkpe mbe vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkepc me ck1b mkpe vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkenc me ck1 mkne vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmken mkne mbe vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nsten se ck1 mbe vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave pass gate
Nstep se ck1b mbe vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave pass gate
Nsiep qe se vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: output into one pass gate or logic gate
Nsien qe se vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: output into one pass gate or logic gate
Nskep skpe qe vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskepc se ck1 skpe vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskenc se ck1b skne vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nsken skne qe vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nmtln ml ck2b pre1n vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master pass gate, data at f_ring/2 or slower
Nmtlp ml ck2 pre1n vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master pass gate, data at f_ring/2 or slower
Nmilp mbl ml vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives the slave pass gate only
Nmiln mbl ml vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives the slave pass gate only
Nmklp mkpl mbl vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmklpc ml ck2b mkpl vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmklnc ml ck2 mknl vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nmkln mknl mbl vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: master keeper, holds through the 2 ns high half of tsam
Nstln sl ck2 mbl vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave pass gate
Nstlp sl ck2b mbl vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave pass gate
Nsilp ql sl vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: output into one pass gate or logic gate
Nsiln ql sl vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: output into one pass gate or logic gate
Nsklp skpl ql vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nsklpc sl ck2 skpl vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nsklnc sl ck2b sknl vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam
Nskln sknl ql vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slave keeper, holds through the 2 ns low half of tsam

* STATE AT THE EDGE
* b counts the rising edges of ph0 up to a little after tsam and a up to a little before it. When their lowest
* bits differ, an edge fell between the two, and h tells whether it came before tsam. S is b less one when it
* came after: S0 = h ? b0 : a and S1 = b1 xor (a and not b0 and not h).
Nb1man b1b sb0 qe vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: selects the complement of q1 at ck1 or ck2
Nb1map b1b qb0 qe vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Nb1mbn b1b qb0 ql vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Nb1mbp b1b sb0 ql vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Nb1p b1 b1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: restores the selected bit
Nb1n b1 b1b vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: restores the selected bit
Ns0man s0b sh qb0 vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: complement of S0, b0 after the edge and a before it
Ns0map s0b qh qb0 vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Ns0mbn s0b qh qa vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Ns0mbp s0b sh qa vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Ndec1p decx sh vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: three-input NOR at the tsam rate
Ndec2p decy qa decx vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: three-input NOR at the tsam rate
Ndec3p dec sb0 decy vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: three-input NOR at the tsam rate
Ndec1n dec sh vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: three-input NOR at the tsam rate
Ndec2n dec qa vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: three-input NOR at the tsam rate
Ndec3n dec sb0 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: three-input NOR at the tsam rate
Ndecbp decb dec vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: select complement
Ndecbn decb dec vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: select complement
Ns1man s1b dec b1 vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: complement of S1, b1 flipped when dec is high
Ns1map s1b decb b1 vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Ns1mbn s1b decb b1b vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Ns1mbp s1b dec b1b vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07

* OUTPUTS
* Reset holds both outputs low.
No0pa o0x rst vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: NOR drives one logic input
No0pb spre0 s0b o0x vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: NOR drives one logic input
No0na spre0 rst vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: NOR drives one logic input
No0nb spre0 s0b vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: NOR drives one logic input
No1pa o1x rst vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: NOR drives one logic input
No1pb spre1 s1b o1x vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: NOR drives one logic input
No1na spre1 rst vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: NOR drives one logic input
No1nb spre1 s1b vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: NOR drives one logic input

* WIRE
Cw_pa0 pa0 vss {0.15f*cfac*wire}
Cw_pb0 pb0 vss {0.15f*cfac*wire}
Cw_ps0a ps0a vss {0.15f*cfac*wire}
Cw_ps0b ps0b vss {0.15f*cfac*wire}
Cw_ps0c ps0c vss {0.15f*cfac*wire}
Cw_q0 q0 vss {0.15f*cfac*wire}
Cw_q0b q0b vss {0.15f*cfac*wire}
Cw_pa1 pa1 vss {0.15f*cfac*wire}
Cw_pb1 pb1 vss {0.15f*cfac*wire}
Cw_ps1a ps1a vss {0.15f*cfac*wire}
Cw_ps1b ps1b vss {0.15f*cfac*wire}
Cw_ps1c ps1c vss {0.15f*cfac*wire}
Cw_q1 q1 vss {0.15f*cfac*wire}
Cw_rstn rstn vss {0.15f*cfac*wire}
Cw_pre1n pre1n vss {0.15f*cfac*wire}
Cw_pre1 pre1 vss {0.15f*cfac*wire}
Cw_phb phb vss {0.15f*cfac*wire}
Cw_da1 da1 vss {0.15f*cfac*wire}
Cw_da2 da2 vss {0.15f*cfac*wire}
Cw_da3 da3 vss {0.15f*cfac*wire}
Cw_da4 da4 vss {0.15f*cfac*wire}
Cw_ck1b ck1b vss {0.15f*cfac*wire}
Cw_ck1 ck1 vss {0.15f*cfac*wire}
Cw_db1 db1 vss {0.15f*cfac*wire}
Cw_db2 db2 vss {0.15f*cfac*wire}
Cw_db3 db3 vss {0.15f*cfac*wire}
Cw_db4 db4 vss {0.15f*cfac*wire}
Cw_db5 db5 vss {0.15f*cfac*wire}
Cw_db6 db6 vss {0.15f*cfac*wire}
Cw_ck2b ck2b vss {0.15f*cfac*wire}
Cw_ck2 ck2 vss {0.15f*cfac*wire}
Cw_ck0b ck0b vss {0.15f*cfac*wire}
Cw_ck0 ck0 vss {0.15f*cfac*wire}
Cw_dh1 dh1 vss {0.15f*cfac*wire}
Cw_dh2 dh2 vss {0.15f*cfac*wire}
Cw_ckhb ckhb vss {0.15f*cfac*wire}
Cw_ckh ckh vss {0.15f*cfac*wire}
Cw_mh mh vss {0.15f*cfac*wire}
Cw_mbh mbh vss {0.15f*cfac*wire}
Cw_mkph mkph vss {0.15f*cfac*wire}
Cw_mknh mknh vss {0.15f*cfac*wire}
Cw_sh sh vss {0.15f*cfac*wire}
Cw_qh qh vss {0.15f*cfac*wire}
Cw_skph skph vss {0.15f*cfac*wire}
Cw_sknh sknh vss {0.15f*cfac*wire}
Cw_ma ma vss {0.15f*cfac*wire}
Cw_mba mba vss {0.15f*cfac*wire}
Cw_mkpa mkpa vss {0.15f*cfac*wire}
Cw_mkna mkna vss {0.15f*cfac*wire}
Cw_sa sa vss {0.15f*cfac*wire}
Cw_qa qa vss {0.15f*cfac*wire}
Cw_skpa skpa vss {0.15f*cfac*wire}
Cw_skna skna vss {0.15f*cfac*wire}
Cw_mb0 mb0 vss {0.15f*cfac*wire}
Cw_mbb0 mbb0 vss {0.15f*cfac*wire}
Cw_mkpb0 mkpb0 vss {0.15f*cfac*wire}
Cw_mknb0 mknb0 vss {0.15f*cfac*wire}
Cw_sb0 sb0 vss {0.15f*cfac*wire}
Cw_qb0 qb0 vss {0.15f*cfac*wire}
Cw_skpb0 skpb0 vss {0.15f*cfac*wire}
Cw_sknb0 sknb0 vss {0.15f*cfac*wire}
Cw_me me vss {0.15f*cfac*wire}
Cw_mbe mbe vss {0.15f*cfac*wire}
Cw_mkpe mkpe vss {0.15f*cfac*wire}
Cw_mkne mkne vss {0.15f*cfac*wire}
Cw_se se vss {0.15f*cfac*wire}
Cw_qe qe vss {0.15f*cfac*wire}
Cw_skpe skpe vss {0.15f*cfac*wire}
Cw_skne skne vss {0.15f*cfac*wire}
Cw_ml ml vss {0.15f*cfac*wire}
Cw_mbl mbl vss {0.15f*cfac*wire}
Cw_mkpl mkpl vss {0.15f*cfac*wire}
Cw_mknl mknl vss {0.15f*cfac*wire}
Cw_sl sl vss {0.15f*cfac*wire}
Cw_ql ql vss {0.15f*cfac*wire}
Cw_skpl skpl vss {0.15f*cfac*wire}
Cw_sknl sknl vss {0.15f*cfac*wire}
Cw_b1b b1b vss {0.15f*cfac*wire}
Cw_s0b s0b vss {0.15f*cfac*wire}
Cw_s1b s1b vss {0.15f*cfac*wire}
Cw_b1 b1 vss {0.15f*cfac*wire}
Cw_decx decx vss {0.15f*cfac*wire}
Cw_decy decy vss {0.15f*cfac*wire}
Cw_dec dec vss {0.15f*cfac*wire}
Cw_decb decb vss {0.15f*cfac*wire}
Cw_o0x o0x vss {0.15f*cfac*wire}
Cw_spre0 spre0 vss {0.15f*cfac*wire}
Cw_o1x o1x vss {0.15f*cfac*wire}
Cw_spre1 spre1 vss {0.15f*cfac*wire}

.ends divider
