PDK_ROOT ?= /opt/pdk
export PDK_ROOT

VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/switch_driver.toml

.PHONY: all venv gds check-isolation test signoff lock clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

gds: venv
	$(PYTHON) -m pauk.build $(BUILD)

check-isolation: gds
	$(PYTHON) -m pauk.checks.isolation $(BUILD)/gds/*.gds

test: venv
	$(PYTHON) -m pytest -q

signoff: gds
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# developer copy of the locked files; CI compares them through signoff's lock check
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
