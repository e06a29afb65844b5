SIGNOFF_CONFIG := signoff/domcap.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL_PACKAGE := rtl/domcap_pkg.sv
RTL_SOURCES := $(RTL_PACKAGE) $(filter-out $(RTL_PACKAGE),$(sort $(wildcard rtl/*.sv)))
MODEL_PACKAGE := model/model_pkg.sv
MODEL_BENCHES := model/replay_tb.sv model/model_check_tb.sv
MODEL_SOURCES := $(MODEL_PACKAGE) $(filter-out $(MODEL_PACKAGE) $(MODEL_BENCHES),$(sort $(wildcard model/*.sv)))
OPTIMISE := -O2
# the assertions' disable iff reads the asynchronous resets as data, which is what SYNCASYNCNET reports
VERILATOR := verilator --binary --timing --assert --no-sched-zero-delay --timescale 1ps/1fs $(OPTIMISE) -j 1 -Wall \
             -Wno-SYNCASYNCNET -CFLAGS $(OPTIMISE)

.PHONY: test unit model model-check signoff lane crossed plates wire2 assertions clean

test: unit model-check signoff

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

model: build/model/replay build/model/train build/model/check

# the model's own checks of its blocks against known answers
model-check: build/model/check
	build/model/check +params=tests/cases/model_params_example.txt

build/model/check: $(MODEL_SOURCES) model/model_check_tb.sv
	@mkdir -p build/model
	$(VERILATOR) --top-module model_check_tb --Mdir build/model/check.d -o check $^
	cp build/model/check.d/check $@

build/model/replay: $(MODEL_SOURCES) model/replay_tb.sv
	@mkdir -p build/model
	$(VERILATOR) --top-module replay_tb --Mdir build/model/replay.d -o replay $^
	cp build/model/replay.d/replay $@

build/model/train: $(RTL_SOURCES) $(MODEL_SOURCES) tb/train_tb.sv
	@mkdir -p build/model
	$(VERILATOR) --top-module train_tb --Mdir build/model/train.d -o train $^
	cp build/model/train.d/train $@

signoff: $(PYTHON) model
	@status=0; signoff run $(SIGNOFF_CONFIG) || status=$$?; \
	echo "pending rows (signoff/pending):"; cat signoff/pending; \
	exit $$status

# signoff sim exits non-zero when a row is missed, pending ones too; the plot fails if the bench wrote no eye
lane: $(PYTHON) model
	-signoff sim $(SIGNOFF_CONFIG) lane --corner tt
	$(PYTHON) benches/plot_eye.py build/signoff/domcap.sim.lane/spec/lane/tt doc/eye_tt.png
	@echo "rows not met yet (signoff/pending):"; cat signoff/pending

# the crossed corners the specification's ranges allow, outside CI
crossed: $(PYTHON)
	$(PYTHON) benches/crossed.py

# lane, deskew, slicer and framing with every wire load doubled, outside CI; writes doc/wire2.rst
wire2: $(PYTHON) model
	$(PYTHON) benches/wire2.py

# each assertion group fired by a planted bug in a copy of the tree, outside CI
assertions: $(PYTHON)
	$(PYTHON) benches/assertions.py

# the plate geometry, its coupling table and both figures
plates: $(PYTHON)
	$(PYTHON) layout/plates.py

clean:
	rm -rf build
