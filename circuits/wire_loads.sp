* wire loads

* Nothing analog is drawn, so wire loads stand in for layout: 0.15 fF on a local net and 1 fF on a
* phase bus, scaled by cfac. The ring's nets and the gating array's injector gate lines carry twice
* that estimate. The injector array has no net of its own, because its gates are the gating array's
* lines and its drains and sources are the ring's phase buses.
.param wire=1
.param wire_ring=2
.param wire_gating=2
