* injector array

.subckt injector ig0 ig1 ig2 ig3 ig4 ig5 ig6 ig7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss
Ninj0 ph0 ig0 ph4 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.11e-06 pdej=1.11e-06 $ 19 fins slvt: conducts with both ends at mid-rail; under the rising top gives model_beta 0.15 at tt and ff, and 24 fins took it to 0.19 at ff (run IJ)
Ninj1 ph1 ig1 ph5 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.11e-06 pdej=1.11e-06 $ as Ninj0
Ninj2 ph2 ig2 ph6 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.11e-06 pdej=1.11e-06 $ as Ninj0
Ninj3 ph3 ig3 ph7 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.11e-06 pdej=1.11e-06 $ as Ninj0
Ninj4 ph4 ig4 ph0 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.11e-06 pdej=1.11e-06 $ as Ninj0
Ninj5 ph5 ig5 ph1 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.11e-06 pdej=1.11e-06 $ as Ninj0
Ninj6 ph6 ig6 ph2 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.11e-06 pdej=1.11e-06 $ as Ninj0
Ninj7 ph7 ig7 ph3 vss nmos_slvt l=20n nfin=19 asej=2.28e-14 adej=2.28e-14 psej=1.11e-06 pdej=1.11e-06 $ as Ninj0
.ends
