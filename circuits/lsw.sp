* ==============================================================================
* lsw.sp  hv PMOS load switch with READY-gated soft start
* ==============================================================================
* The gate driver is a NAND of PGOOD and READY, so the switch stays off while
* either input is low, and a floating PGOOD cannot close it before READY. Both
* inputs swing from VSS to VSTORE, so no path carries current in either state.

.subckt lsw VSTORE VSS VLOAD PGOOD READY

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
* Its bulk is VSTORE, so in the off state most of the gate capacitance goes to
* VSTORE. The gate's pull-ups have no headroom below about 0.7 V, so the MIM
* capacitor makes that coupling five times the gate's coupling to VLOAD and
* VSS, and the gate follows a fast rise of VSTORE from 0 V within 15%.
xm_pass VLOAD  gate   VSTORE VSTORE sg13_hv_pmos w=10u l=0.45u ng=1 m=70 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 700 um, 7 mV at 200 uA from 1.00 V

* ------------------------------------------------------------------------------
* Gate pull-up
* ------------------------------------------------------------------------------
xm_upg  gate   PGOOD  VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; fast turn-off on a PGOOD fall
xm_upr  gate   READY  VSTORE VSTORE sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds off until READY
xc_hold gate   VSTORE cap_cmim w=18.3u l=18.3u                                                         ; 0.5 pF, about the pass gate's own coupling

* ------------------------------------------------------------------------------
* Soft-start pull-down
* ------------------------------------------------------------------------------
* The gate is discharged through rhigh instead of a current source, so the
* driver needs no bias. The RC with the gate sets the turn-on time.
xr_soft gate   soft   VSS    rhigh w=0.5u l=708.4u                                                   ; about 2 Mohm, ton 1.4 to 7 us
xm_dng  soft   PGOOD  mid    VSS    sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; far below 2 Mohm when on
xm_dnr  mid    READY  VSS    VSS    sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches xm_dng

* ------------------------------------------------------------------------------
* VLOAD hold-down
* ------------------------------------------------------------------------------
* The pass device couples a rise of VSTORE into VLOAD through its drain
* junction and overlap, 0.3 to 0.4 pF, and below 0.5 V no pull-down conducts
* enough to carry that displacement current. The MIM divides the coupling
* down whatever the load, and the NMOS, gated by the pass gate, then drains
* VLOAD while the switch is open and is off once the gate is low.
xm_hold VLOAD  gate   VSS    VSS    sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; beats the pass leakage from 0.4 V at ff_hot
xc_load VLOAD  VSS    cap_cmim w=68.3u l=68.3u                                                       ; 7 pF, coupling near 5% into no load

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_gate gate  VSS    cparasitic c=20f                                                               ; route along the pass array

.ends lsw
