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

Every figure below comes from the transistor schematic in ngspice through `signoff`, unless the
source column says otherwise. Nothing is drawn or extracted yet, and the behavioural model is not
built yet. Limits are the specification's.

RESULTS_TABLE

## Commands

The whole macro converting at the typical corner (wake-up from a zero state, then 256 bits of a DC
input at +0.5 of full scale):

    make system CORNER=tt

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
