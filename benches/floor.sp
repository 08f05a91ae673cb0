floor  lowest VSTORE at which VREF and READY hold, and VREF drift
* ==============================================================================
* floor.sp  detector supply floor and reference drift
* ==============================================================================

.include $ROOT/circuits/core.sp

* The time step stalls at the comparator's edges with the default truncation
* tolerance, so it is tightened.
.option trtol=1

* ------------------------------------------------------------------------------
* Detector core and switch at code 16
* ------------------------------------------------------------------------------
* VSTORE powers up to 1.20 V and then falls at 1 mV/us to 0.50 V. The floor
* is where VREF leaves 2 % of its value at 1.20 V or READY falls.
vstore   vstore 0 pwl(0 0 10u 1.2 150u 1.2 850u 0.5)
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlsw     vstore 0 vload pgood ready lsw
rtrim4   vstore trim4 100k
rtrim3   trim3  0     100k
rtrim2   trim2  0     100k
rtrim1   trim1  0     100k
rtrim0   trim0  0     100k

.control
save v(vstore) v(vref) v(ready)

* ------------------------------------------------------------------------------
* Floor on a falling supply
* ------------------------------------------------------------------------------
tran 100n 850u 0 0.5u uic
meas tran vhigh avg v(vref) from=140u to=150u
meas tran rhigh find v(ready) at=150u
let falling = time gt 150u
let bad     = falling and ((abs(v(vref) - vhigh) gt 0.02 * vhigh) or (v(ready) lt 0.5 * v(vstore)))
let tbad    = vecmin(time * bad + 1 * (1 - bad))
meas tran vfloor find v(vstore) at=tbad
let ok = (rhigh gt 1.0) and (tbad lt 850u)
set ok_floor = "$&ok"
set vfloor = "$&vfloor"
destroy all

* ------------------------------------------------------------------------------
* VREF at 1.10 V over 0 to 70 C
* ------------------------------------------------------------------------------
alter @vstore[pwl] = [ 0 0 10u 1.1 200u 1.1 ]
set vmin = 10
set vmax = 0
foreach celsius 0 27 70
  option temp = $celsius
  tran 100n 200u 0 0.5u uic
  meas tran vt avg v(vref) from=190u to=200u
  meas tran rt find v(ready) at=200u
  if rt lt 0.5
    echo "floor: READY low at 1.10 V and $celsius C"
    set ok_floor = 0
  end
  if vt lt $vmin
    set vmin = "$&vt"
  end
  if vt gt $vmax
    set vmax = "$&vt"
  end
  destroy all
end

if $ok_floor
  let floor_v   = $vfloor
  let drift_ppm = ($vmax - $vmin) / (0.5 * ($vmax + $vmin)) / 70 * 1e6
  print floor_v drift_ppm
else
  echo "floor: READY never rose or VREF never left its band, no figures"
end
.endc

.end
