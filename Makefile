PDK_ROOT ?= /opt/pdk
PYTHON := build/venv/bin/python
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CLKDIV := build/clkdiv/wimshunt_clkdiv.spice
CONFIG := signoff/wimshunt.toml

export PDK_ROOT
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

.PHONY: all check venv clkdiv test signoff pending function tables

all: clkdiv

# PYTHON
venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $(PYTHON)

# LOGIC
clkdiv: $(CLKDIV)

$(CLKDIV): rtl/wimshunt_clkdiv.sv rtl/wimshunt_clkdiv.ys rtl/clkdiv_spice.py | $(PYTHON)
	mkdir -p build/clkdiv
	ln -sfn $(STDCELL) build/clkdiv/stdcell
	TMPDIR=/tmp yosys -q -l build/clkdiv/yosys.log -s rtl/wimshunt_clkdiv.ys
	$(PYTHON) rtl/clkdiv_spice.py build/clkdiv/wimshunt_clkdiv.json $(STDCELL)/spice/sg13g2_stdcell.spice $@

# CHECKS
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: clkdiv
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending, open items:"
	@cat signoff/pending

check: clkdiv test
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# MAIN JOB
function: clkdiv $(PYTHON)
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) -m wimshunt.plot build/signoff/wimshunt.sim.function/spec/function/tt/function.data doc/function_tt.png

# SIZING TABLES
tables: $(PYTHON)
	$(PYTHON) sizing/tables.py
