PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON := build/venv/bin/python
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CLKDIV := build/clkdiv/wimshunt_clkdiv.spice
CLKDIV_DIGITAL := build/clkdiv/wimshunt_clkdiv.vvp
CONFIG := signoff/wimshunt.toml

export PDK_ROOT FLOW_HOME
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

.PHONY: all check venv clkdiv logic flow model layout picture test signoff pending function ratios convergence crossings shunt-compare phasegen startup-order startup-slow overrange boot-record sweeps model-holdout noise-density datasheet tables

all: clkdiv layout

# PYTHON
venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $(PYTHON)

# LOGIC
# Two views of the divider from one synthesis: the kit's transistors (function and current
# benches) and the gate netlist with the kit's cell models in Icarus (every other bench).
clkdiv: $(CLKDIV) $(CLKDIV_DIGITAL)

build/clkdiv/wimshunt_clkdiv.v: rtl/wimshunt_clkdiv.sv rtl/wimshunt_clkdiv.ys
	mkdir -p build/clkdiv
	ln -sfn $(STDCELL) build/clkdiv/stdcell
	TMPDIR=/tmp yosys -q -l build/clkdiv/yosys.log rtl/wimshunt_clkdiv.ys

$(CLKDIV): build/clkdiv/wimshunt_clkdiv.v rtl/clkdiv_spice.py | $(PYTHON)
	$(PYTHON) rtl/clkdiv_spice.py build/clkdiv/wimshunt_clkdiv.json $@

# The kit's cell models draw "sorry" lines about timing paths, which the zero-delay
# simulation does not use; they go to the log.
$(CLKDIV_DIGITAL): build/clkdiv/wimshunt_clkdiv.v rtl/wimshunt_clkdiv_cosim.sv
	iverilog -g2012 -s wimshunt_clkdiv_cosim -o $@ rtl/wimshunt_clkdiv_cosim.sv build/clkdiv/wimshunt_clkdiv.v \
	  $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v > build/clkdiv/iverilog.log 2>&1 \
	  || { cat build/clkdiv/iverilog.log; rm -f $@; exit 1; }

# LOGIC BENCHES
# The divider's self-checking bench in two views, the RTL in Verilator and the gate netlist with
# the kit's cell models in Icarus, and its reset test in Icarus on both. The failures are the sum
# of the two views. The figures are printed only when every build and run has ended with its
# summary line (wimshunt/logic.py reads them). Build output goes to the sign-off run's folder.
LOGIC := $(or $(SIGNOFF_DIR),build/logic)
CELL_MODELS := $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v
FIGURE_LINES := '^[a-z_]* = '

logic: build/clkdiv/wimshunt_clkdiv.v
	@mkdir -p $(LOGIC)
	@verilator --binary --timing --sched-zero-delay -j 2 --Mdir $(LOGIC)/bench -o wimshunt_clkdiv_bench \
	  --top-module wimshunt_clkdiv_bench logic/wimshunt_clkdiv_bench.sv rtl/wimshunt_clkdiv.sv \
	  > $(LOGIC)/verilator.log 2>&1 || { cat $(LOGIC)/verilator.log; exit 1; }
	@$(LOGIC)/bench/wimshunt_clkdiv_bench > $(LOGIC)/bench.log 2>&1 \
	  || { grep -v $(FIGURE_LINES) $(LOGIC)/bench.log; echo "logic: the bench crashed"; exit 1; }
	@iverilog -g2012 -s wimshunt_clkdiv_bench -o $(LOGIC)/bench_gates.vvp logic/wimshunt_clkdiv_bench.sv \
	  build/clkdiv/wimshunt_clkdiv.v $(CELL_MODELS) > $(LOGIC)/iverilog_bench_gates.log 2>&1 \
	  || { cat $(LOGIC)/iverilog_bench_gates.log; exit 1; }
	@vvp -n $(LOGIC)/bench_gates.vvp > $(LOGIC)/bench_gates.log 2>&1 \
	  || { grep -v $(FIGURE_LINES) $(LOGIC)/bench_gates.log; echo "logic: the bench crashed on the gate netlist"; exit 1; }
	@iverilog -g2012 -s wimshunt_clkdiv_reset -o $(LOGIC)/reset_rtl.vvp logic/wimshunt_clkdiv_reset.sv \
	  rtl/wimshunt_clkdiv.sv > $(LOGIC)/iverilog_rtl.log 2>&1 || { cat $(LOGIC)/iverilog_rtl.log; exit 1; }
	@iverilog -g2012 -s wimshunt_clkdiv_reset -o $(LOGIC)/reset_gates.vvp logic/wimshunt_clkdiv_reset.sv \
	  build/clkdiv/wimshunt_clkdiv.v $(CELL_MODELS) > $(LOGIC)/iverilog_gates.log 2>&1 \
	  || { cat $(LOGIC)/iverilog_gates.log; exit 1; }
	@vvp -n $(LOGIC)/reset_rtl.vvp > $(LOGIC)/reset_rtl.log 2>&1 || { cat $(LOGIC)/reset_rtl.log; exit 1; }
	@vvp -n $(LOGIC)/reset_gates.vvp > $(LOGIC)/reset_gates.log 2>&1 || { cat $(LOGIC)/reset_gates.log; exit 1; }
	@$(PYTHON) -m wimshunt.logic $(LOGIC)/bench.log $(LOGIC)/bench_gates.log $(LOGIC)/reset_rtl.log \
	  $(LOGIC)/reset_gates.log > $(LOGIC)/summary.log 2>&1 \
	  || { grep -hv $(FIGURE_LINES) $(LOGIC)/bench.log $(LOGIC)/bench_gates.log $(LOGIC)/summary.log; exit 1; }
	@cat $(LOGIC)/summary.log

# The stock OpenROAD flow on the divider, timed at the slow and fast corners.
flow:
	flow/run_flow.sh

# MODEL
# The real-number model with the divider's RTL, in Verilator.
MODEL := build/model/Vwimshunt_model

model: $(MODEL)

$(MODEL): model/wimshunt_model.sv rtl/wimshunt_clkdiv.sv
	mkdir -p build/model
	verilator --binary --timing -O3 -j 2 --top-module wimshunt_model -Mdir build/model/obj -o ../Vwimshunt_model \
	  model/wimshunt_model.sv rtl/wimshunt_clkdiv.sv > build/model/verilator.log 2>&1 \
	  || { cat build/model/verilator.log; exit 1; }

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
# The high-side variant follows, on its own configuration. Each configuration's time is printed.
HIGH := signoff/wimshunt_high.toml

check: clkdiv layout model test
	start=$$(date +%s); signoff run signoff/wimshunt_core.toml; core=$$?; \
	echo "configuration time: signoff/wimshunt_core.toml $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "configuration time: $(CONFIG) $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); signoff run $(HIGH); high=$$?; \
	echo "configuration time: $(HIGH) $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory pending; \
	if [ $$core -ne 0 ]; then exit $$core; fi; if [ $$status -ne 0 ]; then exit $$status; fi; exit $$high

# RECORDS
# Variants of the benches as deck parameters set by --at, and the benches and corners that
# CI does not run in records/wimshunt_records.toml. Each target writes under build/records
# and its figures are recorded in doc/design_notes.md with the date of the run.
RECORDS := records/wimshunt_records.toml
CROSSINGS := cross_slow_cold_high,cross_fast_hot_low,cross_slow_fast_passives,cross_fast_slow_passives

# The main job: the function bench at typical with the divider's gate netlist in Icarus.
function: clkdiv layout $(PYTHON)
	signoff sim $(RECORDS) function_digital --corner tt --samples 0 --out build/function
	$(PYTHON) -m wimshunt.plot function build/function/spec/function_digital/tt/function.data build/function/function_tt.png
	@echo "plot: build/function/function_tt.png"

# Gain at N = 16 and 32 (DIV = 0 and 8).
ratios: clkdiv layout $(PYTHON)
	signoff sim $(CONFIG) dc --corner tt --samples 0 --at vcm=0.75 --at divcode=0,8 --out build/records/ratios

# Rejection against the solver's tolerance, and the floor with the tone at zero.
# Then two mismatch samples at each corner, cmrr at vcm 1.4 V, and the psrr with 40 mV held
# across the shunt, at both common modes at tt and at 1.4 V in the mismatch samples. A run
# that finds no operating point at 1e-5 fails its bench, and the other benches still run.
convergence: clkdiv layout $(PYTHON)
	signoff sim $(CONFIG) cmrr --corner tt --samples 0 --at vcm=0.1,1.4 --at vshunt=0,0.04 \
	  --at tolerance=3e-4,1e-4,3e-5,1e-5 --at tone=0.1,0 --out build/records/convergence_cmrr || status=1; \
	signoff sim $(CONFIG) psrr --corner tt --samples 0 --at tolerance=3e-4,1e-4,3e-5,1e-5 --at tone=0.1,0 \
	  --out build/records/convergence_psrr || status=1; \
	signoff sim $(CONFIG) cmrr --corner tt,slow_cold,fast_hot --samples 2 --at vcm=1.4 --at vshunt=0,0.04 \
	  --at tolerance=3e-4,1e-4,3e-5,1e-5 --out build/records/convergence_cmrr_mismatch || status=1; \
	signoff sim $(CONFIG) psrr --corner tt,slow_cold,fast_hot --samples 2 --at tolerance=3e-4,1e-4,3e-5,1e-5 \
	  --out build/records/convergence_psrr_mismatch || status=1; \
	signoff sim $(CONFIG) psrr --corner tt --samples 0 --at vcm=0.1,1.4 --at vshunt=0.04 \
	  --at tolerance=3e-4,1e-4,3e-5,1e-5 --out build/records/convergence_psrr_loaded || status=1; \
	signoff sim $(CONFIG) psrr --corner tt,slow_cold,fast_hot --samples 2 --at vcm=1.4 --at vshunt=0.04 \
	  --at tolerance=3e-4,1e-4,3e-5,1e-5 --out build/records/convergence_psrr_loaded_mismatch || status=1; \
	exit $${status:-0}

# Each block's shortest bench at the crossings of the specification's ranges.
crossings: clkdiv layout $(PYTHON)
	for bench in function stability phasegen; do \
	  signoff sim $(RECORDS) $$bench --corner $(CROSSINGS) --samples 0 --out build/records/crossings_$$bench || status=1; \
	done; \
	signoff sim $(RECORDS) core_ratio --corner $(CROSSINGS) --at vcm=0,1.5 --out build/records/crossings_core_ratio || status=1; \
	exit $${status:-0}

# The phase generator alone: edges into the chopper loads, and the phase held while DVDD is absent.
phasegen: layout $(PYTHON)
	signoff sim $(RECORDS) phasegen --corner tt,slow_cold,fast_hot --samples 0 --out build/records/phasegen

# AVDD ramps first and DVDD from 20 us, with reset released once DVDD is up.
startup-order: clkdiv layout $(PYTHON)
	signoff sim $(CONFIG) startup --corner tt --samples 0 --at vcm=0.1,1.4 --at dvdddelay=20u \
	  --at release=40.25u --at stop=80u --out build/records/startup_order

# Both supplies over 1 ms, first with reset held until both are up, then with the reset
# pin rising behind DVDD as a pull-up to DVDD would.
startup-slow: clkdiv layout $(PYTHON)
	signoff sim $(RECORDS) startup_slow --corner tt --samples 0 --at vcm=0.1,1.4 --at ramp=1m \
	  --at release=1000.25u --at stop=1040u --out build/records/startup_slow_held
	signoff sim $(RECORDS) startup_slow --corner tt --samples 0 --at vcm=0.1,1.4 --at ramp=1m \
	  --at resetrise=979.75u --at stop=1040u --out build/records/startup_slow

# Over-range recovery: +40 mV, then 0.5 V (ten times full scale) or -0.1 V (reverse current)
# for 20 us, then +40 mV again, at both common modes of the cmrr rows. Three runs at a time.
overrange: clkdiv layout $(PYTHON)
	signoff sim $(RECORDS) overrange -j 3 --corner tt,slow_cold,fast_hot --samples 0 --at vcm=0.1,1.4 \
	  --at overrange=0.5,-0.1 --out build/records/overrange

# The ground-side amplifier with the variant's bootstrapped input chopper in place of CH_IN:
# its loaded CMRR at vcm 1.4 V, at tt and fast_hot.
boot-record: clkdiv $(PYTHON)
	signoff sim records/wimshunt_boot_record.toml cmrr --corner tt,fast_hot --samples 0 --out build/records/boot_record

# The sign-off options put 1 Tohm from every node to ground: the tt figures as signed off,
# without the shunt and with a ten times weaker one.
shunt-compare: clkdiv layout $(PYTHON)
	mkdir -p build/records
	for shunt in rshunt=1e12 none rshunt=1e13; do \
	  signoff sim -D shunt=$${shunt#none} $(CONFIG) function dc cmrr psrr --corner tt --samples 0 --at vcm=0.75 \
	    --out build/records/shunt_$$shunt > build/records/shunt_$$shunt.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/records/shunt_*.log; exit $${status:-0}

# The model's rejection over 20 Hz to 20 kHz at every N, fitted at each corner and at the
# typical corner's mismatch samples, then its curves and table in doc/.
sweeps: clkdiv layout model $(PYTHON)
	signoff sim $(RECORDS) model_sweeps --corner tt,slow_cold,fast_hot --samples 0 --out build/records/sweeps/corners || status=1; \
	signoff sim $(RECORDS) model_sweeps --corner tt --samples 3 --out build/records/sweeps/samples || status=1; \
	$(PYTHON) -m wimshunt.plot sweeps build/records/sweeps "doc" "$$(date -u '+%Y-%m-%d %H:%M')" || status=1; \
	exit $${status:-0}

# The model against the transistors at N = 30 with 20 kHz and at N = 20 with 10 kHz, which no
# fit run uses, at tt on the nominal circuit and on the three mismatch samples (--samples 3 runs
# the samples alone). -j 1 runs one of them at a time, and its command's three workers keep
# three ngspice runs going.
model-holdout: clkdiv layout model $(PYTHON)
	signoff sim -j 1 $(RECORDS) model_holdout --corner tt --samples 0 --out build/records/model_holdout/nominal || status=1; \
	signoff sim -j 1 $(RECORDS) model_holdout --corner tt --samples 3 --out build/records/model_holdout/samples || status=1; \
	exit $${status:-0}

# The input-referred noise density with the choppers held, at each corner and both ends of
# the temperature range, and its curve in doc/.
noise-density: clkdiv layout $(PYTHON)
	signoff sim $(RECORDS) noise_density --corner tt,slow_cold,fast_hot --samples 0 --at temp=-40,125 \
	  --out build/records/noise_density
	$(PYTHON) -m wimshunt.plot noise build/records/noise_density doc/noise_density.png

# The datasheet's table of rows, its table of the samples after the chopping edges from the
# function bench's runs, and its gain and start-up curves, from the last make check.
# RUN names that check, for example RUN="the CI check of abc1234 on 2026-12-21".
CHECK_SPEC := build/signoff/wimshunt/spec

datasheet: $(PYTHON)
	@test -n "$(RUN)" || { echo "datasheet: RUN must name the check that made $(CHECK_SPEC)"; exit 1; }
	$(PYTHON) -m wimshunt.datasheet $(CHECK_SPEC)/values.csv $(CHECK_SPEC)/function doc/datasheet.md "$(RUN)" signoff/wimshunt.limits.toml signoff/wimshunt.toml
	$(PYTHON) -m wimshunt.plot gain $(CHECK_SPEC)/values.csv doc/gain_common_mode.png
	$(PYTHON) -m wimshunt.plot startup $(CHECK_SPEC)/startup/tt/startup.data doc/startup_tt.png

# SIZING TABLES
tables: $(PYTHON)
	$(PYTHON) sizing/tables.py
