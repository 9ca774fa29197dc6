* wire loads

* Nothing analog is drawn, so wire loads stand in for layout: 0.15 fF on a local net and 1 fF on a
* phase bus, scaled by cfac. Every net of the ring, the injector and the gating array carries twice
* that estimate, and so does every net that runs across them: the pulse bus into the gating array,
* the sel and selb lines, the band and fine code lines over the ring and the injection generator's
* replica copies of ring nets. The injector array has no net of its own, because its gates are the
* gating array's lines and its drains and sources are the ring's phase buses.
.param wire=1
.param wire_ring=2
.param wire_gating=2
