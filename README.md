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
`dac_order`. Every figure below was printed by the CI run of this landing (`.ci/run` on a clean
clone of commit 8dd32d5, 2026-12-23, `build/signoff/sunwake/spec/values.csv`). The same figures,
except `transfer` and the ff_hot gain, were printed before it by
`signoff sim signoff/sunwake.toml BENCH --corner CORNER --samples 0`, and the last column names
those runs (folders under /tmp/lead). tt is 1.8 V and 27 C, ss_cold is ss, 1.62 V and -40 C, ff_hot
is ff, 1.98 V and 85 C. Every figure comes from the transistor schematic, with junction areas and
estimated wire loads, since nothing is drawn yet.

| row | figure (bench) | limit | tt | ss_cold | ff_hot | status (run) |
|---|---|---|---|---|---|---|
| conversion_tt, conversion | mean error of 256 bits at +0.5 FS, % (`system`) | 2 | 0.78 | 0.78 | 0.78 | met (sysC) |
| conversion_mismatch | the same, 4 mismatch samples at tt, % (`system`) | 2 | 0 to 0.78 | | | met (CI only); the samples drew 343 to 408 uW |
| wake | PD release to VALID with the loop converting, us (`system`) | 20 | 11.50 | | 11.50 | open at ss_cold: the second integrator's common mode settles 7.4 us after VALID (sysC) |
| active_power | supplies and references during conversion, uW (`system`) | 400 (tt) | 385.7 | 246.5 | 574.1 | met at tt, 3.6% margin (sysC) |
| transfer | first-integrator charge-transfer error, % (`transfer`) | 0.15 | 0.181 | 0.161 | 0.228 | open, and only on the schematic (CI only; before the refresh capacitors went to 0.25 pF, trB read 0.177, 0.147 and 0.216) |
| sleep | supply current after PD, uA (`sleep`) | 2 (ff_hot) | | | 0.65 | met, after 273 uA of VDDA in conversion (slC) |
| pm_int1 | phase margin, first OTA, degrees (`pm`) | 55 | 92.3 | 92.7 | 92.4 | met (pmC) |
| pm_int2 | phase margin, second OTA, degrees (`pm`) | 55 | 89.3 | 89.9 | 89.3 | met (pmC) |
| pm_buffers | phase margin of the reference buffers, worst of three, degrees (`pm`) | 55 | 64.9 | 63.1 | 65.6 | met (pmC) |
| cm_settle | CM settling of both OTAs after a 20 mV VREFN step at RST release, cycles (`cmfb`) | 8 | 4 | 21 | 4 | open at ss_cold (cmC) |
| bias_start | bias start to 2% of final current, us (`bias`) | 5 | 1.14 | 2.04 | 0.71 | met |
| ota_gain | first OTA DC gain at +-0.4 V differential output, dB (`gain`) | 35 | 38.5 | 40.3 | 35.9 | met (CI only) |
| switch_stress | worst voltage across a sampling-switch device, V (`stress`) | 1.98 (ff_hot) | | | 2.011 | open (stC) |
| dac_order | integrator switch to DAC plate switch closing, ns (`dac`) | 0.5 | 2.61 | 4.55 | 1.76 | met |
| seq_bench | sequencer bench failures (`seq_bench`, Icarus) | 0 | 0 | | | met |
| seq_reset | unknown outputs in reset (`seq_reset`, Icarus) | 0 | 0 | | | met |
| agreement | model against transistors, % | 1.5 | | | | open: the model is not built |
| sndr, sndr_stretch | peak SNDR from the model, dB | 80, 86 | | | | open: the model is not built |
| seq_route, seq_setup, seq_hold, seq_derate | sequencer through the stock flow | | | | | open: the flow script is not written |

Beside the rows, `system` prints the DAC timing margins. D moves 3.6 ns after PH2 falls and has
settled 2.4 ns before PH1 rises at tt (8.0 ns and 5.2 ns at ss_cold, 2.6 ns and 1.8 ns at
ff_hot). It also prints the settling time of each common mode and reference level against the
bias cell's unloaded levels: at tt both integrators' common modes and VOCM1, VOCM2 and VY are
within 10 mV from 7.6 us after PD release, before VALID at 11.5 us.

What is still open is listed in `signoff/pending`, including the findings of the second design
review (R1 to R13 in `doc/design_review.rst`) that are not fixed yet. The first-integrator layout,
the behavioural model, the sequencer flow and three of the four planted faults are not built yet.

## Run time

The whole-macro transient (`system`, wake-up and 256 bits) is the longest run. With a 20 ns print
step it took 1650 s at tt, 1803 s at ss_cold and 1593 s at ff_hot (sysC, three runs at a time on
8 cores with other benches beside them). The bench allows 80 minutes. A 20-cycle slice of
conversion is timed by `make slice CORNER=tt`.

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
writes its table into `doc/sweeps/`.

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
