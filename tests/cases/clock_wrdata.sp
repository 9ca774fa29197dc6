* wrdata reader case
vclk in 0 pulse(0 0.7 50p 15p 15p 110p 250p)
r1 in out 200
c1 out 0 20f
.option method=trap
.tran 2.5p 500p 0 1p
.control
set wr_singlescale
set wr_vecnames
run
linearize v(in) v(out)
wrdata clock_wrdata.txt v(in) v(out)
.endc
.end
