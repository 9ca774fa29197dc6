* ring oscillator core

.subckt ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdd vss

* SUPPLY HEADER
* The header gate is tied to vss. The device is kept so that a starving bias can be added if a corner runs short of band range.
Nheader vddr vss vdd vdd pmos_lvt l=40n nfin=640 asej=7.68e-13 adej=7.68e-13 psej=3.465e-05 pdej=3.465e-05 $ 640 fins: 28 to 39 mV drop at 4 GHz over the corners
Cvddr vddr vss {0.15f*cfac*wire_ring}

* DELAY STAGES
Nmp0 ph0 ph3 vddr vdd pmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins at 2x length: 4 GHz in bands 3 to 23 over the corners, at 0.9 to 2.6 mW
Nmn0 ph0 ph3 vss vss nmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins: matches the PMOS pull-up
Nmp4 ph4 ph7 vddr vdd pmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins at 2x length: 4 GHz in bands 3 to 23 over the corners, at 0.9 to 2.6 mW
Nmn4 ph4 ph7 vss vss nmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins: matches the PMOS pull-up
Nmp1 ph1 ph4 vddr vdd pmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins at 2x length: 4 GHz in bands 3 to 23 over the corners, at 0.9 to 2.6 mW
Nmn1 ph1 ph4 vss vss nmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins: matches the PMOS pull-up
Nmp5 ph5 ph0 vddr vdd pmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins at 2x length: 4 GHz in bands 3 to 23 over the corners, at 0.9 to 2.6 mW
Nmn5 ph5 ph0 vss vss nmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins: matches the PMOS pull-up
Nmp2 ph2 ph5 vddr vdd pmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins at 2x length: 4 GHz in bands 3 to 23 over the corners, at 0.9 to 2.6 mW
Nmn2 ph2 ph5 vss vss nmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins: matches the PMOS pull-up
Nmp6 ph6 ph1 vddr vdd pmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins at 2x length: 4 GHz in bands 3 to 23 over the corners, at 0.9 to 2.6 mW
Nmn6 ph6 ph1 vss vss nmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins: matches the PMOS pull-up
Nmp3 ph3 ph6 vddr vdd pmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins at 2x length: 4 GHz in bands 3 to 23 over the corners, at 0.9 to 2.6 mW
Nmn3 ph3 ph6 vss vss nmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins: matches the PMOS pull-up
Nmp7 ph7 ph2 vddr vdd pmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins at 2x length: 4 GHz in bands 3 to 23 over the corners, at 0.9 to 2.6 mW
Nmn7 ph7 ph2 vss vss nmos_lvt l=40n nfin=60 asej=7.2e-14 adej=7.2e-14 psej=3.328e-06 pdej=3.328e-06 $ 60 fins: matches the PMOS pull-up

* CROSS-COUPLED LATCHES
* Keep the latch at 0.7 of the stage. At 0.5 the ring holds a DC state with both nodes of each pair equal (ph0 = ph4 high, ph1 = ph5 low).
Nlp0 ph0 ph4 vddr vdd pmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nln0 ph0 ph4 vss vss nmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nlp4 ph4 ph0 vddr vdd pmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nln4 ph4 ph0 vss vss nmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nlp1 ph1 ph5 vddr vdd pmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nln1 ph1 ph5 vss vss nmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nlp5 ph5 ph1 vddr vdd pmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nln5 ph5 ph1 vss vss nmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nlp2 ph2 ph6 vddr vdd pmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nln2 ph2 ph6 vss vss nmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nlp6 ph6 ph2 vddr vdd pmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nln6 ph6 ph2 vss vss nmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nlp3 ph3 ph7 vddr vdd pmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nln3 ph3 ph7 vss vss nmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nlp7 ph7 ph3 vddr vdd pmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock
Nln7 ph7 ph3 vss vss nmos_lvt l=40n nfin=42 asej=5.04e-14 adej=5.04e-14 psej=2.356e-06 pdej=2.356e-06 $ 42 fins: 0.7 of the stage, no even-mode lock

* PHASE BUS WIRE LOAD
Cph0 ph0 vss {1f*cfac*wire_ring}
Cph1 ph1 vss {1f*cfac*wire_ring}
Cph2 ph2 vss {1f*cfac*wire_ring}
Cph3 ph3 vss {1f*cfac*wire_ring}
Cph4 ph4 vss {1f*cfac*wire_ring}
Cph5 ph5 vss {1f*cfac*wire_ring}
Cph6 ph6 vss {1f*cfac*wire_ring}
Cph7 ph7 vss {1f*cfac*wire_ring}

* PLATE BIAS
* An off plate sits at vdd/2 between two equal resistors, so it swings about the middle of its node's
* swing, up to 0.95 of vdd (ff, -40 C) where a pull-up to vdd took it to 1.45. The upper resistor
* hangs from its bit's bias line, which a PMOS gated by the bit itself holds at vdd while the bit is
* off and releases while it is on, so an on switch draws no current through the divider. At band 0
* and fine 0 the PMOS drops 4.4 % of vdd on its line at ss and 125 C and 2.9 % at ff and -40 C, which
* leaves the plates up to 2.2 % of vdd below the middle.
Npb0 biasb0 band0 vdd vdd pmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=4.12e-07 pdej=4.12e-07 $ 6 fins: a quarter of one plate's switch or more, for a drop under 5 % of vdd
Cw_biasb0 biasb0 vss {0.15f*cfac*wire_ring}
Npb1 biasb1 band1 vdd vdd pmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Npb0
Cw_biasb1 biasb1 vss {0.15f*cfac*wire_ring}
Npb2 biasb2 band2 vdd vdd pmos_lvt l=20n nfin=12 asej=1.44e-14 adej=1.44e-14 psej=7.36e-07 pdej=7.36e-07 $ as Npb0
Cw_biasb2 biasb2 vss {0.15f*cfac*wire_ring}
Npb3 biasb3 band3 vdd vdd pmos_lvt l=20n nfin=21 asej=2.52e-14 adej=2.52e-14 psej=1.222e-06 pdej=1.222e-06 $ as Npb0
Cw_biasb3 biasb3 vss {0.15f*cfac*wire_ring}
Npb4 biasb4 band4 vdd vdd pmos_lvt l=20n nfin=27 asej=3.24e-14 adej=3.24e-14 psej=1.546e-06 pdej=1.546e-06 $ as Npb0
Cw_biasb4 biasb4 vss {0.15f*cfac*wire_ring}
Npf0 biasf0 fine0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: as Npb0
Cw_biasf0 biasf0 vss {0.15f*cfac*wire_ring}
Npf1 biasf1 fine1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npb0
Cw_biasf1 biasf1 vss {0.15f*cfac*wire_ring}
Npf2 biasf2 fine2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npb0
Cw_biasf2 biasf2 vss {0.15f*cfac*wire_ring}
Npf3 biasf3 fine3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npb0
Cw_biasf3 biasf3 vss {0.15f*cfac*wire_ring}
Npf4 biasf4 fine4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npb0
Cw_biasf4 biasf4 vss {0.15f*cfac*wire_ring}
Npf5 biasf5 fine5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Npb0
Cw_biasf5 biasf5 vss {0.15f*cfac*wire_ring}
Npf6 biasf6 fine6 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Npb0
Cw_biasf6 biasf6 vss {0.15f*cfac*wire_ring}
Npf7 biasf7 fine7 vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ as Npb0
Cw_biasf7 biasf7 vss {0.15f*cfac*wire_ring}

* COARSE BAND BANK
* Every off plate is held at vdd/2 by its divider (PLATE BIAS). Left floating, the plate dips below vss
* on each low half-cycle, the switch rectifies, and the plate creeps up over microseconds, which moved
* the ring 2.7 MHz in 26 ns at tt. Held at vdd, it swung up to 1.5 times vdd. Each resistor of the
* divider is 4 Mohm a switch fin, 2 Mohm a fin seen from the plate, so a bit settles in about 1.4 ns
* after its code changes. The divider draws vdd/8 Mohm a fin while its bit is off (0.09 uA at tt) and
* nothing while it is on, 0.23 mA at tt and 0.28 mA at ff with every bit off.
* Each capacitor is sized so that its on-to-off change, C^2/(C+Cp) with Cp the switch drain and wire load, is binary weighted.
* Switch RC and on-to-off ratios beside the devices are small-signal values at 4 GHz with the node at
* vdd/2 and an off plate on its divider, over the three corners at -40 and 125 C. Each capacitor was
* last resized with its switch so that its bit keeps the on-to-off change it had at tt. The changes
* stay binary within 2 % over the same range, and the whole bank's on-to-off ratio is 10 to 13.
* The switch fins are set by the on switch's drain-gate voltage, not by the RC at 4 GHz. On each
* falling edge of its node an on plate is pulled below vss by about the switch's RC times the edge's
* slope while the gate sits at vdd. The edges are fastest at the lowest band where a bit is on, so
* bit 0 carries three times its binary share of fins and the higher bits less. With a binary 6 fins
* on bit 0 the plate dipped 0.14 V and the drain-gate voltage reached 1.21 times vdd (ss, -40 C).
Cb0_0 ph0 b0_0 {4.705f*cfac} $ on-to-off change of 3.863 fF at tt, kept when its switch was resized
Cwb0_0 b0_0 vss {0.15f*cfac*wire_ring}
Nb0_0 b0_0 band0 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ 18 fins: 0.9 to 2.2 ps RC, so the on plate's dip at band 1 keeps drain to gate within 1.08 of vdd; on-to-off 5.0 to 6.2
Rb0_0 b0_0 biasb0 {222.2k*rfac} $ 222.2k: 4 Mohm a switch fin
Rb0_0d b0_0 vss {222.2k*rfac} $ as Rb0_0
Cb0_1 ph0 b0_1 {9.002f*cfac} $ on-to-off change of 7.727 fF at tt, kept when its switch was resized
Cwb0_1 b0_1 vss {0.15f*cfac*wire_ring}
Nb0_1 b0_1 band1 vss vss nmos_lvt l=20n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=1.708e-06 pdej=1.708e-06 $ 30 fins: 1.0 to 2.5 ps RC, drain to gate within 1.08 of vdd from band 2; on-to-off 6.2 to 8.0
Rb0_1 b0_1 biasb1 {133.3k*rfac} $ 133.3k: 4 Mohm a switch fin
Rb0_1d b0_1 vss {133.3k*rfac} $ as Rb0_1
Cb0_2 ph0 b0_2 {17.40f*cfac} $ on-to-off change of 15.46 fF at tt, kept when its switch was resized
Cwb0_2 b0_2 vss {0.15f*cfac*wire_ring}
Nb0_2 b0_2 band2 vss vss nmos_lvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=2.68e-06 pdej=2.68e-06 $ 48 fins: 1.2 to 3.1 ps RC, drain to gate within 1.08 of vdd from band 4; on-to-off 7.9 to 10.4
Rb0_2 b0_2 biasb2 {83.33k*rfac} $ 83.33k: 4 Mohm a switch fin
Rb0_2d b0_2 vss {83.33k*rfac} $ as Rb0_2
Cb0_3 ph0 b0_3 {34.16f*cfac} $ on-to-off change of 30.90 fF at tt, kept when its switch was resized
Cwb0_3 b0_3 vss {0.15f*cfac*wire_ring}
Nb0_3 b0_3 band3 vss vss nmos_lvt l=20n nfin=84 asej=1.008e-13 adej=1.008e-13 psej=4.624e-06 pdej=4.624e-06 $ 84 fins: 1.4 to 3.5 ps RC, drain to gate within 1.08 of vdd from band 8; on-to-off 9.2 to 12.4
Rb0_3 b0_3 biasb3 {47.62k*rfac} $ 47.62k: 4 Mohm a switch fin
Rb0_3d b0_3 vss {47.62k*rfac} $ as Rb0_3
Cb0_4 ph0 b0_4 {66.35f*cfac} $ on-to-off change of 61.82 fF at tt, kept when its switch was resized
Cwb0_4 b0_4 vss {0.15f*cfac*wire_ring}
Nb0_4 b0_4 band4 vss vss nmos_lvt l=20n nfin=108 asej=1.296e-13 adej=1.296e-13 psej=5.92e-06 pdej=5.92e-06 $ 108 fins: 2.1 to 5.2 ps RC, drain to gate within 1.08 of vdd from band 16; on-to-off 13.8 to 18.6
Rb0_4 b0_4 biasb4 {37.04k*rfac} $ 37.04k: 4 Mohm a switch fin
Rb0_4d b0_4 vss {37.04k*rfac} $ as Rb0_4

Cb1_0 ph1 b1_0 {4.705f*cfac} $ as Cb0_0
Cwb1_0 b1_0 vss {0.15f*cfac*wire_ring}
Nb1_0 b1_0 band0 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nb0_0
Rb1_0 b1_0 biasb0 {222.2k*rfac} $ as Rb0_0
Rb1_0d b1_0 vss {222.2k*rfac} $ as Rb1_0
Cb1_1 ph1 b1_1 {9.002f*cfac} $ as Cb0_1
Cwb1_1 b1_1 vss {0.15f*cfac*wire_ring}
Nb1_1 b1_1 band1 vss vss nmos_lvt l=20n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=1.708e-06 pdej=1.708e-06 $ as Nb0_1
Rb1_1 b1_1 biasb1 {133.3k*rfac} $ as Rb0_1
Rb1_1d b1_1 vss {133.3k*rfac} $ as Rb1_1
Cb1_2 ph1 b1_2 {17.40f*cfac} $ as Cb0_2
Cwb1_2 b1_2 vss {0.15f*cfac*wire_ring}
Nb1_2 b1_2 band2 vss vss nmos_lvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=2.68e-06 pdej=2.68e-06 $ as Nb0_2
Rb1_2 b1_2 biasb2 {83.33k*rfac} $ as Rb0_2
Rb1_2d b1_2 vss {83.33k*rfac} $ as Rb1_2
Cb1_3 ph1 b1_3 {34.16f*cfac} $ as Cb0_3
Cwb1_3 b1_3 vss {0.15f*cfac*wire_ring}
Nb1_3 b1_3 band3 vss vss nmos_lvt l=20n nfin=84 asej=1.008e-13 adej=1.008e-13 psej=4.624e-06 pdej=4.624e-06 $ as Nb0_3
Rb1_3 b1_3 biasb3 {47.62k*rfac} $ as Rb0_3
Rb1_3d b1_3 vss {47.62k*rfac} $ as Rb1_3
Cb1_4 ph1 b1_4 {66.35f*cfac} $ as Cb0_4
Cwb1_4 b1_4 vss {0.15f*cfac*wire_ring}
Nb1_4 b1_4 band4 vss vss nmos_lvt l=20n nfin=108 asej=1.296e-13 adej=1.296e-13 psej=5.92e-06 pdej=5.92e-06 $ as Nb0_4
Rb1_4 b1_4 biasb4 {37.04k*rfac} $ as Rb0_4
Rb1_4d b1_4 vss {37.04k*rfac} $ as Rb1_4

Cb2_0 ph2 b2_0 {4.705f*cfac} $ as Cb0_0
Cwb2_0 b2_0 vss {0.15f*cfac*wire_ring}
Nb2_0 b2_0 band0 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nb0_0
Rb2_0 b2_0 biasb0 {222.2k*rfac} $ as Rb0_0
Rb2_0d b2_0 vss {222.2k*rfac} $ as Rb2_0
Cb2_1 ph2 b2_1 {9.002f*cfac} $ as Cb0_1
Cwb2_1 b2_1 vss {0.15f*cfac*wire_ring}
Nb2_1 b2_1 band1 vss vss nmos_lvt l=20n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=1.708e-06 pdej=1.708e-06 $ as Nb0_1
Rb2_1 b2_1 biasb1 {133.3k*rfac} $ as Rb0_1
Rb2_1d b2_1 vss {133.3k*rfac} $ as Rb2_1
Cb2_2 ph2 b2_2 {17.40f*cfac} $ as Cb0_2
Cwb2_2 b2_2 vss {0.15f*cfac*wire_ring}
Nb2_2 b2_2 band2 vss vss nmos_lvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=2.68e-06 pdej=2.68e-06 $ as Nb0_2
Rb2_2 b2_2 biasb2 {83.33k*rfac} $ as Rb0_2
Rb2_2d b2_2 vss {83.33k*rfac} $ as Rb2_2
Cb2_3 ph2 b2_3 {34.16f*cfac} $ as Cb0_3
Cwb2_3 b2_3 vss {0.15f*cfac*wire_ring}
Nb2_3 b2_3 band3 vss vss nmos_lvt l=20n nfin=84 asej=1.008e-13 adej=1.008e-13 psej=4.624e-06 pdej=4.624e-06 $ as Nb0_3
Rb2_3 b2_3 biasb3 {47.62k*rfac} $ as Rb0_3
Rb2_3d b2_3 vss {47.62k*rfac} $ as Rb2_3
Cb2_4 ph2 b2_4 {66.35f*cfac} $ as Cb0_4
Cwb2_4 b2_4 vss {0.15f*cfac*wire_ring}
Nb2_4 b2_4 band4 vss vss nmos_lvt l=20n nfin=108 asej=1.296e-13 adej=1.296e-13 psej=5.92e-06 pdej=5.92e-06 $ as Nb0_4
Rb2_4 b2_4 biasb4 {37.04k*rfac} $ as Rb0_4
Rb2_4d b2_4 vss {37.04k*rfac} $ as Rb2_4

Cb3_0 ph3 b3_0 {4.705f*cfac} $ as Cb0_0
Cwb3_0 b3_0 vss {0.15f*cfac*wire_ring}
Nb3_0 b3_0 band0 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nb0_0
Rb3_0 b3_0 biasb0 {222.2k*rfac} $ as Rb0_0
Rb3_0d b3_0 vss {222.2k*rfac} $ as Rb3_0
Cb3_1 ph3 b3_1 {9.002f*cfac} $ as Cb0_1
Cwb3_1 b3_1 vss {0.15f*cfac*wire_ring}
Nb3_1 b3_1 band1 vss vss nmos_lvt l=20n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=1.708e-06 pdej=1.708e-06 $ as Nb0_1
Rb3_1 b3_1 biasb1 {133.3k*rfac} $ as Rb0_1
Rb3_1d b3_1 vss {133.3k*rfac} $ as Rb3_1
Cb3_2 ph3 b3_2 {17.40f*cfac} $ as Cb0_2
Cwb3_2 b3_2 vss {0.15f*cfac*wire_ring}
Nb3_2 b3_2 band2 vss vss nmos_lvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=2.68e-06 pdej=2.68e-06 $ as Nb0_2
Rb3_2 b3_2 biasb2 {83.33k*rfac} $ as Rb0_2
Rb3_2d b3_2 vss {83.33k*rfac} $ as Rb3_2
Cb3_3 ph3 b3_3 {34.16f*cfac} $ as Cb0_3
Cwb3_3 b3_3 vss {0.15f*cfac*wire_ring}
Nb3_3 b3_3 band3 vss vss nmos_lvt l=20n nfin=84 asej=1.008e-13 adej=1.008e-13 psej=4.624e-06 pdej=4.624e-06 $ as Nb0_3
Rb3_3 b3_3 biasb3 {47.62k*rfac} $ as Rb0_3
Rb3_3d b3_3 vss {47.62k*rfac} $ as Rb3_3
Cb3_4 ph3 b3_4 {66.35f*cfac} $ as Cb0_4
Cwb3_4 b3_4 vss {0.15f*cfac*wire_ring}
Nb3_4 b3_4 band4 vss vss nmos_lvt l=20n nfin=108 asej=1.296e-13 adej=1.296e-13 psej=5.92e-06 pdej=5.92e-06 $ as Nb0_4
Rb3_4 b3_4 biasb4 {37.04k*rfac} $ as Rb0_4
Rb3_4d b3_4 vss {37.04k*rfac} $ as Rb3_4

Cb4_0 ph4 b4_0 {4.705f*cfac} $ as Cb0_0
Cwb4_0 b4_0 vss {0.15f*cfac*wire_ring}
Nb4_0 b4_0 band0 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nb0_0
Rb4_0 b4_0 biasb0 {222.2k*rfac} $ as Rb0_0
Rb4_0d b4_0 vss {222.2k*rfac} $ as Rb4_0
Cb4_1 ph4 b4_1 {9.002f*cfac} $ as Cb0_1
Cwb4_1 b4_1 vss {0.15f*cfac*wire_ring}
Nb4_1 b4_1 band1 vss vss nmos_lvt l=20n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=1.708e-06 pdej=1.708e-06 $ as Nb0_1
Rb4_1 b4_1 biasb1 {133.3k*rfac} $ as Rb0_1
Rb4_1d b4_1 vss {133.3k*rfac} $ as Rb4_1
Cb4_2 ph4 b4_2 {17.40f*cfac} $ as Cb0_2
Cwb4_2 b4_2 vss {0.15f*cfac*wire_ring}
Nb4_2 b4_2 band2 vss vss nmos_lvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=2.68e-06 pdej=2.68e-06 $ as Nb0_2
Rb4_2 b4_2 biasb2 {83.33k*rfac} $ as Rb0_2
Rb4_2d b4_2 vss {83.33k*rfac} $ as Rb4_2
Cb4_3 ph4 b4_3 {34.16f*cfac} $ as Cb0_3
Cwb4_3 b4_3 vss {0.15f*cfac*wire_ring}
Nb4_3 b4_3 band3 vss vss nmos_lvt l=20n nfin=84 asej=1.008e-13 adej=1.008e-13 psej=4.624e-06 pdej=4.624e-06 $ as Nb0_3
Rb4_3 b4_3 biasb3 {47.62k*rfac} $ as Rb0_3
Rb4_3d b4_3 vss {47.62k*rfac} $ as Rb4_3
Cb4_4 ph4 b4_4 {66.35f*cfac} $ as Cb0_4
Cwb4_4 b4_4 vss {0.15f*cfac*wire_ring}
Nb4_4 b4_4 band4 vss vss nmos_lvt l=20n nfin=108 asej=1.296e-13 adej=1.296e-13 psej=5.92e-06 pdej=5.92e-06 $ as Nb0_4
Rb4_4 b4_4 biasb4 {37.04k*rfac} $ as Rb0_4
Rb4_4d b4_4 vss {37.04k*rfac} $ as Rb4_4

Cb5_0 ph5 b5_0 {4.705f*cfac} $ as Cb0_0
Cwb5_0 b5_0 vss {0.15f*cfac*wire_ring}
Nb5_0 b5_0 band0 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nb0_0
Rb5_0 b5_0 biasb0 {222.2k*rfac} $ as Rb0_0
Rb5_0d b5_0 vss {222.2k*rfac} $ as Rb5_0
Cb5_1 ph5 b5_1 {9.002f*cfac} $ as Cb0_1
Cwb5_1 b5_1 vss {0.15f*cfac*wire_ring}
Nb5_1 b5_1 band1 vss vss nmos_lvt l=20n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=1.708e-06 pdej=1.708e-06 $ as Nb0_1
Rb5_1 b5_1 biasb1 {133.3k*rfac} $ as Rb0_1
Rb5_1d b5_1 vss {133.3k*rfac} $ as Rb5_1
Cb5_2 ph5 b5_2 {17.40f*cfac} $ as Cb0_2
Cwb5_2 b5_2 vss {0.15f*cfac*wire_ring}
Nb5_2 b5_2 band2 vss vss nmos_lvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=2.68e-06 pdej=2.68e-06 $ as Nb0_2
Rb5_2 b5_2 biasb2 {83.33k*rfac} $ as Rb0_2
Rb5_2d b5_2 vss {83.33k*rfac} $ as Rb5_2
Cb5_3 ph5 b5_3 {34.16f*cfac} $ as Cb0_3
Cwb5_3 b5_3 vss {0.15f*cfac*wire_ring}
Nb5_3 b5_3 band3 vss vss nmos_lvt l=20n nfin=84 asej=1.008e-13 adej=1.008e-13 psej=4.624e-06 pdej=4.624e-06 $ as Nb0_3
Rb5_3 b5_3 biasb3 {47.62k*rfac} $ as Rb0_3
Rb5_3d b5_3 vss {47.62k*rfac} $ as Rb5_3
Cb5_4 ph5 b5_4 {66.35f*cfac} $ as Cb0_4
Cwb5_4 b5_4 vss {0.15f*cfac*wire_ring}
Nb5_4 b5_4 band4 vss vss nmos_lvt l=20n nfin=108 asej=1.296e-13 adej=1.296e-13 psej=5.92e-06 pdej=5.92e-06 $ as Nb0_4
Rb5_4 b5_4 biasb4 {37.04k*rfac} $ as Rb0_4
Rb5_4d b5_4 vss {37.04k*rfac} $ as Rb5_4

Cb6_0 ph6 b6_0 {4.705f*cfac} $ as Cb0_0
Cwb6_0 b6_0 vss {0.15f*cfac*wire_ring}
Nb6_0 b6_0 band0 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nb0_0
Rb6_0 b6_0 biasb0 {222.2k*rfac} $ as Rb0_0
Rb6_0d b6_0 vss {222.2k*rfac} $ as Rb6_0
Cb6_1 ph6 b6_1 {9.002f*cfac} $ as Cb0_1
Cwb6_1 b6_1 vss {0.15f*cfac*wire_ring}
Nb6_1 b6_1 band1 vss vss nmos_lvt l=20n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=1.708e-06 pdej=1.708e-06 $ as Nb0_1
Rb6_1 b6_1 biasb1 {133.3k*rfac} $ as Rb0_1
Rb6_1d b6_1 vss {133.3k*rfac} $ as Rb6_1
Cb6_2 ph6 b6_2 {17.40f*cfac} $ as Cb0_2
Cwb6_2 b6_2 vss {0.15f*cfac*wire_ring}
Nb6_2 b6_2 band2 vss vss nmos_lvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=2.68e-06 pdej=2.68e-06 $ as Nb0_2
Rb6_2 b6_2 biasb2 {83.33k*rfac} $ as Rb0_2
Rb6_2d b6_2 vss {83.33k*rfac} $ as Rb6_2
Cb6_3 ph6 b6_3 {34.16f*cfac} $ as Cb0_3
Cwb6_3 b6_3 vss {0.15f*cfac*wire_ring}
Nb6_3 b6_3 band3 vss vss nmos_lvt l=20n nfin=84 asej=1.008e-13 adej=1.008e-13 psej=4.624e-06 pdej=4.624e-06 $ as Nb0_3
Rb6_3 b6_3 biasb3 {47.62k*rfac} $ as Rb0_3
Rb6_3d b6_3 vss {47.62k*rfac} $ as Rb6_3
Cb6_4 ph6 b6_4 {66.35f*cfac} $ as Cb0_4
Cwb6_4 b6_4 vss {0.15f*cfac*wire_ring}
Nb6_4 b6_4 band4 vss vss nmos_lvt l=20n nfin=108 asej=1.296e-13 adej=1.296e-13 psej=5.92e-06 pdej=5.92e-06 $ as Nb0_4
Rb6_4 b6_4 biasb4 {37.04k*rfac} $ as Rb0_4
Rb6_4d b6_4 vss {37.04k*rfac} $ as Rb6_4

Cb7_0 ph7 b7_0 {4.705f*cfac} $ as Cb0_0
Cwb7_0 b7_0 vss {0.15f*cfac*wire_ring}
Nb7_0 b7_0 band0 vss vss nmos_lvt l=20n nfin=18 asej=2.16e-14 adej=2.16e-14 psej=1.06e-06 pdej=1.06e-06 $ as Nb0_0
Rb7_0 b7_0 biasb0 {222.2k*rfac} $ as Rb0_0
Rb7_0d b7_0 vss {222.2k*rfac} $ as Rb7_0
Cb7_1 ph7 b7_1 {9.002f*cfac} $ as Cb0_1
Cwb7_1 b7_1 vss {0.15f*cfac*wire_ring}
Nb7_1 b7_1 band1 vss vss nmos_lvt l=20n nfin=30 asej=3.6e-14 adej=3.6e-14 psej=1.708e-06 pdej=1.708e-06 $ as Nb0_1
Rb7_1 b7_1 biasb1 {133.3k*rfac} $ as Rb0_1
Rb7_1d b7_1 vss {133.3k*rfac} $ as Rb7_1
Cb7_2 ph7 b7_2 {17.40f*cfac} $ as Cb0_2
Cwb7_2 b7_2 vss {0.15f*cfac*wire_ring}
Nb7_2 b7_2 band2 vss vss nmos_lvt l=20n nfin=48 asej=5.76e-14 adej=5.76e-14 psej=2.68e-06 pdej=2.68e-06 $ as Nb0_2
Rb7_2 b7_2 biasb2 {83.33k*rfac} $ as Rb0_2
Rb7_2d b7_2 vss {83.33k*rfac} $ as Rb7_2
Cb7_3 ph7 b7_3 {34.16f*cfac} $ as Cb0_3
Cwb7_3 b7_3 vss {0.15f*cfac*wire_ring}
Nb7_3 b7_3 band3 vss vss nmos_lvt l=20n nfin=84 asej=1.008e-13 adej=1.008e-13 psej=4.624e-06 pdej=4.624e-06 $ as Nb0_3
Rb7_3 b7_3 biasb3 {47.62k*rfac} $ as Rb0_3
Rb7_3d b7_3 vss {47.62k*rfac} $ as Rb7_3
Cb7_4 ph7 b7_4 {66.35f*cfac} $ as Cb0_4
Cwb7_4 b7_4 vss {0.15f*cfac*wire_ring}
Nb7_4 b7_4 band4 vss vss nmos_lvt l=20n nfin=108 asej=1.296e-13 adej=1.296e-13 psej=5.92e-06 pdej=5.92e-06 $ as Nb0_4
Rb7_4 b7_4 biasb4 {37.04k*rfac} $ as Rb0_4
Rb7_4d b7_4 vss {37.04k*rfac} $ as Rb7_4

* FINE BANK
* The LSB changes the node by 23 to 32 aF over the corners. A switch drain with its doubled wire load is
* 0.33 to 0.42 fF when off at vdd/2, so a bare capacitor of the LSB's size would change the node by less
* than a tenth of that. Every bit is sized from C^2/(C+Cp) instead, so that the steps stay near binary.
* On bits 4 to 7 that estimate came out 1 to 3 % high in ring runs at the typical corner, so their capacitors
* were trimmed with the single wire load. The doubled load left the MSB step 9.5 LSB too large (ff, band 23),
* so every bit was resized to keep its on-to-off change, and bits 6 and 7 were raised 1.3 and 1.8 % more
* from ring runs at tt (band 10) and ff (band 23). With the plates at vdd/2 the 15-16, 31-32, 63-64 and
* 127-128 steps measure 0.8, 0.7, 1.4 and 1.6 LSB at tt and 0.7, 0.4, 0.9 and 0.8 LSB at ff, within 0.1 LSB
* of their steps with the plates at vdd, so the DAC stays monotonic at both, and no bit was resized
* for the plates.
* Switch RC beside the devices is as for the coarse bank. Bits 3 and 4 carry more fins than their
* binary share, against the drain-gate voltage of their on switches at band 0 as in the coarse bank,
* and their capacitors were resized so that each keeps its on-to-off change at tt. In small-signal
* branch decks the resize moves the major-carry steps by at most 0.3 LSB over the six corner points.
* The ring runs above were not repeated after it.
* The off plates are held at vdd/2 as in the coarse bank.
Cf0_0 ph0 f0_0 {0.1162f*cfac}
Cwf0_0 f0_0 vss {0.15f*cfac*wire_ring}
Nf0_0 f0_0 fine0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: 0.4 to 1.0 ps RC
Rf0_0 f0_0 biasf0 {4meg*rfac} $ 4meg: 4 Mohm a switch fin
Rf0_0d f0_0 vss {4meg*rfac} $ as Rf0_0
Cf0_1 ph0 f0_1 {0.172f*cfac}
Cwf0_1 f0_1 vss {0.15f*cfac*wire_ring}
Nf0_1 f0_1 fine1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: 0.6 to 1.4 ps RC
Rf0_1 f0_1 biasf1 {4meg*rfac} $ 4meg: 4 Mohm a switch fin
Rf0_1d f0_1 vss {4meg*rfac} $ as Rf0_1
Cf0_2 ph0 f0_2 {0.2593f*cfac}
Cwf0_2 f0_2 vss {0.15f*cfac*wire_ring}
Nf0_2 f0_2 fine2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: 0.9 to 2.2 ps RC
Rf0_2 f0_2 biasf2 {4meg*rfac} $ 4meg: 4 Mohm a switch fin
Rf0_2d f0_2 vss {4meg*rfac} $ as Rf0_2
Cf0_3 ph0 f0_3 {0.4126f*cfac} $ on-to-off change of 0.2053 fF at tt, kept when its switch was resized
Cwf0_3 f0_3 vss {0.15f*cfac*wire_ring}
Nf0_3 f0_3 fine3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: 0.7 to 1.8 ps RC, drain to gate within 1.08 of vdd at band 0
Rf0_3 f0_3 biasf3 {2meg*rfac} $ 2meg: 4 Mohm a switch fin
Rf0_3d f0_3 vss {2meg*rfac} $ as Rf0_3
Cf0_4 ph0 f0_4 {0.6757f*cfac} $ on-to-off change of 0.4039 fF at tt, kept when its switch was resized
Cwf0_4 f0_4 vss {0.15f*cfac*wire_ring}
Nf0_4 f0_4 fine4 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ 3 fins: 0.8 to 1.9 ps RC, drain to gate within 1.08 of vdd at band 0
Rf0_4 f0_4 biasf4 {1.333meg*rfac} $ 1.333meg: 4 Mohm a switch fin
Rf0_4d f0_4 vss {1.333meg*rfac} $ as Rf0_4
Cf0_5 ph0 f0_5 {1.139f*cfac}
Cwf0_5 f0_5 vss {0.15f*cfac*wire_ring}
Nf0_5 f0_5 fine5 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: 1.0 to 2.4 ps RC
Rf0_5 f0_5 biasf5 {1meg*rfac} $ 1meg: 4 Mohm a switch fin
Rf0_5d f0_5 vss {1meg*rfac} $ as Rf0_5
Cf0_6 ph0 f0_6 {2.089f*cfac}
Cwf0_6 f0_6 vss {0.15f*cfac*wire_ring}
Nf0_6 f0_6 fine6 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ 8 fins: 0.9 to 2.2 ps RC
Rf0_6 f0_6 biasf6 {500k*rfac} $ 500k: 4 Mohm a switch fin
Rf0_6d f0_6 vss {500k*rfac} $ as Rf0_6
Cf0_7 ph0 f0_7 {3.952f*cfac}
Cwf0_7 f0_7 vss {0.15f*cfac*wire_ring}
Nf0_7 f0_7 fine7 vss vss nmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=9.52e-07 pdej=9.52e-07 $ 16 fins: 0.8 to 2.1 ps RC
Rf0_7 f0_7 biasf7 {250k*rfac} $ 250k: 4 Mohm a switch fin
Rf0_7d f0_7 vss {250k*rfac} $ as Rf0_7

Cf1_0 ph1 f1_0 {0.1162f*cfac}
Cwf1_0 f1_0 vss {0.15f*cfac*wire_ring}
Nf1_0 f1_0 fine0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_0
Rf1_0 f1_0 biasf0 {4meg*rfac} $ as Rf0_0
Rf1_0d f1_0 vss {4meg*rfac} $ as Rf1_0
Cf1_1 ph1 f1_1 {0.172f*cfac}
Cwf1_1 f1_1 vss {0.15f*cfac*wire_ring}
Nf1_1 f1_1 fine1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_1
Rf1_1 f1_1 biasf1 {4meg*rfac} $ as Rf0_1
Rf1_1d f1_1 vss {4meg*rfac} $ as Rf1_1
Cf1_2 ph1 f1_2 {0.2593f*cfac}
Cwf1_2 f1_2 vss {0.15f*cfac*wire_ring}
Nf1_2 f1_2 fine2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_2
Rf1_2 f1_2 biasf2 {4meg*rfac} $ as Rf0_2
Rf1_2d f1_2 vss {4meg*rfac} $ as Rf1_2
Cf1_3 ph1 f1_3 {0.4126f*cfac} $ as Cf0_3
Cwf1_3 f1_3 vss {0.15f*cfac*wire_ring}
Nf1_3 f1_3 fine3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nf0_3
Rf1_3 f1_3 biasf3 {2meg*rfac} $ as Rf0_3
Rf1_3d f1_3 vss {2meg*rfac} $ as Rf1_3
Cf1_4 ph1 f1_4 {0.6757f*cfac} $ as Cf0_4
Cwf1_4 f1_4 vss {0.15f*cfac*wire_ring}
Nf1_4 f1_4 fine4 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nf0_4
Rf1_4 f1_4 biasf4 {1.333meg*rfac} $ as Rf0_4
Rf1_4d f1_4 vss {1.333meg*rfac} $ as Rf1_4
Cf1_5 ph1 f1_5 {1.139f*cfac}
Cwf1_5 f1_5 vss {0.15f*cfac*wire_ring}
Nf1_5 f1_5 fine5 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ as Nf0_5
Rf1_5 f1_5 biasf5 {1meg*rfac} $ as Rf0_5
Rf1_5d f1_5 vss {1meg*rfac} $ as Rf1_5
Cf1_6 ph1 f1_6 {2.089f*cfac}
Cwf1_6 f1_6 vss {0.15f*cfac*wire_ring}
Nf1_6 f1_6 fine6 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nf0_6
Rf1_6 f1_6 biasf6 {500k*rfac} $ as Rf0_6
Rf1_6d f1_6 vss {500k*rfac} $ as Rf1_6
Cf1_7 ph1 f1_7 {3.952f*cfac}
Cwf1_7 f1_7 vss {0.15f*cfac*wire_ring}
Nf1_7 f1_7 fine7 vss vss nmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=9.52e-07 pdej=9.52e-07 $ as Nf0_7
Rf1_7 f1_7 biasf7 {250k*rfac} $ as Rf0_7
Rf1_7d f1_7 vss {250k*rfac} $ as Rf1_7

Cf2_0 ph2 f2_0 {0.1162f*cfac}
Cwf2_0 f2_0 vss {0.15f*cfac*wire_ring}
Nf2_0 f2_0 fine0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_0
Rf2_0 f2_0 biasf0 {4meg*rfac} $ as Rf0_0
Rf2_0d f2_0 vss {4meg*rfac} $ as Rf2_0
Cf2_1 ph2 f2_1 {0.172f*cfac}
Cwf2_1 f2_1 vss {0.15f*cfac*wire_ring}
Nf2_1 f2_1 fine1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_1
Rf2_1 f2_1 biasf1 {4meg*rfac} $ as Rf0_1
Rf2_1d f2_1 vss {4meg*rfac} $ as Rf2_1
Cf2_2 ph2 f2_2 {0.2593f*cfac}
Cwf2_2 f2_2 vss {0.15f*cfac*wire_ring}
Nf2_2 f2_2 fine2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_2
Rf2_2 f2_2 biasf2 {4meg*rfac} $ as Rf0_2
Rf2_2d f2_2 vss {4meg*rfac} $ as Rf2_2
Cf2_3 ph2 f2_3 {0.4126f*cfac} $ as Cf0_3
Cwf2_3 f2_3 vss {0.15f*cfac*wire_ring}
Nf2_3 f2_3 fine3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nf0_3
Rf2_3 f2_3 biasf3 {2meg*rfac} $ as Rf0_3
Rf2_3d f2_3 vss {2meg*rfac} $ as Rf2_3
Cf2_4 ph2 f2_4 {0.6757f*cfac} $ as Cf0_4
Cwf2_4 f2_4 vss {0.15f*cfac*wire_ring}
Nf2_4 f2_4 fine4 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nf0_4
Rf2_4 f2_4 biasf4 {1.333meg*rfac} $ as Rf0_4
Rf2_4d f2_4 vss {1.333meg*rfac} $ as Rf2_4
Cf2_5 ph2 f2_5 {1.139f*cfac}
Cwf2_5 f2_5 vss {0.15f*cfac*wire_ring}
Nf2_5 f2_5 fine5 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ as Nf0_5
Rf2_5 f2_5 biasf5 {1meg*rfac} $ as Rf0_5
Rf2_5d f2_5 vss {1meg*rfac} $ as Rf2_5
Cf2_6 ph2 f2_6 {2.089f*cfac}
Cwf2_6 f2_6 vss {0.15f*cfac*wire_ring}
Nf2_6 f2_6 fine6 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nf0_6
Rf2_6 f2_6 biasf6 {500k*rfac} $ as Rf0_6
Rf2_6d f2_6 vss {500k*rfac} $ as Rf2_6
Cf2_7 ph2 f2_7 {3.952f*cfac}
Cwf2_7 f2_7 vss {0.15f*cfac*wire_ring}
Nf2_7 f2_7 fine7 vss vss nmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=9.52e-07 pdej=9.52e-07 $ as Nf0_7
Rf2_7 f2_7 biasf7 {250k*rfac} $ as Rf0_7
Rf2_7d f2_7 vss {250k*rfac} $ as Rf2_7

Cf3_0 ph3 f3_0 {0.1162f*cfac}
Cwf3_0 f3_0 vss {0.15f*cfac*wire_ring}
Nf3_0 f3_0 fine0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_0
Rf3_0 f3_0 biasf0 {4meg*rfac} $ as Rf0_0
Rf3_0d f3_0 vss {4meg*rfac} $ as Rf3_0
Cf3_1 ph3 f3_1 {0.172f*cfac}
Cwf3_1 f3_1 vss {0.15f*cfac*wire_ring}
Nf3_1 f3_1 fine1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_1
Rf3_1 f3_1 biasf1 {4meg*rfac} $ as Rf0_1
Rf3_1d f3_1 vss {4meg*rfac} $ as Rf3_1
Cf3_2 ph3 f3_2 {0.2593f*cfac}
Cwf3_2 f3_2 vss {0.15f*cfac*wire_ring}
Nf3_2 f3_2 fine2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_2
Rf3_2 f3_2 biasf2 {4meg*rfac} $ as Rf0_2
Rf3_2d f3_2 vss {4meg*rfac} $ as Rf3_2
Cf3_3 ph3 f3_3 {0.4126f*cfac} $ as Cf0_3
Cwf3_3 f3_3 vss {0.15f*cfac*wire_ring}
Nf3_3 f3_3 fine3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nf0_3
Rf3_3 f3_3 biasf3 {2meg*rfac} $ as Rf0_3
Rf3_3d f3_3 vss {2meg*rfac} $ as Rf3_3
Cf3_4 ph3 f3_4 {0.6757f*cfac} $ as Cf0_4
Cwf3_4 f3_4 vss {0.15f*cfac*wire_ring}
Nf3_4 f3_4 fine4 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nf0_4
Rf3_4 f3_4 biasf4 {1.333meg*rfac} $ as Rf0_4
Rf3_4d f3_4 vss {1.333meg*rfac} $ as Rf3_4
Cf3_5 ph3 f3_5 {1.139f*cfac}
Cwf3_5 f3_5 vss {0.15f*cfac*wire_ring}
Nf3_5 f3_5 fine5 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ as Nf0_5
Rf3_5 f3_5 biasf5 {1meg*rfac} $ as Rf0_5
Rf3_5d f3_5 vss {1meg*rfac} $ as Rf3_5
Cf3_6 ph3 f3_6 {2.089f*cfac}
Cwf3_6 f3_6 vss {0.15f*cfac*wire_ring}
Nf3_6 f3_6 fine6 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nf0_6
Rf3_6 f3_6 biasf6 {500k*rfac} $ as Rf0_6
Rf3_6d f3_6 vss {500k*rfac} $ as Rf3_6
Cf3_7 ph3 f3_7 {3.952f*cfac}
Cwf3_7 f3_7 vss {0.15f*cfac*wire_ring}
Nf3_7 f3_7 fine7 vss vss nmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=9.52e-07 pdej=9.52e-07 $ as Nf0_7
Rf3_7 f3_7 biasf7 {250k*rfac} $ as Rf0_7
Rf3_7d f3_7 vss {250k*rfac} $ as Rf3_7

Cf4_0 ph4 f4_0 {0.1162f*cfac}
Cwf4_0 f4_0 vss {0.15f*cfac*wire_ring}
Nf4_0 f4_0 fine0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_0
Rf4_0 f4_0 biasf0 {4meg*rfac} $ as Rf0_0
Rf4_0d f4_0 vss {4meg*rfac} $ as Rf4_0
Cf4_1 ph4 f4_1 {0.172f*cfac}
Cwf4_1 f4_1 vss {0.15f*cfac*wire_ring}
Nf4_1 f4_1 fine1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_1
Rf4_1 f4_1 biasf1 {4meg*rfac} $ as Rf0_1
Rf4_1d f4_1 vss {4meg*rfac} $ as Rf4_1
Cf4_2 ph4 f4_2 {0.2593f*cfac}
Cwf4_2 f4_2 vss {0.15f*cfac*wire_ring}
Nf4_2 f4_2 fine2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_2
Rf4_2 f4_2 biasf2 {4meg*rfac} $ as Rf0_2
Rf4_2d f4_2 vss {4meg*rfac} $ as Rf4_2
Cf4_3 ph4 f4_3 {0.4126f*cfac} $ as Cf0_3
Cwf4_3 f4_3 vss {0.15f*cfac*wire_ring}
Nf4_3 f4_3 fine3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nf0_3
Rf4_3 f4_3 biasf3 {2meg*rfac} $ as Rf0_3
Rf4_3d f4_3 vss {2meg*rfac} $ as Rf4_3
Cf4_4 ph4 f4_4 {0.6757f*cfac} $ as Cf0_4
Cwf4_4 f4_4 vss {0.15f*cfac*wire_ring}
Nf4_4 f4_4 fine4 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nf0_4
Rf4_4 f4_4 biasf4 {1.333meg*rfac} $ as Rf0_4
Rf4_4d f4_4 vss {1.333meg*rfac} $ as Rf4_4
Cf4_5 ph4 f4_5 {1.139f*cfac}
Cwf4_5 f4_5 vss {0.15f*cfac*wire_ring}
Nf4_5 f4_5 fine5 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ as Nf0_5
Rf4_5 f4_5 biasf5 {1meg*rfac} $ as Rf0_5
Rf4_5d f4_5 vss {1meg*rfac} $ as Rf4_5
Cf4_6 ph4 f4_6 {2.089f*cfac}
Cwf4_6 f4_6 vss {0.15f*cfac*wire_ring}
Nf4_6 f4_6 fine6 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nf0_6
Rf4_6 f4_6 biasf6 {500k*rfac} $ as Rf0_6
Rf4_6d f4_6 vss {500k*rfac} $ as Rf4_6
Cf4_7 ph4 f4_7 {3.952f*cfac}
Cwf4_7 f4_7 vss {0.15f*cfac*wire_ring}
Nf4_7 f4_7 fine7 vss vss nmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=9.52e-07 pdej=9.52e-07 $ as Nf0_7
Rf4_7 f4_7 biasf7 {250k*rfac} $ as Rf0_7
Rf4_7d f4_7 vss {250k*rfac} $ as Rf4_7

Cf5_0 ph5 f5_0 {0.1162f*cfac}
Cwf5_0 f5_0 vss {0.15f*cfac*wire_ring}
Nf5_0 f5_0 fine0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_0
Rf5_0 f5_0 biasf0 {4meg*rfac} $ as Rf0_0
Rf5_0d f5_0 vss {4meg*rfac} $ as Rf5_0
Cf5_1 ph5 f5_1 {0.172f*cfac}
Cwf5_1 f5_1 vss {0.15f*cfac*wire_ring}
Nf5_1 f5_1 fine1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_1
Rf5_1 f5_1 biasf1 {4meg*rfac} $ as Rf0_1
Rf5_1d f5_1 vss {4meg*rfac} $ as Rf5_1
Cf5_2 ph5 f5_2 {0.2593f*cfac}
Cwf5_2 f5_2 vss {0.15f*cfac*wire_ring}
Nf5_2 f5_2 fine2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_2
Rf5_2 f5_2 biasf2 {4meg*rfac} $ as Rf0_2
Rf5_2d f5_2 vss {4meg*rfac} $ as Rf5_2
Cf5_3 ph5 f5_3 {0.4126f*cfac} $ as Cf0_3
Cwf5_3 f5_3 vss {0.15f*cfac*wire_ring}
Nf5_3 f5_3 fine3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nf0_3
Rf5_3 f5_3 biasf3 {2meg*rfac} $ as Rf0_3
Rf5_3d f5_3 vss {2meg*rfac} $ as Rf5_3
Cf5_4 ph5 f5_4 {0.6757f*cfac} $ as Cf0_4
Cwf5_4 f5_4 vss {0.15f*cfac*wire_ring}
Nf5_4 f5_4 fine4 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nf0_4
Rf5_4 f5_4 biasf4 {1.333meg*rfac} $ as Rf0_4
Rf5_4d f5_4 vss {1.333meg*rfac} $ as Rf5_4
Cf5_5 ph5 f5_5 {1.139f*cfac}
Cwf5_5 f5_5 vss {0.15f*cfac*wire_ring}
Nf5_5 f5_5 fine5 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ as Nf0_5
Rf5_5 f5_5 biasf5 {1meg*rfac} $ as Rf0_5
Rf5_5d f5_5 vss {1meg*rfac} $ as Rf5_5
Cf5_6 ph5 f5_6 {2.089f*cfac}
Cwf5_6 f5_6 vss {0.15f*cfac*wire_ring}
Nf5_6 f5_6 fine6 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nf0_6
Rf5_6 f5_6 biasf6 {500k*rfac} $ as Rf0_6
Rf5_6d f5_6 vss {500k*rfac} $ as Rf5_6
Cf5_7 ph5 f5_7 {3.952f*cfac}
Cwf5_7 f5_7 vss {0.15f*cfac*wire_ring}
Nf5_7 f5_7 fine7 vss vss nmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=9.52e-07 pdej=9.52e-07 $ as Nf0_7
Rf5_7 f5_7 biasf7 {250k*rfac} $ as Rf0_7
Rf5_7d f5_7 vss {250k*rfac} $ as Rf5_7

Cf6_0 ph6 f6_0 {0.1162f*cfac}
Cwf6_0 f6_0 vss {0.15f*cfac*wire_ring}
Nf6_0 f6_0 fine0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_0
Rf6_0 f6_0 biasf0 {4meg*rfac} $ as Rf0_0
Rf6_0d f6_0 vss {4meg*rfac} $ as Rf6_0
Cf6_1 ph6 f6_1 {0.172f*cfac}
Cwf6_1 f6_1 vss {0.15f*cfac*wire_ring}
Nf6_1 f6_1 fine1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_1
Rf6_1 f6_1 biasf1 {4meg*rfac} $ as Rf0_1
Rf6_1d f6_1 vss {4meg*rfac} $ as Rf6_1
Cf6_2 ph6 f6_2 {0.2593f*cfac}
Cwf6_2 f6_2 vss {0.15f*cfac*wire_ring}
Nf6_2 f6_2 fine2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_2
Rf6_2 f6_2 biasf2 {4meg*rfac} $ as Rf0_2
Rf6_2d f6_2 vss {4meg*rfac} $ as Rf6_2
Cf6_3 ph6 f6_3 {0.4126f*cfac} $ as Cf0_3
Cwf6_3 f6_3 vss {0.15f*cfac*wire_ring}
Nf6_3 f6_3 fine3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nf0_3
Rf6_3 f6_3 biasf3 {2meg*rfac} $ as Rf0_3
Rf6_3d f6_3 vss {2meg*rfac} $ as Rf6_3
Cf6_4 ph6 f6_4 {0.6757f*cfac} $ as Cf0_4
Cwf6_4 f6_4 vss {0.15f*cfac*wire_ring}
Nf6_4 f6_4 fine4 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nf0_4
Rf6_4 f6_4 biasf4 {1.333meg*rfac} $ as Rf0_4
Rf6_4d f6_4 vss {1.333meg*rfac} $ as Rf6_4
Cf6_5 ph6 f6_5 {1.139f*cfac}
Cwf6_5 f6_5 vss {0.15f*cfac*wire_ring}
Nf6_5 f6_5 fine5 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ as Nf0_5
Rf6_5 f6_5 biasf5 {1meg*rfac} $ as Rf0_5
Rf6_5d f6_5 vss {1meg*rfac} $ as Rf6_5
Cf6_6 ph6 f6_6 {2.089f*cfac}
Cwf6_6 f6_6 vss {0.15f*cfac*wire_ring}
Nf6_6 f6_6 fine6 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nf0_6
Rf6_6 f6_6 biasf6 {500k*rfac} $ as Rf0_6
Rf6_6d f6_6 vss {500k*rfac} $ as Rf6_6
Cf6_7 ph6 f6_7 {3.952f*cfac}
Cwf6_7 f6_7 vss {0.15f*cfac*wire_ring}
Nf6_7 f6_7 fine7 vss vss nmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=9.52e-07 pdej=9.52e-07 $ as Nf0_7
Rf6_7 f6_7 biasf7 {250k*rfac} $ as Rf0_7
Rf6_7d f6_7 vss {250k*rfac} $ as Rf6_7

Cf7_0 ph7 f7_0 {0.1162f*cfac}
Cwf7_0 f7_0 vss {0.15f*cfac*wire_ring}
Nf7_0 f7_0 fine0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_0
Rf7_0 f7_0 biasf0 {4meg*rfac} $ as Rf0_0
Rf7_0d f7_0 vss {4meg*rfac} $ as Rf7_0
Cf7_1 ph7 f7_1 {0.172f*cfac}
Cwf7_1 f7_1 vss {0.15f*cfac*wire_ring}
Nf7_1 f7_1 fine1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_1
Rf7_1 f7_1 biasf1 {4meg*rfac} $ as Rf0_1
Rf7_1d f7_1 vss {4meg*rfac} $ as Rf7_1
Cf7_2 ph7 f7_2 {0.2593f*cfac}
Cwf7_2 f7_2 vss {0.15f*cfac*wire_ring}
Nf7_2 f7_2 fine2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nf0_2
Rf7_2 f7_2 biasf2 {4meg*rfac} $ as Rf0_2
Rf7_2d f7_2 vss {4meg*rfac} $ as Rf7_2
Cf7_3 ph7 f7_3 {0.4126f*cfac} $ as Cf0_3
Cwf7_3 f7_3 vss {0.15f*cfac*wire_ring}
Nf7_3 f7_3 fine3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nf0_3
Rf7_3 f7_3 biasf3 {2meg*rfac} $ as Rf0_3
Rf7_3d f7_3 vss {2meg*rfac} $ as Rf7_3
Cf7_4 ph7 f7_4 {0.6757f*cfac} $ as Cf0_4
Cwf7_4 f7_4 vss {0.15f*cfac*wire_ring}
Nf7_4 f7_4 fine4 vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.5e-07 pdej=2.5e-07 $ as Nf0_4
Rf7_4 f7_4 biasf4 {1.333meg*rfac} $ as Rf0_4
Rf7_4d f7_4 vss {1.333meg*rfac} $ as Rf7_4
Cf7_5 ph7 f7_5 {1.139f*cfac}
Cwf7_5 f7_5 vss {0.15f*cfac*wire_ring}
Nf7_5 f7_5 fine5 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ as Nf0_5
Rf7_5 f7_5 biasf5 {1meg*rfac} $ as Rf0_5
Rf7_5d f7_5 vss {1meg*rfac} $ as Rf7_5
Cf7_6 ph7 f7_6 {2.089f*cfac}
Cwf7_6 f7_6 vss {0.15f*cfac*wire_ring}
Nf7_6 f7_6 fine6 vss vss nmos_lvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=5.2e-07 pdej=5.2e-07 $ as Nf0_6
Rf7_6 f7_6 biasf6 {500k*rfac} $ as Rf0_6
Rf7_6d f7_6 vss {500k*rfac} $ as Rf7_6
Cf7_7 ph7 f7_7 {3.952f*cfac}
Cwf7_7 f7_7 vss {0.15f*cfac*wire_ring}
Nf7_7 f7_7 fine7 vss vss nmos_lvt l=20n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=9.52e-07 pdej=9.52e-07 $ as Nf0_7
Rf7_7 f7_7 biasf7 {250k*rfac} $ as Rf0_7
Rf7_7d f7_7 vss {250k*rfac} $ as Rf7_7

.ends ring
