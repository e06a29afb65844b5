SIGNOFF_CONFIG := signoff/domcap.toml
PYTHON ?= python3

.PHONY: test unit signoff lane clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(SIGNOFF_CONFIG) || status=$$?; \
	echo "pending rows (signoff/pending):"; cat signoff/pending; \
	exit $$status

lane:
	signoff sim $(SIGNOFF_CONFIG) lane --corner tt
	$(PYTHON) benches/plot_eye.py build/signoff/domcap.sim.lane/spec/lane/tt doc/eye_tt.png

clean:
	rm -rf build
