* ==============================================================================
* array.sp  thick-oxide MOS storage and decoupling array
* ==============================================================================

.subckt array VSTORE VSS

* ------------------------------------------------------------------------------
* Capacitor fingers
* ------------------------------------------------------------------------------
* Each finger is contacted on its source side only, so its channel is an open
* RC line with a third of its end-to-end resistance in series. The far end DEND
* has no diffusion and stays unconnected. The NQS card (rfmode = 1) must be
* used because the quasi-static card shows no channel resistance here.
xcap DEND VSTORE VSS VSS sg13_hv_nmos w=5u l=8u ng=1 m=1156 rfmode=1
+ as=1.70p ad=0 ps=10.68u pd=0
* l 8u     channel resistance near sqrt(5 nH / 200 pF) at 1.20 V, card allows 10u
* w 5u     width has no effect on the ESR at a fixed area
* m 1156   about 200 pF, no matching needed
* as, ps   half of a source stripe shared with the mirrored neighbour

.ends array
