# Build targets of the project
IVERILOG ?= iverilog

COSIM_SOURCES = rtl/sram_seq.sv tb/sram_host.sv tb/cosim_top.sv

.PHONY: all cosim clean

all: cosim

# Icarus images for d_cosim, one per host program
cosim: build/cosim/func/cosim_top.vvp build/cosim/read/cosim_top.vvp

build/cosim/func/cosim_top.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cosim_top -P cosim_top.PROGRAM=0 -o $@ $(COSIM_SOURCES)

build/cosim/read/cosim_top.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cosim_top -P cosim_top.PROGRAM=1 -o $@ $(COSIM_SOURCES)

clean:
	rm -rf build/cosim
