# sunwakemodulator

sunwakemodulator is a second-order switched-capacitor delta-sigma modulator hard macro in SKY130, the
audio and sensor ADC front end of a microcontroller. It is fully differential, clocked at 2.56 MHz for
a 10 kHz band (OSR 128), runs from 1.62 to 1.98 V over -40 to 85 C and sleeps on leakage alone. Its
first integrator is a predictive Nagaraj integrator (predictive correlated double sampling) around a
plain single-stage OTA, which cancels most of the gain error of an amplifier of about 38 dB. The decimation filter belongs to the chip that integrates the macro.

```
VINP/VINN --[bootstrapped switches]--+--> INT1 (predictive Nagaraj) --V1--> INT2 (forward Euler) --V2--> COMP --D--> DOUT
                                     |        phi1 predict, phi2 integrate         samples V1 in phi1          strobe when phi2 falls
VREFP/VREFN --[reference DAC]--------+------------------------------------------------+----------------------+

CLK --> phases (phi1e phi1 phi2e phi2, CMP)      PD --> sequencer (d_cosim or gates) --> EN_BIAS CLK_EN RST VALID
                                                        bias (constant gm, VBP1 VBP2 VOCM1 VOCM2 VY)
```

## Results

The rows are the specification's, plus the project's own rows `ota_gain`, `switch_stress` and
`dac_order` and the first DAC states. Every figure below was printed by the CI run of commit
1d83c41 (`.ci/run` on a clean clone with an empty HOME, 2026-12-24, 2100 s,
`build/signoff/sunwake/spec/values.csv` and the `system` logs, SIGNOFF OPEN with 19 of 26 spec
items passed). tt is 1.8 V and 27 C, ss_cold is ss, 1.62 V and -40 C, ff_hot is ff, 1.98 V and 85 C.
Every figure comes from the transistor schematic with junction areas and without wire loads.
The drawn core is judged by `signoff/sunwake_int1.toml`, below the table.

| row | figure (bench) | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| conversion_tt, conversion | mean error of 256 bits at +0.5 FS, % (`system`) | 2 | 0 | 0 | 0 | met |
| conversion_mismatch | the same, 4 mismatch samples at tt, % (`system`) | 2 | 0.78 | | | met (0.78, 0, 0.78, 0.78); the samples drew 345 to 409 uW |
| wake | PD release to VALID with the loop converting, us (`system`) | 20 | 11.50 | 11.50 | 11.50 | met |
| active_power | supplies and references during conversion, uW (`system`) | 400 (tt) | 387.4 | 247.1 | 577.3 | met at tt, 3.2% margin |
| transfer | first-integrator charge-transfer error, % (`transfer`) | 0.15 | 0.015 | 0.063 | 0.134 | met on the schematic; 0.389%, 0.998% and 0.284% on the extracted core |
| sleep | supply current after PD, uA (`sleep`) | 2 (ff_hot) | | | 0.65 | met, after 275.4 uA of VDDA in conversion |
| pm_int1 | phase margin, first OTA, degrees (`pm`) | 55 | 91.2 | 91.7 | 90.9 | met |
| pm_int2 | phase margin, second OTA, degrees (`pm`) | 55 | 90.3 | 91.9 | 90.3 | met |
| pm_buffers | phase margin of the reference buffers, worst of three, degrees (`pm`) | 55 | 64.9 | 63.1 | 65.6 | met |
| cm_settle | CM settling of both OTAs after a 20 mV VREFN step at RST release, cycles (`cmfb`) | 8 | 2 | 3 | 2 | met |
| bias_start | bias start to 2% of final current, us (`bias`) | 5 | 1.14 | 2.04 | 0.71 | met |
| ota_gain | first OTA DC gain at +-0.4 V differential output, dB (`gain`) | 35 | 38.6 | 40.3 | 36.0 | met |
| switch_stress | worst voltage across a sampling-switch device, V (`stress`) | 1.98 (ff_hot) | | | 1.986 | open after three recorded attempts; PG lifted through xpgstart at ff_hot, BOT dips at turn-on at the ff_cold crossing (1.991 V) |
| dac_order | integrator switch to DAC plate switch closing, ns (`dac`) | 0.5 | 2.61 | 4.55 | 1.76 | met |
| first_dac_state, first_dac_state_mismatch | DAC level of the first PH2 after RST falls (`system`) | -1 | -1 | -1 | -1 | met at the three corners and in the four samples; the former comparator read +1 at every corner (CI run of 7637622) |
| second_dac_state | DAC level of the second PH2 after RST falls (`system`) | +1 | +1 | +1 | +1 | met |
| seq_bench | sequencer bench failures (`seq_bench`, Icarus) | 0 | 0 | | | met |
| seq_reset | unknown outputs in reset (`seq_reset`, Icarus) | 0 | 0 | | | met |
| agreement | model against transistors, % | 1.5 | | | | open: the model is not built |
| sndr, sndr_stretch | peak SNDR from the model, dB | 80, 86 | | | | open: the model is not built |
| seq_route, seq_setup, seq_hold, seq_derate | sequencer through the stock flow | | | | | open: the flow script is not written |

Beside the rows, `system` prints the DAC timing margins. D moves 3.6 ns after PH2 falls and has
settled 2.4 ns before PH1 rises at tt (8.0 ns and 5.6 ns at ss_cold, 2.6 ns and 1.8 ns at
ff_hot). It also prints the settling time of each common mode and reference level against the
bias cell's unloaded levels. Every level is within 10 mV from 7.6 us after PD release at tt, from
9.1 us at ss_cold and from 2.5 us at ff_hot, before VALID at 11.5 us.

The drawn first-integrator core (`layout/sunwake_int1.tcl`, `doc/layout_int1.png`) passes DRC in
the kit's KLayout deck and Magic's full rules, and LVS, and covers 151,400 um2. On its extracted
netlist `transfer` reads 0.389%, 0.998% and 0.284% at tt, ss_cold and ff_hot, against 0.015%,
0.063% and 0.134% on the schematic (CI run of commit 1d83c41). The loop settles too slowly on the
wiring capacitance, and the TA plates reach X and F (`doc/failures/layout.rst`). The whole-macro
benches therefore still simulate the schematic.

`make wired` runs `transfer` at the three corners on bench copies of the first integrator and its
amplifier that carry the first drawing's extracted ground capacitance on the outputs, X, F and the
amplifier inputs (1.58 pF on the P side and 1.75 pF on the N side, from CI's extraction of commit
7637622). The redesign must hold 0.10% on these copies before it is drawn again. The figures below
are from `make wired` at commit 72e018f, the schematic's tt from `signoff sim` at the same commit,
and the other schematic and extracted figures from the CI raw files of 7637622 read by the same
post. The time constant is V1's PH2 settling and the feedback factor is the slope of the amplifier
input against the output over the same tail.

| corner | error, %: schematic / wired / extracted | PH2 time constant, ns | feedback factor |
|---|---|---|---|
| tt | 0.015 / 0.178 / 0.385 | 14.8 / 21.3 / 23.8 | 0.466 / 0.394 / 0.378 |
| ss_cold | 0.063 / 0.510 / 0.984 | 17.4 / 24.0 / 26.6 | 0.493 / 0.423 / 0.406 |
| ff_hot | 0.134 / 0.137 / 0.284 | 12.9 / 19.2 / 21.6 | 0.433 / 0.361 / 0.346 |

What is still open is listed in `signoff/pending`. The behavioural model, the sequencer flow and
the model and logic faults are not built yet.

## Run time

CI on a clean clone with an empty HOME took 35.0 minutes (2100 s) for commit 1d83c41 on 8 cores,
with two or three other simulations on the machine for its first 13 minutes. That is over the
30 minutes that CI aims at. The seven whole-macro runs (`system`, wake-up and 256 bits, three
corners and four mismatch samples) start together and took 20 to 23 minutes. `transfer` runs its
corners one after another beside them. `cmfb` (6 to 7 minutes, 130 cycles) can start only when the
`system` runs have ended, and the planted dead-CMFB fault then runs `cmfb` again (7 minutes), so
those three runs set the wall time. The drawn core's sign-off runs niced beside the macro's and
ended at 30 minutes. With `cmfb` judging 40 cycles in place of the 100 that its review item asks
for, the same CI took 29.5 minutes (commit da1f125), and that window was taken back.

The `system` deck runs KLU with device bypass, and `cmfb`, `sleep` and `transfer` run KLU. Device
bypass moved the `transfer` and `cmfb` figures, and looser time-step control moved the whole-macro
figures, so neither is used there (doc/failures/support.rst). A 20-cycle slice of conversion can be
timed with `make slice CORNER=tt`.

## Commands

The whole macro converting at the typical corner (wake-up from a zero state, then 256 bits of a DC
input at +0.5 of full scale):

    make system CORNER=tt

Until the behavioural model is built, this command prints every figure of the run and then ends
with `make: *** Error 1`, because the agreement row has no figure yet. The figures above that line
are the run's. `signoff run` lists the same row in `signoff/pending` and does not fail on it.

The tests (measurement code):

    make test

`make all` builds the sequencer's two views from source and the first-integrator core's GDS
(`make layout`, from `layout/sunwake_int1.tcl` in Magic), `make signoff` runs the whole sign-off of
the macro, and `.ci/run` is what CI runs: it installs what it needs, builds, runs the tests and
then runs `signoff run signoff/sunwake.toml` and `signoff run signoff/sunwake_int1.toml` side by
side. The second one judges the drawn core (DRC, LVS, extraction, `transfer` on the extracted
netlist and the planted layout fault), and its log is printed last. `make layout-png` renews
`doc/layout_int1.png` from the built GDS.

Two sweeps are not in CI: `make mismatch` (sixteen mismatch samples of `transfer` and `pm` at tt)
and `make crossings` (the block benches at the crossings of the specification's ranges). Each
writes its table into `doc/sweeps/`. The first crossings run met `pm`, `cmfb` and `bias` at all
five crossings. `transfer` gave a figure only at ff_cold, because its deck takes its plate times
from the supply alone, and `stress` read up to 1.991 V (`doc/failures/integrators.rst`).

## Sign-off

The project needs the `signoff` command (read `signoff help`), which runs every bench at every
corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off.
While rows are still open the last line is SIGNOFF OPEN, and `signoff/pending` says what is open
and why.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the macro `sunwake_top` |
| `layout/` | the Magic script that draws the first-integrator core, and its picture script |
| `rtl/` | the wake-up sequencer in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice testbenches |
| `sunwake/` | Python measurement code and the `system` bench |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review, datasheet and notes on design failures |

The tools are ngspice 45, Verilator (through `ngspice vlnggen`), Yosys, Icarus Verilog, Python 3.11
with numpy and scipy, and the SKY130 PDK under `$PDK_ROOT`.
