CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/musbiquad.toml
PYTHON ?= python3
CORNER ?= tt
JOBS ?= 6
VCM_LEVELS := 1.5,1.6,1.65,1.7,1.8,1.9,2.0,2.1
BENCHES := ac halves trim firmware_trim thd noise wake adc supply step psrr ivloop bias_dac output_stage output_stage_drive vi cascode

.PHONY: deps matplotlib test pytest signoff crossings vcm-range model-records mismatch adc-capacitance thd-frequency datasheet firmware-constants lock layout layout-png model $(BENCHES) clean

# pip where the interpreter takes it, the distribution's packages where it is
# externally managed
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest || \
	  { apt-get update -q && apt-get install -y -q python3-numpy python3-scipy python3-pytest; }

# one bench of the whole filter at one corner, while designing
$(BENCHES): deps layout model
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

pytest: deps
	$(PYTHON) -m pytest -q tests

# only SIGNOFF PASS is signed off; OPEN means every failure is pending
signoff: deps layout model
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

test: pytest signoff

# outside ci: every row at the pairings that the sign-off corners leave out,
# recorded with its failures in doc/crossings.md
crossings: deps layout
	signoff run crossings/musbiquad.toml --only spec -j $(JOBS); status=$$?; \
	  $(PYTHON) -m musbiquad.record crossings build/signoff/musbiquad-crossings/spec doc/crossings.md && exit $$status

# outside ci: thd over vcm at the three corners, recorded in doc/vcm_range.md
# rows miss at the ends of the sweep by design, so the record judges completeness
vcm-range: deps layout
	-signoff sim $(CONFIG) thd --corner tt,ss_cold,ff_hot --at vcm=$(VCM_LEVELS) --samples 0 -j $(JOBS) --out build/vcm_range
	$(PYTHON) -m musbiquad.record vcm build/vcm_range/spec doc/vcm_range.md

# outside ci: thd over amplitude and tone, and the noise spectrum, from the
# verilog-a model with the parameters that the model bench derives at each
# corner, recorded in doc/model_records.md
DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot

model-records: deps layout model
	-signoff sim $(CONFIG) model --corner $(DATASHEET_CORNERS) --samples 0 -j 3 --out $(DATASHEET_RUNS)/model
	$(PYTHON) -m musbiquad.model_records $(DATASHEET_RUNS)/model/spec $(DATASHEET_RUNS)/records doc/model_records.md

# outside ci: untrimmed offset and gain over 30 mismatch samples at tt, in doc/mismatch.md
mismatch: deps layout model
	-signoff sim $(CONFIG) ac --corner tt --samples 30 -j $(JOBS) --out $(DATASHEET_RUNS)/mismatch
	$(PYTHON) -m musbiquad.record mismatch $(DATASHEET_RUNS)/mismatch/spec doc/mismatch.md

matplotlib:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib || \
	  { apt-get update -q && apt-get install -y -q python3-matplotlib; }

# outside ci: the adc window against the sampling capacitance, in
# doc/adc_capacitance.md and .png. the larger capacitances miss the window
# rows, so misses do not stop the target
ADC_CAPACITANCES := 1e-12,2e-12,5e-12,8e-12

adc-capacitance: deps layout model matplotlib
	-signoff sim $(CONFIG) adc --corner $(DATASHEET_CORNERS) --at cadc=$(ADC_CAPACITANCES) --samples 0 -j 2 --out $(DATASHEET_RUNS)/adc_capacitance
	$(PYTHON) -m musbiquad.record adc-capacitance $(DATASHEET_RUNS)/adc_capacitance/spec doc/adc_capacitance.md
	$(PYTHON) doc/figures.py $(DATASHEET_RUNS) doc adc_capacitance.png

# outside ci: thd of lp against the tone's frequency, in doc/thd_frequency.md
# and .png. vcm is set too, so that the thd rows at the ends of the vcm range
# fold into the one run at each corner and tone
THD_TONES := 100e3,200e3,500e3,1e6

thd-frequency: deps layout model matplotlib
	-signoff sim $(CONFIG) thd --corner $(DATASHEET_CORNERS) --at ftone=$(THD_TONES) --at vcm=1.8 --samples 0 -j 2 --out $(DATASHEET_RUNS)/thd_frequency
	$(PYTHON) -m musbiquad.record thd-frequency $(DATASHEET_RUNS)/thd_frequency/spec doc/thd_frequency.md
	$(PYTHON) doc/figures.py $(DATASHEET_RUNS) doc thd_frequency.png

# outside ci: the runs behind doc/datasheet.md and its plots. a bench's
# misses do not stop the target, because the datasheet reports them
datasheet: model-records mismatch adc-capacitance thd-frequency matplotlib
	for bench in trim ac wake adc; do \
	  signoff sim $(CONFIG) $$bench --corner $(DATASHEET_CORNERS) --samples 0 -j 3 --out $(DATASHEET_RUNS)/$$bench; \
	done; true
	$(PYTHON) doc/figures.py $(DATASHEET_RUNS) doc

# outside ci: the firmware trim's track time and target for each adc
# capacitance, which follow the output stage. for each, the adc bench at the
# three corners gives the track time, which the table takes before the
# firmware_trim bench runs at the corners and crossings, and those runs give
# the target. both land in musbiquad/firmware_constants.csv
FIRMWARE_RUNS := build/firmware
FIRMWARE_CAPACITANCES_PF := 2 8
# the corners that crossings/musbiquad.toml adds, read when the recipe runs
CROSSINGS = $(shell $(PYTHON) -c "from musbiquad.record import crossing_names; print(','.join(crossing_names('crossings/musbiquad.toml')))")

firmware-constants: deps layout model
	@set -e; for pf in $(FIRMWARE_CAPACITANCES_PF); do \
	  runs=$(FIRMWARE_RUNS)/$${pf}p; \
	  signoff sim $(CONFIG) adc --corner $(DATASHEET_CORNERS) --at cadc=$${pf}e-12 --samples 0 -j 2 --out $$runs/adc || true; \
	  $(PYTHON) -m musbiquad.firmware_trim track $$runs $$pf; \
	  signoff sim $(CONFIG) firmware_trim --corner $(DATASHEET_CORNERS) --at cadc=$${pf}e-12 --samples 0 -j 2 --out $$runs/corners || true; \
	  signoff sim crossings/musbiquad.toml firmware_trim --corner $(CROSSINGS) --at cadc=$${pf}e-12 --samples 0 -j 2 --out $$runs/crossings || true; \
	  $(PYTHON) -m musbiquad.firmware_trim constants $$runs $$pf $(DATASHEET_CORNERS),$(CROSSINGS); \
	done

# drawn core, written to build/layout
layout:
	cd layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc core.tcl

# verilog-a model, compiled for ngspice's osdi
model: build/model/musbiquad.osdi

build/model/musbiquad.osdi: model/musbiquad.va
	mkdir -p $(@D)
	openvaf model/musbiquad.va -o build/model/musbiquad.osdi

# picture of the drawn core, from the gds that signoff extract writes
layout-png: layout
	signoff extract signoff/core.toml
	$(PYTHON_EXE) layout/png.py build/extracted/core.gds doc/core_layout.png

lock:
	signoff lock

clean:
	rm -rf build
