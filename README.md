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
                                             +-- limit   hv shunt, knee near 1.45 V on a ladder tap
                                             +-- core    vref + ladder + comp (drawn)  --> PGOOD
                                             |           TRIM[4:0] from a fuse bank on VSTORE
                                             +-- lsw     hv PMOS, READY-gated soft start
                                                   |
                                                 VLOAD --> receiver
```

## 1 Results

The table below gives every row of the specification and the project's own
rows with the worst figure over tt, ss_cold and ff_hot (and over 40
mismatch samples where the row has them) and the typical figure at tt. It is
generated from one CI run by doc/characteristics.tcl, which also writes it,
with the open items, into the datasheet (doc/datasheet.rst). The source
column says whether a figure comes from the extracted core (capacitance
only, with the other blocks as schematics), from schematics alone or from
the Verilog-A model.

<!-- results begin -->
<!-- results end -->

Notes on the table, from the same run unless named:

- The drawn core passes DRC in the kit's deck and matches LVS, and the
  project's rule script (LU.b and the wide-metal spacing rules) finds no
  violation on it. The comparator fault, drawn again into the layout, is
  caught on the hysteresis row, and the layout fault is caught by LVS.
- limiter_current is negative because above its knee the limiter sinks
  more than the carrier delivers into a rail held at 1.50 V.
- The trimmed codes over the 120 samples span 14 at ff_hot to 20 at
  ss_cold. powerup started the carrier 2 mV below the tester's threshold
  and ran it for 6.5 us at tt, 10.0 us at ss_cold and 5.0 us at ff_hot.
- The comparator's input offset is 2.06 mV sigma at worst (ss_cold, 40
  samples, `make offset`, schematic), and comparator_margin holds three
  times its 3 sigma.
- Each block's shortest testbench meets its rows at the crossings of the
  specified ranges (doc/crossings.rst, `make crossings` of 2026-12-25).

Rows that are not met, and parts that are not built, are listed in
`signoff/pending`, which CI prints.

## 2 Blocks

The macro is built from the following hand-written SPICE subcircuits. The
detector core is drawn by layout/core.tcl from the kit's Magic device
generators; every other block is simulated as its schematic.

| Block  | File                 | Function                                                                 |
|--------|----------------------|--------------------------------------------------------------------------|
| rect   | circuits/rect.sp     | Four-stage cross-coupled lv rectifier, NMOS in isolated p-wells           |
| array  | circuits/array.sp    | About 200 pF of long-gate hv NMOS capacitors, contacted on one side      |
| limit  | circuits/limit.sp    | hv shunt limiter, an lv pair comparing LTAP with VREF on its own bias sink |
| vref   | circuits/vref.sp     | Subthreshold MOS reference (0.47 V), bias sinks and READY                 |
| ladder | circuits/ladder.sp   | rhigh ladder, 5-bit trim, TRIM keepers cleared until READY, hysteresis   |
| comp   | circuits/comp.sp     | Comparator behind hv cascodes, READY-gated PGOOD with active pull-down    |
| lsw    | circuits/lsw.sp      | 700 um hv PMOS switch, gate held to VSTORE by a MIM, rhigh soft start    |
| core   | circuits/core.sp     | The drawn detector cell: vref, ladder and comp                           |
| top    | circuits/pop_rail.sp | The macro top with the ports below                                       |
| model  | model/pop_rail.va    | Verilog-A model of the macro, fitted at each corner by the model testbench |

The drawn core is 684 x 89 um. Its ladder is one common-centroid row of 123
rhigh units with dummies, the comparator's input pair a common-centroid quad
and the reference's matched pairs interdigitated. layout/rules.py measures
LU.b and the wide-metal spacing rules on it.

![drawn core](doc/core_layout.png)

The model testbench (benches/model.tcl) simulates the blocks at the run's
corner, fits the model's parameters from those runs, compares the model with
the transistor rectifier at 1.20 V and -10 dBm, and charges the 1 uF store
from 0 V with the model, past PGOOD to the limiter. `make model` compiles the
model with OpenVAF into build/model. The datasheet, doc/datasheet.rst, gives
the fitted parameters.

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
0.9 V without PGOOD or a clock. Each TRIM input is cleared by a pull-down
until READY and then held by a keeper, so an unsensed bank reads 00000 and
PGOOD is late, never early. A bank that leaks 12 nA into every pin (100 Mohm
to VSTORE) still reads 00000 at ff_hot. The testbenches
drive TRIM through 100 kohm from VSTORE or VSS.

## 3 Sign-off

`signoff` is a tool that the project needs. It is installed on the machine,
and CI runs `signoff run` whole on each configuration in `signoff/`:
pop_rail.toml (kind models, every row of the specification and the project's
own rows, with the core as its extracted layout, capacitance only) and
core.toml (kind analog: DRC, LVS and extraction of the drawn core, its own
rows and the planted layout fault). Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that
failed stands in `signoff/pending`.

The production trim is the Tcl package in `tcl/poprail`, written as tester
steps. The part is powered once and held until READY. Each probe lowers
VSTORE to 0.88, 0.80 and 0.76 V in turn until PGOOD reads low (a power
cycle is the last resort), unless PGOOD already reads low at an unchanged
code. It then ramps at 50 mV/us and, for the last 20 mV, at 5 mV/us to
10 mV below the read level, and at 0.5 mV/us to it. A probe ends as soon
as PGOOD rises. Five reads
binary-search the code and a sixth keeps the nearer of the two bracketing
codes. The powerup, ripple, rampup and
trim testbenches call it first at every corner and sample.

## 4 Set-up and use

Two commands do all the set-up on a fresh machine that has ngspice, OpenVAF,
Magic, Netgen, KLayout, the IHP SG13G2 kit under `PDK_ROOT` and signoff installed. The first runs the main
job, the whole macro at typical charged through its threshold by the carrier.
The second installs the remaining packages and passes the tests.

```
apt-get install -y tcl make patch && make main
.ci/run
```

The datasheet's curves are made outside CI by `make curves`, which also
needs gnuplot (`apt-get install -y gnuplot-nox`).

`.ci/run` calls the test command `make check`, which checks the generated ring
netlist against its generator, runs the Tcl tests and the rule script's
tests, draws the core, runs layout/rules.py on it, runs `signoff run` on each
configuration and prints `signoff/pending`. It ends with its wall and CPU
time. While designing, one bench at one corner is run with
`make sim BENCH=hyst CORNER=tt`. Outside CI, `make offset` measures the
comparator's offset over 40 mismatch samples a corner, `make crossings`
runs each block's shortest testbench at the crossings of the specified
ranges (doc/crossings.rst) and `make limitstep` runs the limiter's
settling at 0 dBm.

## 5 Run times

The CI run of 2026-12-25 above took 33.0 min on 8 cores and 219.6 CPU-min
(13110 s user and 67 s system, from `time` around `make check` in
`.ci/run`). A second CI run, on commit b2f1a09 (documents, a renamed test
case and an unused Tcl step removed), passed the same way in 38.3 min and
255.9 CPU-min (15275 s user, 78 s system). Both are over the 150 CPU-min
budget, so a machine of 2 cores would need 110 to 128 min, and ci_time
stands in `signoff/pending`. The
table gives the time that each testbench's runs took in that run, read from
their folders' file times while all eight cores were busy, so each figure is
wall time under load, near its CPU time.

| Testbench | Runs | Time in CI, all runs | Longest run | Budget of one run |
|-----------|------|----------------------|-------------|-------------------|
| ripple    | 3    | 67.3 min             | 25.7 min    | 12 min            |
| powerup   | 3    | 57.7 min             | 26.4 min    | 15 min            |
| trim      | 120  | 54.8 min             | 0.6 min     | 20 s (schematic core) |
| limit     | 3    | 22.6 min             | 7.6 min     | 1 min             |
| rampup    | 9    | 5.1 min              | 0.8 min     | 1.5 min           |
| every other testbench | 39 | 12.2 min      | 1.1 min       | 30 s to 1 min   |

Run alone at tt on the extracted core, powerup took 17.0 CPU-min, ripple
18.8 CPU-min and a trim sample 26 s (signoff sim of 2026-12-25). The carrier
takes about 35 time steps a cycle and the running ring about 60000 steps in
its 0.4 us, and the tester's slow ramps through the comparator's edges need
the tightened truncation tolerance (see the attempts on time-step stalls).
