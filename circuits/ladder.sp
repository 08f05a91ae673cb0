* ==============================================================================
* ladder.sp  rhigh threshold ladder with trim and hysteresis
* ==============================================================================
* One unit is rhigh w=0.5u l=50.6u, about 150 kohm. The rising threshold is
* VREF * (1 + Rtop / Rbottom), so the trim segments sit in Rtop to keep the
* step linear in the code. They are placed next to VSTORE, where the PMOS
* bypass switches keep at least 0.85 V of gate drive at every threshold.

.subckt ladder VSTORE VSS VTAP LTAP HYST READY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ------------------------------------------------------------------------------
* Trim segments, 1 to 16 units, smallest at the top
* ------------------------------------------------------------------------------
xr_t0   VSTORE n1     VSS rhigh w=0.5u l=50.6u  ; 1 unit, 10.3 mV step
xr_t1   n1     n2     VSS rhigh w=0.5u l=101.2u  ; 2 units
xr_t2   n2     n3     VSS rhigh w=0.5u l=202.4u  ; 4 units
xr_t3   n3     n4     VSS rhigh w=0.5u l=404.8u  ; 8 units
xr_t4   n4     n5     VSS rhigh w=0.5u l=809.6u  ; 16 units

* Bypass switches, on while their TRIM bit is high. Ron stays below 10 kohm
* against the 150 kohm unit, so the code is monotonic.
xs_t0   n1     trimb0 VSTORE VSTORE sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs_t1   n2     trimb1 n1     VSTORE sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs_t2   n3     trimb2 n2     VSTORE sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs_t3   n4     trimb3 n3     VSTORE sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs_t4   n5     trimb4 n4     VSTORE sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Hysteresis segment and fixed top
* ------------------------------------------------------------------------------
* Shorting 11 units while HYST is low lowers the falling threshold by
* VREF * 11 / 46, about 113 mV, at every code.
xr_h    n5     n6     VSS rhigh w=0.5u l=556.6u  ; 11 units
xs_h    n6     HYST   n5     VSTORE sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xr_top1 n6     n7     VSS rhigh w=0.5u l=910.8u  ; 18 units, code 16 at 1.10 V
xr_top2 n7     VTAP   VSS rhigh w=0.5u l=860.2u  ; 17 units

* ------------------------------------------------------------------------------
* Bottom, 46 units
* ------------------------------------------------------------------------------
* LTAP, 32 units above VSS, reaches VREF near 1.42 V with PGOOD high, which
* is the limiter's knee. Being on the trimmed ladder, it follows the trim.
xr_bot1 VTAP   LTAP   VSS rhigh w=0.5u l=708.4u   ; 14 units
xr_bot3 LTAP   n8     VSS rhigh w=0.5u l=455.4u   ; 9 units
xr_bot2 n8     VSS    VSS rhigh w=0.5u l=1163.8u  ; 23 units

* ------------------------------------------------------------------------------
* TRIM inputs
* ------------------------------------------------------------------------------
* Each pin is held low by a keeper while its inverter output is high, so an
* open or not yet sensed fuse bank reads 00000 with no static current. A
* keeper cannot hold a pin that a leaking bank has already charged before
* the inverter was powered, so every pin is also cleared until READY. The
* gate capacitor keeps a floating pin near VSS while VSTORE rises.
xc_rp   clear  READY  VSTORE VSTORE sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xc_rn   clear  READY  VSS    VSS    sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd_0    TRIM0  clear  VSS    VSS    sg13_hv_nmos w=0.3u l=2u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u  ; 3.3 uA at 1.2 V, 0.15 uA at 0.7 V, tt
xd_1    TRIM1  clear  VSS    VSS    sg13_hv_nmos w=0.3u l=2u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd_2    TRIM2  clear  VSS    VSS    sg13_hv_nmos w=0.3u l=2u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd_3    TRIM3  clear  VSS    VSS    sg13_hv_nmos w=0.3u l=2u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xd_4    TRIM4  clear  VSS    VSS    sg13_hv_nmos w=0.3u l=2u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

xi_p0   trimb0 TRIM0  VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi_n0   trimb0 TRIM0  VSS    VSS    sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xk_0    TRIM0  trimb0 VSS    VSS    sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u  ; weak, overdriven through 100 kohm
xc_0    VSS    TRIM0  VSS    VSS    sg13_hv_nmos w=2u   l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10 fF to VSS

xi_p1   trimb1 TRIM1  VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi_n1   trimb1 TRIM1  VSS    VSS    sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xk_1    TRIM1  trimb1 VSS    VSS    sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xc_1    VSS    TRIM1  VSS    VSS    sg13_hv_nmos w=2u   l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xi_p2   trimb2 TRIM2  VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi_n2   trimb2 TRIM2  VSS    VSS    sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xk_2    TRIM2  trimb2 VSS    VSS    sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xc_2    VSS    TRIM2  VSS    VSS    sg13_hv_nmos w=2u   l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xi_p3   trimb3 TRIM3  VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi_n3   trimb3 TRIM3  VSS    VSS    sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xk_3    TRIM3  trimb3 VSS    VSS    sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xc_3    VSS    TRIM3  VSS    VSS    sg13_hv_nmos w=2u   l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xi_p4   trimb4 TRIM4  VSTORE VSTORE sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi_n4   trimb4 TRIM4  VSS    VSS    sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xk_4    TRIM4  trimb4 VSS    VSS    sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xc_4    VSS    TRIM4  VSS    VSS    sg13_hv_nmos w=2u   l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_n5  n5     VSS cparasitic c=2f
xcw_n6  n6     VSS cparasitic c=2f

.ends ladder
