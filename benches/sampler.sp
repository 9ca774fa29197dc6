* sampler aperture offset and clock-to-q
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/sampler.sp
.include ../circuits/ring.sp
.include ../circuits/injector.sp
.include ../circuits/outbuf.sp
.temp 25
.param vdd=0.7 cfac=1.0 rfac=1.0
.include ../circuits/wire_loads.sp
.param delay=0 order=1 edge=38p tstart=200p ringon=1
.csparam half={vdd/2}
.csparam tend=450p

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdda 1
Cdecouple vdda 0 10p

* SAMPLING CLOCK
Vtsam tsam_src 0 PULSE(0 {vdd} {tstart} 18p 18p 1.982n 4n)
Rtsam tsam_src tsam 200
Ctsam tsam 0 {1f*cfac*wire}

* PHASE INPUTS
* ph0 and ph4 are opposite 38 ps ramps (23 ps 20-80 %) crossing at tstart + delay.
* order = 1 lets ph0 rise, order = -1 lets it fall. The other phases sit at the rails.
Vph0 ph0_src 0 PWL(0 {(1-order)/2*vdd} {tstart+delay-edge/2} {(1-order)/2*vdd} {tstart+delay+edge/2} {(1+order)/2*vdd})
Vph4 ph4_src 0 PWL(0 {(1+order)/2*vdd} {tstart+delay-edge/2} {(1+order)/2*vdd} {tstart+delay+edge/2} {(1-order)/2*vdd})
Vhigh high_src 0 {vdd}
Rph0 ph0_src ph0 200
Rph1 high_src ph1 200
Rph2 high_src ph2 200
Rph3 high_src ph3 200
Rph4 ph4_src ph4 200
Rph5 0 ph5 200
Rph6 0 ph6 200
Rph7 0 ph7 200
Cph0 ph0 0 {1f*cfac*wire}
Cph1 ph1 0 {1f*cfac*wire}
Cph2 ph2 0 {1f*cfac*wire}
Cph3 ph3 0 {1f*cfac*wire}
Cph4 ph4 0 {1f*cfac*wire}
Cph5 ph5 0 {1f*cfac*wire}
Cph6 ph6 0 {1f*cfac*wire}
Cph7 ph7 0 {1f*cfac*wire}

Xsampler tsam ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 snap0 snap1 snap2 snap3 snap4 snap5 snap6 snap7 vdda 0 sampler

* SNAPSHOT LOADS
* 0.5 fF stands for the D pin of a kit flop in the logic.
Csnap0 snap0 0 0.5f
Csnap1 snap1 0 0.5f
Csnap2 snap2 0 0.5f
Csnap3 snap3 0 0.5f
Csnap4 snap4 0 0.5f
Csnap5 snap5 0 0.5f
Csnap6 snap6 0 0.5f
Csnap7 snap7 0 0.5f

* RING LOAD RUN
* A second sampler on a running ring, with the injector and output buffer on the same nodes, at band 10
* and fine 128 (about 4 GHz). Its tsam is low, then high, then low again, and the ring period is compared
* between the halves. The ring also runs during the aperture runs, because an unpowered ring stalls
* the operating point, and it shares no node with them.
Vring ringsrc 0 {vdd*ringon}
Rring ringsrc vring 1
Cring vring 0 10p
Xring rph0 rph1 rph2 rph3 rph4 rph5 rph6 rph7 0 vring 0 vring 0 0 0 0 0 0 0 0 vring vring 0 ring
Xrinj 0 0 0 0 0 0 0 0 rph0 rph1 rph2 rph3 rph4 rph5 rph6 rph7 0 injector
Xrout rph0 rph1 rph2 rph3 rph4 rph5 rph6 rph7 rclk vring 0 outbuf
Crclk rclk 0 20f
Vtsr tsr_src 0 PWL(0 0 1.9n 0 1.918n {vdd*ringon} 3.1n {vdd*ringon} 3.118n 0)
Rtsr tsr_src tsr 200
Ctsr tsr 0 {1f*cfac*wire}
Xsring tsr rph0 rph1 rph2 rph3 rph4 rph5 rph6 rph7 rsnap0 rsnap1 rsnap2 rsnap3 rsnap4 rsnap5 rsnap6 rsnap7 vring 0 sampler
Crsnap0 rsnap0 0 0.5f
Crsnap1 rsnap1 0 0.5f
Crsnap2 rsnap2 0 0.5f
Crsnap3 rsnap3 0 0.5f
Crsnap4 rsnap4 0 0.5f
Crsnap5 rsnap5 0 0.5f
Crsnap6 rsnap6 0 0.5f
Crsnap7 rsnap7 0 0.5f
Bdiff rdiff 0 V=v(rph0)-v(rph4)

* Both flops start at 0, so the flop that decides 1 shows its clock-to-q.
.ic v(snap0)=0 v(snap4)=0 v(rph4)=0
.option method=trap

.control
set noaskquit
let aborted = 0
let aperture = vector(2)
let ctq_far = vector(2)
let ctq_near = vector(2)
let table_errors = 0
let slot = 0

foreach order 1 -1
  alterparam order=$order

  * FAR FROM THE FLIP
  alterparam delay=-25p
  reset
  tran 0.5p $&tend 0 0.5p
  if time[length(time)-1] lt tend - 1e-12
    let aborted = aborted + 1
  end
  meas tran ts when v(tsam)=$&half rise=1 td=150p
  if $order = 1
    meas tran tq when v(snap0)=$&half rise=1 td=150p
  else
    meas tran tq when v(snap4)=$&half rise=1 td=150p
  end
  let ctq_far[slot] = tq - ts
  destroy all

  * BISECTION TO 0.1 PS
  * hit = 1 when the flop decides as for a crossing well before the decision
  let early = -20e-12
  let late = 40e-12
  let skew_early = 0
  let skew_late = 0
  while late - early gt 0.1e-12
    let d = (early + late) / 2
    alterparam delay=$&d
    reset
    tran 0.5p $&tend 0 0.5p
    if time[length(time)-1] lt tend - 1e-12
      let aborted = aborted + 1
    end
    meas tran ts when v(tsam)=$&half rise=1 td=150p
    meas tran tc when v(ph0)=v(ph4)
    let dec = v(snap0)[length(v(snap0))-1] gt half
    let hit = (1 + $order) / 2 * dec + (1 - $order) / 2 * (1 - dec)
    if hit
      let early = d
      let skew_early = tc - ts
    else
      let late = d
      let skew_late = tc - ts
    end
    destroy all
  end
  let aperture[slot] = (skew_early + skew_late) / 2
  let flipdelay = (early + late) / 2

  * 1 PS STEPS AROUND THE FLIP
  let step = -4
  let near_worst = 0
  while step le 4
    if step ne 0
      let d = flipdelay + step * 1e-12
      alterparam delay=$&d
      reset
      tran 0.5p $&tend 0 0.5p
      if time[length(time)-1] lt tend - 1e-12
        let aborted = aborted + 1
      end
      meas tran ts when v(tsam)=$&half rise=1 td=150p
      meas tran tc when v(ph0)=v(ph4)
      let dec = v(snap0)[length(v(snap0))-1] gt half
      let hit = (1 + $order) / 2 * dec + (1 - $order) / 2 * (1 - dec)
      if hit ne (step lt 0)
        let table_errors = table_errors + 1
      end
      if dec
        meas tran tq when v(snap0)=$&half rise=1 td=150p
      else
        meas tran tq when v(snap4)=$&half rise=1 td=150p
      end
      let skew_ps = (tc - ts) * 1e12
      let ctq_ps = (tq - ts) * 1e12
      echo order $order skew_ps $&skew_ps snap0 $&dec clk_to_q_ps $&ctq_ps
      if abs(step) = 1
        if ctq_ps gt near_worst
          let near_worst = ctq_ps
        end
      end
      destroy all
    end
    let step = step + 1
  end
  let ctq_near[slot] = near_worst * 1e-12
  let slot = slot + 1
end

* RING PERIOD WITH TSAM LOW AND HIGH
tran 1p 4.3n 0 1p
if time[length(time)-1] lt 4.3e-9 - 1e-12
  let aborted = aborted + 1
end
meas tran la when v(rdiff)=0 rise=1 td=0.8n
meas tran lb when v(rdiff)=0 rise=4 td=0.8n
meas tran ha when v(rdiff)=0 rise=1 td=2.0n
meas tran hb when v(rdiff)=0 rise=4 td=2.0n
meas tran ma when v(rdiff)=0 rise=1 td=3.2n
meas tran mb when v(rdiff)=0 rise=4 td=3.2n
let period_low = ((lb - la) + (mb - ma)) / 6
let period_high = (hb - ha) / 3
let dperiod = period_high - period_low
* a square change of period gives a triangle of N dT / 4 peak to peak over the reference period
let f_ring = 1 / period_low
let n_ref = f_ring / 250e6
let tri_pp = n_ref * abs(dperiod) / 4
let spur_dbc = 20 * log10(2 * pi * f_ring * 8 / pi / pi * tri_pp / 4 + 1e-30)
let dperiod_fs = dperiod * 1e15
let f_ring_ghz = f_ring / 1e9
let tri_pp_ps = tri_pp * 1e12
destroy all

* FIGURES
let aperture_ps = mean(aperture) * 1e12
let order_diff_ps = abs(aperture[0] - aperture[1]) * 1e12
let ctq_ps = maximum(ctq_far) * 1e12
let ctq_1ps = maximum(ctq_near) * 1e12
let rising_ps = aperture[0] * 1e12
let falling_ps = aperture[1] * 1e12
echo aperture_rising_ph0_ps = $&rising_ps
echo aperture_falling_ph0_ps = $&falling_ps
echo aperture_ps = $&aperture_ps
echo aperture_order_diff_ps = $&order_diff_ps
echo clk_to_q_ps = $&ctq_ps
echo clk_to_q_at_1ps_ps = $&ctq_1ps
echo resolution_ps = 0.1
echo step_table_errors = $&table_errors
echo ring_ghz = $&f_ring_ghz
echo ring_period_change_fs = $&dperiod_fs
echo ring_triangle_pp_ps = $&tri_pp_ps
echo tsam_load_spur_dbc = $&spur_dbc
echo aborted_runs = $&aborted
.endc
.end
