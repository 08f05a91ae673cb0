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
                                             +-- limit   hv shunt, knee near 1.44 V on a ladder tap
                                             +-- core    vref + ladder + comp (drawn)  --> PGOOD
                                             |           TRIM[4:0] from a fuse bank on VSTORE
                                             +-- lsw     hv PMOS, READY-gated soft start
                                                   |
                                                 VLOAD --> receiver
```

## 1 Results

The table below gives the figures of the first schematic cut. Every figure
comes from a schematic simulation (no layout is drawn yet, and no model
exists yet) and names the corner and the run that made it. All figures
below come from one run: CI of 2026-12-25 (`.ci/run`, that is `make check`, on a clean clone,
signoff 1.6c, 01:32 to 02:07 UTC). "Where" is the corner (tt, ss_cold,
ff_hot) and, for mismatch rows, the sample; the source of every figure is
the schematic.

| Row | Limit | Worst figure | Where | Source | Status |
|-----|-------|--------------|-------|--------|--------|
| function_typ | 1.07 to 1.13 V | 1.1258 V | tt | schematic | met |
| function | at least 1 V | 1.156 V | ss_cold | schematic | met |
| ripple | at most 15 mV | 1.3093 mV | ff_hot | schematic | met |
| pgood_steady | at most 0 edges | 0 edges | all three | schematic | met |
| model_agreement | at most 5 % | none | - | model, not built | not measured (pending) |
| delivered_current | at least 13 uA | 31.588 uA | ss_cold | schematic | met |
| efficiency | at least 18 % | 44.113 % | tt | schematic | met (stretch row) |
| threshold_trimmed | at most 30 mV | 7.8617 mV | ss_cold sample 34 | schematic | met |
| threshold_trimmed_tight | at most 15 mV | 7.8617 mV | ss_cold sample 34 | schematic | met (stretch row) |
| trim_range | at least 1 code | 11 codes | ss_cold sample 27 | schematic | met |
| untrimmed_threshold | no limit | 1.0862 V | tt, 3 sigma of 40 samples | schematic | measured (stretch row) |
| pgood_low_rising | at most 10 % | 4.4596 % | ss_cold, 0.1 ms ramp | schematic | met |
| hysteresis | at least 60 mV | 126.98 mV | ff_hot | schematic | met |
| startup | at most 50 us | 36.811 us | ss_cold | schematic | met |
| stability | at most 20 us | 0 us | all three | schematic | met |
| quiescent_current | at most 1 uA | 0.24813 uA | tt | schematic | met |
| pgood_low_slow_charge (project) | at most 10 % | 0.070255 % | ss_cold, 60 ms ramp | schematic | met |
| pgood_low_falling (project) | at most 10 % | 0.049325 % | ff_hot | schematic | met |
| detector_floor (project) | at most 0.80 V | 0.74094 V | ff_hot | schematic | met |
| reference_drift (project) | at most 100 ppm/K | 30.412 ppm/K | ff_hot | schematic | met |
| array_model (project) | at most 20 % | 7.2295 % | ff_hot | schematic | met |
| switch_drop (project) | at most 10 mV | 9.422 mV | ss_cold | schematic | met |
| switch_leakage (project) | at most 50 nA | 2.6327 nA | ff_hot | schematic | met |

Notes on the table, from the same run:

- The specification holds threshold_trimmed, hysteresis, pgood_low_rising
  and quiescent_current to the extracted core. No layout is drawn yet, so
  these rows are judged on the schematic; the drawn core stands in
  `signoff/pending`.
- stability is 0 us because VREF never leaves its 1% band after the 100 mV
  step of VSTORE (refstep).
- The trimmed codes over the 120 samples are 15 to 19 at tt, 17 to 20 at
  ss_cold and 12 to 16 at ff_hot; untrimmed thresholds at code 16 span
  1.056 to 1.154 V over the three corners (3 sigma).
- PGOOD rises at 1.1258 V at tt in the whole macro, 25.8 mV above the trim
  target, because VSTORE climbs at about 5 mV/us on the 5 nF bench store and
  the detector's latency is 2.86 us at tt (hyst). On the tester's slow ramp
  the same trimmed detector (code 17) rose at 1.0999 V in that run: powerup
  started 25 mV below it, at 1.0749 V.
- The ripple run's smallest comparator input margin (margin_mv) is
  103.9 mV at tt, 104.8 mV at ss_cold and 99.0 mV at ff_hot.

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

The drawn core is 684 x 89 um. Its ladder is one common-centroid row of 123
rhigh units with dummies, the comparator's input pair a common-centroid quad
and the reference's matched pairs interdigitated. layout/rules.py measures
LU.b and the wide-metal spacing rules on it.

![drawn core](doc/core_layout.png)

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
10 mV below the read level, and at 0.5 mV/us through it. Five reads binary-search the code and a sixth keeps
the nearer of the two bracketing codes. The powerup, ripple, rampup and
trim testbenches call it first at every corner and sample.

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

Times of the CI run of 2026-12-25 (`.ci/run` on a clean clone, 8 cores,
all eight busy) and of single runs at tt made the same day with only two
runs on the machine. Each time is read from the run folders' file times or
from `/usr/bin/time`.

| Run                               | Time                                  | Budget (architecture)    |
|-----------------------------------|---------------------------------------|--------------------------|
| whole CI (`.ci/run`)              | 34.7 min wall, 261 CPU-min            | 30 min on 8 cores (aim)  |
| powerup, tt, alone (`make main`)  | 21.3 min (1276 s user)                | 15 min                   |
| ripple, tt, alone                 | 17.7 min (1064 s user)                | 15 min                   |
| powerup in CI, tt / ss_cold / ff_hot | 22.7 / 23.1 / 21.6 min             | 15 min                   |
| ripple in CI, tt / ss_cold / ff_hot  | 18.6 / 15.4 / 21.2 min             | 15 min                   |
| trim in CI, one sample            | 57 s on average, 74 s at most (120 samples) | 30 s               |
| rampup in CI, 0.1 ms / 10 and 60 ms ramps | up to 4.9 min / 1.3 to 1.5 min | 1 min                    |
| every other bench in CI           | under 25 s a run                      | 30 s to 1 min            |

The whole CI, the powerup and ripple runs, the trim samples and the
rampup runs are over their budgets; they stand in `signoff/pending`
(ci_time, run_budgets). Each powerup, ripple and rampup run includes its
own trim search of about 35 s. With the carrier on, powerup takes about 35
time steps a carrier cycle under the sign-off's relative tolerance of 1e-4.

