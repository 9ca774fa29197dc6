* ricochet-edge ring tuning curves and supply sensitivity from a cold start

* The sections between BEGIN and END lines are written by benches/osc.py (--write-deck) from its
* schedules, and a test checks that they agree.
.param sweep=1 hold_band=0 hold_fine=0 supply_step=0 time_scale=1
.param max_step=2p
.csparam max_step={max_step}
* BEGIN SWEEP STOP
.param sweep_fixed=4.4630n
.param sweep_scaled=45.4237n
.param probe_from=0.5500n probe_stop=1.0000n
.param period_band0=0.1875n
.param supply_stop=3.4000n
* END SWEEP STOP
.csparam sweep_fixed={sweep_fixed}
.csparam sweep_scaled={sweep_scaled}
.csparam probe_from={probe_from}
.csparam probe_stop={probe_stop}
.csparam period_band0={period_band0}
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
* in place of the logic's code driver. The sweep's times after its first setting scale with
* time_scale, which the speed probe sets.
* BEGIN SWEEP SOURCES
vband0 band0_sweep 0 PWL(0.0000n 0 {1.4380e-9+0.2932e-9*time_scale} 0 {1.4580e-9+0.2932e-9*time_scale} {vdd*sweep}
+ {1.5130e-9+0.8876e-9*time_scale} {vdd*sweep} {1.5330e-9+0.8876e-9*time_scale} 0 {1.6030e-9+1.5395e-9*time_scale} 0
+ {1.6230e-9+1.5395e-9*time_scale} {vdd*sweep} {1.6780e-9+2.2487e-9*time_scale} {vdd*sweep} {1.6980e-9+2.2487e-9*time_scale} 0
+ {1.7930e-9+3.0154e-9*time_scale} 0 {1.8130e-9+3.0154e-9*time_scale} {vdd*sweep} {1.8680e-9+3.8396e-9*time_scale} {vdd*sweep}
+ {1.8880e-9+3.8396e-9*time_scale} 0 {1.9580e-9+4.7211e-9*time_scale} 0 {1.9780e-9+4.7211e-9*time_scale} {vdd*sweep}
+ {2.0330e-9+5.6601e-9*time_scale} {vdd*sweep} {2.0530e-9+5.6601e-9*time_scale} 0 {2.1980e-9+6.6565e-9*time_scale} 0
+ {2.2180e-9+6.6565e-9*time_scale} {vdd*sweep} {2.2730e-9+7.7103e-9*time_scale} {vdd*sweep} {2.2930e-9+7.7103e-9*time_scale} 0
+ {2.3630e-9+8.8216e-9*time_scale} 0 {2.3830e-9+8.8216e-9*time_scale} {vdd*sweep} {2.4380e-9+9.9902e-9*time_scale} {vdd*sweep}
+ {2.4580e-9+9.9902e-9*time_scale} 0 {2.5530e-9+11.2164e-9*time_scale} 0 {2.5730e-9+11.2164e-9*time_scale} {vdd*sweep}
+ {2.6280e-9+12.4999e-9*time_scale} {vdd*sweep} {2.6480e-9+12.4999e-9*time_scale} 0 {2.7180e-9+13.8409e-9*time_scale} 0
+ {2.7380e-9+13.8409e-9*time_scale} {vdd*sweep} {2.7930e-9+15.2393e-9*time_scale} {vdd*sweep} {2.8130e-9+15.2393e-9*time_scale} 0
+ {2.9980e-9+16.6951e-9*time_scale} 0 {3.0180e-9+16.6951e-9*time_scale} {vdd*sweep} {3.0730e-9+18.2083e-9*time_scale} {vdd*sweep}
+ {3.0930e-9+18.2083e-9*time_scale} 0 {3.1630e-9+19.7790e-9*time_scale} 0 {3.1830e-9+19.7790e-9*time_scale} {vdd*sweep}
+ {3.2380e-9+21.4071e-9*time_scale} {vdd*sweep} {3.2580e-9+21.4071e-9*time_scale} 0 {3.3530e-9+23.0926e-9*time_scale} 0
+ {3.3730e-9+23.0926e-9*time_scale} {vdd*sweep} {3.4280e-9+24.8356e-9*time_scale} {vdd*sweep} {3.4480e-9+24.8356e-9*time_scale} 0
+ {3.5180e-9+26.6360e-9*time_scale} 0 {3.5380e-9+26.6360e-9*time_scale} {vdd*sweep} {3.5930e-9+28.4938e-9*time_scale} {vdd*sweep}
+ {3.6130e-9+28.4938e-9*time_scale} 0 {3.7580e-9+30.4090e-9*time_scale} 0 {3.7780e-9+30.4090e-9*time_scale} {vdd*sweep}
+ {3.8330e-9+32.3817e-9*time_scale} {vdd*sweep} {3.8530e-9+32.3817e-9*time_scale} 0 {3.9230e-9+34.4118e-9*time_scale} 0
+ {3.9430e-9+34.4118e-9*time_scale} {vdd*sweep} {3.9980e-9+36.4993e-9*time_scale} {vdd*sweep} {4.0180e-9+36.4993e-9*time_scale} 0
+ {4.1130e-9+38.6443e-9*time_scale} 0 {4.1330e-9+38.6443e-9*time_scale} {vdd*sweep} {4.1880e-9+40.8467e-9*time_scale} {vdd*sweep}
+ {4.2080e-9+40.8467e-9*time_scale} 0 {4.2780e-9+43.1065e-9*time_scale} 0 {4.2980e-9+43.1065e-9*time_scale} {vdd*sweep})
vband1 band1_sweep 0 PWL(0.0000n 0 {1.5130e-9+0.8876e-9*time_scale} 0 {1.5330e-9+0.8876e-9*time_scale} {vdd*sweep}
+ {1.6780e-9+2.2487e-9*time_scale} {vdd*sweep} {1.6980e-9+2.2487e-9*time_scale} 0 {1.8680e-9+3.8396e-9*time_scale} 0
+ {1.8880e-9+3.8396e-9*time_scale} {vdd*sweep} {2.0330e-9+5.6601e-9*time_scale} {vdd*sweep} {2.0530e-9+5.6601e-9*time_scale} 0
+ {2.2730e-9+7.7103e-9*time_scale} 0 {2.2930e-9+7.7103e-9*time_scale} {vdd*sweep} {2.4380e-9+9.9902e-9*time_scale} {vdd*sweep}
+ {2.4580e-9+9.9902e-9*time_scale} 0 {2.6280e-9+12.4999e-9*time_scale} 0 {2.6480e-9+12.4999e-9*time_scale} {vdd*sweep}
+ {2.7930e-9+15.2393e-9*time_scale} {vdd*sweep} {2.8130e-9+15.2393e-9*time_scale} 0 {3.0730e-9+18.2083e-9*time_scale} 0
+ {3.0930e-9+18.2083e-9*time_scale} {vdd*sweep} {3.2380e-9+21.4071e-9*time_scale} {vdd*sweep} {3.2580e-9+21.4071e-9*time_scale} 0
+ {3.4280e-9+24.8356e-9*time_scale} 0 {3.4480e-9+24.8356e-9*time_scale} {vdd*sweep} {3.5930e-9+28.4938e-9*time_scale} {vdd*sweep}
+ {3.6130e-9+28.4938e-9*time_scale} 0 {3.8330e-9+32.3817e-9*time_scale} 0 {3.8530e-9+32.3817e-9*time_scale} {vdd*sweep}
+ {3.9980e-9+36.4993e-9*time_scale} {vdd*sweep} {4.0180e-9+36.4993e-9*time_scale} 0 {4.1880e-9+40.8467e-9*time_scale} 0
+ {4.2080e-9+40.8467e-9*time_scale} {vdd*sweep})
vband2 band2_sweep 0 PWL(0.0000n 0 {1.6780e-9+2.2487e-9*time_scale} 0 {1.6980e-9+2.2487e-9*time_scale} {vdd*sweep}
+ {2.0330e-9+5.6601e-9*time_scale} {vdd*sweep} {2.0530e-9+5.6601e-9*time_scale} 0 {2.4380e-9+9.9902e-9*time_scale} 0
+ {2.4580e-9+9.9902e-9*time_scale} {vdd*sweep} {2.7930e-9+15.2393e-9*time_scale} {vdd*sweep} {2.8130e-9+15.2393e-9*time_scale} 0
+ {3.2380e-9+21.4071e-9*time_scale} 0 {3.2580e-9+21.4071e-9*time_scale} {vdd*sweep} {3.5930e-9+28.4938e-9*time_scale} {vdd*sweep}
+ {3.6130e-9+28.4938e-9*time_scale} 0 {3.9980e-9+36.4993e-9*time_scale} 0 {4.0180e-9+36.4993e-9*time_scale} {vdd*sweep})
vband3 band3_sweep 0 PWL(0.0000n 0 {2.0330e-9+5.6601e-9*time_scale} 0 {2.0530e-9+5.6601e-9*time_scale} {vdd*sweep}
+ {2.7930e-9+15.2393e-9*time_scale} {vdd*sweep} {2.8130e-9+15.2393e-9*time_scale} 0 {3.5930e-9+28.4938e-9*time_scale} 0
+ {3.6130e-9+28.4938e-9*time_scale} {vdd*sweep})
vband4 band4_sweep 0 PWL(0.0000n 0 {2.7930e-9+15.2393e-9*time_scale} 0 {2.8130e-9+15.2393e-9*time_scale} {vdd*sweep})
vfine fine_sweep 0 PWL(0.0000n 0 1.3930n 0 1.4130n {vdd*sweep}
+ {1.4680e-9+0.6152e-9*time_scale} {vdd*sweep} {1.4880e-9+0.6152e-9*time_scale} 0 {1.5580e-9+1.1888e-9*time_scale} 0
+ {1.5780e-9+1.1888e-9*time_scale} {vdd*sweep} {1.6330e-9+1.9188e-9*time_scale} {vdd*sweep} {1.6530e-9+1.9188e-9*time_scale} 0
+ {1.7480e-9+2.6073e-9*time_scale} 0 {1.7680e-9+2.6073e-9*time_scale} {vdd*sweep} {1.8230e-9+3.4522e-9*time_scale} {vdd*sweep}
+ {1.8430e-9+3.4522e-9*time_scale} 0 {1.9130e-9+4.2556e-9*time_scale} 0 {1.9330e-9+4.2556e-9*time_scale} {vdd*sweep}
+ {1.9880e-9+5.2153e-9*time_scale} {vdd*sweep} {2.0080e-9+5.2153e-9*time_scale} 0 {2.1530e-9+6.1335e-9*time_scale} 0
+ {2.1730e-9+6.1335e-9*time_scale} {vdd*sweep} {2.2280e-9+7.2081e-9*time_scale} {vdd*sweep} {2.2480e-9+7.2081e-9*time_scale} 0
+ {2.3180e-9+8.2412e-9*time_scale} 0 {2.3380e-9+8.2412e-9*time_scale} {vdd*sweep} {2.3930e-9+9.4306e-9*time_scale} {vdd*sweep}
+ {2.4130e-9+9.4306e-9*time_scale} 0 {2.5080e-9+10.5786e-9*time_scale} 0 {2.5280e-9+10.5786e-9*time_scale} {vdd*sweep}
+ {2.5830e-9+11.8829e-9*time_scale} {vdd*sweep} {2.6030e-9+11.8829e-9*time_scale} 0 {2.6730e-9+13.1456e-9*time_scale} 0
+ {2.6930e-9+13.1456e-9*time_scale} {vdd*sweep} {2.7480e-9+14.5648e-9*time_scale} {vdd*sweep} {2.7680e-9+14.5648e-9*time_scale} 0
+ {2.9530e-9+15.9424e-9*time_scale} 0 {2.9730e-9+15.9424e-9*time_scale} {vdd*sweep} {3.0280e-9+17.4764e-9*time_scale} {vdd*sweep}
+ {3.0480e-9+17.4764e-9*time_scale} 0 {3.1180e-9+18.9689e-9*time_scale} 0 {3.1380e-9+18.9689e-9*time_scale} {vdd*sweep}
+ {3.1930e-9+20.6178e-9*time_scale} {vdd*sweep} {3.2130e-9+20.6178e-9*time_scale} 0 {3.3080e-9+22.2251e-9*time_scale} 0
+ {3.3280e-9+22.2251e-9*time_scale} {vdd*sweep} {3.3830e-9+23.9889e-9*time_scale} {vdd*sweep} {3.4030e-9+23.9889e-9*time_scale} 0
+ {3.4730e-9+25.7110e-9*time_scale} 0 {3.4930e-9+25.7110e-9*time_scale} {vdd*sweep} {3.5480e-9+27.5896e-9*time_scale} {vdd*sweep}
+ {3.5680e-9+27.5896e-9*time_scale} 0 {3.7130e-9+29.4267e-9*time_scale} 0 {3.7330e-9+29.4267e-9*time_scale} {vdd*sweep}
+ {3.7880e-9+31.4201e-9*time_scale} {vdd*sweep} {3.8080e-9+31.4201e-9*time_scale} 0 {3.8780e-9+33.3720e-9*time_scale} 0
+ {3.8980e-9+33.3720e-9*time_scale} {vdd*sweep} {3.9530e-9+35.4803e-9*time_scale} {vdd*sweep} {3.9730e-9+35.4803e-9*time_scale} 0
+ {4.0680e-9+37.5471e-9*time_scale} 0 {4.0880e-9+37.5471e-9*time_scale} {vdd*sweep} {4.1430e-9+39.7702e-9*time_scale} {vdd*sweep}
+ {4.1630e-9+39.7702e-9*time_scale} 0 {4.2330e-9+41.9518e-9*time_scale} 0 {4.2530e-9+41.9518e-9*time_scale} {vdd*sweep}
+ {4.3080e-9+44.2898e-9*time_scale} {vdd*sweep} {4.3280e-9+44.2898e-9*time_scale} 0)
* END SWEEP SOURCES
vband0_hold band0_code band0_sweep {vdd*(floor(hold_band/1)-2*floor(hold_band/2))}
vband1_hold band1_code band1_sweep {vdd*(floor(hold_band/2)-2*floor(hold_band/4))}
vband2_hold band2_code band2_sweep {vdd*(floor(hold_band/4)-2*floor(hold_band/8))}
vband3_hold band3_code band3_sweep {vdd*(floor(hold_band/8)-2*floor(hold_band/16))}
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
* The ring period at band 0 and fine 0 over the model's scales the sweep's schedule. A scale
* outside 0.3 to 1.3 (a failed meas leaves 0) stops the deck before the sweep.
tran 1p $&probe_stop 0 $&max_step uic
rusage time
let vd = v(ph0) - v(ph4)
let probe_first = 0
let probe_second = 0
meas tran probe_first when vd=0 rise=1 from=$&probe_from
meas tran probe_second when vd=0 rise=2 from=$&probe_from
let time_scale = floor(1e4*(probe_second - probe_first)/period_band0 + 0.5)/1e4
echo time_scale = $&time_scale
if time_scale < 0.3
  quit
end
if time_scale > 1.3
  quit
end
set time_scale_text = "$&time_scale"
alterparam time_scale=$time_scale_text
reset

* SWEEP
let sweep_stop = sweep_fixed + sweep_scaled*time_scale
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
compose window_fixed values 1.1499n 1.4480n 1.4780n 1.5230n 1.5680n 1.6130n 1.6430n 1.6880n 1.7580n 1.8030n 1.8330n 1.8780n 1.9230n 1.9680n 1.9980n 2.0430n 2.1630n 2.2080n 2.2380n 2.2830n 2.3280n 2.3730n 2.4030n 2.4480n 2.5180n 2.5630n 2.5930n 2.6380n 2.6830n 2.7280n 2.7580n 2.8030n 2.9630n 3.0080n 3.0380n 3.0830n 3.1280n 3.1730n 3.2030n 3.2480n 3.3180n 3.3630n 3.3930n 3.4380n 3.4830n 3.5280n 3.5580n 3.6030n 3.7230n 3.7680n 3.7980n 3.8430n 3.8880n 3.9330n 3.9630n 4.0080n 4.0780n 4.1230n 4.1530n 4.1980n 4.2430n 4.2880n 4.3180n 4.3630n
compose window_scaled values 0.0000n 0.0000n 0.2932n 0.6152n 0.8876n 1.1888n 1.5395n 1.9188n 2.2487n 2.6073n 3.0154n 3.4522n 3.8396n 4.2556n 4.7211n 5.2153n 5.6601n 6.1335n 6.6565n 7.2081n 7.7103n 8.2412n 8.8216n 9.4306n 9.9902n 10.5786n 11.2164n 11.8829n 12.4999n 13.1456n 13.8409n 14.5648n 15.2393n 15.9424n 16.6951n 17.4764n 18.2083n 18.9689n 19.7790n 20.6178n 21.4071n 22.2251n 23.0926n 23.9889n 24.8356n 25.7110n 26.6360n 27.5896n 28.4938n 29.4267n 30.4090n 31.4201n 32.3817n 33.3720n 34.4118n 35.4803n 36.4993n 37.5471n 38.6443n 39.7702n 40.8467n 41.9518n 43.1065n 44.2898n
* END SWEEP WINDOWS
let window_from = window_fixed + window_scaled*$time_scale_text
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
