offset  comparator input offset at its rising trip
* ==============================================================================
* offset.sp  comparator input offset on a slow differential ramp
* ==============================================================================

.include $ROOT/circuits/core.sp

* ------------------------------------------------------------------------------
* Reference and comparator at 1.20 V
* ------------------------------------------------------------------------------
* VTAP is driven from VREF plus a ramp of 0.1 mV/us through 3.9 Mohm, the
* ladder's own source resistance at code 16. HYST is left to the comparator,
* so only its internal hysteresis is inside the figure.
vstore   vstore 0 pwl(0 0 10u 1.2)
xvref    vstore 0 vref ibias ilim ready vref
xcomp    vstore 0 vtap vref ibias ready pgood hyst comp
bramp    ramp   0 v = v(vref) + (time < 150u ? -0.02 : -0.02 + 1e2 * (time - 150u))
rsource  ramp   vtap 3.9meg
xcpgood  pgood  0 cparasitic c=20f

* The time step stalls at the comparator's edges with the default truncation
* tolerance, so it is tightened.
.option trtol=1

.control
save v(vstore) v(pgood) v(vtap) v(vref)
tran 100n 550u 0 0.5u uic
let half = 0.5 * v(vstore)
let over = v(vtap) - v(vref)
meas tran pg_start find v(pgood) at=150u
meas tran tedge when v(pgood)=half rise=1 from=150u
if pg_start lt 0.1
  meas tran offset find over at=tedge
  let offset_mv = offset * 1e3
  print offset_mv
else
  echo "offset: PGOOD was high before the ramp, no figure"
end
.endc

.end
