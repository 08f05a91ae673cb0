* ==============================================================================
* vref.sp  subthreshold MOS reference, bias current and READY
* ==============================================================================
* VREF is the gate-source difference of an hv and an lv NMOS at the same
* current. Their slopes with temperature nearly cancel, and the width of the lv
* follower trims what is left. The current comes from a beta multiplier whose
* degeneration is a triode lv stack, so VREF moves only with the log of it.

.subckt vref VSTORE VSS VREF IBIAS ILIM READY

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
xm_p1   b      b      VSTORE VSTORE sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; long, 0.35 V diode
xm_p2   a      b      VSTORE VSTORE sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; matches xm_p1
xm_a    a      a      VSS    VSS    sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; hv gate-source term
xm_b    b      a      x      VSS    sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; K = 8, 70 mV across the stack

* Copies of xm_p1 for READY's delay, supply sense and slew sit here, so that
* B stays short in the layout and no READY track runs along it. The small
* ones keep their channel charge off B when their drains swing.
xm_tp   tc     b      VSTORE VSTORE sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; half of xm_p1
xm_dp   dc     b      VSTORE VSTORE sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 18 nA
xm_i2s  rs     b      VSTORE VSTORE sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; READY's slew

* The stack's gates sit on VREF, so its resistance tracks the follower and the
* current stays near 18 nA from 0 to 70 C.
xm_r1   x      VREF   r1     VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 20 squares each
xm_r2   r1     VREF   r2     VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r3   r2     VREF   r3     VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r4   r3     VREF   r4     VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r5   r4     VREF   r5     VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r6   r5     VREF   r6     VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r7   r6     VREF   r7     VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r8   r7     VREF   r8     VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r9   r8     VREF   r9     VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r10  r9     VREF   r10    VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r11  r10    VREF   r11    VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r12  r11    VREF   r12    VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r13  r12    VREF   r13    VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r14  r13    VREF   r14    VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r15  r14    VREF   r15    VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_r16  r15    VREF   VSS    VSS    sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Follower and outputs
* ------------------------------------------------------------------------------
* The follower sits in an isolated p-well tied to VREF, so its drain sees at
* most VSTORE - VREF (1.05 V) and it has no body effect. The isolating n-well
* is tied to VREF as well. The kit's isolbox for that well is left out, because
* LVS cannot match it. The drawn well's junction to the substrate reaches the
* simulation through extraction, as about 0.5 pF on VREF. Its leakage, under
* 3 pA at 0.5 V up to 70 C by the kit's model, is not simulated.
xm_f    VSTORE a      VREF   VREF   sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; width sets the tempco
xm_fs   VREF   a      VSS    VSS    sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; copy of xm_a
xm_ib   IBIAS  a      VSS    VSS    sg13_hv_nmos w=1.3u l=4u ng=1 as=0.44p ad=0.44p ps=3.28u pd=3.28u  ; about 24 nA, down to 0.45 V
xm_il   ILIM   a      VSS    VSS    sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 9 nA for the limiter

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* While A is low, SB is high and xm_su pulls B down, which starts the loop at
* any ramp rate. The sense pull-up is cut by READY, so it draws nothing once
* the reference is up.
xm_sp1  sp     VSS    VSTORE VSTORE sg13_hv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; weak sense pull-up
xm_sp2  sb     READY  sp     VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm_snc  sb     VSTORE sn     VSS    sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; shields xm_sn
xm_sn   sn     a      VSS    VSS    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; flips near A = 0.3 V
xm_su1  b      sb     su     VSS    sg13_hv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; start-up current
xm_su2  su     sb     VSS    VSS    sg13_hv_nmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* READY
* ------------------------------------------------------------------------------
* T charges with the reference's current less a ratioed copy, and only once
* the start-up has let go and VSTORE is high enough, so READY follows both by
* about 25 us, several time constants of VREF. Below the detector's floor the
* supply sense raises LOW, which clears T and pulls READY down at once.
xm_tpc  t      VSS    tc     VSTORE sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; supply gate, protects xm_tp
xm_tn   t      a      VSS    VSS    sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; quarter of xm_a
xm_tkc  t      VSTORE tk     VSS    sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; shields xm_tk
xm_tk   tk     VSS    VSS    VSS    sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; leakage keeper
xm_tr   t      sb     VSS    VSS    sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; clears T during start-up
xm_tv   t      d      VSS    VSS    sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; clears T at low VSTORE
xm_tl   t      low    VSS    VSS    sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; clears T within 1 us at 0.70 V, ss
xm_rd   READY  low    VSS    VSS    sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; beats READY's pull-up at 0.65 V, ss
xc_t    t      VSS    cap_cmim w=13u l=13u                                                            ; delay

* D is pulled up by a copy of the reference's current and pulled down by two
* TRIM keepers in series with their gates on VSTORE. It lets go of T near
* 0.67 V at ff, 70 C and 0.73 V at tt, above the level at which a keeper
* holds its pin against a leaking fuse bank. READY cuts the pull-up, so a
* later dip of VSTORE does not restart the delay.
xm_dr   d      READY  dc     VSTORE sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; cut by READY, protects xm_dp
xm_dn1  d      VSTORE dm     VSS    sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; keeper size
xm_dn2  dm     VSTORE VSS    VSS    sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Both inverters are skewed toward READY low, the safe state at low VSTORE.
* READY rises on about 11 nA over some 30 us in the drawn core, because its
* track couples into the ladder, and a fast edge once lifted VTAP by 7 mV
* just as PGOOD was released.
xm_i1p  rb     t      VSTORE VSTORE sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_i1n  rb     t      VSS    VSS    sg13_hv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm_i2p  READY  rb     rs     VSTORE sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; protects xm_i2s
xm_i2n  READY  rb     VSS    VSS    sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Supply sense
* ------------------------------------------------------------------------------
* Five lv PMOS diodes, each in its own well, hold G1 at a fifth of VSTORE
* with no reference and no trim code in the ratio. The hv PMOS sees four
* fifths of VSTORE and the lv stack one fifth, so OK falls and LOW rises once
* VSTORE is below roughly one hv and one lv threshold, 0.74 to 0.76 V on a
* slow fall. The capacitor holds G1 through a fast fall, so the stack wins
* earlier (0.81 V at tt on a fall of 70 mV/us) while the hv gates that open
* the switch still have drive. A high LOW shorts half the stack, which gives
* hysteresis and a clean edge.
xs_d5   VSTORE g4     g4     VSTORE sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 4 nA at 1.20 V, tt
xs_d4   g4     g3     g3     g4     sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_d3   g3     g2     g2     g3     sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_d2   g2     g1     g1     g2     sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_d1   g1     VSS    VSS    g1     sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_c    g1     VSS    cap_cmim w=16u l=16u                                                            ; 0.4 pF, holds G1 for some 3 us at tt
xs_sp   ok     g1     VSTORE VSTORE sg13_hv_pmos w=1u l=2.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sets the slow trip below the floor at ss
xs_snc  ok     VSTORE sc     VSS    sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; shields the lv stack
xs_sn1  sc     g1     s1     VSS    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; four in series, small static current
xs_sn2  s1     g1     s2     VSS    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_sn3  s2     g1     s3     VSS    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_sn4  s3     g1     VSS    VSS    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_hy   s2     low    VSS    VSS    sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; far below the stack when on
xs_ip   li     ok     VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; lv, so LOW rises before OK reaches 0.3 V at ss
xs_ipc  low    VSS    li     VSTORE sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; shields xs_ip
xs_in   low    ok     VSS    VSS    sg13_hv_nmos w=0.3u l=1u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u    ; weak, light load on OK

.ends vref
