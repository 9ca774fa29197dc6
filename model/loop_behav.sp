* ricochet-edge behavioural loop at N = 16 with the logic co-simulated

.param vdd=0.7
.param fref=250e6 tref={1/fref} fcw=16 fnom={fref*fcw}
.param tedge=1n trise=15p tsam_delay=20p
.param beta=0.13 width=5p
.param start_error=30p
.param fine_gain=1.25e6 band_gain=240e6 free_offset=0
.param tcentre={tedge + trise/2 + tsam_delay}

.option method=trap

* REFERENCE, RESET AND ENABLE
vref ref 0 PULSE(0 {vdd} {tedge} {trise} {trise} {tref/2 - trise} {tref})
vtsam tsam 0 PULSE(0 {vdd} {tedge + tsam_delay} {trise} {trise} {tref/2 - trise} {tref})
vrst rst_n 0 PWL(0 0 0.3n 0 0.32n {vdd})
venable enable 0 PWL(0 0 0.5n 0 0.52n {vdd})

* BRIDGES INTO THE LOGIC
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sign_of adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)

abridge_in [ref rst_n enable tsam] [d_refb d_rst_n d_enable d_tsam] to_logic
ainvert d_refb d_refbn inverter

* LOGIC
* sim_args cannot take a parameter, so a new word must be set both here and in fcw.
.model logic d_cosim simulation="ivlng" delay=10e-12
+ sim_args=["loop_logic.vvp" "+band=12" "+fine=128" "+str=8" "+fcw=16.0"]
alogic [d_refb d_rst_n d_enable d_snap0 d_snap1 d_snap2 d_snap3 d_snap4 d_snap5 d_snap6 d_snap7]
+ [d_band0 d_band1 d_band2 d_band3 d_band4
+  d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7
+  d_str0 d_str1 d_str2 d_str3 d_inj_en
+  d_seld0 d_seld1 d_seld2 d_seld3 d_seld4 d_seld5 d_seld6 d_seld7] logic

* RETIME ON REFBN
aretime0 d_seld0 d_refbn NULL NULL d_sel0 NULL flop
aretime1 d_seld1 d_refbn NULL NULL d_sel1 NULL flop
aretime2 d_seld2 d_refbn NULL NULL d_sel2 NULL flop
aretime3 d_seld3 d_refbn NULL NULL d_sel3 NULL flop
aretime4 d_seld4 d_refbn NULL NULL d_sel4 NULL flop
aretime5 d_seld5 d_refbn NULL NULL d_sel5 NULL flop
aretime6 d_seld6 d_refbn NULL NULL d_sel6 NULL flop
aretime7 d_seld7 d_refbn NULL NULL d_sel7 NULL flop

abridge_out [d_band0 d_band1 d_band2 d_band3 d_band4
+ d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7
+ d_str0 d_str1 d_str2 d_str3 d_inj_en
+ d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7]
+ [band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ str0 str1 str2 str3 inj_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7] from_logic

* CODES
bband band 0 V={(v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4))/vdd}
bfine fine 0 V={(v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4)
+ + 32*v(fine5) + 64*v(fine6) + 128*v(fine7))/vdd}
bstrength strength 0 V={(v(str0) + 2*v(str1) + 4*v(str2) + 8*v(str3))/vdd}

* RING PHASE
* The phase is kept as its lead (in cycles) on an ideal ramp at FCW times the reference,
* so the integrated node stays below one volt and the solver tolerances stay meaningful.
.func ramp() {fnom*(time - tcentre)}
.func error_at(k) {ramp() + v(phi) - k/8 - floor(ramp() + v(phi) - k/8 + 0.5)}
.func pulse_shape() {exp(-0.5*pow((time - tcentre - tref*floor((time - tcentre)/tref + 0.5))/width, 2))}

* Each selected pulse multiplies the lead by 1 - beta*str/8, so the gain integrates
* -ln(1 - beta) over the Gaussian pulse rather than beta itself.
bkick kick 0 V={-ln(1 - beta*v(strength)/8)/(width*sqrt(2*pi)) * pulse_shape() * v(inj_en)/vdd
+ * (v(sel0)*error_at(0) + v(sel1)*error_at(1) + v(sel2)*error_at(2) + v(sel3)*error_at(3)
+  + v(sel4)*error_at(4) + v(sel5)*error_at(5) + v(sel6)*error_at(6) + v(sel7)*error_at(7))/vdd}

* The logic's outputs start at zero and take their presets one output delay after
* time zero, so the ring integrates no frequency error until reset is released.
bfrequency frequency 0 V={fnom + free_offset - band_gain*(v(band) - 12) - fine_gain*(v(fine) - 128)}
bphi 0 phi I={1e-9*((v(frequency) - fnom)*(v(rst_n) > vdd/2) - v(kick))}
cphi phi 0 1n IC={start_error*fnom}

* GRID FOR THE MEASUREMENT
bgrid_frequency grid_frequency 0 V={fnom/1e9}
bgrid_start grid_start 0 V={tcentre*1e9}

* EIGHT PHASES
bph0 ph0 0 V={vdd/2*(1 + tanh(4*sin(2*pi*(ramp() + v(phi) - 0/8))))}
bph1 ph1 0 V={vdd/2*(1 + tanh(4*sin(2*pi*(ramp() + v(phi) - 1/8))))}
bph2 ph2 0 V={vdd/2*(1 + tanh(4*sin(2*pi*(ramp() + v(phi) - 2/8))))}
bph3 ph3 0 V={vdd/2*(1 + tanh(4*sin(2*pi*(ramp() + v(phi) - 3/8))))}
bph4 ph4 0 V={vdd/2*(1 + tanh(4*sin(2*pi*(ramp() + v(phi) - 4/8))))}
bph5 ph5 0 V={vdd/2*(1 + tanh(4*sin(2*pi*(ramp() + v(phi) - 5/8))))}
bph6 ph6 0 V={vdd/2*(1 + tanh(4*sin(2*pi*(ramp() + v(phi) - 6/8))))}
bph7 ph7 0 V={vdd/2*(1 + tanh(4*sin(2*pi*(ramp() + v(phi) - 7/8))))}

* SAMPLER
bdiff0 diff0 0 V={v(ph0) - v(ph4)}
bdiff1 diff1 0 V={v(ph1) - v(ph5)}
bdiff2 diff2 0 V={v(ph2) - v(ph6)}
bdiff3 diff3 0 V={v(ph3) - v(ph7)}
bdiff4 diff4 0 V={v(ph4) - v(ph0)}
bdiff5 diff5 0 V={v(ph5) - v(ph1)}
bdiff6 diff6 0 V={v(ph6) - v(ph2)}
bdiff7 diff7 0 V={v(ph7) - v(ph3)}
acompare [diff0 diff1 diff2 diff3 diff4 diff5 diff6 diff7]
+ [d_above0 d_above1 d_above2 d_above3 d_above4 d_above5 d_above6 d_above7] sign_of
asample0 d_above0 d_tsam NULL NULL d_snap0 NULL flop
asample1 d_above1 d_tsam NULL NULL d_snap1 NULL flop
asample2 d_above2 d_tsam NULL NULL d_snap2 NULL flop
asample3 d_above3 d_tsam NULL NULL d_snap3 NULL flop
asample4 d_above4 d_tsam NULL NULL d_snap4 NULL flop
asample5 d_above5 d_tsam NULL NULL d_snap5 NULL flop
asample6 d_above6 d_tsam NULL NULL d_snap6 NULL flop
asample7 d_above7 d_tsam NULL NULL d_snap7 NULL flop

.tran 1p 105n 0 2p uic

.control
run

* RUN COMPLETE
let finished = time[length(time) - 1]
if finished < 104.9e-9
  echo "ERROR: transient stopped at $&finished s"
  quit 1
end
let enabled = 0
meas tran enabled when v(inj_en)=0.35 rise=1
if enabled <= 0
  echo "ERROR: the logic never raised inj_en"
  quit 1
end
let fnom = v(grid_frequency)[0]*1e9
let centre = v(grid_start)[0]*1e-9

* PHASE ERROR AT EACH PULSE
* Read 0.2 ns before each pulse centre, positive when the ring is early.
let edge = 0
while edge < 26
  let at = centre + edge*4e-9 - 0.2e-9
  meas tran lead find v(phi) at=$&at
  meas tran fine_code find v(fine) at=$&at
  let error_ps = lead/fnom*1e12
  echo "error_ps_period $&edge $&error_ps fine $&fine_code"
  let edge = edge + 1
end

* LOCK ERROR
* Rising edges of ph0 over the last ten reference periods (65 to 105 ns) against a
* grid at FCW times the reference whose phase is fitted by least squares.
let count = floor(40e-9*fnom)
let edges = vector(count)
let slot = 0
let after = 65e-9
while slot < count
  let tcross = 0
  meas tran tcross when v(ph0)=0.35 rise=1 td=$&after
  if tcross <= after
    echo "ERROR: no rising edge of ph0 after $&after s"
    quit 1
  end
  let edges[slot] = tcross
  let after = tcross + 100e-12
  let slot = slot + 1
end
let offset = edges - vector(count)/fnom
let deviation = offset - mean(offset)
let lock_error_ps = vecmax(abs(deviation))*1e12
let first_slot = floor((edges[0] - centre)*fnom + 0.5)
let static_offset_ps = (mean(offset) - centre - first_slot/fnom)*1e12
echo "lock_error_ps = $&lock_error_ps"
echo "static_offset_ps = $&static_offset_ps"
.endc

.end
