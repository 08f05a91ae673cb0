curve_trim  rising and falling thresholds at every trim code
* ==============================================================================
* trim_sweep.sp  PGOOD thresholds against the trim code, datasheet curve
* ==============================================================================

.include $ROOT/circuits/core.sp

* The time step stalls at the comparator's edges with the default truncation
* tolerance, so it is tightened as in the hyst testbench.
.option trtol=1

* ------------------------------------------------------------------------------
* Detector core and switch, TRIM through 100 kohm
* ------------------------------------------------------------------------------
* The stimulus is the hyst testbench's. After a 150 us power-up hold at
* 1.20 V, VSTORE falls to 0.70 V and runs a 1 mV/us triangle to 1.35 V and
* back.
vstore   vstore 0 pwl(0 0 10u 1.2 150u 1.2 200u 0.7 210u 0.7 860u 1.35 1510u 0.7)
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
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Result table
* ------------------------------------------------------------------------------
setplot new
set table = $curplot
let code_number = vector(32)
let vrise_v     = 0 * vector(32)
let vfall_v     = 0 * vector(32)
let failed      = 0

* ------------------------------------------------------------------------------
* Triangle at each code
* ------------------------------------------------------------------------------
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $value
  let bit = floor(code / 16) - 2 * floor(code / 32)
  if bit > 0.5
    alter @rtrim4h[resistance] = 100k
    alter @rtrim4l[resistance] = 1e12
  else
    alter @rtrim4h[resistance] = 1e12
    alter @rtrim4l[resistance] = 100k
  end
  let bit = floor(code / 8) - 2 * floor(code / 16)
  if bit > 0.5
    alter @rtrim3h[resistance] = 100k
    alter @rtrim3l[resistance] = 1e12
  else
    alter @rtrim3h[resistance] = 1e12
    alter @rtrim3l[resistance] = 100k
  end
  let bit = floor(code / 4) - 2 * floor(code / 8)
  if bit > 0.5
    alter @rtrim2h[resistance] = 100k
    alter @rtrim2l[resistance] = 1e12
  else
    alter @rtrim2h[resistance] = 1e12
    alter @rtrim2l[resistance] = 100k
  end
  let bit = floor(code / 2) - 2 * floor(code / 4)
  if bit > 0.5
    alter @rtrim1h[resistance] = 100k
    alter @rtrim1l[resistance] = 1e12
  else
    alter @rtrim1h[resistance] = 1e12
    alter @rtrim1l[resistance] = 100k
  end
  let bit = floor(code / 1) - 2 * floor(code / 2)
  if bit > 0.5
    alter @rtrim0h[resistance] = 100k
    alter @rtrim0l[resistance] = 1e12
  else
    alter @rtrim0h[resistance] = 1e12
    alter @rtrim0l[resistance] = 100k
  end
  save v(vstore) v(pgood)
  tran 100n 1510u 0 0.5u uic
  let half = 0.5 * v(vstore)
  let vrise = 1e30
  let vfall = 1e30
  let pg_start = 1e30
  meas tran vrise find v(vstore) when v(pgood)=half rise=1 from=210u
  meas tran vfall find v(vstore) when v(pgood)=half fall=1 from=860u
  meas tran pg_start find v(pgood) at=210u
  let good = 0
  if vrise < 1e29
    if vfall < 1e29
      if pg_start < 0.2
        let good = 1
      end
    end
  end
  if good > 0.5
    let {$table}.code_number[$value] = $value
    let {$table}.vrise_v[$value] = vrise
    let {$table}.vfall_v[$value] = vfall
    echo "curve_trim: code $value rise $&vrise fall $&vfall"
  else
    echo "curve_trim: no thresholds at code $value"
    let {$table}.failed = 1
  end

  * The code-16 triangle is kept for the hysteresis curve.
  if $value eq 16
    if good > 0.5
      wrdata hysteresis16.txt v(vstore) v(pgood)
    end
  end
  destroy $curplot
end

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
setplot $table
if failed < 0.5
  wrdata trim_sweep.txt vrise_v vfall_v
  let codes = 32
  print codes
end
.endc

.end
