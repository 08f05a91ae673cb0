rampdown  PGOOD and VLOAD while VSTORE collapses at 1 V/ms
* ==============================================================================
* rampdown.sp  outputs on a falling supply
* ==============================================================================

.include $ROOT/circuits/core.sp

* The time step stalls at the comparator's edges with the default truncation
* tolerance, so it is tightened.
.option trtol=1

* ------------------------------------------------------------------------------
* Detector core and switch at code 16, 100 kohm on VLOAD
* ------------------------------------------------------------------------------
vstore   vstore 0 pwl(0 0 10u 1.2 200u 1.2 1400u 0)
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlsw     vstore 0 vload pgood ready lsw
xcw_pgood pgood 0 cparasitic c=10f
xcw_ready ready 0 cparasitic c=10f
rload    vload  0 100k
rtrim4   vstore trim4 100k
rtrim3   trim3  0     100k
rtrim2   trim2  0     100k
rtrim1   trim1  0     100k
rtrim0   trim0  0     100k

.control
save v(vstore) v(pgood) v(vload)
tran 100n 1400u 0 0.5u uic
meas tran pgbefore find v(pgood) at=200u
meas tran vlbefore find v(vload) at=200u

* highest output as a share of VSTORE while it falls from 0.90 to 0.40 V
let window = (time gt 200u) and (v(vstore) le 0.9) and (v(vstore) ge 0.4)
let higher = v(pgood) * (v(pgood) ge v(vload)) + v(vload) * (v(vload) gt v(pgood))
let share  = window * higher / (v(vstore) + 1 - window)
let points = mean(window) * length(window)

if (pgbefore gt 1.0) and (vlbefore gt 1.0) and (points gt 10)
  let late_pct = 100 * vecmax(share)
  print late_pct
else
  echo "rampdown: PGOOD or VLOAD was low before the ramp, no figure"
end
.endc

.end
