startclamp  rail from 0 V on 250 uA into 1 nF before and after READY
* ==============================================================================
* startclamp.sp  start-up clamp on a small store
* ==============================================================================

.include $ROOT/circuits/core.sp
.include $ROOT/circuits/pop_rail.sp
.include $ROOT/benches/loads/lmatch.sp

.param irect = 250u      ; rectifier's current at 0 dBm, as a current source

* ------------------------------------------------------------------------------
* Macro from 0 V, carrier off, 1 nF behind the bond wire
* ------------------------------------------------------------------------------
* The current source stands in for the carrier at 0 dBm, so that the start
* before READY costs microseconds of simulated time rather than carrier
* cycles. It rises over 1 us.
irect    0      vstore pwl(0 0 1u {irect})
lbond    vstore store  5n
cstore   store  storex 1n
resr     storex 0      20m
vsource  src    0      0
rsourcep src    srcp   25
rsourcen src    srcn   25
xmatch   srcp   srcn   rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
rload    vload  0      100k
rtrim4   vstore trim4  100k
rtrim3   trim3  0      100k
rtrim2   trim2  0      100k
rtrim1   trim1  0      100k
rtrim0   trim0  0      100k

.control
save v(vstore) v(pgood) v(vload) v(xdut.ready)
tran 20n 250u 0 0.1u uic

* ------------------------------------------------------------------------------
* Highest rail and the start's events
* ------------------------------------------------------------------------------
* The rail counts as settled when its last 20 us stay within 10 mV.
let tlast   = time[length(time) - 1]
let vpeak   = 1e30
let tready  = 1e30
let tpgood  = 1e30
let tswitch = 1e30
let vend    = 1e30
let vswing  = 1e30
meas tran vpeak   max v(vstore) from=0 to=250u
meas tran tready  when v(xdut.ready)=0.6 rise=1
meas tran tpgood  when v(pgood)=0.6 rise=1
meas tran tswitch when v(vload)=1.0 rise=1
meas tran vend    avg v(vstore) from=230u to=250u
meas tran vswing  pp  v(vstore) from=230u to=250u
if tlast > 249.9u
  if (vpeak < 1e29) and (tready < 1e29) and (tpgood < 1e29) and (tswitch < 1e29) and (vend < 1e29) and (vswing < 1e29)
    if vswing lt 10m
      let peak_v     = vpeak
      let ready_us   = tready * 1e6
      let pgood_us   = tpgood * 1e6
      let switch_us  = tswitch * 1e6
      let settled_v  = vend
      print peak_v ready_us pgood_us switch_us settled_v
    else
      echo "startclamp: VSTORE still swings at the end, no figure"
    end
  else
    echo "startclamp: READY, PGOOD or the switch did not come, no figure"
  end
end
.endc

.end
