sunwakemodulator datasheet
==========================

The macro is a fully differential second-order switched-capacitor delta-sigma modulator with a
one-bit output, clocked at 2.56 MHz for a 10 kHz band (OSR 128). The first integrator is a
predictive Nagaraj integrator around a single-stage OTA of about 38 dB gain at tt, which cancels
most of the amplifier's gain error. The second integrator is a forward-Euler stage on a smaller OTA
of the same kind. A
StrongARM comparator with an SR latch drives a one-bit DAC that switches the sampling capacitors
themselves between the two references, so the modulator gain depends on no capacitor ratio.
The decimation filter is not part of the macro.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VINP, VINN
     - analog in
     - differential input, common mode 0.9 V, full scale plus or minus 0.5 V per side
   * - VREFP, VREFN
     - analog in
     - references, 1.4 V and 0.4 V (full scale 1.0 V differential), decoupled at the pin
   * - CLK
     - digital in
     - 2.56 MHz conversion clock, 50% duty
   * - PD
     - digital in
     - power-down, active high, high at power-up; asynchronous entry, synchronised release
   * - DOUT
     - digital out
     - bitstream, launched on the falling CLK edge, to be sampled on the rising edge
   * - VALID
     - digital out
     - high once the wake-up sequence has ended and DOUT carries valid bits
   * - VDDA, VSSA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD, VSSD
     - supply
     - digital supply, same range as VDDA

A DOUT bit of 1 stands for +1 (the input is above the DAC level) and 0 for -1, so the mean of
2 DOUT - 1 over a window is the input in units of the differential reference.

Wake-up and power-down
----------------------

While PD is high the bias, the phase generator and every clock of the macro are stopped, RST
holds both integrators and clears the comparator latch, and VALID is low. PD acts at once,
with or without CLK. PD must be high while the supplies come up, because it is the sequencer's
only reset. After PD falls the sequencer counts rising CLK edges:

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - State
   * - synchroniser
     - 2
     - PD release passes two flops
   * - bias wait
     - 16
     - bias on, clocks of the loop stopped, integrators in reset
   * - reset
     - 8
     - clocks running, integrators and comparator latch held in reset
   * - settle
     - 4
     - loop converting, VALID still low
   * - converting
     - 
     - VALID high

VALID therefore rises on the 30th rising CLK edge after PD falls, 29 to 30 clock periods later
(11.3 to 11.7 us at 2.56 MHz) depending on where in the cycle PD falls, and the
first DAC state after reset is D = 0.

Performance
-----------

The figures below come from the transistor schematic in ngspice (junction areas, no wire
loads), printed by the CI run of commit 1d83c41 on 2026-12-24. The README holds the same run
with every row of the specification.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Bitstream mean error
     - DC input at +0.5 FS, 256 bits after VALID
     - 0%
     - 0%
     - 0%
     - 2%
   * - Wake-up time
     - PD falling to VALID rising with the loop converting, bias from a zero state
     - 11.5 us
     - 11.5 us
     - 11.5 us
     - 20 us
   * - Active power
     - supplies and references, converting
     - 387 uW
     - 247 uW
     - 577 uW
     - 400 uW at tt
   * - Sleep current
     - PD high, supplies only, entered from conversion
     -
     -
     - 0.65 uA
     - 2 uA at ff_hot
   * - Charge-transfer error, first integrator
     - schematic on the macro's bias and phases (the limit applies to the extracted layout)
     - 0.015%
     - 0.063%
     - 0.134%
     - 0.15%
   * - Phase margin, first and second OTA
     - integrating phase
     - 91.2, 90.3 deg
     - 91.7, 91.9 deg
     - 90.9, 90.3 deg
     - 55 deg
   * - Phase margin, reference buffers
     - worst of three, with decoupling and switched plate load
     - 64.9 deg
     - 63.1 deg
     - 65.6 deg
     - 55 deg
   * - Common-mode settling
     - cycles after RST release with a 20 mV VREFN step
     - 2
     - 3
     - 2
     - 8
   * - Bias start-up
     - to 2% of the final current
     - 1.14 us
     - 2.04 us
     - 0.71 us
     - 5 us

VALID rises 11.5 us after PD falls at every corner, and by then both integrators' common modes
and VOCM1, VOCM2 and VY are within 10 mV of their levels (from 7.6 us at tt, 9.1 us at ss_cold and
2.5 us at ff_hot). The charge-transfer limit applies to the extracted first-integrator core, which
reads 0.389%, 0.998% and 0.284% at tt, ss_cold and ff_hot and is not met yet.

The peak SNDR of the specification (80 dB at the worst corner) comes from the behavioural model,
which is not built yet, so no SNDR is given here.

Area
----

The first-integrator core is drawn (``doc/layout_int1.png``) and covers 151,400 um2, DRC clean
and matched by LVS. The rest of the macro is not drawn yet.
