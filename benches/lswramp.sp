lswramp  PGOOD and VLOAD on a fast rise of VSTORE into a light CMOS load
* ==============================================================================
* lswramp.sp  load switch and PGOOD on a fast ramp, ring load
* ==============================================================================

.include $ROOT/circuits/core.sp

* The junction diodes of the follower's isolated well stall the default time
* step at the comparator's edges, so the truncation tolerance is tightened.
.option trtol=1

* ------------------------------------------------------------------------------
* Detector core, array and switch behind the bond wire
* ------------------------------------------------------------------------------
* VSTORE rises from 0 to 1.20 V in {ramp_us} and holds there for 100 us, long
* enough for READY at ss_cold. VLOAD carries the idle ring's capacitance and
* no resistor, as a CMOS load that draws nothing while it is off. The ring
* with EN low presents 0.13 pF to VLOAD up to 0.1 V at tt and ss_cold (1 MHz,
* small signal), where VLOAD must stay below 10% of VSTORE, and 0.54 pF at
* 1.2 V, so the smallest figure is taken.
vsupply  supply 0 pwl(0 0 {ramp_us * 1u} 1.2)
lbond    supply vstore 5n
xarray   vstore 0 array
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlsw     vstore 0 vload pgood ready lsw
xcload   vload  0 cap_cmim w=9.3u l=9.3u                                     ; 0.13 pF, the idle ring at VLOAD up to 0.1 V
xcw_pgood pgood 0 cparasitic c=10f
xcw_ready ready 0 cparasitic c=10f
rtrim4   vstore trim4 100k
rtrim3   trim3  0     100k
rtrim2   trim2  0     100k
rtrim1   trim1  0     100k
rtrim0   trim0  0     100k

.control
save v(vstore) v(pgood) v(vload)
tran 10n 121u 0 20n uic

* ------------------------------------------------------------------------------
* Early share of VSTORE between 0.40 and 1.07 V
* ------------------------------------------------------------------------------
* The window runs from the first crossing of 0.40 V to the first crossing of
* 1.07 V, so the bond wire's overshoot at the end of a fast ramp is outside it.
let tlast = time[length(time) - 1]
let tlow  = -1
let thigh = -1
let pgmax = -1
let vlmax = -1
let pgend = -1
let vlend = -1
let vsend = -1
let pgshare = v(pgood) / (v(vstore) + 1e-3)
let vlshare = v(vload) / (v(vstore) + 1e-3)
meas tran tlow  when v(vstore)=0.40 rise=1
meas tran thigh when v(vstore)=1.07 rise=1
meas tran vsend find v(vstore) at=120u
meas tran pgend find v(pgood)  at=120u
meas tran vlend find v(vload)  at=120u
if (tlow gt 0) and (thigh gt tlow)
  meas tran pgmax max pgshare from=$&tlow to=$&thigh
  meas tran vlmax max vlshare from=$&tlow to=$&thigh
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* No figure unless PGOOD and VLOAD are up at 1.20 V at the end of the hold.
if (tlast gt 120.9u) and (pgmax ge 0) and (vlmax ge 0) and (vsend gt 1.15)
  if (pgend gt 0.9 * vsend) and (vsend - vlend lt 0.02)
    let pgood_pct = pgmax * 100
    let vload_pct = vlmax * 100
    let early_pct = pgood_pct
    if vload_pct gt pgood_pct
      let early_pct = vload_pct
    end
    print pgood_pct vload_pct early_pct
  else
    echo "lswramp: PGOOD or VLOAD is not up at 1.20 V after the hold, no figure"
  end
end
.endc

.end
