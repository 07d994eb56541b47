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

# The verdict is signoff's last line; only SIGNOFF PASS is signed off, and SIGNOFF FAIL fails the target.
signoff: all
	signoff run signoff/humtrim.toml; status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: all test ctrl-powerup signoff

# the macro with its sequencer at one corner, for any code file
readback: rtl
	$(PYTHON) tools/romcode.py $(CODE) --out build/readback/netlists
	$(PYTHON) tools/readback_bench.py $(CODE) --corner $(CORNER) --netlists build/readback/netlists --show

# the control comes up idle from either state of its read flop (typical corner)
ctrl-powerup:
	mkdir -p build/blocks
	cd build/blocks && ngspice -b $(CURDIR)/benches/blocks/ctrl_powerup.sp > ctrl_powerup.log 2>&1
	grep -E "^idle" build/blocks/ctrl_powerup.log
	grep -qE "^idle += 1\.0" build/blocks/ctrl_powerup.log

clean:
	rm -rf build
