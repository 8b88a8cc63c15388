CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/musbiquad.toml
PYTHON ?= python3
CORNER ?= tt
BENCHES := ac halves trim thd noise wake supply step psrr ivloop vi

.PHONY: deps test pytest signoff crossings lock layout layout-png $(BENCHES) clean

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest

# one bench of the whole filter at one corner, while designing
$(BENCHES): deps layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

pytest: deps
	$(PYTHON) -m pytest -q tests

# only SIGNOFF PASS is signed off; OPEN means every failure is pending
signoff: deps layout
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

test: pytest signoff

# outside CI: every bench at the pairings signoff's corners leave out, recorded in doc/crossings.txt
crossings: deps
	$(PYTHON) -m musbiquad.crossings

# drawn core, written to build/layout
layout:
	cd layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc core.tcl

# picture of the drawn core, from the gds that signoff extract writes
layout-png: layout
	signoff extract signoff/core.toml
	$(PYTHON_EXE) layout/png.py build/extracted/core.gds doc/core_layout.png

lock:
	signoff lock

clean:
	rm -rf build
