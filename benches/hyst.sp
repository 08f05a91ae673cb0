hyst  PGOOD thresholds on a slow triangle at codes 0, 16 and 31
* ==============================================================================
* hyst.sp  rising and falling thresholds and detector latency
* ==============================================================================

.include $ROOT/circuits/core.sp

* The time step stalls at the comparator's edges with the default truncation
* tolerance, so it is tightened.
.option trtol=1

* ------------------------------------------------------------------------------
* Detector core and switch, TRIM through 100 kohm
* ------------------------------------------------------------------------------
* After a 150 us power-up hold at 1.20 V, VSTORE falls at 1 mV/us to 0.785 V
* and runs a 1 mV/us triangle to 1.35 V and back. 0.785 V lies below the
* falling threshold of code 31 at every corner (0.80 V at ff_hot) and above
* the trip of the supply sense, so READY stays high and only the comparator
* is timed.
vstore   vstore 0 pwl(0 0 10u 1.2 150u 1.2 565u 0.785 575u 0.785 1140u 1.35 1705u 0.785)
xcore    vstore 0 pgood ready vref ltap ilim trim4 trim3 trim2 trim1 trim0 core
xlsw     vstore 0 vload pgood ready lsw
xcw_pgood pgood 0 cparasitic c=10f
xcw_ready ready 0 cparasitic c=10f
rtrim4h  vstore trim4 1e12
rtrim4l  trim4  0     100k
rtrim3h  vstore trim3 1e12
rtrim3l  trim3  0     100k
rtrim2h  vstore trim2 1e12
rtrim2l  trim2  0     100k
rtrim1h  vstore trim1 1e12
rtrim1l  trim1  0     100k
rtrim0h  vstore trim0 1e12
rtrim0l  trim0  0     100k

.control
set hmin = 1

* ------------------------------------------------------------------------------
* Triangle at each code
* ------------------------------------------------------------------------------
foreach code 0 16 31
  save v(vstore) v(pgood)
  if $code eq 16
    alter @rtrim4h[resistance] = 100k
    alter @rtrim4l[resistance] = 1e12
  end
  if $code eq 31
    alter @rtrim3h[resistance] = 100k
    alter @rtrim3l[resistance] = 1e12
    alter @rtrim2h[resistance] = 100k
    alter @rtrim2l[resistance] = 1e12
    alter @rtrim1h[resistance] = 100k
    alter @rtrim1l[resistance] = 1e12
    alter @rtrim0h[resistance] = 100k
    alter @rtrim0l[resistance] = 1e12
  end
  tran 100n 1705u 0 0.5u uic
  let half = 0.5 * v(vstore)
  meas tran vrise find v(vstore) when v(pgood)=half rise=1 from=575u
  meas tran vfall find v(vstore) when v(pgood)=half fall=1 from=1140u
  meas tran pg_start find v(pgood) at=575u
  if pg_start gt 0.2
    echo "hyst: PGOOD was high at 0.785 V at code $code, no figures"
    quit 1
  end
  let hyst = vrise - vfall
  echo "hyst: code $code rise $&vrise fall $&vfall"
  if hyst lt $hmin
    set hmin = "$&hyst"
  end
  set vlast = "$&vrise"
  if $code eq 16
    set vrise16 = "$&vrise"
    set vfall16 = "$&vfall"
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Latency at codes 31 and 16 on a 5 mV/us ramp
* ------------------------------------------------------------------------------
* The latency runs from VTAP passing VREF to PGOOD at half of VSTORE, so the
* ladder's own delay is not counted.
alter @vstore[pwl] = [ 0 0 10u 1.2 150u 1.2 565u 0.785 575u 0.785 688u 1.35 ]
set lmax = 0
foreach code 31 16
  if $code eq 16
    alter @rtrim3h[resistance] = 1e12
    alter @rtrim3l[resistance] = 100k
    alter @rtrim2h[resistance] = 1e12
    alter @rtrim2l[resistance] = 100k
    alter @rtrim1h[resistance] = 1e12
    alter @rtrim1l[resistance] = 100k
    alter @rtrim0h[resistance] = 1e12
    alter @rtrim0l[resistance] = 100k
  end
  save v(vstore) v(pgood) v(xcore.vtap) v(vref)
  tran 20n 688u 0 0.1u uic
  let half = 0.5 * v(vstore)
  let over = v(xcore.vtap) - v(vref)
  meas tran tcross when over=0 rise=1 from=575u
  meas tran tedge when v(pgood)=half rise=1 from=575u
  let lat = (tedge - tcross) * 1e6
  echo "hyst: code $code latency $&lat us"
  if $code eq 31
    set lat31 = "$&lat"
  else
    set lat16 = "$&lat"
  end
  if lat gt $lmax
    set lmax = "$&lat"
  end
  destroy all
end

let hyst_mv      = $hmin * 1e3
let vrise_v      = $vrise16
let vfall_v      = $vfall16
let latency16_us = $lat16
let latency31_us = $lat31
let latency_us   = $lmax
print hyst_mv vrise_v vfall_v latency16_us latency31_us latency_us
.endc

.end
