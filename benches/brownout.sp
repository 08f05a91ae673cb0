brownout  PGOOD and VLOAD through a fast dip of VSTORE to 0.50 V
* ==============================================================================
* brownout.sp  outputs through a fast dip below the detector's floor
* ==============================================================================

.include $ROOT/circuits/core.sp

* The time step stalls at the comparator's edges with the default truncation
* tolerance, so it is tightened.
.option trtol=1

* ------------------------------------------------------------------------------
* Detector core and switch at code 16, 100 kohm on VLOAD
* ------------------------------------------------------------------------------
* VSTORE powers up to 1.20 V, falls to 0.50 V in 10 us at 200 us, stays
* there 50 us and returns in 10 us. The 10 ohm source stands for the store's
* bond and the tester's supply.
vsupply  supply 0 pwl(0 0 10u 1.2 200u 1.2 210u 0.5 260u 0.5 270u 1.2)
rsupply  supply vstore 10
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
save v(vstore) v(pgood) v(vload) v(ready)
tran 100n 400u 0 0.2u uic
meas tran pgbefore find v(pgood) at=200u
meas tran vlbefore find v(vload) at=200u
meas tran tback when v(vstore)=1.07 rise=1 td=260u
meas tran vready when v(ready)=0.35 fall=1 td=200u

* highest output as a share of VSTORE from 5 us after the fall until 1.07 V
let window = (time ge 215u) and (time le tback)
let higher = v(pgood) * (v(pgood) ge v(vload)) + v(vload) * (v(vload) gt v(pgood))
let share  = window * higher / (v(vstore) + 1 - window)
let points = mean(window) * length(window)

* READY's return, from VSTORE passing 0.80 V on the way back
meas tran tfloor when v(vstore)=0.8 rise=1 td=260u
meas tran tready when v(ready)=0.6 rise=1 td=260u
meas tran pgafter find v(pgood) at=400u

if (pgbefore gt 1.0) and (vlbefore gt 1.0) and (tback gt 265u) and (points gt 10)
  let dip_pct = 100 * vecmax(share)
  print dip_pct
  if (tready gt tfloor) and (pgafter gt 1.0)
    let return_us = (tready - tfloor) * 1e6
    print return_us
  else
    echo "brownout: READY or PGOOD did not return after the dip"
  end
else
  echo "brownout: PGOOD or VLOAD was low before the dip, no figure"
end
.endc

.end
