* ring oscillator tuning
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 cfac=1.0 rfac=1.0
.include ../circuits/wire_loads.sp
.include ../circuits/ring.sp

.param band=0 fine=0 supply_scale=1
.option method=trap

* SUPPLY
Vsup vsrc 0 {vdd*supply_scale}
Rsup vsrc vdda 1
Cdec vdda 0 10p

Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vdda 0 ring

* NODE LOAD
* 1.5 fF on every node stands in for the injector, sampler and output buffer inputs.
Cload0 ph0 0 1.5f
Cload1 ph1 0 1.5f
Cload2 ph2 0 1.5f
Cload3 ph3 0 1.5f
Cload4 ph4 0 1.5f
Cload5 ph5 0 1.5f
Cload6 ph6 0 1.5f
Cload7 ph7 0 1.5f

* CODE DRIVERS
* Static codes come from sources behind 1 kohm, which stands in for the logic's output drivers.
Vband0 bandin0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
Vband1 bandin1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband2 bandin2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband3 bandin3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vband4 bandin4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Rband0 bandin0 band0 1k
Rband1 bandin1 band1 1k
Rband2 bandin2 band2 1k
Rband3 bandin3 band3 1k
Rband4 bandin4 band4 1k
Vfine0 finein0 0 {vdd*(floor(fine/1) - 2*floor(fine/2))}
Vfine1 finein1 0 {vdd*(floor(fine/2) - 2*floor(fine/4))}
Vfine2 finein2 0 {vdd*(floor(fine/4) - 2*floor(fine/8))}
Vfine3 finein3 0 {vdd*(floor(fine/8) - 2*floor(fine/16))}
Vfine4 finein4 0 {vdd*(floor(fine/16) - 2*floor(fine/32))}
Vfine5 finein5 0 {vdd*(floor(fine/32) - 2*floor(fine/64))}
Vfine6 finein6 0 {vdd*(floor(fine/64) - 2*floor(fine/128))}
Vfine7 finein7 0 {vdd*(floor(fine/128) - 2*floor(fine/256))}
Rfine0 finein0 fine0 1k
Rfine1 finein1 fine1 1k
Rfine2 finein2 fine2 1k
Rfine3 finein3 fine3 1k
Rfine4 finein4 fine4 1k
Rfine5 finein5 fine5 1k
Rfine6 finein6 fine6 1k
Rfine7 finein7 fine7 1k

* START
* Holding ph4 low in the operating point breaks the ring's symmetry, so every run starts the same way.
.ic v(ph4)=0

.control
set target = 4e9

* RUN SCHEDULE
* Runs 0 to 4 are fixed codes, 5 to 9 search the band at fine 128 from the top bit down, 10 and 11 take
* the band pair around 4 GHz, 12 to 15 set the fine code, 16 to 19 check the fine DAC, and 20 and 21
* move the supply by 3 %.
let sar = 0
let failed = 0
let run = 0
while run < 22
  let code_band = 0
  let code_fine = 0
  let scale = 1
  if run = 1
    let code_fine = 255
  end
  if run = 2
    let code_band = 1
  end
  if run = 3
    let code_band = 31
    let code_fine = 255
  end
  if run = 4
    let code_band = 15
    let code_fine = 128
  end
  if run >= 5 and run <= 9
    let code_band = sar + 2^(9 - run)
    let code_fine = 128
  end
  if run = 10
    let code_band = pair_low
    let code_fine = 128
  end
  if run = 11
    let code_band = pair_low + 1
    let code_fine = 128
  end
  if run >= 12
    let code_band = band_4g
  end
  if run = 13
    let code_fine = 255
  end
  if run = 14
    let code_fine = fine_first
  end
  if run = 15
    let code_fine = fine_second
  end
  if run = 16
    let code_fine = 1
  end
  if run = 17
    let code_fine = 2
  end
  if run = 18
    let code_fine = 64
  end
  if run = 19
    let code_fine = 127
  end
  if run >= 20
    let code_fine = fine_4g
  end
  if run = 20
    let scale = 0.97
  end
  if run = 21
    let scale = 1.03
  end

* Leave 1 ns for start-up, then allow 11.5 periods at a low estimate of the frequency, scaled from band 0.
  let f_guess = 4e9
  if run > 0
    let f_guess = 0.8 * f_fast / (1 + 0.14 * code_band)
  end
  let tstop = 1e-9 + 11.5 / f_guess
  alterparam band = $&code_band
  alterparam fine = $&code_fine
  alterparam supply_scale = $&scale
  reset
  save ph0 ph4 vsrc vsup#branch
  tran 1p $&tstop

  let diff = v(ph0) - v(ph4)
  let power = -v(vsrc) * i(vsup)
* A failed meas leaves the old vector in place, so clear the results first and count a run that missed.
  let t_first = 0
  let t_last = 0
  let p_avg = 0
  meas tran t_first when diff=0 rise=1 from=1n
  meas tran t_last when diff=0 rise=11 from=1n
  set missed = 0
  if t_last <= t_first
    set missed = 1
    let t_last = t_first + 1
  end
  meas tran p_avg avg power from=t_first to=t_last
* Keep the offset from 4 GHz rather than the frequency, because a variable holds only six digits.
  let offset = 10 / (t_last - t_first) - $target
  set offset_text = "$&offset"
  set freq_{$&run} = "($target + $&offset)"
  set power_{$&run} = "$&p_avg"
  destroy all

  let f_run = $target + $offset_text
  if $missed = 1
    let failed = failed + 1
  end
  if run = 0
    let f_fast = f_run
  end
  if run >= 5 and run <= 9
    if f_run > $target
      let sar = sar + 2^(9 - run)
    end
  end
  if run = 9
    let pair_low = sar
    if sar > 30
      let pair_low = 30
    end
  end
  if run = 11
    let f_low = $freq_10
    let f_high = $freq_11
    let band_4g = pair_low
    if abs(f_high - $target) < abs(f_low - $target)
      let band_4g = pair_low + 1
    end
  end
  if run = 13
    let f_top = $freq_12
    let f_bottom = $freq_13
    let fine_first = floor(255 * (1/$target - 1/f_top) / (1/f_bottom - 1/f_top) + 0.5)
    if fine_first < 0
      let fine_first = 0
    end
    if fine_first > 255
      let fine_first = 255
    end
  end
  if run = 14
    let fine_second = floor(fine_first + (f_run - $target) / ((f_top - f_bottom) / 255) + 0.5)
    if fine_second < 0
      let fine_second = 0
    end
    if fine_second > 255
      let fine_second = 255
    end
  end
  if run = 15
    let fine_4g = fine_first
    let f_4g = $freq_14
    let p_4g = $power_14
    if abs(f_run - $target) < abs(f_4g - $target)
      let fine_4g = fine_second
      let f_4g = f_run
      let p_4g = $power_15
    end
  end
  let run = run + 1
end

* FIGURES
let f_b0_f0_ghz = $freq_0 / 1e9
let f_b0_f255_ghz = $freq_1 / 1e9
let f_b1_f0_ghz = $freq_2 / 1e9
let f_b31_f255_ghz = $freq_3 / 1e9
let f_b15_f128_ghz = $freq_4 / 1e9
let f_b16_f128_ghz = $freq_5 / 1e9
let tuning_ratio = $freq_0 / $freq_3
let f_4g_ghz = f_4g / 1e9
let p_ring_mw = p_4g * 1e3

let gain_fine_mhz = (f_top - f_bottom) / 255 / 1e6
let fine_range_pct = 100 * (f_top - f_bottom) / f_4g
let band_step_pct = 100 * (f_low - f_high) / f_4g
let band_step_b0_pct = 100 * ($freq_0 - $freq_2) / $freq_0
let band_step_b15_pct = 100 * ($freq_4 - $freq_5) / $freq_4
let fine_range_b0_pct = 100 * ($freq_0 - $freq_1) / $freq_0
let fine_over_step = fine_range_pct / band_step_pct
let fine_over_step_b0 = fine_range_b0_pct / band_step_b0_pct

let fine_step_1_mhz = (f_top - $freq_16) / 1e6
let fine_step_2_mhz = ($freq_16 - $freq_17) / 1e6
let fine_64_lsb = (f_top - $freq_18) / (gain_fine_mhz * 1e6)
let f_fine128 = $freq_10
if band_4g = pair_low + 1
  let f_fine128 = $freq_11
end
let fine_step_128_mhz = ($freq_19 - f_fine128) / 1e6
let fine_monotonic = 0
if fine_step_1_mhz > 0 and fine_step_2_mhz > 0 and fine_step_128_mhz > 0 and $freq_18 < $freq_17 and $freq_19 < $freq_18
  let fine_monotonic = 1
end
let vdd_sens_pct_per_pct = 100 * ($freq_21 - $freq_20) / f_4g / 6

echo "f_b0_f0_ghz = $&f_b0_f0_ghz"
echo "f_b0_f255_ghz = $&f_b0_f255_ghz"
echo "f_b1_f0_ghz = $&f_b1_f0_ghz"
echo "f_b15_f128_ghz = $&f_b15_f128_ghz"
echo "f_b16_f128_ghz = $&f_b16_f128_ghz"
echo "f_b31_f255_ghz = $&f_b31_f255_ghz"
echo "tuning_ratio = $&tuning_ratio"
echo "band_4g = $&band_4g"
echo "fine_4g = $&fine_4g"
echo "f_4g_ghz = $&f_4g_ghz"
echo "p_ring_mw = $&p_ring_mw"
echo "gain_fine_mhz = $&gain_fine_mhz"
echo "fine_range_pct = $&fine_range_pct"
echo "band_step_pct = $&band_step_pct"
echo "band_step_b0_pct = $&band_step_b0_pct"
echo "band_step_b15_pct = $&band_step_b15_pct"
echo "fine_over_step = $&fine_over_step"
echo "fine_over_step_b0 = $&fine_over_step_b0"
echo "fine_step_1_mhz = $&fine_step_1_mhz"
echo "fine_step_2_mhz = $&fine_step_2_mhz"
echo "fine_64_lsb = $&fine_64_lsb"
echo "fine_step_128_mhz = $&fine_step_128_mhz"
echo "fine_monotonic = $&fine_monotonic"
echo "vdd_sens_pct_per_pct = $&vdd_sens_pct_per_pct"
echo "runs_done = $&run"
echo "runs_failed = $&failed"
.endc
.end
