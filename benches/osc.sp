* ricochet-edge ring tuning curves and supply sensitivity from a cold start

.param sweep=1 hold_band=0 hold_fine=0 supply_step=0
.param max_step=2p
.csparam max_step={max_step}
* BEGIN SWEEP STOP
.param sweep_stop=75.7380n
* END SWEEP STOP
.csparam sweep_stop={sweep_stop}

* SUPPLIES
* Both supplies ramp from 0 V and the run starts with every node at 0 V, so a ring that latches
* shows as a setting without oscillation. The later steps are used by the supply run only.
vsupa supa 0 PWL(0 0 0.2n {vdd} 2n {vdd} 2.02n {vdd*(1-supply_step)} 3n {vdd*(1-supply_step)}
+ 3.02n {vdd*(1+supply_step)})
rsupa supa vdda 1
csupa vdda 0 10p
vsupd supd 0 PWL(0 0 0.2n {vdd} 2n {vdd} 2.02n {vdd*(1-supply_step)} 3n {vdd*(1-supply_step)}
+ 3.02n {vdd*(1+supply_step)})
rsupd supd vddd 1
csupd vddd 0 10p

* RING AND ITS LOADS
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdda 0 ring
* Idle injector gates rest at vss, where the gating array holds them.
xinjector 0 0 0 0 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 injector
* tsam rests low while the reference is stopped.
xsampler 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 snap0 snap1 snap2 snap3 snap4 snap5 snap6 snap7 vdda 0 sampler
xdivider ph0 0 0 pre1 spre0 spre1 vddd 0 divider
xoutbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkout vddd 0 outbuf
cserial clkout 0 20f

* CODE SOURCES
* Each code bit is the sweep waveform plus a held level for the supply run, behind 1 kohm
* in place of the logic's code driver.
* BEGIN SWEEP SOURCES
vband0 band0_sweep 0 PWL(0.0000n 0 1.8050n 0 1.8250n {vdd*sweep} 2.7160n {vdd*sweep} 2.7360n 0 3.7230n 0
+ 3.7430n {vdd*sweep} 4.8260n {vdd*sweep} 4.8460n 0 6.0250n 0 6.0450n {vdd*sweep} 7.3200n {vdd*sweep}
+ 7.3400n 0 8.7110n 0 8.7310n {vdd*sweep} 10.1980n {vdd*sweep} 10.2180n 0 11.7810n 0
+ 11.8010n {vdd*sweep} 13.4600n {vdd*sweep} 13.4800n 0 15.2360n 0 15.2560n {vdd*sweep} 17.1080n {vdd*sweep}
+ 17.1280n 0 19.0760n 0 19.0960n {vdd*sweep} 21.1400n {vdd*sweep} 21.1600n 0 23.3010n 0
+ 23.3210n {vdd*sweep} 25.5580n {vdd*sweep} 25.5780n 0 27.9100n 0 27.9300n {vdd*sweep} 30.3580n {vdd*sweep}
+ 30.3780n 0 32.9020n 0 32.9220n {vdd*sweep} 35.5430n {vdd*sweep} 35.5630n 0 38.2800n 0
+ 38.3000n {vdd*sweep} 41.1130n {vdd*sweep} 41.1330n 0 44.0420n 0 44.0620n {vdd*sweep} 47.0670n {vdd*sweep}
+ 47.0870n 0 50.1890n 0 50.2090n {vdd*sweep} 53.4070n {vdd*sweep} 53.4270n 0 56.7200n 0
+ 56.7400n {vdd*sweep} 60.1290n {vdd*sweep} 60.1490n 0 63.6340n 0 63.6540n {vdd*sweep} 67.2360n {vdd*sweep}
+ 67.2560n 0 70.9340n 0 70.9540n {vdd*sweep})
vband1 band1_sweep 0 PWL(0.0000n 0 2.7160n 0 2.7360n {vdd*sweep} 4.8260n {vdd*sweep} 4.8460n 0 7.3200n 0
+ 7.3400n {vdd*sweep} 10.1980n {vdd*sweep} 10.2180n 0 13.4600n 0 13.4800n {vdd*sweep} 17.1080n {vdd*sweep}
+ 17.1280n 0 21.1400n 0 21.1600n {vdd*sweep} 25.5580n {vdd*sweep} 25.5780n 0 30.3580n 0
+ 30.3780n {vdd*sweep} 35.5430n {vdd*sweep} 35.5630n 0 41.1130n 0 41.1330n {vdd*sweep} 47.0670n {vdd*sweep}
+ 47.0870n 0 53.4070n 0 53.4270n {vdd*sweep} 60.1290n {vdd*sweep} 60.1490n 0 67.2360n 0
+ 67.2560n {vdd*sweep})
vband2 band2_sweep 0 PWL(0.0000n 0 4.8260n 0 4.8460n {vdd*sweep} 10.1980n {vdd*sweep} 10.2180n 0 17.1080n 0
+ 17.1280n {vdd*sweep} 25.5580n {vdd*sweep} 25.5780n 0 35.5430n 0 35.5630n {vdd*sweep} 47.0670n {vdd*sweep}
+ 47.0870n 0 60.1290n 0 60.1490n {vdd*sweep})
vband3 band3_sweep 0 PWL(0.0000n 0 10.1980n 0 10.2180n {vdd*sweep} 25.5580n {vdd*sweep} 25.5780n 0 47.0670n 0
+ 47.0870n {vdd*sweep})
vband4 band4_sweep 0 PWL(0.0000n 0 25.5580n 0 25.5780n {vdd*sweep})
vfine fine_sweep 0 PWL(0.0000n 0 1.3820n 0 1.4020n {vdd*sweep} 2.2780n {vdd*sweep} 2.2980n 0 3.2000n 0
+ 3.2200n {vdd*sweep} 4.2960n {vdd*sweep} 4.3160n 0 5.4020n 0 5.4220n {vdd*sweep} 6.6970n {vdd*sweep}
+ 6.7170n 0 7.9890n 0 8.0090n {vdd*sweep} 9.4830n {vdd*sweep} 9.5030n 0 10.9590n 0
+ 10.9790n {vdd*sweep} 12.6530n {vdd*sweep} 12.6730n 0 14.3140n 0 14.3340n {vdd*sweep} 16.2080n {vdd*sweep}
+ 16.2280n 0 18.0540n 0 18.0740n {vdd*sweep} 20.1480n {vdd*sweep} 20.1680n 0 22.1790n 0
+ 22.1990n {vdd*sweep} 24.4730n {vdd*sweep} 24.4930n 0 26.6890n 0 26.7090n {vdd*sweep} 29.1810n {vdd*sweep}
+ 29.2010n 0 31.5810n 0 31.6010n {vdd*sweep} 34.2730n {vdd*sweep} 34.2930n 0 36.8590n 0
+ 36.8790n {vdd*sweep} 39.7510n {vdd*sweep} 39.7710n 0 42.5210n 0 42.5410n {vdd*sweep} 45.6130n {vdd*sweep}
+ 45.6330n 0 48.5680n 0 48.5880n {vdd*sweep} 51.8600n {vdd*sweep} 51.8800n 0 55.0000n 0
+ 55.0200n {vdd*sweep} 58.4900n {vdd*sweep} 58.5100n 0 61.8140n 0 61.8340n {vdd*sweep} 65.5040n {vdd*sweep}
+ 65.5240n 0 69.0140n 0 69.0340n {vdd*sweep} 72.9040n {vdd*sweep} 72.9240n 0)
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
compose window_from values 1.1372n 1.5400n 1.9806n 2.4413n 2.8954n 3.3930n 3.9336n 4.4915n 5.0376n 5.6300n 6.2702n 6.9251n 7.5642n 8.2517n 8.9912n 9.7432n 10.4743n 11.2567n 12.0962n 12.9455n 13.7689n 14.6467n 15.5862n 16.5330n 17.4491n 18.4217n 19.4612n 20.5052n 21.5137n 22.5817n 23.7212n 24.8628n 25.9639n 27.1263n 28.3649n 29.6029n 30.7960n 32.0534n 33.3918n 34.7275n 36.0136n 37.3663n 38.8049n 40.2377n 41.6158n 43.0633n 44.6019n 46.1319n 47.6023n 49.1454n 50.7839n 52.4115n 53.9746n 55.6120n 57.3495n 59.0737n 60.7287n 62.4610n 64.2985n 66.1202n 67.8683n 69.6960n 71.6335n 73.5524n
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
tran 1p 4n 0 $&max_step uic
rusage time
wrdata osc_supply.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vdda)
+ v(xring.vddr) i(vsupa) v(band0) v(band1) v(band2) v(band3) v(band4)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)
quit
.endc
.end
