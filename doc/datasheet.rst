sunwakemodulator datasheet
==========================

The macro is a fully differential second-order switched-capacitor delta-sigma modulator with a
one-bit output, clocked at 2.56 MHz for a 10 kHz band (OSR 128). The first integrator is a
predictive Nagaraj integrator, so its single-stage OTA of about 40 dB gain transfers charge with
an error below 0.1%. The second integrator is a forward-Euler stage on the same OTA cell. A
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
     - power-down, active high; asynchronous entry, synchronised release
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
with or without CLK. After PD falls the sequencer counts rising CLK edges:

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

VALID therefore rises on the 30th rising CLK edge after PD falls (11.7 us at 2.56 MHz), and the
first DAC state after reset is D = 0.

Performance
-----------

RESULTS_TABLE

Area
----

The macro is not drawn yet, so no area is given. The plan's estimate for the first integrator
core is 250 um by 250 um.
