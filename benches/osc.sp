* ricochet-edge ring tuning curves and supply sensitivity from a cold start

* The sections between BEGIN and END lines are written by benches/osc.py (--write-deck) from its
* schedules, and a test checks that they agree.
.param sweep=1 hold_band=0 hold_fine=0 supply_step=0
.param max_step=2p
.csparam max_step={max_step}
* BEGIN SWEEP STOP
.param sweep_stop=58.1240n
.param supply_stop=3.4000n
* END SWEEP STOP
.csparam sweep_stop={sweep_stop}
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
* in place of the logic's code driver.
* BEGIN SWEEP SOURCES
vband0 band0_sweep 0 PWL(0.0000n 0 1.8480n 0 1.8680n {vdd*sweep} 2.7650n {vdd*sweep} 2.7850n 0 3.7420n 0
+ 3.7620n {vdd*sweep} 4.7790n {vdd*sweep} 4.7990n 0 5.8750n 0 5.8950n {vdd*sweep} 7.0310n {vdd*sweep}
+ 7.0510n 0 8.2460n 0 8.2660n {vdd*sweep} 9.5210n {vdd*sweep} 9.5410n 0 10.8560n 0
+ 10.8760n {vdd*sweep} 12.2500n {vdd*sweep} 12.2700n 0 13.7040n 0 13.7240n {vdd*sweep} 15.2180n {vdd*sweep}
+ 15.2380n 0 16.7910n 0 16.8110n {vdd*sweep} 18.4240n {vdd*sweep} 18.4440n 0 20.1170n 0
+ 20.1370n {vdd*sweep} 21.8690n {vdd*sweep} 21.8890n 0 23.6810n 0 23.7010n {vdd*sweep} 25.5520n {vdd*sweep}
+ 25.5720n 0 27.4830n 0 27.5030n {vdd*sweep} 29.4740n {vdd*sweep} 29.4940n 0 31.5240n 0
+ 31.5440n {vdd*sweep} 33.6340n {vdd*sweep} 33.6540n 0 35.8040n 0 35.8240n {vdd*sweep} 38.0330n {vdd*sweep}
+ 38.0530n 0 40.3220n 0 40.3420n {vdd*sweep} 42.6710n {vdd*sweep} 42.6910n 0 45.0790n 0
+ 45.0990n {vdd*sweep} 47.5470n {vdd*sweep} 47.5670n 0 50.0740n 0 50.0940n {vdd*sweep} 52.6610n {vdd*sweep}
+ 52.6810n 0 55.3080n 0 55.3280n {vdd*sweep})
vband1 band1_sweep 0 PWL(0.0000n 0 2.7650n 0 2.7850n {vdd*sweep} 4.7790n {vdd*sweep} 4.7990n 0 7.0310n 0
+ 7.0510n {vdd*sweep} 9.5210n {vdd*sweep} 9.5410n 0 12.2500n 0 12.2700n {vdd*sweep} 15.2180n {vdd*sweep}
+ 15.2380n 0 18.4240n 0 18.4440n {vdd*sweep} 21.8690n {vdd*sweep} 21.8890n 0 25.5520n 0
+ 25.5720n {vdd*sweep} 29.4740n {vdd*sweep} 29.4940n 0 33.6340n 0 33.6540n {vdd*sweep} 38.0330n {vdd*sweep}
+ 38.0530n 0 42.6710n 0 42.6910n {vdd*sweep} 47.5470n {vdd*sweep} 47.5670n 0 52.6610n 0
+ 52.6810n {vdd*sweep})
vband2 band2_sweep 0 PWL(0.0000n 0 4.7790n 0 4.7990n {vdd*sweep} 9.5210n {vdd*sweep} 9.5410n 0 15.2180n 0
+ 15.2380n {vdd*sweep} 21.8690n {vdd*sweep} 21.8890n 0 29.4740n 0 29.4940n {vdd*sweep} 38.0330n {vdd*sweep}
+ 38.0530n 0 47.5470n 0 47.5670n {vdd*sweep})
vband3 band3_sweep 0 PWL(0.0000n 0 9.5210n 0 9.5410n {vdd*sweep} 21.8690n {vdd*sweep} 21.8890n 0 38.0330n 0
+ 38.0530n {vdd*sweep})
vband4 band4_sweep 0 PWL(0.0000n 0 21.8690n 0 21.8890n {vdd*sweep})
vfine fine_sweep 0 PWL(0.0000n 0 1.3930n 0 1.4130n {vdd*sweep} 2.3320n {vdd*sweep} 2.3520n 0 3.2280n 0
+ 3.2480n {vdd*sweep} 4.2860n {vdd*sweep} 4.3060n 0 5.3010n 0 5.3210n {vdd*sweep} 6.4790n {vdd*sweep}
+ 6.4990n 0 7.6130n 0 7.6330n {vdd*sweep} 8.9090n {vdd*sweep} 8.9290n 0 10.1630n 0
+ 10.1830n {vdd*sweep} 11.5790n {vdd*sweep} 11.5990n 0 12.9510n 0 12.9710n {vdd*sweep} 14.4870n {vdd*sweep}
+ 14.5070n 0 15.9790n 0 15.9990n {vdd*sweep} 17.6330n {vdd*sweep} 17.6530n 0 19.2450n 0
+ 19.2650n {vdd*sweep} 21.0190n {vdd*sweep} 21.0390n 0 22.7490n 0 22.7690n {vdd*sweep} 24.6420n {vdd*sweep}
+ 24.6620n 0 26.4920n 0 26.5120n {vdd*sweep} 28.5040n {vdd*sweep} 28.5240n 0 30.4730n 0
+ 30.4930n {vdd*sweep} 32.6050n {vdd*sweep} 32.6250n 0 34.6930n 0 34.7130n {vdd*sweep} 36.9440n {vdd*sweep}
+ 36.9640n 0 39.1520n 0 39.1720n {vdd*sweep} 41.5220n {vdd*sweep} 41.5420n 0 43.8490n 0
+ 43.8690n {vdd*sweep} 46.3390n {vdd*sweep} 46.3590n 0 48.7850n 0 48.8050n {vdd*sweep} 51.3930n {vdd*sweep}
+ 51.4130n 0 53.9590n 0 53.9790n {vdd*sweep} 56.6870n {vdd*sweep} 56.7070n 0)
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

* SWEEP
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
compose window_from values 1.1499n 1.5535n 2.0077n 2.4921n 2.9252n 3.3879n 3.9020n 4.4464n 4.9386n 5.4612n 6.0354n 6.6388n 7.1910n 7.7726n 8.4058n 9.0691n 9.6813n 10.3229n 11.0161n 11.7385n 12.4097n 13.1113n 13.8645n 14.6469n 15.3781n 16.1387n 16.9509n 17.7932n 18.5844n 19.4050n 20.2772n 21.1786n 22.0288n 22.9094n 23.8406n 24.8020n 25.7121n 26.6518n 27.6429n 28.6643n 29.6335n 30.6331n 31.6843n 32.7647n 33.7939n 34.8535n 35.9637n 37.1041n 38.1932n 39.3119n 40.4820n 41.6824n 42.8306n 44.0092n 45.2394n 46.4988n 47.7070n 48.9446n 50.2338n 51.5531n 52.8213n 54.1189n 55.4681n 56.8465n
* END SWEEP WINDOWS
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
