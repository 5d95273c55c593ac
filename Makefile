PYTHON_BASE ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed

NETLIST := build/netlist
GDS := build/gds
CHECKS := build/checks

.PHONY: all venv views update-views check-layout test signoff clean

all: signoff

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

views: $(STAMP)
	rm -rf $(NETLIST) $(GDS)
	$(PYTHON) -m huiprimitives.build --netlist $(NETLIST) --gds $(GDS)

update-views: views
	mkdir -p views/netlist
	rm -f views/netlist/*.spice
	cp $(NETLIST)/*.spice views/netlist/

check-layout: $(STAMP)
	$(PYTHON) -m rules.check_layout --gds $(GDS) --reports $(CHECKS)

signoff: views check-layout
	signoff run signoff/sipm_tia.toml

test: $(STAMP)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
