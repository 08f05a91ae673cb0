curve_rect_vstore  rectifier current into VSTORE held from 0.2 to 1.5 V at -10 dBm
* ==============================================================================
* rect_vstore.sp  delivered current against VSTORE, datasheet curve
* ==============================================================================

.include $ROOT/benches/loads/lmatch.sp

.param emf   = 0.2       ; peak differential EMF, -10 dBm into 50 ohm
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

* Stage rails and latches start where the rect testbench starts them,
* scaled to the held rail, so that each point settles within 300 ns.
.ic v(xdut.v1)={vhold/4} v(xdut.v2)={vhold/2} v(xdut.v3)={3*vhold/4}
.ic v(xdut.a1)={vhold/4} v(xdut.b1)=0 v(xdut.a2)={vhold/2} v(xdut.b2)={vhold/4}
.ic v(xdut.a3)={3*vhold/4} v(xdut.b3)={vhold/2} v(xdut.a4)={vhold} v(xdut.b4)={3*vhold/4}

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Result table
* ------------------------------------------------------------------------------
setplot new
set table = $curplot
let vstore_v = vector(14)
let idc_ua   = vector(14)
let point    = 0
let failed   = 0

* ------------------------------------------------------------------------------
* Sweep of the held rail
* ------------------------------------------------------------------------------
* A point counts only when the averages of the two halves of its last
* 100 ns agree within 2%, as in the rect testbench.
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alterparam vhold = $level
  reset
  save vstore#branch
  tran 20p 300n
  let tend = time[length(time) - 1]
  let ifirst = 1e30
  let isecond = 1e30
  meas tran ifirst avg vstore#branch from=200n to=250n
  meas tran isecond avg vstore#branch from=250n to=300n
  let good = 0
  if tend > 299.9n
    if ifirst < 1e29
      if isecond < 1e29
        if abs(ifirst - isecond) < 0.02 * abs(isecond)
          let good = 1
        end
      end
    end
  end
  if good > 0.5
    let {$table}.vstore_v[{$table}.point] = $level
    let {$table}.idc_ua[{$table}.point] = 0.5e6 * (ifirst + isecond)
    echo "curve_rect_vstore: $level V $&ifirst $&isecond"
  else
    echo "curve_rect_vstore: no settled current at $level V"
    let {$table}.failed = 1
  end
  let {$table}.point = {$table}.point + 1
  destroy $curplot
end

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* The table is written only when every point settled, so a partial sweep
* leaves no data file.
setplot $table
if failed < 0.5
  wrdata rect_vstore.txt idc_ua
  let points = point
  print points
end
.endc

.end
