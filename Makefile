PYTHON ?= python3
CODE ?= codes/trim.hex
CORNER ?= tt

CODES := $(wildcard codes/*.hex)
NAMES := $(basename $(notdir $(CODES)))
NETLISTS := $(foreach name,$(NAMES),spice/generated/humtrim_$(name).sp spice/generated/humtrim_array_$(name).sp)
COSIM := build/rtl/humtrim_seq_cosim.vvp

.PHONY: all netlists rtl check test signoff readback ctrl-powerup clean

all: netlists rtl

# generated netlists, committed beside their generator
netlists: $(NETLISTS)

spice/generated/humtrim_%.sp spice/generated/humtrim_array_%.sp: codes/%.hex tools/romcode.py
	$(PYTHON) tools/romcode.py $<

# sequencer for co-simulation inside ngspice
rtl: $(COSIM)

$(COSIM): rtl/humtrim_seq.sv rtl/humtrim_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/humtrim_seq_cosim.sv rtl/humtrim_seq.sv

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/humtrim.toml

check: all test signoff

# the macro with its sequencer at one corner, for any code file
readback: rtl
	$(PYTHON) tools/romcode.py $(CODE) --out build/readback/netlists
	$(PYTHON) tools/readback_bench.py $(CODE) --corner $(CORNER) --netlists build/readback/netlists --show

# the control comes up idle from either state of its read flop
ctrl-powerup:
	$(PYTHON) tools/plainrun.py block benches/blocks/ctrl_powerup.sp --corner $(CORNER)

clean:
	rm -rf build
