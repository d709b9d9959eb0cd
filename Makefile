SIGNOFF_CONFIG := signoff/sunwake.toml
PYTHON ?= python3
CORNER ?= tt
# options of signoff run for the sweeps, such as -j 2 on a shared machine
SWEEP_ARGS ?=

.PHONY: all test system slice signoff mismatch crossings wired clean

all: seq layout

include mk/seq.mk
include mk/layout.mk

test:
	$(PYTHON) -m pytest -q tests

# the whole macro converting at one corner
system: seq
	signoff sim $(SIGNOFF_CONFIG) system --corner $(CORNER) --samples 0 --out build/system/$(CORNER)

# run time of 20 conversion cycles: the difference of two runs that stop 20 cycles after the wake-up and at it.
# A slice prints only its run time, so signoff sim fails its rows; the last line fails if either run printed none.
slice: seq
	-SUNWAKE_SLICE_CYCLES=0 signoff sim $(SIGNOFF_CONFIG) system --corner $(CORNER) --samples 0 --out build/slice/$(CORNER)_0
	-SUNWAKE_SLICE_CYCLES=20 signoff sim $(SIGNOFF_CONFIG) system --corner $(CORNER) --samples 0 --out build/slice/$(CORNER)_20
	@for cycles in 0 20; do grep -H sim_seconds build/slice/$(CORNER)_$$cycles/spec/system/$(CORNER)/command.log || exit 1; done

signoff: seq
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build

# sixteen mismatch samples of transfer and pm at tt, and the block benches at the crossings of
# the specification's ranges; not in CI, each writes its table into doc/sweeps
mismatch: seq
	signoff run $(SWEEP_ARGS) benches/sweeps/mismatch.toml; $(PYTHON) -m sunwake.sweeps build/signoff/sunwake-mismatch/report.json doc/sweeps/mismatch.rst

crossings: seq
	signoff run $(SWEEP_ARGS) benches/sweeps/crossings.toml; $(PYTHON) -m sunwake.sweeps build/signoff/sunwake-crossings/report.json doc/sweeps/crossings.rst

# transfer at the three sign-off corners on the schematic with the first drawing's wire loads; not in CI
wired: seq
	signoff run $(SWEEP_ARGS) benches/sweeps/wired.toml; $(PYTHON) -m sunwake.sweeps build/signoff/sunwake-wired/report.json doc/sweeps/wired.rst
