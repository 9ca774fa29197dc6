* ring divider and count sampler

.subckt divider ph0 tsam rst pre1 spre0 spre1 vdd vss

* PRESCALER
* In reset the first node is pulled low and the precharge node high, so each stage clears without a clock edge.
Nin0p ps0a q0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins lvt: the first stage must toggle at 7 GHz with margin for ss
Nck0p pa0 ph0 ps0a vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input, the only load on ph0
Nin0n pa0 q0 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: toggle feedback
Npre0 pb0 ph0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input, the only load on ph0
Nev0 pb0 pa0 ps0b vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: evaluate stack
Nevck0 ps0b ph0 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input, the only load on ph0
Nout0p q0 pb0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: output stage
Nout0n q0 pb0 ps0c vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: output stack
Noutck0 ps0c ph0 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input, the only load on ph0
Nrsta0 pa0 rst vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: reset overrides the two-high pull-up
Nrstb0 pb0 rstn vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: reset holds the precharge
Nq0bp q0b q0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clocks the second stage
Nq0bn q0b q0 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clocks the second stage
Nin1p ps1a q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins lvt: the first stage must toggle at 7 GHz with margin for ss
Nck1p pa1 q0b ps1a vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input
Nin1n pa1 q1 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: toggle feedback
Npre1 pb1 q0b vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input
Nev1 pb1 pa1 ps1b vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: evaluate stack
Nevck1 ps1b q0b vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input
Nout1p q1 pb1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: output stage
Nout1n q1 pb1 ps1c vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: output stack
Noutck1 ps1c q0b vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: clock input
Nrsta1 pa1 rst vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: reset overrides the two-high pull-up
Nrstb1 pb1 rstn vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: reset holds the precharge

* RESET AND PRESCALER OUTPUTS
Nrstnp rstn rst vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slow reset net
Nrstnn rstn rst vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: slow reset net
Npre1np pre1n q1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: light load on the prescaler output
Npre1nn pre1n q1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: light load on the prescaler output
Npre1p pre1 pre1n vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: one controller input
Npre1n pre1 pre1n vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: one controller input

* SAMPLE STROBES
Ntsamd1p tsamd1 tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: strobe delay and width
Ntsamd1n tsamd1 tsam vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: strobe delay and width
Ntsamd2p tsamd2 tsamd1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: strobe delay and width
Ntsamd2n tsamd2 tsamd1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: strobe delay and width
Ntsamd3p tsamd3 tsamd2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: strobe delay and width
Ntsamd3n tsamd3 tsamd2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: strobe delay and width
Ntsamd4p tsamd4 tsamd3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: strobe delay and width
Ntsamd4n tsamd4 tsamd3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: strobe delay and width
Ntsamd5p tsamd5 tsamd4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: strobe delay and width
Ntsamd5n tsamd5 tsamd4 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: strobe delay and width
Nstrobeprenpa strobepren tsam vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: two pass gates
Nstrobeprenpb strobepren tsamd5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: two pass gates
Nstrobeprenna strobepren tsam strobeprens vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: two pass gates
Nstrobeprennb strobeprens tsamd5 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: two pass gates
Nstrobeprep strobepre strobepren vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: two pass gates
Nstrobepren strobepre strobepren vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: two pass gates

* SAMPLE LATCHES
* spre0 takes q0 through two more stages, to line up with pre1n at the 1 to 2 transition.
Nstate0ap state0a q0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: delay match
Nstate0an state0a q0b vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: delay match
Nstate0np state0n state0a vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: delay match
Nstate0nn state0n state0a vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: delay match
Nsmppre0n holdpre0 strobepre state0n vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: written during the strobe
Nsmppre0p holdpre0 strobepren state0n vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: written during the strobe
Noutpre0p spre0 holdpre0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives one controller input
Noutpre0n spre0 holdpre0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives one controller input
Nkeeppre0p keeppre0a spre0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: keeper
Nkeeppre0pc holdpre0 strobepre keeppre0a vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: keeper off while the strobe is high
Nkeeppre0nc holdpre0 strobepren keeppre0b vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: keeper off while the strobe is high
Nkeeppre0n keeppre0b spre0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: keeper
Nsmppre1n holdpre1 strobepre pre1n vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: written during the strobe
Nsmppre1p holdpre1 strobepren pre1n vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: written during the strobe
Noutpre1p spre1 holdpre1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives one controller input
Noutpre1n spre1 holdpre1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: drives one controller input
Nkeeppre1p keeppre1a spre1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: keeper
Nkeeppre1pc holdpre1 strobepre keeppre1a vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: keeper off while the strobe is high
Nkeeppre1nc holdpre1 strobepren keeppre1b vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: keeper off while the strobe is high
Nkeeppre1n keeppre1b spre1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: keeper

* WIRE
Cw_holdpre0 holdpre0 vss {0.15f*cfac*wire}
Cw_holdpre1 holdpre1 vss {0.15f*cfac*wire}
Cw_keeppre0a keeppre0a vss {0.15f*cfac*wire}
Cw_keeppre0b keeppre0b vss {0.15f*cfac*wire}
Cw_keeppre1a keeppre1a vss {0.15f*cfac*wire}
Cw_keeppre1b keeppre1b vss {0.15f*cfac*wire}
Cw_pa0 pa0 vss {0.15f*cfac*wire}
Cw_pa1 pa1 vss {0.15f*cfac*wire}
Cw_pb0 pb0 vss {0.15f*cfac*wire}
Cw_pb1 pb1 vss {0.15f*cfac*wire}
Cw_pre1 pre1 vss {0.15f*cfac*wire}
Cw_pre1n pre1n vss {0.15f*cfac*wire}
Cw_ps0a ps0a vss {0.15f*cfac*wire}
Cw_ps0b ps0b vss {0.15f*cfac*wire}
Cw_ps0c ps0c vss {0.15f*cfac*wire}
Cw_ps1a ps1a vss {0.15f*cfac*wire}
Cw_ps1b ps1b vss {0.15f*cfac*wire}
Cw_ps1c ps1c vss {0.15f*cfac*wire}
Cw_q0 q0 vss {0.15f*cfac*wire}
Cw_q0b q0b vss {0.15f*cfac*wire}
Cw_q1 q1 vss {0.15f*cfac*wire}
Cw_rstn rstn vss {0.15f*cfac*wire}
Cw_spre0 spre0 vss {0.15f*cfac*wire}
Cw_spre1 spre1 vss {0.15f*cfac*wire}
Cw_state0a state0a vss {0.15f*cfac*wire}
Cw_state0n state0n vss {0.15f*cfac*wire}
Cw_strobepre strobepre vss {0.15f*cfac*wire}
Cw_strobepren strobepren vss {0.15f*cfac*wire}
Cw_strobeprens strobeprens vss {0.15f*cfac*wire}
Cw_tsamd1 tsamd1 vss {0.15f*cfac*wire}
Cw_tsamd2 tsamd2 vss {0.15f*cfac*wire}
Cw_tsamd3 tsamd3 vss {0.15f*cfac*wire}
Cw_tsamd4 tsamd4 vss {0.15f*cfac*wire}
Cw_tsamd5 tsamd5 vss {0.15f*cfac*wire}

.ends divider
