SIGNOFF_CONFIG := signoff/sunwake.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all test system signoff clean

all: seq

include mk/seq.mk

test:
	$(PYTHON) -m pytest -q tests

# the whole macro converting at one corner
system: seq
	signoff sim $(SIGNOFF_CONFIG) system --corner $(CORNER) --out build/system/$(CORNER)

signoff: seq
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
