iq  quiescent current of the macro at 1.20 V, carrier off
* ==============================================================================
* iq.sp  quiescent current through the bond wire
* ==============================================================================

.include $ROOT/circuits/core.sp
.include $ROOT/circuits/pop_rail.sp
.include $ROOT/benches/loads/lmatch.sp

* The time step stalls at the comparator's edges with the default truncation
* tolerance, so it is tightened.
.option trtol=1

* ------------------------------------------------------------------------------
* Macro at code 16, RF source off, VLOAD open
* ------------------------------------------------------------------------------
vsupply  supply 0 pwl(0 0 10u 1.2)
lbond    supply vstore 5n
vsource  src    0 0
rsourcep src    srcp 25
rsourcen src    srcn 25
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
rtrim4   vstore trim4 100k
rtrim3   trim3  0     100k
rtrim2   trim2  0     100k
rtrim1   trim1  0     100k
rtrim0   trim0  0     100k

* The rectifier's stages start in their carrier-off state, as in the rect
* testbench, so that their slow leakage settling does not count as current.
.ic v(xdut.xrect.v1)=0.30 v(xdut.xrect.v2)=0.60 v(xdut.xrect.v3)=0.90
.ic v(xdut.xrect.a1)=0.30 v(xdut.xrect.b1)=0.00 v(xdut.xrect.a2)=0.60 v(xdut.xrect.b2)=0.30
.ic v(xdut.xrect.a3)=0.90 v(xdut.xrect.b3)=0.60 v(xdut.xrect.a4)=1.20 v(xdut.xrect.b4)=0.90

.control
save v(pgood) v(vstore) vsupply#branch
tran 100n 400u 0 0.5u uic
meas tran isupply avg vsupply#branch from=300u to=400u
meas tran pgfinal find v(pgood) at=400u
meas tran vfinal find v(vstore) at=400u

* PGOOD must be up, or the current is that of a reference that never started.
if pgfinal gt 0.9 * vfinal
  let iq_ua = -isupply * 1e6
  print iq_ua
else
  echo "iq: PGOOD is low at 1.20 V, no figure"
end
.endc

.end
