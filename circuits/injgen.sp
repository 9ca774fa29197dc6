* injection pulse generator

.subckt injgen refb inj_en str0 str1 str2 str3 band0 band1 band2 band3 band4 pulse tsam vdd vss

* WINDOW DELAY
Ndlyp1 dly1 refb vdd vdd pmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin, l=40n: three stages into Cdly set the 100 ps window
Ndlyn1 dly1 refb vss vss nmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin, l=40n: three stages into Cdly set the 100 ps window
Ndlyp2 dly2 dly1 vdd vdd pmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ndlyp1
Ndlyn2 dly2 dly1 vss vss nmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ndlyn1
Ndlyp3 dly3 dly2 vdd vdd pmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ndlyp1
Ndlyn3 dly3 dly2 vss vss nmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ndlyn1
Cdly1 dly1 vss {1.3f*cfac}
Cdly2 dly2 vss {1.3f*cfac}
Cdly3 dly3 vss {1.3f*cfac}

* WINDOW NAND
Nfirep1 fire refb vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: ends the window against the whole bank
Nfirep2 fire dly3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nfirep1
Nfirep3 fire inj_en vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nfirep1
Nfiren1 fire refb fire_s1 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: the stack current and the bank set the fall of fire
Nfiren2 fire_s1 dly3 fire_s2 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nfiren1
Nfiren3 fire_s2 inj_en vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nfiren1

* STRENGTH BANK
* A bit at 0 ties its bottom plate to vdd and slows the fall of fire, so the driver opens less within
* the window and the pulse peaks lower. The bank sits on fire rather than on pulse because fire only
* falls. On a rising node a floating bottom plate would go above vdd and turn its switch back on.
Cbank0 fire bank0 {0.5f*cfac}
Nbank0 bank0 str0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: switch RC well under the window
Cbank1 fire bank1 {1f*cfac}
Nbank1 bank1 str1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: switch RC well under the window
Cbank2 fire bank2 {2f*cfac}
Nbank2 bank2 str2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: switch RC well under the window
Cbank3 fire bank3 {4f*cfac}
Nbank3 bank3 str3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: switch RC well under the window

* PULSE DRIVER
Ndrvp pulse fire vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.04e-07 pdej=3.04e-07 $ 4 fins: 70 ps rise into the injector gates, full pulse from code 12
Ndrvn pulse fire vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.96e-07 pdej=1.96e-07 $ 2 fins: 70 ps fall to match the rise, holds vss when idle

* TSAM BUFFER
* tsam is taken from the middle of the window chain and not from a replica of the pulse ramp, because
* the ramp crosses a usable level too late to lead the injection by the sampler's aperture offset.
* The chain tap tracks the window delay over the corners.
Ntsambp tsam_b dly2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin: light load on the window chain
Ntsambn tsam_b dly2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=1.42e-07 pdej=1.42e-07 $ 1 fin
Ntsamp tsam tsam_b vdd vdd pmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=4.12e-07 pdej=4.12e-07 $ 6 fins: eight sampler clocks and the divider flops
Ntsamn tsam tsam_b vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=4.12e-07 pdej=4.12e-07 $ 6 fins
Ctrim tsam_b vss {0.1f*cfac} $ puts the sampler decision on the kick zero

* WIRE
Cw_dly1 dly1 vss {0.15f*cfac*wire}
Cw_dly2 dly2 vss {0.15f*cfac*wire}
Cw_dly3 dly3 vss {0.15f*cfac*wire}
Cw_fire fire vss {0.15f*cfac*wire}
Cw_fire_s1 fire_s1 vss {0.15f*cfac*wire}
Cw_fire_s2 fire_s2 vss {0.15f*cfac*wire}
Cw_bank0 bank0 vss {0.15f*cfac*wire}
Cw_bank1 bank1 vss {0.15f*cfac*wire}
Cw_bank2 bank2 vss {0.15f*cfac*wire}
Cw_bank3 bank3 vss {0.15f*cfac*wire}
Cw_tsam_b tsam_b vss {0.15f*cfac*wire}
Cw_pulse pulse vss {1f*cfac*wire}
Cw_tsam tsam vss {1f*cfac*wire}
.ends
