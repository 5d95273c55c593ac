PYTHON_BASE ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed

NETLIST := build/netlist
GDS := build/gds
CHECKS := build/checks
PICTURE := build/picture

.PHONY: all venv views update-views check-layout check-symmetry picture design design-check test signoff clean

all: signoff

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

views: $(STAMP)
	rm -rf $(NETLIST) $(GDS)
	$(PYTHON) -m huiprimitives.build --netlist $(NETLIST) --gds $(GDS)
	$(PYTHON) -m huiprimitives.cells --check signoff/sipm_tia.toml

update-views: views
	mkdir -p views/netlist
	rm -f views/netlist/*.spice
	cp $(NETLIST)/*.spice views/netlist/

check-layout: $(STAMP)
	$(PYTHON) -m rules.check_layout --gds $(GDS) --reports $(CHECKS)

check-symmetry: $(STAMP)
	signoff extract signoff/sipm_tia.toml $$($(PYTHON) -m huiprimitives.measure.couplings --list)
	$(PYTHON) -m huiprimitives.measure.couplings --extracted build/extracted --report $(CHECKS)/symmetry.txt
	$(PYTHON) -m huiprimitives.measure.step_charge --extracted build/extracted --run build/runs/step_charge --report $(CHECKS)/step_charge.txt

picture: $(STAMP)
	$(PYTHON) -m huiprimitives.picture $(GDS)/sipm_tia.gds $(PICTURE)/sipm_tia.png --cell sipm_tia

# sizing study: device tables, the sizing model and its transistor-level check; the outputs
# in design/ are committed, and make test compares them with fresh runs
design: $(STAMP)
	$(PYTHON) -m huiprimitives.design.device_tables
	$(PYTHON) -m huiprimitives.design.sipm_tia
	$(PYTHON) -m huiprimitives.design.csa_shaper

design-check: $(STAMP)
	$(PYTHON) -m huiprimitives.design.check
	$(PYTHON) -m huiprimitives.design.sensitivity
	$(PYTHON) -m huiprimitives.design.csa_check --jobs 4

# csa_shaper is sized but not drawn yet, so its run ends SIGNOFF OPEN on signoff/pending
signoff: views check-layout check-symmetry
	signoff run signoff/sipm_tia.toml
	signoff run signoff/csa_shaper.toml

test: $(STAMP)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
