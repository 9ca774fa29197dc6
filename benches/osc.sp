* ricochet-edge ring tuning curves and supply sensitivity from a cold start

* The sections between BEGIN and END lines are written by benches/osc.py (--write-deck) from its
* schedules, and a test checks that they agree.
.param sweep=1 hold_band=0 hold_fine=0 supply_step=0 time_scale=1 slope_scale=1
.param probe=1
.param max_step=2p
.csparam max_step={max_step}
* BEGIN SWEEP STOP
.param sweep_fixed=6.1630n sweep_time=20.1562n sweep_slope=30.0674n
.param probe_from=0.5500n probe_switch=1.0000n
.param probe_slow_from=1.1500n probe_stop=1.8500n
.param probe_band=15 period_band0=0.1875n
.param period_per_band=0.022087n
.param supply_stop=3.4000n
* END SWEEP STOP
.csparam sweep_fixed={sweep_fixed}
.csparam sweep_time={sweep_time}
.csparam sweep_slope={sweep_slope}
.csparam probe_from={probe_from}
.csparam probe_slow_from={probe_slow_from}
.csparam probe_stop={probe_stop}
.csparam probe_band={probe_band}
.csparam period_band0={period_band0}
.csparam period_per_band={period_per_band}
.csparam supply_stop={supply_stop}

* SUPPLIES
* Both supplies ramp from 0 V and the run starts with every node at 0 V, so a ring that latches
* shows as a setting without oscillation. The later steps are used by the supply run only.
* BEGIN SUPPLY SOURCES
vsupa supa 0 PWL(0.0000n 0 0.2000n {vdd} 1.8000n {vdd} 1.8200n {vdd*(1-supply_step)}
+ 2.6000n {vdd*(1-supply_step)} 2.6200n {vdd*(1+supply_step)})
vsupd supd 0 PWL(0.0000n 0 0.2000n {vdd} 1.8000n {vdd} 1.8200n {vdd*(1-supply_step)}
+ 2.6000n {vdd*(1-supply_step)} 2.6200n {vdd*(1+supply_step)})
* END SUPPLY SOURCES
rsupa supa vdda 1
csupa vdda 0 10p
rsupd supd vddd 1
csupd vddd 0 10p

* DIVIDER INPUT STAGE
* The ph0 buffer and the prescaler's first stage with its q0b inverter hold every device of the
* divider whose gate is on ph0, with their own sizes and wire loads, so they stand in for the whole
* divider, whose other devices only add run time. A 3 ns run at tt, band 10 fine 128 (make osc-divider-check on commit
* f3902e1) put the ring at 3.878008 GHz with the stand-in and 3.878062 GHz with the whole divider,
* 0.053 MHz apart, where dropping the divider moves it by about 2 MHz.
.subckt divider_input ph0 vdd vss
Nin0p ps0a q0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07
Nck0p pa0 ph0 ps0a vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07
Nin0n pa0 q0 vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07
Npre0 pb0 ph0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Nev0 pb0 pa0 ps0b vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07
Nevck0 ps0b ph0 vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07
Nout0p q0 pb0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07
Nout0n q0 pb0 ps0c vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07
Noutck0 ps0c ph0 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Nrsta0 pa0 vss vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07 $ reset held off
Nrstb0 pb0 vdd vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07 $ reset held off
Nq0bp q0b q0 vdd vdd pmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07
Nq0bn q0b q0 vss vss nmos_lvt l=20n nfin=2 asej=2.40e-15 adej=2.40e-15 psej=1.96e-07 pdej=1.96e-07
Nphbp phb ph0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Nphbn phb ph0 vss vss nmos_lvt l=20n nfin=1 asej=1.20e-15 adej=1.20e-15 psej=1.42e-07 pdej=1.42e-07
Cw_pa0 pa0 vss {0.15f*cfac*wire}
Cw_pb0 pb0 vss {0.15f*cfac*wire}
Cw_ps0a ps0a vss {0.15f*cfac*wire}
Cw_ps0b ps0b vss {0.15f*cfac*wire}
Cw_ps0c ps0c vss {0.15f*cfac*wire}
Cw_q0 q0 vss {0.15f*cfac*wire}
Cw_q0b q0b vss {0.15f*cfac*wire}
Cw_phb phb vss {0.15f*cfac*wire}
.ends divider_input

* RING AND ITS LOADS
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdda 0 ring
* Idle injector gates rest at vss, where the gating array holds them.
xinjector 0 0 0 0 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 injector
* tsam rests low while the reference is stopped.
xsampler 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 snap0 snap1 snap2 snap3 snap4 snap5 snap6 snap7 vdda 0 sampler
xdivider ph0 vddd 0 divider_input
xoutbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkout vddd 0 outbuf
cserial clkout 0 20f

* CODE SOURCES
* Each code bit is the sweep waveform plus a held level for the supply run, behind 1 kohm
* in place of the logic's code driver. The sweep's times after its first setting follow
* time_scale and slope_scale, which the speed probe sets. In the probe (probe=1) band bits 0 to 3
* turn on at probe_switch.
* BEGIN SWEEP SOURCES
vband0 band0_sweep 0 PWL(0.0000n 0 {1.3930e-9+0.3937e-9*time_scale+0.0495e-9*slope_scale} 0
+ {1.4130e-9+0.3937e-9*time_scale+0.0495e-9*slope_scale} {vdd*sweep} {1.5430e-9+1.0313e-9*time_scale+0.1564e-9*slope_scale} {vdd*sweep}
+ {1.5630e-9+1.0313e-9*time_scale+0.1564e-9*slope_scale} 0 {1.6930e-9+1.6688e-9*time_scale+0.3207e-9*slope_scale} 0
+ {1.7130e-9+1.6688e-9*time_scale+0.3207e-9*slope_scale} {vdd*sweep} {1.8430e-9+2.3063e-9*time_scale+0.5425e-9*slope_scale} {vdd*sweep}
+ {1.8630e-9+2.3063e-9*time_scale+0.5425e-9*slope_scale} 0 {1.9930e-9+2.9438e-9*time_scale+0.8217e-9*slope_scale} 0
+ {2.0130e-9+2.9438e-9*time_scale+0.8217e-9*slope_scale} {vdd*sweep} {2.1430e-9+3.5813e-9*time_scale+1.1583e-9*slope_scale} {vdd*sweep}
+ {2.1630e-9+3.5813e-9*time_scale+1.1583e-9*slope_scale} 0 {2.2930e-9+4.2188e-9*time_scale+1.5523e-9*slope_scale} 0
+ {2.3130e-9+4.2188e-9*time_scale+1.5523e-9*slope_scale} {vdd*sweep} {2.4430e-9+4.8563e-9*time_scale+2.0038e-9*slope_scale} {vdd*sweep}
+ {2.4630e-9+4.8563e-9*time_scale+2.0038e-9*slope_scale} 0 {2.5930e-9+5.4938e-9*time_scale+2.5127e-9*slope_scale} 0
+ {2.6130e-9+5.4938e-9*time_scale+2.5127e-9*slope_scale} {vdd*sweep} {2.7430e-9+6.1313e-9*time_scale+3.0791e-9*slope_scale} {vdd*sweep}
+ {2.7630e-9+6.1313e-9*time_scale+3.0791e-9*slope_scale} 0 {2.8930e-9+6.7688e-9*time_scale+3.7028e-9*slope_scale} 0
+ {2.9130e-9+6.7688e-9*time_scale+3.7028e-9*slope_scale} {vdd*sweep} {3.0430e-9+7.4063e-9*time_scale+4.3840e-9*slope_scale} {vdd*sweep}
+ {3.0630e-9+7.4063e-9*time_scale+4.3840e-9*slope_scale} 0 {3.1930e-9+8.0438e-9*time_scale+5.1226e-9*slope_scale} 0
+ {3.2130e-9+8.0438e-9*time_scale+5.1226e-9*slope_scale} {vdd*sweep} {3.3430e-9+8.6813e-9*time_scale+5.9186e-9*slope_scale} {vdd*sweep}
+ {3.3630e-9+8.6813e-9*time_scale+5.9186e-9*slope_scale} 0 {3.4930e-9+9.3187e-9*time_scale+6.7721e-9*slope_scale} 0
+ {3.5130e-9+9.3187e-9*time_scale+6.7721e-9*slope_scale} {vdd*sweep} {3.6430e-9+9.9563e-9*time_scale+7.6830e-9*slope_scale} {vdd*sweep}
+ {3.6630e-9+9.9563e-9*time_scale+7.6830e-9*slope_scale} 0 {3.8030e-9+10.5938e-9*time_scale+8.6513e-9*slope_scale} 0
+ {3.8230e-9+10.5938e-9*time_scale+8.6513e-9*slope_scale} {vdd*sweep} {3.9530e-9+11.2312e-9*time_scale+9.6771e-9*slope_scale} {vdd*sweep}
+ {3.9730e-9+11.2312e-9*time_scale+9.6771e-9*slope_scale} 0 {4.1030e-9+11.8688e-9*time_scale+10.7602e-9*slope_scale} 0
+ {4.1230e-9+11.8688e-9*time_scale+10.7602e-9*slope_scale} {vdd*sweep} {4.2530e-9+12.5062e-9*time_scale+11.9008e-9*slope_scale} {vdd*sweep}
+ {4.2730e-9+12.5062e-9*time_scale+11.9008e-9*slope_scale} 0 {4.4030e-9+13.1437e-9*time_scale+13.0989e-9*slope_scale} 0
+ {4.4230e-9+13.1437e-9*time_scale+13.0989e-9*slope_scale} {vdd*sweep} {4.5530e-9+13.7812e-9*time_scale+14.3543e-9*slope_scale} {vdd*sweep}
+ {4.5730e-9+13.7812e-9*time_scale+14.3543e-9*slope_scale} 0 {4.7030e-9+14.4187e-9*time_scale+15.6672e-9*slope_scale} 0
+ {4.7230e-9+14.4187e-9*time_scale+15.6672e-9*slope_scale} {vdd*sweep} {4.8530e-9+15.0563e-9*time_scale+17.0375e-9*slope_scale} {vdd*sweep}
+ {4.8730e-9+15.0563e-9*time_scale+17.0375e-9*slope_scale} 0 {5.0030e-9+15.6937e-9*time_scale+18.4653e-9*slope_scale} 0
+ {5.0230e-9+15.6937e-9*time_scale+18.4653e-9*slope_scale} {vdd*sweep} {5.1530e-9+16.3312e-9*time_scale+19.9504e-9*slope_scale} {vdd*sweep}
+ {5.1730e-9+16.3312e-9*time_scale+19.9504e-9*slope_scale} 0 {5.3030e-9+16.9687e-9*time_scale+21.4930e-9*slope_scale} 0
+ {5.3230e-9+16.9687e-9*time_scale+21.4930e-9*slope_scale} {vdd*sweep} {5.4530e-9+17.6062e-9*time_scale+23.0931e-9*slope_scale} {vdd*sweep}
+ {5.4730e-9+17.6062e-9*time_scale+23.0931e-9*slope_scale} 0 {5.6030e-9+18.2437e-9*time_scale+24.7505e-9*slope_scale} 0
+ {5.6230e-9+18.2437e-9*time_scale+24.7505e-9*slope_scale} {vdd*sweep} {5.7530e-9+18.8812e-9*time_scale+26.4654e-9*slope_scale} {vdd*sweep}
+ {5.7730e-9+18.8812e-9*time_scale+26.4654e-9*slope_scale} 0 {5.9030e-9+19.5187e-9*time_scale+28.2377e-9*slope_scale} 0
+ {5.9230e-9+19.5187e-9*time_scale+28.2377e-9*slope_scale} {vdd*sweep})
vband1 band1_sweep 0 PWL(0.0000n 0 {1.5430e-9+1.0313e-9*time_scale+0.1564e-9*slope_scale} 0
+ {1.5630e-9+1.0313e-9*time_scale+0.1564e-9*slope_scale} {vdd*sweep} {1.8430e-9+2.3063e-9*time_scale+0.5425e-9*slope_scale} {vdd*sweep}
+ {1.8630e-9+2.3063e-9*time_scale+0.5425e-9*slope_scale} 0 {2.1430e-9+3.5813e-9*time_scale+1.1583e-9*slope_scale} 0
+ {2.1630e-9+3.5813e-9*time_scale+1.1583e-9*slope_scale} {vdd*sweep} {2.4430e-9+4.8563e-9*time_scale+2.0038e-9*slope_scale} {vdd*sweep}
+ {2.4630e-9+4.8563e-9*time_scale+2.0038e-9*slope_scale} 0 {2.7430e-9+6.1313e-9*time_scale+3.0791e-9*slope_scale} 0
+ {2.7630e-9+6.1313e-9*time_scale+3.0791e-9*slope_scale} {vdd*sweep} {3.0430e-9+7.4063e-9*time_scale+4.3840e-9*slope_scale} {vdd*sweep}
+ {3.0630e-9+7.4063e-9*time_scale+4.3840e-9*slope_scale} 0 {3.3430e-9+8.6813e-9*time_scale+5.9186e-9*slope_scale} 0
+ {3.3630e-9+8.6813e-9*time_scale+5.9186e-9*slope_scale} {vdd*sweep} {3.6430e-9+9.9563e-9*time_scale+7.6830e-9*slope_scale} {vdd*sweep}
+ {3.6630e-9+9.9563e-9*time_scale+7.6830e-9*slope_scale} 0 {3.9530e-9+11.2312e-9*time_scale+9.6771e-9*slope_scale} 0
+ {3.9730e-9+11.2312e-9*time_scale+9.6771e-9*slope_scale} {vdd*sweep} {4.2530e-9+12.5062e-9*time_scale+11.9008e-9*slope_scale} {vdd*sweep}
+ {4.2730e-9+12.5062e-9*time_scale+11.9008e-9*slope_scale} 0 {4.5530e-9+13.7812e-9*time_scale+14.3543e-9*slope_scale} 0
+ {4.5730e-9+13.7812e-9*time_scale+14.3543e-9*slope_scale} {vdd*sweep} {4.8530e-9+15.0563e-9*time_scale+17.0375e-9*slope_scale} {vdd*sweep}
+ {4.8730e-9+15.0563e-9*time_scale+17.0375e-9*slope_scale} 0 {5.1530e-9+16.3312e-9*time_scale+19.9504e-9*slope_scale} 0
+ {5.1730e-9+16.3312e-9*time_scale+19.9504e-9*slope_scale} {vdd*sweep} {5.4530e-9+17.6062e-9*time_scale+23.0931e-9*slope_scale} {vdd*sweep}
+ {5.4730e-9+17.6062e-9*time_scale+23.0931e-9*slope_scale} 0 {5.7530e-9+18.8812e-9*time_scale+26.4654e-9*slope_scale} 0
+ {5.7730e-9+18.8812e-9*time_scale+26.4654e-9*slope_scale} {vdd*sweep})
vband2 band2_sweep 0 PWL(0.0000n 0 {1.8430e-9+2.3063e-9*time_scale+0.5425e-9*slope_scale} 0
+ {1.8630e-9+2.3063e-9*time_scale+0.5425e-9*slope_scale} {vdd*sweep} {2.4430e-9+4.8563e-9*time_scale+2.0038e-9*slope_scale} {vdd*sweep}
+ {2.4630e-9+4.8563e-9*time_scale+2.0038e-9*slope_scale} 0 {3.0430e-9+7.4063e-9*time_scale+4.3840e-9*slope_scale} 0
+ {3.0630e-9+7.4063e-9*time_scale+4.3840e-9*slope_scale} {vdd*sweep} {3.6430e-9+9.9563e-9*time_scale+7.6830e-9*slope_scale} {vdd*sweep}
+ {3.6630e-9+9.9563e-9*time_scale+7.6830e-9*slope_scale} 0 {4.2530e-9+12.5062e-9*time_scale+11.9008e-9*slope_scale} 0
+ {4.2730e-9+12.5062e-9*time_scale+11.9008e-9*slope_scale} {vdd*sweep} {4.8530e-9+15.0563e-9*time_scale+17.0375e-9*slope_scale} {vdd*sweep}
+ {4.8730e-9+15.0563e-9*time_scale+17.0375e-9*slope_scale} 0 {5.4530e-9+17.6062e-9*time_scale+23.0931e-9*slope_scale} 0
+ {5.4730e-9+17.6062e-9*time_scale+23.0931e-9*slope_scale} {vdd*sweep})
vband3 band3_sweep 0 PWL(0.0000n 0 {2.4430e-9+4.8563e-9*time_scale+2.0038e-9*slope_scale} 0
+ {2.4630e-9+4.8563e-9*time_scale+2.0038e-9*slope_scale} {vdd*sweep} {3.6430e-9+9.9563e-9*time_scale+7.6830e-9*slope_scale} {vdd*sweep}
+ {3.6630e-9+9.9563e-9*time_scale+7.6830e-9*slope_scale} 0 {4.8530e-9+15.0563e-9*time_scale+17.0375e-9*slope_scale} 0
+ {4.8730e-9+15.0563e-9*time_scale+17.0375e-9*slope_scale} {vdd*sweep})
vband4 band4_sweep 0 PWL(0.0000n 0 {3.6430e-9+9.9563e-9*time_scale+7.6830e-9*slope_scale} 0
+ {3.6630e-9+9.9563e-9*time_scale+7.6830e-9*slope_scale} {vdd*sweep})
vfine fine_sweep 0 PWL(0.0000n 0 1.3930n 0
+ 1.4130n {vdd*sweep} {1.3930e-9+0.7875e-9*time_scale+0.1277e-9*slope_scale} {vdd*sweep}
+ {1.4130e-9+0.7875e-9*time_scale+0.1277e-9*slope_scale} 0 {1.6930e-9+1.2750e-9*time_scale+0.2138e-9*slope_scale} 0
+ {1.7130e-9+1.2750e-9*time_scale+0.2138e-9*slope_scale} {vdd*sweep} {1.6930e-9+2.0625e-9*time_scale+0.4563e-9*slope_scale} {vdd*sweep}
+ {1.7130e-9+2.0625e-9*time_scale+0.4563e-9*slope_scale} 0 {1.9930e-9+2.5500e-9*time_scale+0.6573e-9*slope_scale} 0
+ {2.0130e-9+2.5500e-9*time_scale+0.6573e-9*slope_scale} {vdd*sweep} {1.9930e-9+3.3375e-9*time_scale+1.0147e-9*slope_scale} {vdd*sweep}
+ {2.0130e-9+3.3375e-9*time_scale+1.0147e-9*slope_scale} 0 {2.2930e-9+3.8250e-9*time_scale+1.3306e-9*slope_scale} 0
+ {2.3130e-9+3.8250e-9*time_scale+1.3306e-9*slope_scale} {vdd*sweep} {2.2930e-9+4.6125e-9*time_scale+1.8028e-9*slope_scale} {vdd*sweep}
+ {2.3130e-9+4.6125e-9*time_scale+1.8028e-9*slope_scale} 0 {2.5930e-9+5.1000e-9*time_scale+2.2335e-9*slope_scale} 0
+ {2.6130e-9+5.1000e-9*time_scale+2.2335e-9*slope_scale} {vdd*sweep} {2.5930e-9+5.8875e-9*time_scale+2.8206e-9*slope_scale} {vdd*sweep}
+ {2.6130e-9+5.8875e-9*time_scale+2.8206e-9*slope_scale} 0 {2.8930e-9+6.3750e-9*time_scale+3.3662e-9*slope_scale} 0
+ {2.9130e-9+6.3750e-9*time_scale+3.3662e-9*slope_scale} {vdd*sweep} {2.8930e-9+7.1625e-9*time_scale+4.0681e-9*slope_scale} {vdd*sweep}
+ {2.9130e-9+7.1625e-9*time_scale+4.0681e-9*slope_scale} 0 {3.1930e-9+7.6500e-9*time_scale+4.7286e-9*slope_scale} 0
+ {3.2130e-9+7.6500e-9*time_scale+4.7286e-9*slope_scale} {vdd*sweep} {3.1930e-9+8.4375e-9*time_scale+5.5454e-9*slope_scale} {vdd*sweep}
+ {3.2130e-9+8.4375e-9*time_scale+5.5454e-9*slope_scale} 0 {3.4930e-9+8.9250e-9*time_scale+6.3206e-9*slope_scale} 0
+ {3.5130e-9+8.9250e-9*time_scale+6.3206e-9*slope_scale} {vdd*sweep} {3.4930e-9+9.7125e-9*time_scale+7.2523e-9*slope_scale} {vdd*sweep}
+ {3.5130e-9+9.7125e-9*time_scale+7.2523e-9*slope_scale} 0 {3.8030e-9+10.2000e-9*time_scale+8.1424e-9*slope_scale} 0
+ {3.8230e-9+10.2000e-9*time_scale+8.1424e-9*slope_scale} {vdd*sweep} {3.8030e-9+10.9875e-9*time_scale+9.1889e-9*slope_scale} {vdd*sweep}
+ {3.8230e-9+10.9875e-9*time_scale+9.1889e-9*slope_scale} 0 {4.1030e-9+11.4750e-9*time_scale+10.1939e-9*slope_scale} 0
+ {4.1230e-9+11.4750e-9*time_scale+10.1939e-9*slope_scale} {vdd*sweep} {4.1030e-9+12.2625e-9*time_scale+11.3553e-9*slope_scale} {vdd*sweep}
+ {4.1230e-9+12.2625e-9*time_scale+11.3553e-9*slope_scale} 0 {4.4030e-9+12.7500e-9*time_scale+12.4751e-9*slope_scale} 0
+ {4.4230e-9+12.7500e-9*time_scale+12.4751e-9*slope_scale} {vdd*sweep} {4.4030e-9+13.5375e-9*time_scale+13.7514e-9*slope_scale} {vdd*sweep}
+ {4.4230e-9+13.5375e-9*time_scale+13.7514e-9*slope_scale} 0 {4.7030e-9+14.0250e-9*time_scale+14.9860e-9*slope_scale} 0
+ {4.7230e-9+14.0250e-9*time_scale+14.9860e-9*slope_scale} {vdd*sweep} {4.7030e-9+14.8125e-9*time_scale+16.3771e-9*slope_scale} {vdd*sweep}
+ {4.7230e-9+14.8125e-9*time_scale+16.3771e-9*slope_scale} 0 {5.0030e-9+15.3000e-9*time_scale+17.7267e-9*slope_scale} 0
+ {5.0230e-9+15.3000e-9*time_scale+17.7267e-9*slope_scale} {vdd*sweep} {5.0030e-9+16.0875e-9*time_scale+19.2326e-9*slope_scale} {vdd*sweep}
+ {5.0230e-9+16.0875e-9*time_scale+19.2326e-9*slope_scale} 0 {5.3030e-9+16.5750e-9*time_scale+20.6970e-9*slope_scale} 0
+ {5.3230e-9+16.5750e-9*time_scale+20.6970e-9*slope_scale} {vdd*sweep} {5.3030e-9+17.3625e-9*time_scale+22.3178e-9*slope_scale} {vdd*sweep}
+ {5.3230e-9+17.3625e-9*time_scale+22.3178e-9*slope_scale} 0 {5.6030e-9+17.8500e-9*time_scale+23.8971e-9*slope_scale} 0
+ {5.6230e-9+17.8500e-9*time_scale+23.8971e-9*slope_scale} {vdd*sweep} {5.6030e-9+18.6375e-9*time_scale+25.6327e-9*slope_scale} {vdd*sweep}
+ {5.6230e-9+18.6375e-9*time_scale+25.6327e-9*slope_scale} 0 {5.9030e-9+19.1250e-9*time_scale+27.3268e-9*slope_scale} 0
+ {5.9230e-9+19.1250e-9*time_scale+27.3268e-9*slope_scale} {vdd*sweep} {5.9030e-9+19.9125e-9*time_scale+29.1773e-9*slope_scale} {vdd*sweep}
+ {5.9230e-9+19.9125e-9*time_scale+29.1773e-9*slope_scale} 0)
* END SWEEP SOURCES
vband0_hold band0_code band0_probe {vdd*(floor(hold_band/1)-2*floor(hold_band/2))}
vband1_hold band1_code band1_probe {vdd*(floor(hold_band/2)-2*floor(hold_band/4))}
vband2_hold band2_code band2_probe {vdd*(floor(hold_band/4)-2*floor(hold_band/8))}
vband3_hold band3_code band3_probe {vdd*(floor(hold_band/8)-2*floor(hold_band/16))}
vband0_probe band0_probe band0_sweep PWL(0 0 {probe_switch-1e-11} 0 {probe_switch+1e-11} {vdd*probe})
vband1_probe band1_probe band1_sweep PWL(0 0 {probe_switch-1e-11} 0 {probe_switch+1e-11} {vdd*probe})
vband2_probe band2_probe band2_sweep PWL(0 0 {probe_switch-1e-11} 0 {probe_switch+1e-11} {vdd*probe})
vband3_probe band3_probe band3_sweep PWL(0 0 {probe_switch-1e-11} 0 {probe_switch+1e-11} {vdd*probe})
vband4_hold band4_code band4_sweep {vdd*(floor(hold_band/16)-2*floor(hold_band/32))}
vfine0_hold fine0_code fine_sweep {vdd*(floor(hold_fine/1)-2*floor(hold_fine/2))}
vfine1_hold fine1_code fine_sweep {vdd*(floor(hold_fine/2)-2*floor(hold_fine/4))}
vfine2_hold fine2_code fine_sweep {vdd*(floor(hold_fine/4)-2*floor(hold_fine/8))}
vfine3_hold fine3_code fine_sweep {vdd*(floor(hold_fine/8)-2*floor(hold_fine/16))}
vfine4_hold fine4_code fine_sweep {vdd*(floor(hold_fine/16)-2*floor(hold_fine/32))}
vfine5_hold fine5_code fine_sweep {vdd*(floor(hold_fine/32)-2*floor(hold_fine/64))}
vfine6_hold fine6_code fine_sweep {vdd*(floor(hold_fine/64)-2*floor(hold_fine/128))}
vfine7_hold fine7_code fine_sweep {vdd*(floor(hold_fine/128)-2*floor(hold_fine/256))}
rband0 band0_code band0 1k
rband1 band1_code band1 1k
rband2 band2_code band2 1k
rband3 band3_code band3 1k
rband4 band4_code band4 1k
rfine0 fine0_code fine0 1k
rfine1 fine1_code fine1 1k
rfine2 fine2_code fine2 1k
rfine3 fine3_code fine3 1k
rfine4 fine4_code fine4 1k
rfine5 fine5_code fine5 1k
rfine6 fine6_code fine6 1k
rfine7 fine7_code fine7 1k

.option method=trap klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vdda) v(xring.vddr) i(vsupa)
+ v(band0) v(band1) v(band2) v(band3) v(band4)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)

* SPEED PROBE
* The ring periods at band 0 and band 15 (fine 0) give the sweep's time_scale and slope_scale, so
* that its model period is period_band0*(time_scale + slope_scale*bank share). A scale outside its
* limits (a failed meas leaves 0) stops the deck before the sweep.
tran 1p $&probe_stop 0 $&max_step uic
rusage time
let vd = v(ph0) - v(ph4)
let probe_rise = 0
let probe_next = 0
let probe_up = 0
let probe_down = 0
meas tran probe_rise when vd=0 rise=1 from=$&probe_from
meas tran probe_next when vd=0 rise=2 from=$&probe_from
meas tran probe_up when vd=0 rise=1 from=$&probe_slow_from
meas tran probe_down when vd=0 fall=1 from=$&probe_slow_from
let period_fast = probe_next - probe_rise
let period_slow = 2*abs(probe_down - probe_up)
let time_scale = floor(1e4*period_fast/period_band0 + 0.5)/1e4
let slope_scale = floor(1e4*(period_slow - period_fast)/(probe_band*period_per_band) + 0.5)/1e4
echo time_scale = $&time_scale
echo slope_scale = $&slope_scale
if time_scale < 0.3
  quit
end
if time_scale > 1.3
  quit
end
if slope_scale < 0.1
  quit
end
if slope_scale > 1.5
  quit
end
set time_scale_text = "$&time_scale"
set slope_scale_text = "$&slope_scale"
alterparam probe=0
alterparam time_scale=$time_scale_text
alterparam slope_scale=$slope_scale_text
reset

* SWEEP
let sweep_stop = sweep_fixed + sweep_time*time_scale + sweep_slope*slope_scale
tran 1p $&sweep_stop 0 $&max_step uic
rusage time
wrdata osc_sweep.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vdda)
+ v(band0) v(band1) v(band2) v(band3) v(band4)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)

* SETTING NEAREST 4 GHZ
* A coarse frequency from the first rising and falling crossings of ph0 - ph4 in each window picks
* the band whose fine range holds 4 GHz nearest its middle, and the fine code by straight-line
* interpolation. Two rising crossings would not both fit in the short windows at ss and 125 C.
* BEGIN SWEEP WINDOWS
compose window_fixed values 1.1499n 1.4030n 1.4030n 1.5530n 1.7030n 1.7030n 1.7030n 1.8530n 2.0030n 2.0030n 2.0030n 2.1530n 2.3030n 2.3030n 2.3030n 2.4530n 2.6030n 2.6030n 2.6030n 2.7530n 2.9030n 2.9030n 2.9030n 3.0530n 3.2030n 3.2030n 3.2030n 3.3530n 3.5030n 3.5030n 3.5030n 3.6530n 3.8130n 3.8130n 3.8130n 3.9630n 4.1130n 4.1130n 4.1130n 4.2630n 4.4130n 4.4130n 4.4130n 4.5630n 4.7130n 4.7130n 4.7130n 4.8630n 5.0130n 5.0130n 5.0130n 5.1630n 5.3130n 5.3130n 5.3130n 5.4630n 5.6130n 5.6130n 5.6130n 5.7630n 5.9130n 5.9130n 5.9130n 6.0630n
compose window_time values 0.0000n 0.1500n 0.5437n 0.7875n 1.0313n 1.4250n 1.8188n 2.0625n 2.3063n 2.7000n 3.0938n 3.3375n 3.5813n 3.9750n 4.3688n 4.6125n 4.8563n 5.2500n 5.6438n 5.8875n 6.1313n 6.5250n 6.9188n 7.1625n 7.4063n 7.8000n 8.1937n 8.4375n 8.6813n 9.0750n 9.4688n 9.7125n 9.9563n 10.3500n 10.7438n 10.9875n 11.2312n 11.6250n 12.0187n 12.2625n 12.5062n 12.9000n 13.2937n 13.5375n 13.7812n 14.1750n 14.5687n 14.8125n 15.0563n 15.4500n 15.8438n 16.0875n 16.3312n 16.7250n 17.1187n 17.3625n 17.6062n 18.0000n 18.3937n 18.6375n 18.8812n 19.2750n 19.6687n 19.9125n
compose window_slope values 0.0000n 0.0000n 0.0495n 0.1277n 0.1564n 0.2138n 0.3207n 0.4563n 0.5425n 0.6573n 0.8217n 1.0147n 1.1583n 1.3306n 1.5523n 1.8028n 2.0038n 2.2335n 2.5127n 2.8206n 3.0791n 3.3662n 3.7028n 4.0681n 4.3840n 4.7286n 5.1226n 5.5454n 5.9186n 6.3206n 6.7721n 7.2523n 7.6830n 8.1424n 8.6513n 9.1889n 9.6771n 10.1939n 10.7602n 11.3553n 11.9008n 12.4751n 13.0989n 13.7514n 14.3543n 14.9860n 15.6672n 16.3771n 17.0375n 17.7267n 18.4653n 19.2326n 19.9504n 20.6970n 21.4930n 22.3178n 23.0931n 23.8971n 24.7505n 25.6327n 26.4654n 27.3268n 28.2377n 29.1773n
* END SWEEP WINDOWS
let window_from = window_fixed + window_time*$time_scale_text + window_slope*$slope_scale_text
let vd = v(ph0) - v(ph4)
let f_setting = vector(64)
let k = 0
while k < 64
  let t_from = window_from[k]
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=1 from=$&t_from
  meas tran tb when vd=0 fall=1 from=$&t_from
  let f_setting[k] = 0.5/abs(tb - ta)
  let k = k + 1
end
let target = 4e9
let pick_band = 0
let pick_fine = 128
let pick_score = 1e12
let code_band = 0
while code_band < 32
  let f_top = f_setting[2*code_band]
  let f_bottom = f_setting[2*code_band + 1]
  if f_bottom > f_top
    let f_top = f_setting[2*code_band + 1]
    let f_bottom = f_setting[2*code_band]
  end
  let code = 255*(f_top - target)/(f_top - f_bottom)
  let score = abs(code - 127.5)
  if score < pick_score
    let pick_score = score
    let pick_band = code_band
    let pick_fine = floor(code + 0.5)
  end
  let code_band = code_band + 1
end
if pick_fine < 0
  let pick_fine = 0
end
if pick_fine > 255
  let pick_fine = 255
end
set pick_band_text = "$&pick_band"
set pick_fine_text = "$&pick_fine"

* SUPPLY STEPS
alterparam sweep=0
alterparam hold_band=$pick_band_text
alterparam hold_fine=$pick_fine_text
alterparam supply_step=0.02
reset
tran 1p $&supply_stop 0 $&max_step uic
rusage time
wrdata osc_supply.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vdda)
+ v(xring.vddr) i(vsupa) v(band0) v(band1) v(band2) v(band3) v(band4)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)
quit
.endc
.end
