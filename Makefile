CONFIG := signoff/pavett.toml

# Every recipe and every bench that signoff starts finds python3 in the project's own
# virtual environment, which the first target that needs it creates from requirements.txt.
BASE_PYTHON := $(shell command -v python3)
VENV := $(CURDIR)/build/venv
PACKAGES := $(VENV)/installed
export PATH := $(VENV)/bin:$(PATH)
export VIRTUAL_ENV := $(VENV)
PYTHON := python3
RTL := rtl/fine_decoder.sv rtl/loop_filter.sv rtl/count_window.sv rtl/band_search.sv \
       rtl/lock_detect.sv rtl/ctrl_regs.sv rtl/sequencer.sv rtl/ctrl_top.sv
STANDINS := refbuf,injgen,divider,retime,bbpd,outbuf

.PHONY: check venv test rtl sw signoff lock lock-behavioural plots pending clean logic scenarios \
        model corner-files circuits-committed osc divider-bench divider-long startup lock-corners dnl-seeds jitter \
        doubled-wire crossings pn-check datasheet flow layout-plot gate-level fin-op receivers

check: rtl sw test signoff

$(PACKAGES): requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(PACKAGES)

rtl: build/rtl/ctrl_top.vvp build/rtl/lock_top.vvp

build/rtl/ctrl_top.vvp: $(RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module ctrl_top $(RTL)
	iverilog -g2012 -Wall -s ctrl_top -o $@ $(RTL)

# the control top in the wrapper that the lock deck runs in d_cosim
build/rtl/lock_top.vvp: bench/lock_top.sv $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ bench/lock_top.sv $(RTL)

sw: build/sw/libpavett.so

build/sw/libpavett.so: sw/pavett.cpp sw/pavett.h
	mkdir -p build/sw
	g++ -std=c++17 -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ sw/pavett.cpp

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: $(PACKAGES)
	signoff run $(CONFIG)

# transistor lock run at tt, as signoff runs it
lock: $(PACKAGES)
	signoff sim $(CONFIG) lock --corner tt

lock-corners: $(PACKAGES)
	signoff sim $(CONFIG) lock --corner tt,ss_hot,ff_cold -j 3

# the same loop with every block but the ring as a behavioural stand-in
lock-behavioural: $(PACKAGES)
	$(PYTHON) -m pavett.bench lock --corner tt --folder build/behavioural --behavioural $(STANDINS)

# logic bench and reset test, as signoff runs them
logic: $(PACKAGES)
	$(PYTHON) -m pavett.logic_bench --folder build/logic_bench

# the scenarios of tests/cases through the logic and the model
scenarios: $(PACKAGES)
	$(PYTHON) -m pavett.scenario tests/cases/*.toml

model: $(PACKAGES)
	signoff sim $(CONFIG) model --corner tt

# corner files of the model from the transistor characterisation (schematic) of the committed
# circuits; make -j 3 corner-files runs the corners side by side
CORNERS := tt ss_hot ff_cold

corner-files: $(foreach c,$(CORNERS),corner-file-$(c))

corner-file-%: circuits-committed $(PACKAGES)
	$(PYTHON) -m pavett.characterise --corner $* --folder build/characterise --write tests/cases/corner_$*.json

circuits-committed:
	@test -z "$$(git status --porcelain -- circuits)" || \
	    { echo "circuits/ has uncommitted changes: commit them before make corner-files" >&2; exit 1; }

# ring tuning at the three corners, and its plot
osc: $(PACKAGES)
	signoff sim $(CONFIG) osc --corner tt,ss_hot,ff_cold -j 2
	$(PYTHON) tools/plot_tuning.py doc/tuning_curves.png "Ring tuning at fine codes 0 and 63 (schematic, make osc)" $(foreach c,tt ss_hot ff_cold,build/signoff/pavett.sim.osc/spec/osc/$(c))

# fine-code DNL over 30 mismatch seeds at tt (schematic), recorded in build/dnl-seeds/tt/dnl.json
dnl-seeds: $(PACKAGES)
	$(PYTHON) -m pavett.dnl --corner tt --seeds 30 --jobs 2 --folder build/dnl-seeds

divider-bench: $(PACKAGES)
	signoff sim $(CONFIG) divider --corner tt

startup: $(PACKAGES)
	signoff sim $(CONFIG) startup --corner tt

# a continuous count of three 80 ns windows at ss_hot, longer than the CI bench
divider-long: $(PACKAGES)
	$(PYTHON) -m pavett.divider_bench --corner ss_hot --long-count --folder build/divider_long

# operating points of the regulator's candidate fins at ss_hot, tt and ff_cold (schematic models)
fin-op: $(PACKAGES)
	$(PYTHON) -m pavett.fin_op --folder build/fin_op

# the divider, retime and outbuf on vdd clocked by a tap on vdd_ring, at ff_cold, a fast-hot-low
# corner (ff, 125 C, 0.665 V) and tt (schematic), recorded in build/receivers/receivers.json
receivers: $(PACKAGES)
	$(PYTHON) -m pavett.receivers --folder build/receivers

# random-jitter estimate at ss_hot (ISF and .noise through the model), and its phase-noise plot
jitter: $(PACKAGES)
	signoff sim $(CONFIG) jitter --corner ss_hot
	$(PYTHON) tools/plot_phase_noise.py build/signoff/pavett.sim.jitter/spec/jitter/ss_hot/phase_noise.csv doc/phase_noise.png

# every row again with each local net's wire load doubled, and doc/doubled_wire.rst from both runs;
# the table is written even when a doubled row misses, and fails when a run can't be read
doubled-wire: $(PACKAGES)
	-signoff run $(CONFIG) -D wireload=circuits/wireload_doubled.sp --out build/signoff/pavett-doubled
	$(PYTHON) tools/wire_table.py --single build/signoff/pavett --doubled build/signoff/pavett-doubled \
	    --doubled-run "doubled-wire run at commit $$(git rev-parse --short HEAD), $$(date -u +%F)"

# each block's shortest bench at the four crossings (schematic, model), not a CI item
crossings: $(PACKAGES)
	signoff sim bench/crossings.toml osc startup divider detector model --corner ss_cold,ff_hot,ss_fast_passives,ff_slow_passives -j 2 --out build/crossings/sim

# the ISF estimate against a ring transient with injected white noise at ss_hot (schematic,
# about 35 CPU minutes), recorded in build/pn_check/ss_hot/pn_check.json
pn-check: $(PACKAGES)
	$(PYTHON) -m pavett.pn_check --corner ss_hot --folder build/pn_check

pending:
	@cat signoff/pending

clean:
	rm -rf build

# lock-transient plot from the last `make lock` (needs matplotlib)
plots: $(PACKAGES)
	$(PYTHON) tools/plot_lock.py build/signoff/pavett.sim.lock/spec/lock/tt/loop doc/lock_transient.png "Lock run at tt (schematic, make lock)"

# datasheet figure tables from the last signoff run and the doubled-wire run
DATASHEET_RUN ?= signoff run at commit $(shell git rev-parse --short HEAD)
DOUBLED_RUN ?= doubled-wire run at commit $(shell git rev-parse --short HEAD)

datasheet: $(PACKAGES)
	$(PYTHON) tools/datasheet.py build/signoff/pavett --run "$(DATASHEET_RUN)" \
	    --doubled build/signoff/pavett-doubled --doubled-run "$(DOUBLED_RUN)"

# the control logic through the kit's OpenROAD flow, as signoff runs it (extracted layout of the logic)
flow: $(PACKAGES)
	$(PYTHON) -m pavett.flow --folder build/flow

# routed layout of the last `make flow`, drawn by KLayout
layout-plot:
	$(PYTHON_EXE) tools/plot_layout.py build/flow/orfs/results/asap7/ctrl_top/base/6_final.gds doc/layout.png \
	    "ctrl_top routed by make flow at $$(git rev-parse --short HEAD)"

# logic bench cases and reset test on the last `make flow` routed netlist (gate level, zero delay)
GATE_NETLIST ?= build/flow/orfs/results/asap7/ctrl_top/base/6_final.v
gate-level: $(PACKAGES)
	$(PYTHON) -m pavett.gate_level $(GATE_NETLIST) --folder build/gate_level/run
