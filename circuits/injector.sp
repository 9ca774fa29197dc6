* injector array

.subckt injector ig0 ig1 ig2 ig3 ig4 ig5 ig6 ig7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss
Ninj0 ph0 ig0 ph4 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.114e-06 pdej=1.114e-06 $ 19 fins slvt: conducts with both ends at mid-rail; under the driver's flat top near 0.75 of vdd it gives a kick slope of 0.12 at tt and ff and 0.16 at ss at the zero, 12 fins left the kick's late side short of a 5 % margin, and 18 put the ss ring's target on the fine DAC's major carry at band 2, where no code lies within the preset tolerance
Ninj1 ph1 ig1 ph5 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.114e-06 pdej=1.114e-06 $ as Ninj0
Ninj2 ph2 ig2 ph6 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.114e-06 pdej=1.114e-06 $ as Ninj0
Ninj3 ph3 ig3 ph7 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.114e-06 pdej=1.114e-06 $ as Ninj0
Ninj4 ph4 ig4 ph0 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.114e-06 pdej=1.114e-06 $ as Ninj0
Ninj5 ph5 ig5 ph1 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.114e-06 pdej=1.114e-06 $ as Ninj0
Ninj6 ph6 ig6 ph2 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.114e-06 pdej=1.114e-06 $ as Ninj0
Ninj7 ph7 ig7 ph3 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.114e-06 pdej=1.114e-06 $ as Ninj0
.ends
