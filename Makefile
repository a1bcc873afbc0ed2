CONFIG := signoff/esscoldstart.toml
# Sign-off runs four simulations at a time: eight at once on this host counted about an eighth more
# CPU time in the kernel's count of the whole CI run (150.7 against 133.0 minutes).
JOBS := 4
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup gmid layout layout-png run coldstart crossings power vin-min npn datasheet plots coldstart-plot cpu-table \
	test pytest signoff pending clean

# SET-UP
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# DESIGN AIDS
gmid: setup
	python3 tools/gmid.py --out build/gmid

# LAYOUT
LAYOUT := build/gds/ess_pump.gds

layout: $(LAYOUT)

$(LAYOUT): layout/ess_pump.py $(VENV)/.done
	python3 layout/ess_pump.py $@

layout-png: doc/ess_pump_layout.png

doc/ess_pump_layout.png: layout/plot.py $(LAYOUT)
	python3 layout/plot.py $(LAYOUT) $@

# MAIN JOB: the whole circuit at typical
run: setup layout
	signoff sim $(CONFIG) coldstart --corner tt

coldstart: run

# CROSSINGS OUTSIDE THE SIGN-OFF CORNERS
# Recorded in doc/crossings.rst; CI does not run them.
CROSSINGS := ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high,ss_low_rc,ff_high_rc

crossings: setup layout
	signoff sim crossings/crossings.toml oscillator clocks pump detector coldstart --corner $(CROSSINGS) --samples 0 \
		--out build/signoff/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# EFFICIENCY POINT AND COLD-START VOLTAGE
# Recorded in doc/power.rst and doc/datasheet.md; CI does not run them.
power: setup layout
	signoff sim sweeps/power.toml power --corner tt --schematic --at iload=2e-6 --at switches=1 -j 1 \
		--out build/sweeps/power_schematic
	signoff sim sweeps/power.toml power --corner tt --at iload=2e-6 -j 1 --out build/sweeps/power_extracted

vin-min: setup layout
	signoff sim sweeps/vin_min.toml vin_min vin_min_lower --corner tt,ss,ff -j 3 --out build/sweeps/vin_min

npn: setup
	signoff sim sweeps/power.toml npn --corner tt,ss,ff --at temp=0,27,70 -j 3 --out build/sweeps/npn

# DATASHEET
# Tables and plots come from the sign-off run in build/signoff; CI does not make them.
datasheet: setup
	python3 tools/datasheet.py build/signoff
	python3 tools/plots.py build/signoff

plots: setup
	python3 tools/plots.py build/signoff

# The model testbench alone at tt, in its own folder so that the sign-off run is kept.
coldstart-plot: setup layout
	signoff sim -j 1 $(CONFIG) model --corner tt --out build/plots/model
	python3 tools/plots.py build/plots/model --only coldstart_tt

# CPU time of each testbench in the sign-off run, from its run folders; CI does not make it.
cpu-table:
	python3 tools/cpu_table.py build/signoff --out doc/cpu.rst

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: setup layout
	python3 -m pytest -q tests

signoff: setup layout
	signoff run -j $(JOBS) $(CONFIG); status=$$?; \
	signoff run -j $(JOBS) signoff/ess_pump.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
