CONFIG := signoff/esscoldstart.toml
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup gmid run coldstart test pytest signoff pending clean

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
