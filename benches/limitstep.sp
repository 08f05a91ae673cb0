limitstep  rail on a 5 nF bench store at 0 dBm from 1.40 V, limiter settling
* ==============================================================================
* limitstep.sp  limiter settling on a small store
* ==============================================================================

.include $ROOT/circuits/core.sp
.include $ROOT/circuits/pop_rail.sp
.include $ROOT/benches/loads/lmatch.sp

.param emf = 0.632       ; 0 dBm available
.param ton = 120u        ; carrier start, 1 us after the bench switch opens

* ------------------------------------------------------------------------------
* Macro at code 16 on a 5 nF store, VLOAD open
* ------------------------------------------------------------------------------
* A bench switch charges the store to 1.40 V with the carrier off, because the
* array's NQS model cannot start from an operating point at a charged rail.
vsrcp    emfp   0 sin(0 {emf/2}  900meg {ton})
vsrcn    emfn   0 sin(0 {-emf/2} 900meg {ton})
rsrcp    emfp   srcp 25
rsrcn    emfn   srcn 25
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
lbond    vstore store 5n
cstore   store  storex 5n
resr     storex 0 20m
vcharge  charge 0 pwl(0 0 5u 1.40)
vopen    open   0 pwl(0 1 119u 1 119.01u 0)
scharge  charge store open 0 charger
.model charger sw vt=0.5 vh=0.1 ron=10 roff=1e12
rtrim4   vstore trim4 100k
rtrim3   trim3  0     100k
rtrim2   trim2  0     100k
rtrim1   trim1  0     100k
rtrim0   trim0  0     100k

.ic v(xdut.xrect.v1)=0.35 v(xdut.xrect.v2)=0.70 v(xdut.xrect.v3)=1.05
.ic v(xdut.xrect.a1)=0.35 v(xdut.xrect.b1)=0.00 v(xdut.xrect.a2)=0.70 v(xdut.xrect.b2)=0.35
.ic v(xdut.xrect.a3)=1.05 v(xdut.xrect.b3)=0.70 v(xdut.xrect.a4)=1.40 v(xdut.xrect.b4)=1.05

.control
save v(vstore) v(pgood)
tran 20p 124u 0 0.1u uic
let tend = time[length(time) - 1]
let vpeak = 1e30
let vlast = 1e30
let vswing = 1e30
let vstart = 1e30
meas tran vstart find v(vstore) at=119.9u
meas tran vpeak max v(vstore) from=120u to=124u
meas tran vlast avg v(vstore) from=123.5u to=124u
meas tran vswing pp v(vstore) from=123.5u to=124u
if tend > 123.99u
  if (vpeak < 1e29) and (vlast < 1e29) and (vswing < 1e29) and (vstart < 1e29)
    let start_v = vstart
    let peak_v = vpeak
    let end_v = vlast
    let end_pp_mv = vswing * 1e3
    print start_v peak_v end_v end_pp_mv
  end
end
.endc

.end
