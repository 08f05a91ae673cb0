array_z  storage array impedance at 1.20 V, NQS against a sectioned channel
* ==============================================================================
* array_z.sp  storage array impedance testbench
* ==============================================================================

.param vbias = 1.20

* ------------------------------------------------------------------------------
* Sectioned reference
* ------------------------------------------------------------------------------
* The fingers of circuits/array.sp (w 5u, l 8u, m 1156, source side only) as
* eight quasi-static sections of 1 um in series, so the channel becomes an
* explicit RC line. This copy must follow any change of the array. The inner
* nodes get a token source area because the kit would otherwise add diffusion.
.subckt array_sections VSTORE VSS
xsec1 N1    VSTORE VSS  VSS sg13_hv_nmos w=5u l=1u ng=1 m=1156 as=1.70p ad=0 ps=10.68u pd=0
xsec2 N2    VSTORE N1   VSS sg13_hv_nmos w=5u l=1u ng=1 m=1156 as=1e-24 ad=0 ps=0      pd=0
xsec3 N3    VSTORE N2   VSS sg13_hv_nmos w=5u l=1u ng=1 m=1156 as=1e-24 ad=0 ps=0      pd=0
xsec4 N4    VSTORE N3   VSS sg13_hv_nmos w=5u l=1u ng=1 m=1156 as=1e-24 ad=0 ps=0      pd=0
xsec5 N5    VSTORE N4   VSS sg13_hv_nmos w=5u l=1u ng=1 m=1156 as=1e-24 ad=0 ps=0      pd=0
xsec6 N6    VSTORE N5   VSS sg13_hv_nmos w=5u l=1u ng=1 m=1156 as=1e-24 ad=0 ps=0      pd=0
xsec7 N7    VSTORE N6   VSS sg13_hv_nmos w=5u l=1u ng=1 m=1156 as=1e-24 ad=0 ps=0      pd=0
xsec8 DEND  VSTORE N7   VSS sg13_hv_nmos w=5u l=1u ng=1 m=1156 as=1e-24 ad=0 ps=0      pd=0
.ends array_sections

* ------------------------------------------------------------------------------
* Array and reference on 50 ohm ports
* ------------------------------------------------------------------------------
vport1 SRC1 0     dc {vbias} ac 1
rport1 SRC1 PORT1 50
xarray PORT1 0    array

vport2 SRC2 0     dc {vbias} ac 1
rport2 SRC2 PORT2 50
xsections PORT2 0 array_sections

* ------------------------------------------------------------------------------
* Array behind the bond wire
* ------------------------------------------------------------------------------
* The test current goes in on the die side, where the receiver draws it.
vstore  SRC3   0      dc {vbias}
rstore  SRC3   STORE  10
cstore  STORE  STOREX 1u
resr    STOREX 0      20m
lbond   STORE  RAIL   5n
xrail   RAIL   0      array
iload   RAIL   0      dc 0 ac 1

.control
save PORT1 PORT2 RAIL vport1#branch vport2#branch

* Every figure starts invalid and is set only from a plot that exists. Each
* analysis is run on an empty plot list, because a failed analysis leaves
* the previous plot current and a failed let keeps the old value.
set cap = 0
set cap_sections = 0
set esr = 0
set esr_sections = 0
set rchannel = 0
set zpeak = 0
set fpeak = 0
set ileak = -1

* capacitance and channel resistance
ac lin 20 1meg 20meg
if length(frequency) eq 20
  let zport1 = v(PORT1) / (-vport1#branch)
  let zport2 = v(PORT2) / (-vport2#branch)
  let cap = -1 / (2 * pi * 1e6 * imag(zport1[0]))
  let cap_sections = -1 / (2 * pi * 1e6 * imag(zport2[0]))
  let rchannel = real(zport1[19])
  set cap = $&cap
  set cap_sections = $&cap_sections
  set rchannel = $&rchannel
end
destroy all

* resistance at the bond-wire resonance
if $cap gt 1e-12
  let fres = 1 / (2 * pi * sqrt(5e-9 * $cap))
  set fres = $&fres
  destroy all
  ac lin 1 $fres $fres
  if length(frequency) eq 1
    let esr = real(v(PORT1) / (-vport1#branch))
    let esr_sections = real(v(PORT2) / (-vport2#branch))
    set esr = $&esr
    set esr_sections = $&esr_sections
  end
  destroy all
end

* rail impedance peak
ac dec 200 20meg 2g
if length(frequency) eq 401
  let zrail = mag(v(RAIL))
  let zpeak = vecmax(zrail)
  let fpeak = vecmax(real(frequency) * (zrail ge zpeak))
  set zpeak = $&zpeak
  set fpeak = $&fpeak
end
destroy all

* gate leakage, from a held transient
tran 10n 2u
if length(time) gt 10
  linearize vport1#branch
  if length(time) eq 201
    let ileak = abs(mean(vport1#branch[100,200]))
    set ileak = $&ileak
  end
end

* figures
let ok = ($cap gt 1e-12) and ($cap_sections gt 1e-12) and ($rchannel gt 0)
let ok = ok and ($esr gt 0) and ($esr_sections gt 0)
let ok = ok and ($zpeak gt 0) and ($fpeak gt 2e7) and ($fpeak lt 2e9) and ($ileak ge 0)
if ok
  let cap_pf = $cap * 1e12
  let rchannel_ohm = $rchannel
  let esr_ohm = $esr
  let esr_sections_ohm = $esr_sections
  let agree_pct = abs($esr - $esr_sections) / $esr_sections * 100
  let z0_ohm = sqrt(5e-9 / $cap)
  let zpeak_ohm = $zpeak
  let fpeak_mhz = $fpeak * 1e-6
  let leak_na = $ileak * 1e9
  print cap_pf rchannel_ohm esr_ohm esr_sections_ohm agree_pct z0_ohm zpeak_ohm fpeak_mhz leak_na
else
  echo "array_z: an analysis gave no usable value, no figures printed"
end
.endc

.end
