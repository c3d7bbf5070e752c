PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/switch_driver.toml

.PHONY: all venv gds grid images check-isolation test signoff studies box lock clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

gds: venv
	$(PYTHON) -m pauk.build $(BUILD)

# the committed cell list of the grid, after designs/grid.toml changes
grid: venv
	$(PYTHON) -m pauk.grid

images: gds
	$(PYTHON) doc/images/render.py $(BUILD)/gds

check-isolation: gds
	$(PYTHON) -m pauk.checks.isolation $(BUILD)/gds/*.gds

# the model study's short form runs the fitted model against ngspice and signoff sim on the built pump_core
test: gds
	$(PYTHON) -m pytest -q

# the studies' full runs, outside CI (several hours on 2 cores, most of it the extracted driver and buffers runs)
studies: gds
	$(PYTHON) -m pip install --quiet -e ".[test,studies]"
	$(PYTHON) studies/model/sweep.py --workers 2
	$(PYTHON) -m pauk.fit studies/model/sweeps.csv --out studies/model
	$(PYTHON) studies/model/feasible_map.py --workers 2
	$(PYTHON) studies/model/benchmark.py
	$(PYTHON) studies/model/across.py
	$(PYTHON) studies/model/joint.py --workers 2
	$(PYTHON) studies/model/joint.py --recheck --workers 2
	$(PYTHON) studies/softstart_detector/run.py --workers 2
	$(PYTHON) studies/softstart_detector/bounds.py --workers 2
	$(PYTHON) studies/pump_bench/run.py
	$(PYTHON) studies/pump_bench/convergence.py --workers 2
	$(PYTHON) studies/pump_bench/skew_bound.py --workers 2
	$(PYTHON) studies/pump_bench/skew_bound.py --cell charge_pump --workers 2
	signoff run $(CONFIG) --only lvs,pex > /dev/null
	$(PYTHON) studies/pump_bench/extracted.py --workers 2
	$(PYTHON) studies/recycling_time/run.py --workers 2
	$(PYTHON) studies/recycling_time/run.py --workers 2 --delays
	$(PYTHON) studies/recycling_time/run.py --report
	$(PYTHON) studies/buffer_comparison/run.py --workers 2
	$(PYTHON) studies/buffer_comparison/run.py --report
	$(PYTHON) studies/mos_capacitor/run.py --workers 2
	$(PYTHON) studies/mos_capacitor/run.py --report
	$(PYTHON) studies/optimiser/run.py --run seeded --workers 2
	$(PYTHON) studies/optimiser/run.py --run unseeded --workers 2
	$(PYTHON) studies/optimiser/run.py --hand studies/optimiser/hand.csv --workers 2
	$(PYTHON) studies/optimiser/run.py --finalists --workers 2
	$(PYTHON) studies/optimiser/run.py --pick
	$(PYTHON) studies/optimiser/run.py --rfmode --workers 2
	$(PYTHON) studies/optimiser/run.py --report
	$(MAKE) box

# the cells that the optimiser sizes, drawn at both ends of its box in every capacitor kind
BOX_ENDS := smallest_mim smallest_mos smallest_mos_mim largest_mim largest_mos largest_mos_mim
box: venv
	$(PYTHON) studies/optimiser/run.py --box $(BUILD)/box
	for end in $(BOX_ENDS); do signoff run signoff/box.toml -D end=$$end --only drc,lvs,pex || exit 1; done

signoff: gds
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# developer copy of the locked files; CI compares them through signoff's lock check
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
