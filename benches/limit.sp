limit  net current into the rail held at 1.50 V with the carrier on, limiter current at 1.20 V
* ==============================================================================
* limit.sp  shunt limiter testbench
* ==============================================================================

.include $ROOT/circuits/core.sp
.include $ROOT/circuits/pop_rail.sp
.include $ROOT/benches/loads/lmatch.sp

.param emf   = 0.2       ; peak differential EMF, 0.200 V is -10 dBm, 0.632 V is 0 dBm
.param rsrc  = 50
.param fc    = 900meg
.param ton   = 200u      ; carrier start, after READY and the start-up clamp's release

* Trapezoidal integration takes about a third fewer steps a carrier cycle
* than the sign-off's gear for the same charge into the rail.
.option method=trap

* ------------------------------------------------------------------------------
* Macro at code 16, rail held at 1.50 V through the bond wire, VLOAD open
* ------------------------------------------------------------------------------
vsupply  supply 0 pwl(0 0 10u 1.5)
lbond    supply vstore 5n
vsrcp    emfp   0 sin(0 {emf/2}  {fc} {ton})
vsrcn    emfn   0 sin(0 {-emf/2} {fc} {ton})
rsrcp    emfp   srcp {rsrc/2}
rsrcn    emfn   srcn {rsrc/2}
xmatch   srcp srcn rfp rfn lmatch
xdut     rfp rfn vstore 0 vload pgood trim4 trim3 trim2 trim1 trim0 pop_rail
rtrim4   vstore trim4 100k
rtrim3   trim3  0     100k
rtrim2   trim2  0     100k
rtrim1   trim1  0     100k
rtrim0   trim0  0     100k

* The rectifier's stages are not set by .ic. With uic the rail starts at 0 V,
* so stage nodes set to their 1.50 V levels forward-bias the top stage's
* junctions by up to 1.5 V at the first step, which stalls the step at ff_hot.
* The stages start from the rail's own leakage state and the carrier sets
* them within 0.2 us.

* ------------------------------------------------------------------------------
* Limiter alone at 1.20 V, biased by its own core
* ------------------------------------------------------------------------------
* A second copy of the knee divider on its own gives the share of the
* limiter's current that the divider draws.
vleak    rail   0 pwl(0 0 10u 1.2)
vpin     rail   pin 0
vdiv     rail   divtop 0
xdiv3    divtop divtap 0 limdiv
xcore2   rail 0 pgood2 ready2 vref2 ltap2 ilim2 trim24 trim23 trim22 trim21 trim20 core
xlimit2  pin 0 vref2 ltap2 ilim2 ready2 limit
xcw_pg2  pgood2 0 cparasitic c=10f
xcw_rd2  ready2 0 cparasitic c=10f
rtrim24  rail   trim24 100k
rtrim23  trim23 0      100k
rtrim22  trim22 0      100k
rtrim21  trim21 0      100k
rtrim20  trim20 0      100k

.control
save vsupply#branch vpin#branch vdiv#branch v(pgood) v(vstore) v(ready2) v(rail)
set inet_m10 = 1e30
set inet_0   = 1e30

foreach power 0.200 0.632
  if $power gt 0.5
    alterparam emf = $power
    reset
  end
  tran 20p 200.3u 0 0.1u uic

  * The two halves of the last 100 ns must agree within 2% to count.
  let tend = time[length(time) - 1]
  let ifirst = 1e30
  let isecond = 1e30
  let pgend = 0
  meas tran ifirst avg vsupply#branch from=200.2u to=200.25u
  meas tran isecond avg vsupply#branch from=200.25u to=200.3u
  meas tran pgend find v(pgood) at=200.0u
  if tend > 200.299u
    if ifirst < 1e29
      if isecond < 1e29
        if abs(ifirst - isecond) < 0.02 * abs(isecond)
          if pgend gt 1.35
            if $power gt 0.5
              set inet_0 = "$&isecond"
            else
              set inet_m10 = "$&isecond"
            end
          else
            echo "limit: PGOOD is low at 1.50 V, no figure"
          end
        end
      end
    end
  end

  * with and without the divider
  if $power lt 0.5
    let itotal = 1e30
    let idiv = 1e30
    let rdend = 0
    meas tran itotal avg vpin#branch from=180u to=200u
    meas tran idiv avg vdiv#branch from=180u to=200u
    meas tran rdend find v(ready2) at=180u
    if (itotal < 1e29) and (idiv < 1e29)
      if rdend gt 1.0
        let iquiet_na = itotal * 1e9
        let idiv_na = idiv * 1e9
        let ileak_na = iquiet_na - idiv_na
        print iquiet_na idiv_na ileak_na
      else
        echo "limit: READY is low at 1.20 V, no leakage figure"
      end
    end
  end
end

* figures
if ($inet_m10 lt 1e29) and ($inet_0 lt 1e29)
  let inet_0_ua   = 1e6 * $inet_0
  let inet_m10_ua = 1e6 * $inet_m10
  let inet_ua = inet_m10_ua
  if inet_0_ua gt inet_m10_ua
    let inet_ua = inet_0_ua
  end
  print inet_m10_ua inet_0_ua inet_ua
end
.endc

.end
