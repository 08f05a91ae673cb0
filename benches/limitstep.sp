limitstep  rail on a 50 nF bench store at 0 dBm from 1.42 V, limiter settling
* ==============================================================================
* limitstep.sp  limiter settling on a bench store
* ==============================================================================

.include $ROOT/circuits/core.sp
.include $ROOT/circuits/pop_rail.sp
.include $ROOT/benches/loads/lmatch.sp

.param emf  = 0.632      ; 0 dBm available
.param ton  = 160u       ; carrier start, after READY and the start-up clamp's release

* ------------------------------------------------------------------------------
* Macro at code 16 on a 50 nF store, VLOAD open
* ------------------------------------------------------------------------------
* A bench switch charges the store to 1.42 V with the carrier off and opens
* 1 us before the carrier starts, because the array's NQS model cannot start
* from an operating point at a charged rail. The stages are not set by .ic,
* for the reason given in the limit testbench.
vsrcp    emfp   0 sin(0 {emf/2}  900meg {ton})
vsrcn    emfn   0 sin(0 {-emf/2} 900meg {ton})
rsrcp    emfp   srcp 25
rsrcn    emfn   srcn 25
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
lbond    vstore store 5n
cstore   store  storex 50n
resr     storex 0 20m
vcharge  charge 0 pwl(0 0 10u 1.42)
vopen    open   0 pwl(0 1 159u 1 159.01u 0)
scharge  charge store open 0 charger
.model charger sw vt=0.5 vh=0.1 ron=10 roff=1e12
rtrim4   vstore trim4 100k
rtrim3   trim3  0     100k
rtrim2   trim2  0     100k
rtrim1   trim1  0     100k
rtrim0   trim0  0     100k

.control
save v(vstore) v(xdut.ready)
tran 20p 190u 0 20n uic

* ------------------------------------------------------------------------------
* Peak and settled level
* ------------------------------------------------------------------------------
* The last 10 us must stay within 5 mV peak-to-peak to count as settled. The
* swing of the 10 us before is printed too, so that a decaying swing can be
* told from a sustained one.
let tlast  = time[length(time) - 1]
let vstart = 1e30
let rdy    = 0
let vpeak  = 1e30
let vlast  = 1e30
let vswing = 1e30
let vprior = 1e30
meas tran vstart find v(vstore) at=159.5u
meas tran rdy    find v(xdut.ready) at=159.5u
meas tran vpeak  max v(vstore) from=160u to=190u
meas tran vlast  avg v(vstore) from=180u to=190u
meas tran vswing pp  v(vstore) from=180u to=190u
meas tran vprior pp  v(vstore) from=170u to=180u
if tlast > 189.99u
  if (vstart < 1e29) and (vpeak < 1e29) and (vlast < 1e29) and (vswing < 1e29) and (vprior < 1e29)
    if rdy gt 0.9 * vstart
      let start_v     = vstart
      let peak_v      = vpeak
      let prior_pp_mv = vprior * 1e3
      let end_pp_mv   = vswing * 1e3
      let end_v       = vlast
      print start_v peak_v prior_pp_mv end_pp_mv end_v
      if end_pp_mv lt 5
        let settled_v = vlast
        print settled_v
      else
        echo "limitstep: VSTORE still swings at the end, no settled level"
      end
    else
      echo "limitstep: READY is low at the carrier start, no figure"
    end
  end
end
.endc

.end
