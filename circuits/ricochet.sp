* ricochet-edge top level
.subckt ricochet ref ref_en clkout
+ band_b0 band_b1 band_b2 band_b3 band_b4
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7
+ str_b0 str_b1 str_b2 str_b3
+ inj_en_b
+ seld_b0 seld_b1 seld_b2 seld_b3 seld_b4 seld_b5 seld_b6 seld_b7
+ rst_b
+ snap0 snap1 snap2 snap3 snap4 snap5 snap6 snap7
+ spre0 spre1 pre1 refb refbn tsam
+ vdda vddd vss

* LOGIC DRIVERS
* The logic hands every code over in complement, so one kit inverter per bit
* is the driver that each block sees.
xdrv_band0 vss vddd band_b0 band0 INVx1_ASAP7_75t_R
xdrv_band1 vss vddd band_b1 band1 INVx1_ASAP7_75t_R
xdrv_band2 vss vddd band_b2 band2 INVx1_ASAP7_75t_R
xdrv_band3 vss vddd band_b3 band3 INVx1_ASAP7_75t_R
xdrv_band4 vss vddd band_b4 band4 INVx1_ASAP7_75t_R
xdrv_fine0 vss vddd fine_b0 fine0 INVx1_ASAP7_75t_R
xdrv_fine1 vss vddd fine_b1 fine1 INVx1_ASAP7_75t_R
xdrv_fine2 vss vddd fine_b2 fine2 INVx1_ASAP7_75t_R
xdrv_fine3 vss vddd fine_b3 fine3 INVx1_ASAP7_75t_R
xdrv_fine4 vss vddd fine_b4 fine4 INVx1_ASAP7_75t_R
xdrv_fine5 vss vddd fine_b5 fine5 INVx1_ASAP7_75t_R
xdrv_fine6 vss vddd fine_b6 fine6 INVx1_ASAP7_75t_R
xdrv_fine7 vss vddd fine_b7 fine7 INVx1_ASAP7_75t_R
xdrv_str0 vss vddd str_b0 str0 INVx1_ASAP7_75t_R
xdrv_str1 vss vddd str_b1 str1 INVx1_ASAP7_75t_R
xdrv_str2 vss vddd str_b2 str2 INVx1_ASAP7_75t_R
xdrv_str3 vss vddd str_b3 str3 INVx1_ASAP7_75t_R
xdrv_inj_en vss vddd inj_en_b inj_en INVx1_ASAP7_75t_R
xdrv_seld0 vss vddd seld_b0 seld0 INVx1_ASAP7_75t_R
xdrv_seld1 vss vddd seld_b1 seld1 INVx1_ASAP7_75t_R
xdrv_seld2 vss vddd seld_b2 seld2 INVx1_ASAP7_75t_R
xdrv_seld3 vss vddd seld_b3 seld3 INVx1_ASAP7_75t_R
xdrv_seld4 vss vddd seld_b4 seld4 INVx1_ASAP7_75t_R
xdrv_seld5 vss vddd seld_b5 seld5 INVx1_ASAP7_75t_R
xdrv_seld6 vss vddd seld_b6 seld6 INVx1_ASAP7_75t_R
xdrv_seld7 vss vddd seld_b7 seld7 INVx1_ASAP7_75t_R
xdrv_rst vss vddd rst_b rst INVx1_ASAP7_75t_R

* DRIVER WIRE LOADS
cw_band0 band0 vss {0.15f*cfac*wire_ring}
cw_band1 band1 vss {0.15f*cfac*wire_ring}
cw_band2 band2 vss {0.15f*cfac*wire_ring}
cw_band3 band3 vss {0.15f*cfac*wire_ring}
cw_band4 band4 vss {0.15f*cfac*wire_ring}
cw_fine0 fine0 vss {0.15f*cfac*wire_ring}
cw_fine1 fine1 vss {0.15f*cfac*wire_ring}
cw_fine2 fine2 vss {0.15f*cfac*wire_ring}
cw_fine3 fine3 vss {0.15f*cfac*wire_ring}
cw_fine4 fine4 vss {0.15f*cfac*wire_ring}
cw_fine5 fine5 vss {0.15f*cfac*wire_ring}
cw_fine6 fine6 vss {0.15f*cfac*wire_ring}
cw_fine7 fine7 vss {0.15f*cfac*wire_ring}
cw_str0 str0 vss {0.15f*cfac*wire}
cw_str1 str1 vss {0.15f*cfac*wire}
cw_str2 str2 vss {0.15f*cfac*wire}
cw_str3 str3 vss {0.15f*cfac*wire}
cw_inj_en inj_en vss {0.15f*cfac*wire}
cw_seld0 seld0 vss {0.15f*cfac*wire}
cw_seld1 seld1 vss {0.15f*cfac*wire}
cw_seld2 seld2 vss {0.15f*cfac*wire}
cw_seld3 seld3 vss {0.15f*cfac*wire}
cw_seld4 seld4 vss {0.15f*cfac*wire}
cw_seld5 seld5 vss {0.15f*cfac*wire}
cw_seld6 seld6 vss {0.15f*cfac*wire}
cw_seld7 seld7 vss {0.15f*cfac*wire}
cw_rst rst vss {0.15f*cfac*wire}

* REFERENCE AND INJECTION
xrefbuf ref ref_en refb refbn vddd vss refbuf
xinjgen refb inj_en str0 str1 str2 str3 band0 band1 band2 band3 band4 pulse tsam vdda vss injgen
xretime seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7 refbn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 vddd vss retime
xgating pulse sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 ig0 ig1 ig2 ig3 ig4 ig5 ig6 ig7 vdda vss gating
xinjector ig0 ig1 ig2 ig3 ig4 ig5 ig6 ig7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss injector

* OSCILLATOR
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdda vss ring

* PHASE READOUT
xsampler tsam ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 snap0 snap1 snap2 snap3 snap4 snap5 snap6 snap7 vdda vss sampler
xdivider ph0 tsam rst pre1 spre0 spre1 vddd vss divider

* OUTPUT
xoutbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkout vddd vss outbuf
.ends ricochet
