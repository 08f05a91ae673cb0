* ==============================================================================
* comp.sp  power-good comparator with READY-gated output
* ==============================================================================
* The lv core runs in weak inversion behind hv cascodes, so it keeps its
* headroom down to VSTORE = 0.80 V at ss, 0 C, and no lv device sees more than
* 1.32 V at VSTORE = 1.5 V.

.subckt comp VSTORE VSS VTAP VREF IBIAS READY PGOOD HYST

* ------------------------------------------------------------------------------
* Bias from the reference
* ------------------------------------------------------------------------------
* IBIAS is sunk by the reference. The lv diode leaves it 0.35 V of headroom
* below VSTORE, which its hv-cascoded sink needs at 0.80 V.
xm_bd   IBIAS  IBIAS  VSTORE VSTORE sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; low Vgs diode
xm_bm   nbc    IBIAS  VSTORE VSTORE sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1:1 copy
xm_bc   nbias  VSS    nbc    VSTORE sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; keeps nbc above 0.5 V
xm_nd   nbias  nbias  VSS    VSS    sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; tail reference

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* Output o1 falls when VTAP rises above VREF.
xm_tail tail   nbias  VSS    VSS    sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; twice the diode, tail about 2 IBIAS for the latency
xm_in1  d1     VREF   tail   VSS    sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide and long, offset
xm_in2  d2     VTAP   tail   VSS    sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xm_in1
xm_cs1  e1     VSTORE d1     VSS    sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; wide, low Vgs cascode
xm_cs2  o1     VSTORE d2     VSS    sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; matches xm_cs1
xm_ld1  e1     e1     VSTORE VSTORE sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; short, small o1 load
xm_ld2  o1     e1     VSTORE VSTORE sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; matches xm_ld1

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* Twice the load device against twice the half-tail current, so o2 switches
* near the balance point of the first stage.
xm_p2   p2     o1     VSTORE VSTORE sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 2x xm_ld2, small gate on o1
xm_p2c  o2     VSS    p2     VSTORE sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; keeps p2 above 0.5 V
xm_n2c  o2     VSTORE n2     VSS    sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; keeps n2 below VSTORE - 0.5 V
xm_n2   n2     nbias  VSS    VSS    sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same as tail

* ------------------------------------------------------------------------------
* Output logic
* ------------------------------------------------------------------------------
* PGOOD = o2 and READY. The NOR's READYB leg is the active pull-down that
* holds PGOOD low until the reference is ready.
xm_ip   x      o2     VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_in   x      o2     VSS    VSS    sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_rp   readyb READY  VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_rn   readyb READY  VSS    VSS    sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_gp1  g1     readyb VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_gp2  PGOOD  x      g1     VSTORE sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_gn1  PGOOD  x      VSS    VSS    sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_gn2  PGOOD  readyb VSS    VSS    sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; active pull-down

* HYST drives the ladder's hysteresis switch, low while PGOOD is high.
xm_hp   HYST   PGOOD  VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_hn   HYST   PGOOD  VSS    VSS    sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PGOOD carries ten times more capacitance to VSS than its few fF to VSTORE.
xc_pg   PGOOD  VSS    cap_cmim w=5u l=5u                                                                 ; about 40 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_o1  o1     VSS    cparasitic c=1f
xcw_o2  o2     VSS    cparasitic c=1f

.ends comp
