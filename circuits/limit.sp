* ==============================================================================
* limit.sp  shunt limiter holding VSTORE under 1.50 V
* ==============================================================================
* The knee is where LTAP crosses VREF, near 1.45 V at code 16. Below it the
* shunt is off and the block draws the 9 nA of ILIM, the driver's copy of I2
* and leakage.

.subckt limit VSTORE VSS VREF LTAP ILIM READY

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Small gates, because VREF is a subthreshold follower and LTAP a node of
* megohms. The hv cascodes keep the lv pair's drains below 1.1 V.
xm_in1  d1     VREF   ILIM   VSS    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; few fF on VREF
xm_in2  d2     LTAP   ILIM   VSS    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; matches xm_in1
xm_cs1  e1     VSTORE d1     VSS    sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; minimum load on the pair's drains
xm_cs2  o1     VSTORE d2     VSS    sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; matches xm_cs1
xm_ld1  e1     e1     VSTORE VSTORE sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; hv, sees the full rail when off
xm_ld2  m      e1     VSTORE VSTORE sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; matches xm_ld1

* Below the knee the mirror output would pull O1 up to VSTORE, and the pair
* then needs several microseconds on its 9 nA to bring O1 down to where the
* driver conducts, so the rail overshoots. The diode in series with the
* mirror output stops O1 one diode drop below VSTORE instead. The driver is
* four of these diodes, so at rest it carries four times I2, a few nA.
xm_clp  o1     o1     m      m      sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; unit of the driver

* Two diodes from VSTORE stop O1 from winding down further than two drops,
* so the lv driver's gate stays within its rating while the rail is held at
* 1.50 V, and the loop recovers sooner from an overload.
xm_lo1  x      x      VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same unit as xm_clp
xm_lo2  o1     o1     x      x      sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same unit as xm_clp

* O1 carries most of its capacitance to VSS, so a fast rise of VSTORE opens
* the driver at once, ahead of the ladder's microsecond lag. READY holds O1 at
* VSTORE during start-up, because the capacitor starts empty.
xc_o1   o1     VSS    cap_cmim w=10u l=10u                                                               ; about 150 fF
xm_rst  o1     READY  VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, charges 150 fF within the start-up

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* An lv PMOS opens within 0.4 V of VSTORE. The hv cascode with its gate on VSS
* keeps its drain above 0.5 V.
xm_dr   p2     o1     VSTORE VSTORE sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; four xm_clp
xm_drc  g      VSS    p2     VSTORE sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; as wide as xm_dr
xr_g    g      VSS    VSS    rhigh w=0.5u l=2125.2u                                                     ; about 6 Mohm, shunt off below 0.1 uA

* ------------------------------------------------------------------------------
* Shunt
* ------------------------------------------------------------------------------
* Wide enough to carry the carrier's current at 0 dBm with its gate near
* 0.85 V, so the loop keeps its gain and never runs the gate into VSTORE.
xm_sh   VSTORE g      VSS    VSS    sg13_hv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; about 3 mA with the gate at VSTORE

.ends limit
