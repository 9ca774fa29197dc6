* injector array

.subckt injector ig0 ig1 ig2 ig3 ig4 ig5 ig6 ig7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss
Ninj0 ph0 ig0 ph4 vss nmos_slvt l=20n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ 7 fins slvt: conducts with both ends at mid-rail; up to band 10 the strength code sets the gate pulse's peak and beta follows it; from band 11 up the peak nears the rail at code 1 and beta hardly follows the code (peak 0.81, 0.83 and 0.94 of vdd at the tt, ss and ff presets, beta bench run B3)
Ninj1 ph1 ig1 ph5 vss nmos_slvt l=20n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Ninj0
Ninj2 ph2 ig2 ph6 vss nmos_slvt l=20n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Ninj0
Ninj3 ph3 ig3 ph7 vss nmos_slvt l=20n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Ninj0
Ninj4 ph4 ig4 ph0 vss nmos_slvt l=20n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Ninj0
Ninj5 ph5 ig5 ph1 vss nmos_slvt l=20n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Ninj0
Ninj6 ph6 ig6 ph2 vss nmos_slvt l=20n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Ninj0
Ninj7 ph7 ig7 ph3 vss nmos_slvt l=20n nfin=7 asej=8.4e-15 adej=8.4e-15 psej=4.66e-07 pdej=4.66e-07 $ as Ninj0
.ends
