Sequencer logic failures
========================

vlnggen rejected a Verilator option
-----------------------------------

``ngspice vlnggen --top-module sunwake_seq_cosim ...`` stopped with "unrecognized option",
because ngspice parses every argument that starts with a dash as its own. The build now passes
only the two source files, and Verilator finds the wrapper as the one uninstantiated module. A
separate ``verilator --lint-only -Wall --top-module sunwake_seq_cosim`` run names the top and
stops the build on any lint warning.

vlnggen reported success without a library
------------------------------------------

vlnggen ends with ``quit`` whatever Verilator returns, so ngspice exits 0 after a syntax
error. The make rule now checks that ``sunwake_seq_cosim.so`` was written and prints the tail
of ``vlnggen.log`` when it was not.

Yosys found outputs with no driver
----------------------------------

``check -assert`` failed on EN_BIAS, CLK_EN, RST and VALID after mapping, because the kit
cells were unknown modules with no port directions. The Liberty is now read first with
``read_liberty -lib``.

abc picked power-gating cells
-----------------------------

abc used ``lpflow_inputiso1p`` and ``lpflow_isobufsrc`` cells, which are meant for power
domains and not for plain logic. The ``*lpflow*`` and ``*probe*`` cells are now excluded in
``dfflibmap`` and ``abc``.

One PD inverter per flop
------------------------

``dfflibmap`` placed its own inverter on PD ahead of every active-low reset pin, which gave
ten ``clkinv_1`` cells on PD (more leakage in sleep and more load on the pin). An ``opt_merge``
after ``dfflibmap`` leaves one inverter before ``abc`` runs.

Tie cell output left open
-------------------------

The first converter stopped at the unused LO pin of ``conb_1``. An output pin that the netlist
leaves unconnected now gets a net of its own (``nc_<cell>_<pin>``), while an open input
still fails.

Reset test and the time-zero race
---------------------------------

With PD set by a declaration initialiser (``logic PD = 1``), Icarus creates no event at time
zero, so every asynchronously reset flop stayed unknown and the reset test reported 12
unknown outputs against a correct design. The reset test drives PD with a nonblocking
assignment at time zero, so every flop sees the rising edge. The RTL needs no change.

Gate-level checks too early after PD
------------------------------------

The benches first checked the outputs 1 ns after PD (0.1 ns in the reset test). The kit's
unit-delay models need two gate delays from PD to a flop output, so the gate-level run
failed 32 checks. Both benches now allow 5 ns from PD to the outputs.

Counter width tied to the bias wait
-----------------------------------

The step counter width came from the bias wait alone, so a reset or settle count longer
than 16 cycles would have wrapped. The width now comes from the longest of the three counts.
