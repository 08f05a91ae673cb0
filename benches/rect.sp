rect  rectifier current, efficiency and reverse leakage at VSTORE 1.20 V
* ==============================================================================
* rect.sp  rectifier testbench at -10 dBm, VSTORE held at 1.20 V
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

* Inner rails start at equal stage voltages, and each stage latch starts in
* the state that it holds with the carrier off. A latch started at its
* midpoint charges its coupling capacitors for microseconds and reads as
* leakage.
.ic v(xdut.v1)=0.30 v(xdut.v2)=0.60 v(xdut.v3)=0.90
.ic v(xdut.a1)=0.30 v(xdut.b1)=0.00 v(xdut.a2)=0.60 v(xdut.b2)=0.30
.ic v(xdut.a3)=0.90 v(xdut.b3)=0.60 v(xdut.a4)=1.20 v(xdut.b4)=0.90

.control
save vstore#branch EMFP EMFN VSTORE

* carrier on, 90 periods averaged after 180
tran 20p 300n
let tend = time[length(time) - 1]
let ifirst = 1e30
let isecond = 1e30
meas tran ifirst avg vstore#branch from=200n to=250n
meas tran isecond avg vstore#branch from=250n to=300n
let emfdiff = v(EMFP) - v(EMFN)
let emfpp = 1e30
let vrail = 1e30
meas tran emfpp pp emfdiff from=200n to=300n
meas tran vrail avg v(VSTORE) from=200n to=300n

* The two halves must agree within 2% to count as settled.
if tend > 299.9n
  if ifirst < 1e29
    if isecond < 1e29
      if abs(ifirst - isecond) < 0.02 * abs(isecond)
        let idc_ua = 0.5 * (ifirst + isecond) * 1e6
        print idc_ua
        if emfpp < 1e29
          if vrail < 1e29
            * available power of the 50 ohm source, (emfpp / 2)^2 / (8 * 50)
            let pav_uw = 1e6 * emfpp * emfpp / 1600
            let pce_pct = 100 * idc_ua * vrail / pav_uw
            print pce_pct
          end
        end
      end
    end
  end
end

* carrier off
alterparam emf = 0
reset
tran 20p 300n
let tend = time[length(time) - 1]
let ileak = 1e30
meas tran ileak avg vstore#branch from=200n to=300n

if tend > 299.9n
  if ileak < 1e29
    let leak_na = -ileak * 1e9
    print leak_na
  end
end
.endc

.end
