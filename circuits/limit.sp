* ==============================================================================
* limit.sp  shunt limiter holding VSTORE under 1.50 V
* ==============================================================================
* The knee is where TAP, about a third of VSTORE on the limiter's own
* divider, crosses VREF, near 1.41 V at 250 uA. No TRIM code moves it, so the core's LTAP is left
* unconnected here. Below the knee the shunt is off and the block draws its
* divider's current, the 9 nA of ILIM, the driver's copy of I2 and leakage.

.subckt limit VSTORE VSS VREF LTAP ILIM READY

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
xdiv    VSTORE TAP    VSS    limdiv
xcw_tap TAP    VSS    cparasitic c=10f                                                                   ; route from the divider to the pair

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Gates of 16 um2 in the pair and the mirror keep their own share of the
* knee's spread near 2 mV at the pair, 6 mV at VSTORE. The hv cascodes keep the lv pair's drains
* below 1.1 V.
xm_in1  d1     VREF   ILIM   VSS    sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; offset, 16 um2
xm_in2  d2     TAP    ILIM   VSS    sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; matches xm_in1
xm_cs1  e1     VSTORE d1     VSS    sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; minimum load on the pair's drains
xm_cs2  o1     VSTORE d2     VSS    sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; matches xm_cs1
xm_ld1  e1     e1     VSTORE VSTORE sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; offset, hv for the full rail when off
xm_ld2  m      e1     VSTORE VSTORE sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; matches xm_ld1

* Below the knee the mirror output would pull O1 up to VSTORE, and the pair
* then needs several microseconds on its 9 nA to bring O1 down to where the
* driver conducts, so the rail overshoots. The diode in series with the
* mirror output stops O1 one diode drop below VSTORE instead. The driver is
* as wide as this diode, so at rest it carries I2, a nA or two.
xm_clp  o1     o1     m      m      sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; as wide as the driver

* A long diode from VSTORE loads O1. It sees the driver's gate-source
* voltage and is 1/160 of the driver in W/L, so it carries a fixed share of
* the driver's current at every corner, which sets the gain and the pole at
* O1. It also stops O1 within a drop of VSTORE, which keeps the lv driver's
* gate within its rating with the rail at 1.50 V.
xm_lo   o1     o1     VSTORE VSTORE sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; W/L of xm_dr over 160, about 1 nA

* O1 carries most of its capacitance to VSS, so a fast rise of VSTORE opens
* the driver at once, ahead of the divider's lag. Until READY, RSQ holds O1
* at VSTORE, because the capacitor starts empty.
xc_o1   o1     VSS    cap_cmim w=10u l=10u                                                               ; about 150 fF
xm_rst  o1     RSQ    VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, charges 150 fF within the start-up

* ------------------------------------------------------------------------------
* READY squared
* ------------------------------------------------------------------------------
* READY rises over tens of microseconds and can lag a rising rail by more
* than a threshold, which left O1 held while the rail ran past the knee. Two
* inverters release O1 at half of VSTORE instead. Long gates keep their
* current during READY's slow rise below 1 uA.
xm_i1n  RDN    READY  VSS    VSS    sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; weak, READY's rise is slow
xm_i1p  RDN    READY  VSTORE VSTORE sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; twice xm_i1n, threshold near half VSTORE
xm_i2n  RSQ    RDN    VSS    VSS    sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; as xm_i1n
xm_i2p  RSQ    RDN    VSTORE VSTORE sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; as xm_i1p

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------
* An lv PMOS opens within 0.4 V of VSTORE. The hv cascode with its gate on VSS
* keeps its drain above 0.5 V.
xm_dr   p2     o1     VSTORE VSTORE sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; as xm_clp, 140 nA at 250 uA of shunt
xm_drc  g      VSS    p2     VSTORE sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; as wide as xm_dr
xr_g    g      VSS    VSS    rhigh w=0.5u l=2125.2u                                                     ; about 6 Mohm, shunt off below 0.1 uA

* ------------------------------------------------------------------------------
* Start-up clamp
* ------------------------------------------------------------------------------
* Until READY and the reference have settled the loop above is held off, so a
* diode from VSTORE drives the shunt's gate instead. Its knee needs no
* reference, so it spreads with the thresholds, from about 1.14 V (ff, 70 C)
* to 1.28 V (tt) at 250 uA. HOLD follows RSQ through about 20 us, so the clamp lets go only
* once the loop has taken over, and slowly enough for the loop to follow.
xm_ce   c1     HOLD   VSTORE VSTORE sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch, long against leakage at 70 C
xm_cd   g      g      c1     c1     sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; long, sets the clamp's knee
xr_hold RSQ    HOLD   VSS    rhigh w=0.5u l=3542u                                                       ; about 10 Mohm
xc_hold HOLD   VSS    cap_cmim w=36.5u l=36.5u                                                           ; about 2 pF, 20 us with xr_hold

* ------------------------------------------------------------------------------
* Shunt
* ------------------------------------------------------------------------------
* Wide enough to carry the carrier's current at 0 dBm with its gate near
* 0.85 V, so the loop keeps its gain and never runs the gate into VSTORE.
xm_sh   VSTORE g      VSS    VSS    sg13_hv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; about 3 mA with the gate at VSTORE

.ends limit

* ------------------------------------------------------------------------------
* Knee divider
* ------------------------------------------------------------------------------
* Equal units, three below TAP, so the ratio rests on matched rhigh.
* The units' own capacitance delays TAP by microseconds, so a capacitor
* across the upper units carries a fast rise of the rail to the pair at once.
.subckt limdiv TOP TAP VSS
xc_ff   TOP    TAP    cap_cmim w=11.5u l=11.5u                                                           ; about 200 fF, above the gate and wire load on TAP
xr_t1   TOP    t1     VSS    rhigh w=0.5u l=1062.6u                                                     ; 3 Mohm unit, about 40 nA at 1.20 V in all
xr_t2   t1     t2     VSS    rhigh w=0.5u l=1062.6u
xr_t3   t2     t3     VSS    rhigh w=0.5u l=1062.6u
xr_t4   t3     t4     VSS    rhigh w=0.5u l=1062.6u
xr_t5   t4     t5     VSS    rhigh w=0.5u l=1062.6u
xr_t6   t5     TAP    VSS    rhigh w=0.5u l=626u                                                        ; short unit, sets the knee near 1.41 V at 250 uA
xr_b1   TAP    b1     VSS    rhigh w=0.5u l=1062.6u
xr_b2   b1     b2     VSS    rhigh w=0.5u l=1062.6u
xr_b3   b2     VSS    VSS    rhigh w=0.5u l=1062.6u
.ends limdiv
