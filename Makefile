# Build targets of the project
IVERILOG ?= iverilog

COSIM_SOURCES = rtl/sram_seq.sv tb/sram_host.sv tb/cosim_top.sv

.PHONY: all cosim clean

all: cosim

# Icarus images for d_cosim, one per host program
cosim: build/cosim/func/cosim_top.vvp build/cosim/read/cosim_top.vvp build/cosim/sleep/cosim_top.vvp

build/cosim/func/cosim_top.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cosim_top -P cosim_top.PROGRAM=0 -o $@ $(COSIM_SOURCES)

build/cosim/read/cosim_top.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cosim_top -P cosim_top.PROGRAM=1 -o $@ $(COSIM_SOURCES)

build/cosim/sleep/cosim_top.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cosim_top -P cosim_top.PROGRAM=2 -o $@ $(COSIM_SOURCES)

clean:
	rm -rf build/cosim

# sram_core layout from the kit's device cells, with the own measurement of LU.b and the wide-metal spacing
KLAYOUT ?= klayout
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/sram_core.py
	python3 layout/rules.py build/layout/sram_core.gds

# area of the sleep switch and the VRD cut from the kit's device cells, as the datasheet gives it
.PHONY: switch-area
switch-area:
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/switch_area.py

# picture of the drawn core in doc/
layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/png.py

# Crossings of the specification's ranges, outside CI: each block's shortest bench at slow and cold,
# fast and hot at low supply, and with the passives' corner against the transistors', and the
# written one at fs, 1.32 V, -40 C through func. Logs go to build/crossings/, results to the design notes.
CROSSING_BENCHES = cell hold sa sa_offset wdrv wordline write wake
CROSSING_CORNERS = ss ff_low ss_cap_min ff_cap_max
CROSSING_JOBS ?= 6

.PHONY: crossings
crossings: cosim layout
	mkdir -p build/crossings
	{ for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		echo "sweeps/crossings.toml $$bench $$corner"; done; done; \
	  for corner in $(CROSSING_CORNERS); do echo "sweeps/core_crossings.toml column $$corner"; done; \
	  echo "sweeps/crossings.toml func fs_high"; } | \
	xargs -P $(CROSSING_JOBS) -L 1 sh -c 'signoff sim $$0 $$1 --corner $$2 --samples 0 \
		--out build/crossings/$$1.$$2 > build/crossings/$$1.$$2.log 2>&1 || echo "crossing $$1 at $$2: missed or failed"'
	grep -h "^row" build/crossings/*.log

# sequencer bench and reset test in Icarus
.PHONY: seq
seq:
	sh tb/seq_bench.sh

# sequencer through the stock flow, and its picture in doc/
.PHONY: flow flow-png

flow:
	sh flow/run.sh

flow-png: flow
	$(KLAYOUT) -zz -r flow/png.py

# datasheet plots from their own runs: the column at ss on the extracted core, the model at ss and fs
PLOTS = build/plots

.PHONY: plots
plots: layout
	signoff sim signoff/sram_core.toml column --corner ss --out $(PLOTS)/column
	python3 doc/plots/bitline.py $(PLOTS)/column/spec/column/ss doc/plots/bitline_ss.png ss
	signoff sim signoff/sram.toml model --corner ss --out $(PLOTS)/model_ss
	signoff sim signoff/sram.toml model --corner fs --out $(PLOTS)/model_fs
	python3 doc/plots/retention.py doc/plots/hold_margin.png doc/plots/retention_failure.png \
		ss $(PLOTS)/model_ss/spec/model/ss/model_yield.csv fs $(PLOTS)/model_fs/spec/model/fs/model_yield.csv
