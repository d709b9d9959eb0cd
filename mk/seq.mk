PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

SEQ_BUILD := build/seq
SEQ_RTL := rtl/sunwake_seq.sv
SEQ_WRAPPER := rtl/sunwake_seq_cosim.v
SEQ_PORTS := CLK PD EN_BIAS CLK_EN RST VALID
SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Power-gating and probe cells carry extra supply pins or are not meant for logic.
SEQ_DONT_USE := -dont_use *lpflow* -dont_use *probe*

SEQ_YOSYS_SCRIPT := read_liberty -lib $(SEQ_LIBERTY); \
	read_slang $(SEQ_RTL) --top sunwake_seq; \
	synth -top sunwake_seq -flatten; \
	dfflibmap -liberty $(SEQ_LIBERTY) $(SEQ_DONT_USE); \
	opt_merge; \
	abc -liberty $(SEQ_LIBERTY) $(SEQ_DONT_USE); \
	opt_clean -purge; \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	opt_clean; \
	check -assert; \
	stat -liberty $(SEQ_LIBERTY); \
	write_json $(SEQ_BUILD)/sunwake_seq.json; \
	write_verilog -noattr $(SEQ_BUILD)/sunwake_seq_gates.v

.PHONY: seq seq-cosim seq-gates seq-tools

seq: seq-cosim seq-gates

seq-cosim: $(SEQ_BUILD)/sunwake_seq_cosim.so

seq-gates: $(SEQ_BUILD)/sunwake_seq_gates.spice $(SEQ_BUILD)/sunwake_seq_gates.v

seq-tools:
	@for tool in ngspice verilator yosys; do \
		command -v $$tool >/dev/null || { echo "seq: $$tool is not installed" >&2; exit 1; }; \
	done

# D_COSIM LIBRARY
# vlnggen stops on a stray inputs.h and exits 0 on failure, so it runs in a fresh folder and
# the library itself is checked.
$(SEQ_BUILD)/sunwake_seq_cosim.so: $(SEQ_RTL) $(SEQ_WRAPPER) mk/seq.mk | seq-tools
	verilator --lint-only -Wall --top-module sunwake_seq_cosim $(SEQ_RTL) $(SEQ_WRAPPER)
	rm -rf $(SEQ_BUILD)/cosim
	mkdir -p $(SEQ_BUILD)/cosim
	cd $(SEQ_BUILD)/cosim && ngspice vlnggen $(abspath $(SEQ_RTL)) $(abspath $(SEQ_WRAPPER)) > vlnggen.log 2>&1 \
		&& test -s sunwake_seq_cosim.so \
		|| { tail -n 30 vlnggen.log >&2; echo "seq: vlnggen built no library" >&2; exit 1; }
	cp $(SEQ_BUILD)/cosim/sunwake_seq_cosim.so $@.new
	mv -f $@.new $@

# GATE-LEVEL NETLIST
$(SEQ_BUILD)/sunwake_seq.json $(SEQ_BUILD)/sunwake_seq_gates.v &: $(SEQ_RTL) $(SEQ_LIBERTY) mk/seq.mk | seq-tools
	mkdir -p $(SEQ_BUILD)
	yosys -q -l $(SEQ_BUILD)/yosys.log -p '$(SEQ_YOSYS_SCRIPT)'

$(SEQ_BUILD)/sunwake_seq_gates.spice: $(SEQ_BUILD)/sunwake_seq.json sunwake/gates.py $(SEQ_KIT_SPICE)
	$(PYTHON) -m sunwake.gates $< --top sunwake_seq --ports "$(SEQ_PORTS)" --kit $(SEQ_KIT_SPICE) -o $@
