* divider bench
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 cfac=1.0 rfac=1.0 wire=1
.param fph=4e9 tsd=1n
.include kitcells.sp
.include ../circuits/divider.sp

* SUPPLY
* The dynamic flops leave no DC operating point, so every run starts with uic from a charged decoupling capacitor.
vsup supply 0 {vdd}
rsup supply vddd 1
csup vddd 0 10p ic={vdd}

* RING PHASE
vph phs 0 pulse(0 {vdd} 50p 15p 15p {0.5/fph-15p} {1/fph})
xphdrv 0 vddd phs ph0 INVx1_ASAP7_75t_R
cph0 ph0 0 1f $ phase bus wire

* SAMPLE CLOCK
vts tss 0 pulse({vdd} 0 {tsd} 15p 15p 2n 4n)
xtsdrv 0 vddd tss tsam INVx1_ASAP7_75t_R
ctsam tsam 0 1f $ bus wire

* RESET
vrst rsts 0 pwl(0 0 50p {vdd} 300p {vdd} 315p 0)
rrst rsts rst 200

xdut ph0 tsam rst pre1 scnt0 scnt1 scnt2 scnt3 scnt4 scnt5 scnt6 scnt7 spre0 spre1 clk_div vddd 0 divider

* LOADS
* Each logic output sees about one flop input of the synthesized controller.
cpre1 pre1 0 0.5f
cclkdiv clk_div 0 0.5f
cspre0 spre0 0 0.5f
cspre1 spre1 0 0.5f
cscnt0 scnt0 0 0.5f
cscnt1 scnt1 0 0.5f
cscnt2 scnt2 0 0.5f
cscnt3 scnt3 0 0.5f
cscnt4 scnt4 0 0.5f
cscnt5 scnt5 0 0.5f
cscnt6 scnt6 0 0.5f
cscnt7 scnt7 0 0.5f

.option method=trap

* CASES
* Cases 0 to 7 run at 4 GHz and 8 to 15 at 7 GHz, and each case moves the tsam edge by one eighth of the prescaler cycle.
* Case 8 takes a second tsam edge 4 ns later for the count step.
* A 3 ps step moves the prescaler and flop edges by less than 1.5 ps against a 1 ps step.
* Case 16 runs 20 ns at 4 GHz with a 1 ps step, as in the transistor loop, and gives the CPU time and the 4 GHz count step.
.control
set wr_singlescale
set wr_vecnames
let cases = 16
let freqs = vector(16)
let delays = vector(16)
let stops = vector(16)
let k = 0
while k < 8
  let freqs[k] = 4e9
  let delays[k] = 1e-9 + k * 0.125e-9
  let stops[k] = delays[k] + 0.3e-9
  let freqs[k + 8] = 7e9
  let delays[k + 8] = 1e-9 + k * 0.5e-9 / 7
  let stops[k + 8] = delays[k + 8] + 0.3e-9
  let k = k + 1
end
let stops[8] = 5.3e-9
let k = 0
while k < cases
  let f = freqs[k]
  let d = delays[k]
  let s = stops[k]
  alterparam fph = $&f
  alterparam tsd = $&d
  reset
  tran 3p $&s uic
  set case = "$&k"
  wrdata divider_case{$case}.txt v(ph0) v(tsam) v(rst) v(pre1) v(clk_div) v(spre0) v(spre1) v(scnt0) v(scnt1) v(scnt2) v(scnt3) v(scnt4) v(scnt5) v(scnt6) v(scnt7)
  echo "case $&k done at $&s"
  let k = k + 1
end

* CPU TIME
alterparam fph = 4e9
alterparam tsd = 1e-9
reset
tran 1p 20n uic
let last = length(time) - 1
let stop = time[last]
echo "cpu run done at $&stop"
rusage trantime
wrdata divider_case16.txt v(ph0) v(tsam) v(rst) v(pre1) v(clk_div) v(spre0) v(spre1) v(scnt0) v(scnt1) v(scnt2) v(scnt3) v(scnt4) v(scnt5) v(scnt6) v(scnt7)
echo "case 16 done at $&stop"
.endc
.end
