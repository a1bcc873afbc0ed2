CONFIG := signoff/esscoldstart.toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup gmid run coldstart crossings test pytest signoff pending clean

# SET-UP
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# DESIGN AIDS
gmid: setup
	python3 tools/gmid.py --out build/gmid

# MAIN JOB: the whole circuit at typical
run: setup
	signoff sim $(CONFIG) coldstart --corner tt

coldstart: run

# CROSSINGS OUTSIDE THE SIGN-OFF CORNERS
# Recorded in doc/crossings.rst; CI does not run them.
CROSSINGS := ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high,ss_low_rc,ff_high_rc

crossings: setup
	mkdir -p build
	signoff sim crossings/crossings.toml oscillator pump detector coldstart --corner $(CROSSINGS) --samples 0 \
		--out build/signoff/crossings 2>&1 | tee build/crossings.log

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: setup
	python3 -m pytest -q tests

signoff: setup
	signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
