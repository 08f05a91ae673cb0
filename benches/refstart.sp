refstart  reference start-up on a 10 us ramp of VSTORE
* ==============================================================================
* refstart.sp  reference start-up from 0 V
* ==============================================================================

.include $ROOT/circuits/core.sp

* The time step stalls at the comparator's edges with the default truncation
* tolerance, so it is tightened.
.option trtol=1

* ------------------------------------------------------------------------------
* Detector core at code 16
* ------------------------------------------------------------------------------
vstore   vstore 0 pwl(0 0 10u {vdd})
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlsw     vstore 0 vload pgood ready lsw
rtrim4   vstore trim4 100k
rtrim3   trim3  0     100k
rtrim2   trim2  0     100k
rtrim1   trim1  0     100k
rtrim0   trim0  0     100k

.control
save v(vref) v(ready) v(vstore) vstore#branch
tran 20n 300u 0 50n uic

* final values over the last 20 us
meas tran vfinal avg v(vref) from=280u to=300u
meas tran ifinal avg vstore#branch from=280u to=300u
meas tran rfinal find v(ready) at=300u
meas tran vsupply find v(vstore) at=300u

* last sample outside the 1 % band, from the start of the ramp
let band    = 0.01 * vfinal
let outside = abs(v(vref) - vfinal) gt band
let tlast   = vecmax(time * outside)
let low     = v(ready) lt 0.5 * vsupply
let tready  = vecmax(time * low)

if (vfinal gt 0.2) and (rfinal gt 0.9 * vsupply) and (tlast lt 280u)
  let settle_us = tlast * 1e6
  let ready_us  = tready * 1e6
  let vref_v    = vfinal
  let iq_na     = -ifinal * 1e9
  print settle_us ready_us vref_v iq_na
else
  echo "refstart: VREF never settled or READY never rose, no figures"
end
destroy all

* ------------------------------------------------------------------------------
* READY on a fast ramp to 1.45 V
* ------------------------------------------------------------------------------
* The rail rises in 3 us to the level at which a clamp holds it before READY.
* The figure is READY's delay from VSTORE passing 0.80 V, and VREF must be
* within 1 % of its final value when READY is half way up.
alter @vstore[pwl] = [ 0 0 3u 1.45 ]
tran 20n 200u 0 50n uic
meas tran tfloor when v(vstore)=0.8 rise=1
meas tran thalf when v(ready)=0.725 rise=1
meas tran vlast avg v(vref) from=190u to=200u
meas tran vathalf find v(vref) at=thalf
if (thalf gt tfloor) and (vlast gt 0.2) and (abs(vathalf - vlast) lt 0.01 * vlast)
  let ready_fast_us = (thalf - tfloor) * 1e6
  print ready_fast_us
else
  echo "refstart: READY never rose on the fast ramp, or VREF was not settled, no figure"
end
.endc

.end
