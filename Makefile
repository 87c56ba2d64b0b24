PYTHON ?= python3
CORNER ?= tt
BENCH ?= channel
CONFIG := signoff/gonda.toml

.PHONY: all rtl test channel bench signoff tables logic flow clean

all: rtl

# LOGIC
rtl: build/rtl/gonda_cal.vvp

build/rtl/gonda_cal.vvp: rtl/gonda_cal.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The whole channel at typical: calibrate, convert, then the 17-point sweep and its plot.
channel: rtl
	signoff sim $(CONFIG) channel --corner tt --samples 0 | tee build/channel_tt.txt
	signoff sim $(CONFIG) sweep --corner tt --samples 0 | tee build/sweep_tt.txt
	$(PYTHON) -m measure.plot build/signoff/gonda.sim.sweep/spec/sweep/tt/run.log build/sweep_tt.png

# ONE BENCH AT ONE CORNER
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# SIGN-OFF
signoff: rtl
	signoff run $(CONFIG)

# LOGIC BENCHES
logic: rtl
	bash tb/run_logic.sh

# STOCK FLOW
flow:
	bash flow/run_flow.sh

# SIZING TABLES
tables:
	$(PYTHON) tools/tables.py

clean:
	rm -rf build
