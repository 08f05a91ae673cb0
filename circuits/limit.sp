* ==============================================================================
* limit.sp  shunt limiter holding VSTORE under 1.50 V
* ==============================================================================
* The knee is where LTAP crosses VREF, near 1.44 V at code 16. Below it the
* pair's output O1 sits at VSTORE and the shunt is off, so the block draws the
* 9 nA of ILIM and leakage.

.subckt limit VSTORE VSS VREF LTAP ILIM READY

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Small gates, because VREF is a subthreshold follower and LTAP a node of
* megohms. The hv cascodes keep the lv pair's drains below 1.1 V.
xm_in1  d1     VREF   ILIM   VSS    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; few fF on VREF
xm_in2  d2     LTAP   ILIM   VSS    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; matches xm_in1
xm_cs1  e1     VSTORE d1     VSS    sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_cs2  o1     VSTORE d2     VSS    sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_ld1  e1     e1     VSTORE VSTORE sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_ld2  o1     e1     VSTORE VSTORE sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* O1 carries most of its capacitance to VSS, so a fast rise of VSTORE opens
* the driver at once, ahead of the ladder's microsecond lag. READY holds O1 at
* VSTORE during start-up, because the capacitor starts empty.
xc_o1   o1     VSS    cap_cmim w=10u l=10u                                                               ; about 150 fF
xm_rst  o1     READY  VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* An lv PMOS opens within 0.4 V of VSTORE. The hv cascode with its gate on VSS
* keeps its drain above 0.5 V.
xm_dr   p2     o1     VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; small gate on O1
xm_drc  g      VSS    p2     VSTORE sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_g    g      VSS    VSS    rhigh w=0.5u l=354.2u                                                      ; about 1 Mohm, shunt off below 0.3 uA

* ------------------------------------------------------------------------------
* Shunt
* ------------------------------------------------------------------------------
xm_sh   VSTORE g      VSS    VSS    sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; about 0.4 mA at 1.50 V, twice the carrier at 0 dBm

.ends limit
