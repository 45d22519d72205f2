PDK_ROOT ?= /opt/pdk
PYTHON := build/venv/bin/python
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CLKDIV := build/clkdiv/wimshunt_clkdiv.spice
CONFIG := signoff/wimshunt.toml

export PDK_ROOT
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

comma := ,
space := $(empty) $(empty)

.PHONY: all check venv clkdiv layout picture test signoff pending function ratios crossings shunt-compare phasegen startup-order startup-slow tables

all: clkdiv layout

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
	TMPDIR=/tmp yosys -q -l build/clkdiv/yosys.log rtl/wimshunt_clkdiv.ys
	$(PYTHON) rtl/clkdiv_spice.py build/clkdiv/wimshunt_clkdiv.json $@

# LAYOUT
# The matching core, drawn by one script from the kit's PCells.
LAYOUT := build/layout/wimshunt_core.gds

layout: $(LAYOUT)

$(LAYOUT): layout/wimshunt_core.py | $(PYTHON)
	$(PYTHON) layout/wimshunt_core.py

picture: $(LAYOUT)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py -rd gds=$(LAYOUT) -rd png=doc/wimshunt_core_layout.png

# CHECKS
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: clkdiv layout
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending, open items:"
	@cat signoff/pending

# The drawn core is signed off alone first, then the whole circuit on its extraction.
check: clkdiv layout test
	signoff run signoff/wimshunt_core.toml; core=$$?; \
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; \
	if [ $$core -ne 0 ]; then exit $$core; fi; exit $$status

# MAIN JOB
function: clkdiv layout $(PYTHON)
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) -m wimshunt.plot build/signoff/wimshunt.sim.function/spec/function/tt/function.data doc/function_tt.png

# GAIN AT N = 16 AND 32
# The dc deck again with DIV = 0 and DIV = 8, at typical and vcm 0.75 V, its step and end
# moved with the chopping period as wimshunt.measure expects. The figures are recorded in
# doc/design_notes.md with the date of the run.
ratios: clkdiv layout $(PYTHON)
	mkdir -p build/ratios
	echo 'include = "signoff/wimshunt.toml"' > build/ratios/ratios.toml
	for n in 16 32; do \
	  case $$n in 16) code=0; ties="0 0 0 0";; 32) code=8; ties="0 0 0 dvdd";; esac; \
	  set -- $$($(PYTHON) -c "from wimshunt.measure import step_times, chop_period; print(*(round(x * 1e6) for x in step_times('dc', chop_period($$code))))"); \
	  step=$$1; stop=$$2; \
	  sed -e 's#\.\./spice/#../../spice/#' \
	      -e "s#pwl(0 0 14u 0 15u 4)#pwl(0 0 $${step}u 0 $$((step + 1))u 4)#" -e "s#^tran 20n 28u#tran 20n $${stop}u#" \
	      -e 's#^\.include wimshunt_#.include ../../benches/wimshunt_#' \
	      -e "s#^\* AMPLIFIER, DIV = 2 FOR N = 20#* AMPLIFIER, DIV = $$code FOR N = $$n#" \
	      -e "s#rst_n 0 dvdd 0 0 wimshunt#rst_n $$ties wimshunt#" benches/dc.spice > build/ratios/dc_n$$n.spice; \
	  test $$(grep -cF -e "pwl(0 0 $${step}u 0 $$((step + 1))u 4)" -e "tran 20n $${stop}u" -e "DIV = $$code FOR N = $$n" \
	    -e "rst_n $$ties wimshunt" build/ratios/dc_n$$n.spice) -eq 4 || exit 1; \
	  printf '\n[[bench]]\nname = "dc_n%s"\ndeck = "build/ratios/dc_n%s.spice"\npost = "sh -c '"'"'SIGNOFF_DIVCODE=%s $(PYTHON) -m wimshunt.measure dc'"'"'"\n' $$n $$n $$code >> build/ratios/ratios.toml; \
	done
	signoff sim build/ratios/ratios.toml dc_n16 --corner tt --at vcm=0.75
	signoff sim build/ratios/ratios.toml dc_n32 --corner tt --at vcm=0.75

# CROSSED CORNERS
# Each block's shortest bench once at the crossings that the specification's ranges allow,
# outside CI. The figures are recorded in doc/design_notes.md with the date of the run.
CROSSINGS := cross_slow_cold_high cross_fast_hot_low cross_slow_fast_passives cross_fast_slow_passives
CROSSING_BENCHES := function stability phasegen

crossings: clkdiv layout $(PYTHON)
	mkdir -p build/crossings
	printf '%s\n' 'include = "signoff/wimshunt.toml"' \
	  '[[corner]]' 'name = "cross_slow_cold_high"' 'process = "ss"' 'vdd = 3.6' 'temp = -40' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = {dvdd = 1.08}' \
	  '[[corner]]' 'name = "cross_fast_hot_low"' 'process = "ff"' 'vdd = 3.0' 'temp = 125' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {dvdd = 1.08}' \
	  '[[corner]]' 'name = "cross_slow_fast_passives"' 'process = "ss"' 'vdd = 3.0' 'temp = -40' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {dvdd = 1.08}' \
	  '[[corner]]' 'name = "cross_fast_slow_passives"' 'process = "ff"' 'vdd = 3.6' 'temp = 125' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = {dvdd = 1.32}' \
	  '[[bench]]' 'name = "phasegen"' 'deck = "benches/phasegen.spice"' \
	  '[[bench]]' 'name = "core_ratio"' 'deck = "benches/core_ratio.spice"' > build/crossings/crossings.toml
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim build/crossings/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 \
	    --out build/crossings/$$bench || status=1; \
	done; \
	signoff sim build/crossings/crossings.toml core_ratio --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	  --at vcm=0,1.5 --out build/crossings/core_ratio || status=1; \
	exit $${status:-0}

# PHASE GENERATOR ALONE
# Edges into the chopper loads, and the phase held with AVDD up and DVDD absent, at
# three corners. The figures are recorded in doc/design_notes.md with the date of the run.
phasegen: layout $(PYTHON)
	mkdir -p build/phasegen
	printf 'include = "signoff/wimshunt.toml"\n\n[[bench]]\nname = "phasegen"\ndeck = "benches/phasegen.spice"\n' > build/phasegen/phasegen.toml
	for corner in tt slow_cold fast_hot; do \
	  signoff sim build/phasegen/phasegen.toml phasegen --corner $$corner --samples 0 --out build/phasegen/$$corner || exit 1; \
	done

# START-UP RECORDS
# The startup deck with its supply, reset and tran lines replaced. startup-order holds
# DVDD at 0 V until AVDD has been up for 10 us and releases reset once DVDD is up.
# startup-slow ramps both supplies over 1 ms with the reset pin rising behind DVDD, and
# runs its two common modes as two benches at once, each some 95 minutes at typical. The
# figures are recorded in doc/design_notes.md with the date of the run.
STARTUP_DECK = sed -e 's\#\.\./spice/\#../../spice/\#' \
	-e 's\#^\.include wimshunt_fixture.spice\#.include ../../benches/wimshunt_fixture.spice\#'

startup-order: clkdiv layout $(PYTHON)
	mkdir -p build/startup
	$(STARTUP_DECK) -e 's#^vavdd .*#vavdd avdd 0 pwl(0 0 10u {vdd})#' \
	  -e 's#^vdvdd .*#vdvdd dvdd 0 pwl(0 0 20u 0 30u {dvdd})#' \
	  -e 's#^vreset .*#vreset rst_n 0 pwl(0 0 40u 0 40.001u {dvdd})#' \
	  -e 's#^tran .*#tran 20n 80u#' benches/startup.spice > build/startup/startup_order.spice
	test $$(grep -c -e '20u 0 30u {dvdd}' -e '40u 0 40.001u' -e '^tran 20n 80u' build/startup/startup_order.spice) -eq 4
	printf 'include = "signoff/wimshunt.toml"\n\n[[bench]]\nname = "startup_order"\ndeck = "build/startup/startup_order.spice"\npost = "$(PYTHON) -m wimshunt.measure startup"\n' > build/startup/order.toml
	signoff sim build/startup/order.toml startup_order --corner tt --samples 0

startup-slow: clkdiv layout $(PYTHON)
	mkdir -p build/startup
	printf 'include = "signoff/wimshunt.toml"\n' > build/startup/slow.toml
	for label in low high; do \
	  $(STARTUP_DECK) -e 's#^vavdd .*#vavdd avdd 0 pwl(0 0 1m {vdd})#' \
	    -e 's#^vdvdd .*#vdvdd dvdd 0 pwl(0 0 1m {dvdd})#' \
	    -e 's#^vreset .*#vreset rst_n 0 pwl(0 0 20u 0 1m {dvdd})#' \
	    -e 's#^tran .*#tran 20n 1040u#' -e '/^alterparam vcmstart/,/^wrdata startup_high/d' \
	    benches/startup.spice > build/startup/slow_$$label.spice; \
	  test $$(grep -c -e 'pwl(0 0 1m {' -e '20u 0 1m {dvdd}' -e '^tran 20n 1040u' build/startup/slow_$$label.spice) -eq 4 || exit 1; \
	  printf '\n[[bench]]\nname = "startup_slow_%s"\ndeck = "build/startup/slow_%s.spice"\nminutes = 150\npost = "sh -c '"'"'SIGNOFF_STARTUP_RUNS=%s $(PYTHON) -m wimshunt.measure startup'"'"'"\n' $$label $$label $$label >> build/startup/slow.toml; \
	done
	sed -i -e 's#^\.param vcmstart=0.1#.param vcmstart=1.4#' -e 's#startup_low.data#startup_high.data#' build/startup/slow_high.spice
	test $$(grep -c -e 'vcmstart=1.4' -e 'startup_high.data' build/startup/slow_high.spice) -eq 2
	signoff sim build/startup/slow.toml startup_slow_low --corner tt --samples 0 > build/startup/slow_low.log 2>&1 & low=$$!; \
	signoff sim build/startup/slow.toml startup_slow_high --corner tt --samples 0 > build/startup/slow_high.log 2>&1 & high=$$!; \
	wait $$low; low_status=$$?; wait $$high; high_status=$$?; \
	cat build/startup/slow_low.log build/startup/slow_high.log; \
	test $$low_status -eq 0 && test $$high_status -eq 0

# SHUNT ON EVERY NODE
# The sign-off options put 1 Tohm from every node to ground. The tt figures of function,
# dc, cmrr and psrr as signed off, with no shunt and with a ten times weaker one; recorded
# in doc/design_notes.md.
SHUNT_BENCHES := function dc cmrr psrr

shunt-compare: clkdiv layout $(PYTHON)
	mkdir -p build/shunt
	sed -e 's# rshunt=1e12##' $(CONFIG) > build/shunt/without.toml
	test $$(grep -c rshunt build/shunt/without.toml) -eq 0
	sed -e 's# rshunt=1e12# rshunt=1e13#' $(CONFIG) > build/shunt/weaker.toml
	test $$(grep -c 'rshunt=1e13' build/shunt/weaker.toml) -eq 1
	for config in $(CONFIG) build/shunt/without.toml build/shunt/weaker.toml; do \
	  name=$$(basename $$config .toml); \
	  signoff sim $$config $(SHUNT_BENCHES) --corner tt --samples 0 --at vcm=0.75 \
	    --out build/shunt/$$name > build/shunt/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/shunt/*.log; exit $${status:-0}

# SIZING TABLES
tables: $(PYTHON)
	$(PYTHON) sizing/tables.py
