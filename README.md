# pop-rail

pop-rail is an RF energy-harvesting power-on macro for IHP SG13G2, made for a
battery-less wake-up receiver. From a 900 MHz carrier at -10 dBm it charges the
storage rail VSTORE, raises a trimmed power-good flag PGOOD when VSTORE rises
through 1.10 V, and then closes a load switch that feeds the receiver's rail
VLOAD. It has no clock and no register.

```
 50 ohm    L-match (off chip,                            bond wire 5 nH
 source -> coil Q = 30) -> RFP/RFN -> rect --+-- VSTORE pad ----------- 1 uF store
                                             |                          (off chip)
                                             +-- array   hv NMOS capacitors, NQS channel ESR
                                             +-- core    vref + ladder + comp  --> PGOOD
                                             |           TRIM[4:0] from a fuse bank on VSTORE
                                             +-- lsw     hv PMOS, READY-gated soft start
                                                   |
                                                 VLOAD --> receiver
```

## 1 Results

The table below gives the figures of the first schematic cut. Every figure
comes from a schematic simulation (no layout is drawn yet, and no model
exists yet) and names the corner and the run that made it. RUNS_NOTE

RESULTS_TABLE

Rows that are not met, and parts that are not built, are listed in
`signoff/pending`, which CI prints.

## 2 Blocks

The macro is built from the following hand-written SPICE subcircuits.

| Block  | File                 | Function                                                              |
|--------|----------------------|-----------------------------------------------------------------------|
| rect   | circuits/rect.sp     | Four-stage cross-coupled lv rectifier, NMOS in isolated p-wells        |
| array  | circuits/array.sp    | About 200 pF of long-gate hv NMOS capacitors, contacted on one side   |
| vref   | circuits/vref.sp     | Subthreshold MOS reference (0.47 V), 24 nA bias sink and READY         |
| ladder | circuits/ladder.sp   | rhigh ladder, 5-bit trim with keeper pull-downs, hysteresis segment   |
| comp   | circuits/comp.sp     | Comparator behind hv cascodes, READY-gated PGOOD with active pull-down |
| lsw    | circuits/lsw.sp      | 700 um hv PMOS switch, NAND of PGOOD and READY, rhigh soft start      |
| core   | circuits/core.sp     | The detector core cell: vref, ladder and comp with their wire loads   |
| top    | circuits/pop_rail.sp | The macro top with the ports below                                    |

The macro has the following ports. Every logic level is referred to VSTORE.

| Port      | Direction | Function                                                         |
|-----------|-----------|------------------------------------------------------------------|
| RFP, RFN  | input     | Carrier from the L-match outside the core                        |
| VSTORE    | supply    | Storage rail, 0 to 1.5 V, bonded through 5 nH to a 1 uF store    |
| VSS       | ground    | Substrate and return                                             |
| VLOAD     | output    | Switched rail to the receiver, up to 200 uA                      |
| PGOOD     | output    | High while VSTORE is above the threshold                         |
| TRIM[4:0] | input     | Threshold code. 00000 is the highest threshold (about 1.27 V)    |

The fuse bank that drives TRIM and its trial-code override must run from
VSTORE, never from VLOAD, and must hold TRIM valid before VSTORE reaches
0.9 V without PGOOD or a clock. Each TRIM input has a keeper pull-down, so an
unsensed bank reads 00000 and PGOOD is late, never early. The testbenches
drive TRIM through 100 kohm from VSTORE or VSS.

## 3 Sign-off

`signoff` is a tool that the project needs. It is installed on the machine,
and CI runs `signoff run` whole on each configuration in `signoff/`. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every item that failed stands in `signoff/pending`.

The production trim is the Tcl package in `tcl/poprail`, written as tester
steps (clear PGOOD at 0.80 V, ramp at 0.5 mV/us, five reads of a binary search
and a sixth that keeps the nearer of the two bracketing codes). The powerup,
ripple, rampup and trim benches call it first at every corner and sample.

## 4 Set-up and use

Two commands do all the set-up on a fresh machine that has ngspice, the IHP
SG13G2 kit under `PDK_ROOT` and signoff installed. The first runs the main
job, the whole macro at typical charged through its threshold by the carrier.
The second installs the remaining packages and passes the tests.

```
apt-get install -y tcl make patch && make main
.ci/run
```

`.ci/run` calls the test command `make check`, which checks the generated ring
netlist against its generator, runs the Tcl tests, runs `signoff run` on each
configuration and prints `signoff/pending`. While designing, one bench at one
corner is run with `make sim BENCH=hyst CORNER=tt`.

CI_TIMES
