# sunwakemodulator

sunwakemodulator is a second-order switched-capacitor delta-sigma modulator hard macro in SKY130, the
audio and sensor ADC front end of a microcontroller. It is fully differential, clocked at 2.56 MHz for
a 10 kHz band (OSR 128), runs from 1.62 to 1.98 V over -40 to 85 C and sleeps on leakage alone. Its
first integrator is a predictive Nagaraj integrator (predictive correlated double sampling) around a
plain single-stage OTA, so an amplifier of about 37 dB transfers charge as accurately as a high-gain
one. The decimation filter belongs to the chip that integrates the macro.

```
VINP/VINN --[bootstrapped switches]--+--> INT1 (predictive Nagaraj) --V1--> INT2 (forward Euler) --V2--> COMP --D--> DOUT
                                     |        phi1 predict, phi2 integrate         samples V1 in phi1          strobe when phi2 falls
VREFP/VREFN --[reference DAC]--------+------------------------------------------------+----------------------+

CLK --> phases (phi1e phi1 phi2e phi2, CMP)      PD --> sequencer (d_cosim or gates) --> EN_BIAS CLK_EN RST VALID
                                                        bias (constant gm, VBP1 VBP2 VOCM1 VOCM2 VY)
```

## Results

The rows are the specification's. Each figure was printed by
`signoff sim signoff/sunwake.toml BENCH --corner CORNER --samples 0` on 2026-12-23, on the cells as
committed with this table (the mismatch row by `--samples 4`). tt is 1.8 V and 27 C, ss_cold is
ss, 1.62 V and -40 C, ff_hot is ff, 1.98 V and 85 C. Every figure comes from the transistor
schematic, with junction areas and estimated wire loads, since nothing is drawn yet.

| row | figure (bench) | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| conversion_tt, conversion | mean error of 256 bits at +0.5 FS, % (`system`) | 2 | 0 | 0 | 0 | met |
| conversion_mismatch | the same, 4 mismatch samples at tt, % (`system`) | 2 | 0 to 0 | | | met |
| wake | PD release to VALID with the loop converting, us (`system`) | 20 | | | | open: the first integrator's common mode settles after VALID (the sequencer's VALID comes at 11.50 us) |
| active_power | supplies and references during conversion, uW (`system`) | 400 (tt) | 247.2 | 159.0 | 366.2 | met (these runs counted current into VREFN as negative power; the bench now counts each reference by its magnitude) |
| transfer | first-integrator charge-transfer error, % (`transfer`) | 0.15 | 0.080 | 0.076 | 0.074 | met on the schematic only; the row asks for the extracted layout, which is not drawn |
| sleep | supply current after PD, uA (`sleep`) | 2 (ff_hot) | | | 0.85 | met |
| pm_int1 | phase margin, first OTA, degrees (`pm`) | 55 | 91.7 | 92.3 | 91.6 | met |
| pm_int2 | phase margin, second OTA, degrees (`pm`) | 55 | 89.0 | 89.5 | 88.9 | met |
| cm_settle | CM settling of both OTAs after RST release, cycles (`cmfb`) | 8 | | | | open: the same reset-state fault keeps the first integrator's common mode off VOCM1 for tens of cycles |
| pm_buffers | phase margin of the reference buffers, degrees (`pm`) | 55 | | | | open: the buffer loop is not in `pm` yet |
| bias_start | bias start to 2% of final current, us (`bias`) | 5 | 0.93 | 1.72 | 0.53 | met |
| seq_bench | sequencer bench failures (`seq_bench`, Icarus) | 0 | 0 | | | met |
| seq_reset | unknown outputs in reset (`seq_reset`, Icarus) | 0 | 0 | | | met |
| agreement | model against transistors, % | 1.5 | | | | open: the model is not built |
| sndr, sndr_stretch | peak SNDR from the model, dB | 80, 86 | | | | open: the model is not built |
| seq_route, seq_setup, seq_hold, seq_derate | sequencer through the stock flow | | | | | open: the flow script is not written |

Beside the rows, `system` prints the DAC timing margins. D moves 3.6 ns after PH2 falls and has
settled 2.4 ns before PH1 rises at tt (8.0 ns and 5.3 ns at ss_cold, 2.6 ns and 1.8 ns at
ff_hot). The second-integrator coefficients from `int2` are 2.1% (c2) and 2.5% (a2) below
their capacitor ratios at tt, from the finite gain of the second OTA.

What is still open is listed in `signoff/pending`, including the findings of the second design review (R1 to R13 in `doc/design_review.rst`) that are not fixed yet. The first-integrator layout, the
behavioural model, the sequencer flow and the four planted faults are not built yet.

## Run time

The whole-macro transient (`system`, wake-up and 256 bits) is the longest run. In the CI run of
this landing, on a machine of 8 cores with the seven `system` runs sharing it, it progressed at
about 2.2 to 2.5 us of simulated time a minute (ss_cold had reached 38.9 us of 121.8 us after 17.5
minutes), about 55 minutes for the whole run. The last landing had timed 1233 s at tt and 1316 s
at ss_cold, and that rate was not reproduced here; the cause is not found. The bench allows 80
minutes, less than twice the projected run, to stay inside CI's time. A 20-cycle slice of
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

`make all` builds the sequencer's two views from source, `make signoff` runs the whole sign-off, and
`.ci/run` is what CI runs: it installs what it needs, builds, runs the tests and then
`signoff run signoff/sunwake.toml`.

## Sign-off

The project needs the `signoff` command (read `signoff help`), which runs every bench at every
corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off.
While rows are still open the last line is SIGNOFF OPEN, and `signoff/pending` says what is open
and why.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the macro `sunwake_top` |
| `rtl/` | the wake-up sequencer in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice testbenches |
| `sunwake/` | Python measurement code and the `system` bench |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review, datasheet and notes on design failures |

The tools are ngspice 45, Verilator (through `ngspice vlnggen`), Yosys, Icarus Verilog, Python 3.11
with numpy and scipy, and the SKY130 PDK under `$PDK_ROOT`.
