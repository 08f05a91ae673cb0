refstep  reference after a 100 mV step of VSTORE
* ==============================================================================
* refstep.sp  reference recovery from a supply step
* ==============================================================================
* The step goes from the corner's supply toward the middle of the range
* (1.20 V), down from 1.20 V at typical, and comes back after 150 us.

.include $ROOT/circuits/core.sp

* The time step stalls at the comparator's edges with the default truncation
* tolerance, so it is tightened.
.option trtol=1

.param vstep = {vdd < 1.19 ? 0.1 : -0.1}
.param vother = {vdd + vstep}

* ------------------------------------------------------------------------------
* Detector core at code 16
* ------------------------------------------------------------------------------
vstore   vstore 0 pwl(0 0 10u {vdd} 200u {vdd} 200.01u {vother} 350u {vother} 350.01u {vdd})
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlsw     vstore 0 vload pgood ready lsw
rload    vload  0 100k
rtrim4   vstore trim4 100k
rtrim3   trim3  0     100k
rtrim2   trim2  0     100k
rtrim1   trim1  0     100k
rtrim0   trim0  0     100k

.control
save v(vref) v(ready) v(vstore)
tran 10n 500u 0 50n uic

* settled values before each edge
meas tran vhome avg v(vref) from=190u to=200u
meas tran vaway avg v(vref) from=340u to=350u
meas tran vback avg v(vref) from=490u to=500u
meas tran rbefore find v(ready) at=200u
meas tran vsupply find v(vstore) at=200u

* last sample outside the 1 % band after each edge
let first   = (time gt 200u) and (time lt 350u)
let second  = time gt 350u
let out1    = first and (abs(v(vref) - vaway) gt 0.01 * vaway)
let out2    = second and (abs(v(vref) - vback) gt 0.01 * vback)
let settle1 = vecmax(time * out1) - 200u
let settle2 = vecmax(time * out2) - 350u
if settle1 lt 0
  let settle1 = 0
end
if settle2 lt 0
  let settle2 = 0
end

if (rbefore gt 0.9 * vsupply) and (abs(vhome - vback) lt 0.005 * vhome)
  let settle_us      = 1e6 * ((settle1 gt settle2) * settle1 + (settle1 le settle2) * settle2)
  let settle_away_us = 1e6 * settle1
  let settle_back_us = 1e6 * settle2
  print settle_us settle_away_us settle_back_us
else
  echo "refstep: READY was low before the step or VREF did not return, no figures"
end
.endc

.end
