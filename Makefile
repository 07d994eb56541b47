PYTHON ?= python3
CODE ?= codes/trim.hex
CORNER ?= tt

CODES := $(wildcard codes/*.hex)
NAMES := $(basename $(notdir $(CODES)))
NETLISTS := $(foreach name,$(NAMES),spice/generated/humtrim_$(name).sp spice/generated/humtrim_array_$(name).sp)
CODES32 := $(wildcard codes32/*.hex)
NAMES32 := $(basename $(notdir $(CODES32)))
NETLISTS += $(foreach name,$(NAMES32),spice/generated/humtrim32_$(name).sp spice/generated/humtrim32_array_$(name).sp)
COSIM := build/rtl/humtrim_seq_cosim.vvp
COSIM32 := build/rtl/humtrim_seq32_cosim.vvp

# layout/humtrim_core.tcl draws the arrays of the code files $(1), and the fixed cells, into $(2)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
draw = HUMTRIM_CODES="$(1)" HUMTRIM_OUT=$(2) $(MAGIC) layout/humtrim_core.tcl < /dev/null > $(2)/magic.log 2>&1 \
	|| { tail -20 $(2)/magic.log; exit 1; }

.PHONY: all netlists rtl layout layout-png check test signoff readback ctrl-powerup crossings crossings-wake standby-long readback-extremes margin-corners datasheet-runs logic model-check flow clean

all: netlists rtl layout

# generated netlists, committed beside their generator
netlists: $(NETLISTS)

spice/generated/humtrim_%.sp spice/generated/humtrim_array_%.sp: codes/%.hex tools/romcode.py
	$(PYTHON) tools/romcode.py $<

spice/generated/humtrim32_%.sp spice/generated/humtrim32_array_%.sp: codes32/%.hex tools/romcode.py
	$(PYTHON) tools/romcode.py $<

# sequencer for co-simulation inside ngspice
rtl: $(COSIM) $(COSIM32)

# The sequencer instantiates the kit's clock gate, so Icarus reads the kit's own Verilog. UNIT_DELAY is left
# empty, so a kit cell adds no 1 ns step that the transistor benches do not have.
KIT_VERILOG := -DFUNCTIONAL -DUNIT_DELAY= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
	$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v

$(COSIM): rtl/humtrim_seq.sv rtl/humtrim_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s humtrim_seq_cosim -o $@ $(KIT_VERILOG) rtl/humtrim_seq_cosim.sv rtl/humtrim_seq.sv

$(COSIM32): rtl/humtrim_seq.sv rtl/humtrim_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s humtrim_seq_cosim -P humtrim_seq_cosim.WORDS=32 -o $@ $(KIT_VERILOG) rtl/humtrim_seq_cosim.sv \
		rtl/humtrim_seq.sv

test:
	$(PYTHON) -m pytest -q tests

# The verdict is signoff's last line; only SIGNOFF PASS is signed off, and SIGNOFF FAIL fails the target.
# The two macros run side by side, each after its drawn cells' own configuration, and humtrim32 gets five cores of
# eight because its benches take about twice humtrim's CPU time. Each macro's log is printed whole once both are done.
JOBS ?= $(shell nproc)
JOBS16 := $(shell echo $$(( $(JOBS) * 3 / 8 > 0 ? $(JOBS) * 3 / 8 : 1 )))
JOBS32 := $(shell echo $$(( $(JOBS) - $(JOBS16) > 0 ? $(JOBS) - $(JOBS16) : 1 )))
signoff: all
	mkdir -p build
	status=0; \
	{ signoff run -j $(JOBS16) signoff/humtrim_core.toml; core=$$?; signoff run -j $(JOBS16) signoff/humtrim.toml \
		&& [ $$core -eq 0 ]; } \
		> build/signoff-humtrim.log 2>&1 & sixteen=$$!; \
	{ signoff run -j $(JOBS32) signoff/humtrim32_core.toml; core=$$?; signoff run -j $(JOBS32) signoff/humtrim32.toml \
		&& [ $$core -eq 0 ]; } \
		> build/signoff-humtrim32.log 2>&1 & thirty_two=$$!; \
	wait $$sixteen || status=1; wait $$thirty_two || status=1; \
	cat build/signoff-humtrim.log build/signoff-humtrim32.log; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: all test ctrl-powerup model-check signoff

# the macro with its sequencer at one corner, for any code file, on that code's array drawn and extracted
READBACK := build/readback
# The periphery is the same for every code, so it comes from make layout; the code's core is drawn here.
readback: rtl build/layout/humtrim_header.gds build/layout/humtrim_decoder.gds build/layout/humtrim_ctrl.gds \
		build/layout/humtrim32_ctrl.gds
	rm -rf $(READBACK)
	mkdir -p $(READBACK)/layout
	$(PYTHON) tools/romcode.py $(CODE) --out $(READBACK)/netlists
	$(call draw,$(CODE),$(READBACK)/layout)
	$(PYTHON) tools/readback_config.py $(CODE) --netlists $(READBACK)/netlists --layouts $(READBACK)/layout \
		--out $(READBACK)/readback.toml
	signoff sim $(READBACK)/readback.toml readback_code --corner $(CORNER) -j 1 --out $(READBACK)/run
	cat $(READBACK)/run/spec/readback_code/*/*/table.txt

# the control comes up idle from either state of its read flop (typical corner)
ctrl-powerup:
	mkdir -p build/blocks
	cd build/blocks && ngspice -b $(CURDIR)/benches/blocks/ctrl_powerup.sp > ctrl_powerup.log 2>&1
	grep -E "^idle" build/blocks/ctrl_powerup.log
	grep -qE "^idle += 1\.0" build/blocks/ctrl_powerup.log

# each block's shortest benches at the crossings outside CI, recorded in doc/crossings.rst
crossings: all
	$(PYTHON) tools/crossings.py

# the wake bench alone at the crossings, after a change of the sequencer's wait
crossings-wake: all
	$(PYTHON) tools/crossings.py --benches wake --out build/crossings-wake --doc doc/records/crossings_wake.rst

# the macro model compiles cleanly in Icarus and passes its smoke test
model-check:
	mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/smoke.vvp model/humtrim_model_smoke.sv model/humtrim_model.sv
	vvp -n build/model/smoke.vvp
	iverilog -g2012 -Wall -P humtrim_model_smoke.WORDS=32 -o build/model/smoke32.vvp model/humtrim_model_smoke.sv \
		model/humtrim_model.sv
	vvp -n build/model/smoke32.vvp

# the sequencer's bench and reset test around the model, for every code file of both sizes
logic:
	$(PYTHON) tools/logic_bench.py --out build/logic
	$(PYTHON) tools/logic_bench.py --words 32 --out build/logic32

# the sequencer through the stock OpenROAD flow into build/flow, with its figures (FLOW_WORDS=32: humtrim32's
# sequencer, into build/flow32)
flow:
	bash flow/run.sh $(FLOW_WORDS)

# drawn core of both macros: every code's array, the precharge row and the replica column, with Magic's DRC
# count for each
LAYOUT := $(foreach name,$(NAMES),build/layout/humtrim_array_$(name).gds) build/layout/humtrim_precharge.gds build/layout/humtrim_replica.gds \
	$(foreach name,$(NAMES32),build/layout/humtrim32_array_$(name).gds) build/layout/humtrim32_precharge.gds \
	build/layout/humtrim32_replica.gds

layout: $(LAYOUT)

$(LAYOUT) &: layout/humtrim_core.tcl layout/drawing.tcl $(CODES) $(CODES32)
	mkdir -p build/layout
	$(call draw,$(CODES) $(CODES32),build/layout)
	grep "drc errors" build/layout/magic.log

# Power-down header, shared by both macros. It is added after the core's grouped rule, which would otherwise
# claim it too.
LAYOUT += build/layout/humtrim_header.gds
layout: $(LAYOUT)

build/layout/humtrim_header.gds: layout/humtrim_header.tcl layout/drawing.tcl
	mkdir -p build/layout/header
	HUMTRIM_OUT=build/layout $(MAGIC) layout/humtrim_header.tcl < /dev/null > build/layout/header/magic.log 2>&1 \
		|| { tail -20 build/layout/header/magic.log; exit 1; }
	grep "drc errors" build/layout/header/magic.log

# row decoder, one cell for both macros
layout: build/layout/humtrim_decoder.gds

build/layout/humtrim_decoder.gds: layout/humtrim_decoder.tcl layout/drawing.tcl
	mkdir -p build/layout
	HUMTRIM_OUT=build/layout $(MAGIC) layout/humtrim_decoder.tcl < /dev/null > build/layout/decoder.log 2>&1 \
		|| { tail -20 build/layout/decoder.log; exit 1; }
	grep "drc errors" build/layout/decoder.log

# read control of both macros, drawn by its own script
CTRL_LAYOUT := build/layout/humtrim_ctrl.gds build/layout/humtrim32_ctrl.gds
LAYOUT += $(CTRL_LAYOUT)
layout: $(CTRL_LAYOUT)

$(CTRL_LAYOUT) &: layout/humtrim_ctrl.tcl layout/drawing.tcl
	mkdir -p build/layout
	HUMTRIM_OUT=build/layout $(MAGIC) layout/humtrim_ctrl.tcl < /dev/null > build/layout/ctrl_magic.log 2>&1 \
		|| { tail -20 build/layout/ctrl_magic.log; exit 1; }
	grep "drc errors" build/layout/ctrl_magic.log

# the core as placed, and the drawn periphery beside it, for the datasheet (KLayout's Python module)
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout doc/layout.png
	$(PYTHON_EXE) tools/layout_png.py build/layout doc/layout32.png --macro humtrim32
	$(PYTHON_EXE) tools/layout_png.py build/layout doc/periphery.png --periphery
	$(PYTHON_EXE) tools/layout_png.py build/layout doc/periphery32.png --macro humtrim32 --periphery

# A long power-down entry from a powered rail at fs against the standby figure, recorded with failures.
# The record is written whatever the run gives, and the target fails after it if the run or the comparison did.
STANDBY_LONG := signoff sim signoff/humtrim.toml standby standby_long --corner fs -j 2 --out build/standby-long
standby-long: all
	mkdir -p build
	$(STANDBY_LONG) > build/standby-long.log 2>&1; status=$$?; \
	$(PYTHON) tools/record.py standby_long build/standby-long.log --command "$(STANDBY_LONG)" --status $$status \
		--out doc/records/standby_long.rst

# readback of the extreme codes at ss and fs, recorded with failures
READBACK_EXTREMES := signoff sim signoff/humtrim.toml readback_extremes --corner ss,fs -j 2 --out build/readback-extremes
readback-extremes: all
	mkdir -p build
	$(READBACK_EXTREMES) > build/readback-extremes.log 2>&1; status=$$?; \
	$(PYTHON) tools/record.py readback_extremes build/readback-extremes.log --command "$(READBACK_EXTREMES)" \
		--status $$status --out doc/records/readback_extremes.rst

# The margin read where sign-off does not run it, recorded with failures: the screen at ss, sf, fs (each at its
# own temperature, given with --at so that the guard row's temperatures add no runs) and ff at both
# temperatures, then the column bench (30 samples) and readback in margin read at tt, ff and sf. The screen's
# rows bind only at tt and ff, so its runs are judged by the record and signoff's exit status is kept only for
# the others.
MARGIN_SIM := signoff sim signoff/humtrim.toml
MARGIN_OUT := build/margin-corners
MARGIN_SCREEN := \
	$(MARGIN_SIM) screen --corner ss,sf --at temp=-40 -j 2 --out $(MARGIN_OUT)/screen-cold ; \
	$(MARGIN_SIM) screen --corner fs --at temp=85 -j 2 --out $(MARGIN_OUT)/screen-hot ; \
	$(MARGIN_SIM) screen --corner ff --at temp=-40,85 -j 2 --out $(MARGIN_OUT)/screen-ff
MARGIN_GOOD := \
	$(MARGIN_SIM) column --corner tt --at margin=1 --samples 30 -j 2 --out $(MARGIN_OUT)/column-tt ; \
	$(MARGIN_SIM) column --corner ff --at margin=1 --samples 30 -j 2 --out $(MARGIN_OUT)/column-ff ; \
	$(MARGIN_SIM) column --corner sf --at margin=1 --samples 30 -j 2 --out $(MARGIN_OUT)/column-sf ; \
	$(MARGIN_SIM) readback_margin --corner tt,ff,sf -j 2 --out $(MARGIN_OUT)/readback
margin-corners: all
	mkdir -p build
	status=0; { $(MARGIN_SCREEN) ; $(subst ; ,|| status=1; ,$(MARGIN_GOOD)) || status=1; } > build/margin-corners.log 2>&1; \
	$(PYTHON) tools/record.py margin_corners build/margin-corners.log --command "$(MARGIN_SCREEN) ; $(MARGIN_GOOD)" \
		--status $$status --out doc/records/margin_corners.rst

# runs made for the datasheet's curves, recorded in doc/records/datasheet_runs.rst, with the plots in doc/plots
datasheet-runs: all
	$(PYTHON) tools/datasheet_runs.py

clean:
	rm -rf build
