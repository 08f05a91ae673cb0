hystcore  PGOOD thresholds of the detector core alone at codes 16 and 31
* ==============================================================================
* hystcore.sp  core thresholds on a slow triangle, switch input as load
* ==============================================================================

.include $ROOT/circuits/core.sp

* The extracted core's coupled trim tracks stall the default time step at the
* PGOOD edge, so the truncation tolerance is tightened.
.option trtol=1

* ------------------------------------------------------------------------------
* Detector core, TRIM through 100 kohm
* ------------------------------------------------------------------------------
* VSTORE rises to 0.70 V and waits there, below the falling threshold of
* code 31, then runs a 1 mV/us triangle to 1.30 V and back. PGOOD and READY
* each carry 4.1 fF, the charge that the switch driver's two hv gates take
* from 0 to 1.2 V at tt.
vstore   vstore 0 pwl(0 0 10u 0.7 100u 0.7 700u 1.3 1300u 0.7)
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
set hmin = 1

* ------------------------------------------------------------------------------
* Triangle at each code
* ------------------------------------------------------------------------------
foreach code 16 31
  save v(vstore) v(pgood)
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
  tran 100n 1300u 0 0.5u uic
  let half = 0.5 * v(vstore)
  meas tran pg_start find v(pgood) at=100u
  if pg_start gt 0.2
    echo "hystcore: PGOOD was high at 0.70 V at code $code, no figures"
    quit 1
  end
  meas tran vrise find v(vstore) when v(pgood)=half rise=1 from=100u
  meas tran vfall find v(vstore) when v(pgood)=half fall=1 from=700u
  let hyst = vrise - vfall
  echo "hystcore: code $code rise $&vrise fall $&vfall"
  if hyst lt $hmin
    set hmin = "$&hyst"
  end
  if $code eq 16
    set vrise16 = "$&vrise"
    set vfall16 = "$&vfall"
  else
    set vrise31 = "$&vrise"
    set vfall31 = "$&vfall"
  end
  destroy all
end

let hyst_mv   = $hmin * 1e3
let vrise_v   = $vrise16
let vfall_v   = $vfall16
let vrise31_v = $vrise31
let vfall31_v = $vfall31
print hyst_mv vrise_v vfall_v vrise31_v vfall31_v
.endc

.end
