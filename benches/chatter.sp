chatter  PGOOD edges of the detector core on the tester's slow ramp
* ==============================================================================
* chatter.sp  PGOOD edges on a slow ramp through the threshold
* ==============================================================================

.include $ROOT/circuits/core.sp

* The time step stalls at the comparator's edges with the default truncation
* tolerance, so it is tightened.
.option trtol=1

* ------------------------------------------------------------------------------
* Detector core, TRIM through 100 kohm
* ------------------------------------------------------------------------------
* VSTORE rises in 10 us to 1.05 V (0.90 V at code 31), below the rising
* threshold at every corner, waits there until READY, then ramps 100 mV at
* 0.5 mV/us as the tester does. PGOOD and READY carry the 4.1 fF of the
* switch driver's gates, as in hystcore.
vstore   vstore 0 pwl(0 0 10u 1.05 100u 1.05 300u 1.15)
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xc_pg    pgood  0 cap_cmim w=1.6u l=1.6u
xc_ready ready  0 cap_cmim w=1.6u l=1.6u
rtrim4h  vstore trim4 100k
rtrim4l  trim4  0     1e12
rtrim3h  vstore trim3 1e12
rtrim3l  trim3  0     100k
rtrim2h  vstore trim2 1e12
rtrim2l  trim2  0     100k
rtrim1h  vstore trim1 1e12
rtrim1l  trim1  0     100k
rtrim0h  vstore trim0 1e12
rtrim0l  trim0  0     100k

.control

* ------------------------------------------------------------------------------
* Ramp at each code
* ------------------------------------------------------------------------------
foreach code 16 31
  save v(vstore) v(pgood)
  if $code eq 31
    alter @vstore[pwl] = [ 0 0 10u 0.90 100u 0.90 300u 1.00 ]
    alter @rtrim3h[resistance] = 100k
    alter @rtrim3l[resistance] = 1e12
    alter @rtrim2h[resistance] = 100k
    alter @rtrim2l[resistance] = 1e12
    alter @rtrim1h[resistance] = 100k
    alter @rtrim1l[resistance] = 1e12
    alter @rtrim0h[resistance] = 100k
    alter @rtrim0l[resistance] = 1e12
  end
  tran 100n 300u 0 0.5u uic

  * Count PGOOD edges
  let high = v(pgood) gt 0.5 * v(vstore)
  let last = length(high) - 1
  let flips = (high[1,last] ne high[0,last-1]) * (time[1,last] ge 100u)
  let edges = mean(flips) * length(flips)
  let low_at_start = vecmax(high * (time ge 99u) * (time le 100u)) eq 0
  let complete = (time[last] ge 299.9u) * high[last] * low_at_start
  let vlow = vecmax(v(vstore) * (high eq 0) * (time ge 100u))
  if complete gt 0
    echo "chatter: code $code gave $&edges PGOOD edges, last low at $&vlow V"
    set edges$code = "$&edges"
  else
    echo "chatter: PGOOD was not low at the start and high at the end of the ramp at code $code, no figures"
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Worse code
* ------------------------------------------------------------------------------
if $?edges16 eq 0
  quit 1
end
if $?edges31 eq 0
  quit 1
end
let pgood_edges = $edges16
if $edges31 gt $edges16
  let pgood_edges = $edges31
end
print pgood_edges
.endc

.end
