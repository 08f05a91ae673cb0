lsw  load switch drop, leakage, driver current, turn-on and READY gating
* ==============================================================================
* lsw.sp  load switch testbench
* ==============================================================================

* Logic inputs come from VSTORE-level sources through the output resistance
* of a small detector gate.
.param rlogic = 20k
.param tedge  = 2u

* With the MIM on VLOAD the operating point of the eight switches together
* takes more than the default 100 Newton iterations, and a failed one would
* leave the store of the closing test empty.
.option itl1=500

* ------------------------------------------------------------------------------
* Drop at 200 uA from VSTORE = 1.00 V
* ------------------------------------------------------------------------------
vstore1 VSTORE1 0       dc 1.00
vin1    IN1     0       dc 1.00
rpg1    IN1     PGOOD1  {rlogic}
rrd1    IN1     READY1  {rlogic}
xlsw1   VSTORE1 0 VLOAD1 PGOOD1 READY1 lsw
iload1  VLOAD1  0       dc 200u

* ------------------------------------------------------------------------------
* Off leakage into VLOAD held at 0 V
* ------------------------------------------------------------------------------
vstore2 VSTORE2 0       dc {vdd}
rpg2    PGOOD2  0       {rlogic}
rrd2    READY2  0       {rlogic}
xlsw2   VSTORE2 0 VLOAD2 PGOOD2 READY2 lsw
vload2  VLOAD2  0       dc 0

* ------------------------------------------------------------------------------
* Driver current, switch on and off, VLOAD open
* ------------------------------------------------------------------------------
vstore3 VSTORE3 0       dc {vdd}
vin3    IN3     0       dc {vdd}
rpg3    IN3     PGOOD3  {rlogic}
rrd3    IN3     READY3  {rlogic}
xlsw3   VSTORE3 0 VLOAD3 PGOOD3 READY3 lsw

vstore4 VSTORE4 0       dc {vdd}
rpg4    PGOOD4  0       {rlogic}
rrd4    READY4  0       {rlogic}
xlsw4   VSTORE4 0 VLOAD4 PGOOD4 READY4 lsw

* ------------------------------------------------------------------------------
* Turn-on into 100 kohm and 100 pF
* ------------------------------------------------------------------------------
vstore5 VSTORE5 0       dc {vdd}
vrd5    IN5R    0       dc {vdd}
rrd5    IN5R    READY5  {rlogic}
vpg5    IN5P    0       pulse(0 {vdd} {tedge} 20n 20n 1 2)
rpg5    IN5P    PGOOD5  {rlogic}
xlsw5   VSTORE5 0 VLOAD5 PGOOD5 READY5 lsw
rload5  VLOAD5  0       100k
cload5  VLOAD5  0       100p

* ------------------------------------------------------------------------------
* READY low with PGOOD high
* ------------------------------------------------------------------------------
vstore6 VSTORE6 0       dc {vdd}
vin6    IN6     0       dc {vdd}
rpg6    IN6     PGOOD6  {rlogic}
rrd6    READY6  0       {rlogic}
xlsw6   VSTORE6 0 VLOAD6 PGOOD6 READY6 lsw
rload6  VLOAD6  0       100k

* ------------------------------------------------------------------------------
* Closing onto the receiver from the rail at 1.10 V
* ------------------------------------------------------------------------------
* The 5 nF bench store is charged through 1 Mohm, so the charger adds nothing
* during the run and the dip is set by the store, the array and the wire.
vchg7   CHG7    0       dc 1.10
rchg7   CHG7    STORE7  1meg
cstore7 STORE7  STOREX7 5n
resr7   STOREX7 0       20m
lbond7  STORE7  VSTORE7 5n
xarray7 VSTORE7 0 array
vrd7    IN7R    0       dc 1.10
rrd7    IN7R    READY7  {rlogic}
vpg7    IN7P    0       pulse(0 1.10 {tedge} 20n 20n 1 2)
rpg7    IN7P    PGOOD7  {rlogic}
xlsw7   VSTORE7 0 VLOAD7 PGOOD7 READY7 lsw
rload7  VLOAD7  0       100k
cload7  VLOAD7  0       300p

* ------------------------------------------------------------------------------
* Fast rise of VSTORE with both inputs low
* ------------------------------------------------------------------------------
vstore8 VSTORE8 0       pwl(0 0 20u {vdd})
rpg8    PGOOD8  0       {rlogic}
rrd8    READY8  0       {rlogic}
xlsw8   VSTORE8 0 VLOAD8 PGOOD8 READY8 lsw
rload8  VLOAD8  0       100k

.control
save VLOAD1 vload2#branch vstore3#branch vstore4#branch VSTORE5 PGOOD5 VLOAD5 xlsw6.gate VSTORE7 VLOAD8

tran 10n 30u 0 20n

* Every figure starts invalid and is set only from a measure that ran, because
* a failed meas keeps its old value.
set vload1 = -1
set ileak = -1
set ion = -1
set ioff = -1
set tpgood = -1
set tload = -1
set vgate6 = -1
set vmin7 = -1
set vmax8 = -1

if length(time) gt 100
  let vhalf = v(VSTORE5)[0] / 2
  let vnear = v(VSTORE5)[0] - 0.01
  meas tran m_vload1 avg  v(VLOAD1)             from=25u to=30u > /dev/null
  meas tran m_ileak  avg  i(vload2)             from=25u to=30u > /dev/null
  meas tran m_ion    avg  i(vstore3)            from=25u to=30u > /dev/null
  meas tran m_ioff   avg  i(vstore4)            from=25u to=30u > /dev/null
  meas tran m_tpgood when v(PGOOD5)=$&vhalf     rise=1 > /dev/null
  meas tran m_tload  when v(VLOAD5)=$&vnear     rise=1 > /dev/null
  meas tran m_vgate6 avg  v(xlsw6.gate)         from=25u to=30u > /dev/null
  meas tran m_vmin7  min  v(VSTORE7)            from=2u to=10u > /dev/null
  meas tran m_vpre7  find v(VSTORE7)            at=1u > /dev/null
  meas tran m_vmax8  max  v(VLOAD8)             from=0 to=30u > /dev/null
  if length(m_vload1) eq 1
    set vload1 = $&m_vload1
  end
  if length(m_ileak) eq 1
    set ileak = $&m_ileak
  end
  if length(m_ion) eq 1
    let m_ion = abs(m_ion)
    set ion = $&m_ion
  end
  if length(m_ioff) eq 1
    let m_ioff = abs(m_ioff)
    set ioff = $&m_ioff
  end
  if length(m_tpgood) eq 1
    set tpgood = $&m_tpgood
  end
  if length(m_tload) eq 1
    set tload = $&m_tload
  end
  if length(m_vgate6) eq 1
    set vgate6 = $&m_vgate6
  end
  * A failed operating point leaves the store empty, so the dip counts only
  * from a store that was charged before the switch closed.
  if (length(m_vmin7) eq 1) and (length(m_vpre7) eq 1)
    if m_vpre7 gt 1.05
      set vmin7 = $&m_vmin7
    end
  end
  if length(m_vmax8) eq 1
    set vmax8 = $&m_vmax8
  end
end

* figures
if $vload1 gt 0
  let drop_mv = (1.00 - $vload1) * 1e3
  print drop_mv
end
if $ileak ge 0
  let leak_na = $ileak * 1e9
  print leak_na
end
if ($ion ge 0) and ($ioff ge 0)
  let iq_na = $ion * 1e9
  if $ioff gt $ion
    let iq_na = $ioff * 1e9
  end
  print iq_na
end
if ($tpgood gt 0) and ($tload gt $tpgood)
  let ton_us = ($tload - $tpgood) * 1e6
  print ton_us
end
if $vgate6 gt 0
  let ready_gate_v = $vgate6
  print ready_gate_v
end
if $vmin7 gt 0
  let vstore_min_v = $vmin7
  print vstore_min_v
end
if $vmax8 gt -1
  let ramp_vload_mv = $vmax8 * 1e3
  print ramp_vload_mv
end
.endc

.end
