PYTHON ?= python3
CONFIG := signoff/pavett.toml
RTL := rtl/fine_decoder.sv rtl/loop_filter.sv rtl/lock_ctrl.sv
STANDINS := refbuf,injgen,divider,retime,bbpd,outbuf

.PHONY: check test rtl signoff lock lock-behavioural plots pending clean

check: rtl test signoff

rtl: build/rtl/lock_ctrl.vvp

build/rtl/lock_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# transistor lock run at tt, as signoff runs it
lock:
	signoff sim $(CONFIG) lock --corner tt

# the same loop with every block but the ring as a behavioural stand-in
lock-behavioural:
	$(PYTHON) -m pavett.bench lock --corner tt --folder build/behavioural --behavioural $(STANDINS)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# lock-transient plot from the last `make lock` (needs matplotlib)
plots:
	$(PYTHON) tools/plot_lock.py build/signoff/pavett.sim.lock/spec/lock/tt/loop doc/lock_transient.png "Lock run at tt (schematic, make lock)"
