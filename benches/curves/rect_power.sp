curve_rect_power  rectifier efficiency against available power at VSTORE 1.20 V
* ==============================================================================
* rect_power.sp  conversion efficiency against available power, datasheet curve
* ==============================================================================

.include $ROOT/benches/loads/lmatch.sp

.param emf   = 0.2       ; peak differential EMF, set from the available power
.param rsrc  = 50
.param fc    = 900meg
.param vhold = 1.20

* ------------------------------------------------------------------------------
* Source and match
* ------------------------------------------------------------------------------
vsrcp  EMFP 0    sin(0 {emf/2}  {fc})
vsrcn  EMFN 0    sin(0 {-emf/2} {fc})
rsrcp  EMFP SRCP {rsrc/2}
rsrcn  EMFN SRCN {rsrc/2}
xmatch SRCP SRCN RFP RFN lmatch

* ------------------------------------------------------------------------------
* Rectifier into a held rail
* ------------------------------------------------------------------------------
xdut   RFP RFN VSTORE 0 rect
vstore VSTORE 0 {vhold}

.ic v(xdut.v1)=0.30 v(xdut.v2)=0.60 v(xdut.v3)=0.90
.ic v(xdut.a1)=0.30 v(xdut.b1)=0.00 v(xdut.a2)=0.60 v(xdut.b2)=0.30
.ic v(xdut.a3)=0.90 v(xdut.b3)=0.60 v(xdut.a4)=1.20 v(xdut.b4)=0.90

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Result table
* ------------------------------------------------------------------------------
setplot new
set table = $curplot
let pav_dbm = vector(11)
let idc_ua  = vector(11)
let pce_pct = vector(11)
let point   = 0
let failed  = 0

* ------------------------------------------------------------------------------
* Sweep of the available power
* ------------------------------------------------------------------------------
* The peak differential EMF of a 50 ohm source is sqrt(8 * 50 * Pav). A
* point counts when the halves of its last 100 ns agree within 2%, or
* within 10 nA where the current is near zero at low power. The stages
* start at their -10 dBm levels and at low power take longer than 300 ns
* to settle, so points below -11 dBm run for 1.2 us.
foreach level -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  let emf_v = sqrt(0.4 * exp(2.302585093 * $level / 10))
  alterparam emf = $&emf_v
  reset
  save vstore#branch
  set stop = 300n
  set middle = 250n
  set start = 200n
  if $level < -11
    set stop = 1200n
    set middle = 1150n
    set start = 1100n
  end
  tran 20p $stop
  let pav_w = 1e-3 * exp(2.302585093 * $level / 10)
  let tend = time[length(time) - 1]
  let ifirst = 1e30
  let isecond = 1e30
  meas tran ifirst avg vstore#branch from=$start to=$middle
  meas tran isecond avg vstore#branch from=$middle to=$stop
  let good = 0
  let last = $stop - 0.1n
  if tend > last
    if ifirst < 1e29
      if isecond < 1e29
        if abs(ifirst - isecond) < max(0.02 * abs(isecond), 10n)
          let good = 1
        end
      end
    end
  end
  if good > 0.5
    let idc = 0.5 * (ifirst + isecond)
    let {$table}.pav_dbm[{$table}.point] = $level
    let {$table}.idc_ua[{$table}.point] = 1e6 * idc
    let {$table}.pce_pct[{$table}.point] = 100 * idc * 1.20 / pav_w
    echo "curve_rect_power: $level dBm $&ifirst $&isecond"
  else
    echo "curve_rect_power: no settled current at $level dBm ($&ifirst, $&isecond A)"
    let {$table}.failed = 1
  end
  let {$table}.point = {$table}.point + 1
  destroy $curplot
end

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
setplot $table
if failed < 0.5
  wrdata rect_power.txt idc_ua pce_pct
  let points = point
  print points
end
.endc

.end
