PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit layout-rules signoff typical

# Unit tests of the project's own measurements and the layouts, then sign-off on every configuration.
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# LU.b and the wide-line spaces on the drawn core, outside CI. The rules bench of signoff/filter.toml
# judges the same figures.
layout-rules: layout
	$(PYTHON) layout/rules.py build/layout/lpf_core.gds --top lpf_core --check

signoff: layout cosim
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# trim_sar with the bench's tester for d_cosim in benches/cosim.sp, which loads it from $ROOT/build/cosim.
COSIM_SOURCES = benches/cosim_wrapper.sv benches/cosim_tester.sv rtl/trim_sar.sv
.PHONY: cosim
cosim: build/cosim/cosim.vvp

build/cosim/cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -s cosim_wrapper -o $@ $(COSIM_SOURCES)

# The filter at the typical corner: trim search and trimmed cutoff, on the core as drawn.
typical: layout
	signoff sim signoff/filter.toml trim --corner tt --samples 0

# Every MOS of the macro and of each bench deck against the kit's device generator limits, with the macro's
# table of sizes. The unit tests hold the same check.
.PHONY: device-limits
device-limits:
	@status=0; \
	$(PYTHON) benches/device_limits.py --table --subckt lpf_top spice/*.spice || status=1; \
	$(PYTHON) benches/device_limits.py benches/*.sp benches/blocks/*.sp || status=1; \
	exit $$status

# Block benches at the crossings of the ranges, outside CI. Two cases run at once, one ngspice each.
.PHONY: crossings
crossings: layout
	@rm -rf build/crossings
	$(PYTHON) benches/blocks/crossings.py start build/crossings
	@cases=$$($(PYTHON) benches/blocks/crossings.py cases) || exit 1; \
	printf '%s\n' $$cases | xargs -P 2 -I CASE sh -c \
	  'OMP_NUM_THREADS=1 signoff sim benches/blocks/crossings.toml gm_cell cmfb tune_dac buffer trim \
	     --corner CASE --samples 0 -j 1 --out build/crossings/CASE >build/crossings/CASE.log 2>&1; \
	   echo $$? >build/crossings/CASE.rc; tail -n 1 build/crossings/CASE.log'
	$(PYTHON) benches/blocks/crossings.py write build/crossings doc/crossings.md

# Layouts drawn by the Magic scripts under layout/, written to build/layout: the ring test devices, the core and
# the core with the kit's two-finger devices for comparison. Each core's netlist for sign-off comes with it.
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout draw extract
layout: draw extract

draw:
	$(MAGIC) layout/ring_devices.tcl
	$(MAGIC) layout/lpf_core.tcl
	LPF_DEVICE=fingered $(MAGIC) layout/lpf_core.tcl

# Magic's flat netlist of each core into build/magic, then the same netlist with every ring drain counted once
# beside the core's GDS. Magic gives each gate of a ring half of the shared drain, so its own netlist holds
# the drain twice. `-D extracted=` asks signoff for Magic's netlist in place of ours.
extract: draw
	signoff extract signoff/lpf_core.toml lpf_core -D extracted= --to build/magic/ring --out build/magic/ring-log
	$(PYTHON) layout/ring_drains.py build/magic/ring/lpf_core.spice build/layout/lpf_core.gds build/layout/lpf_core.spice \
	  --ring ring_nmos=sg13_lv_nmos --ring ring_pmos=sg13_lv_pmos
	signoff extract signoff/lpf_core.toml lpf_core -D extracted= -D style=_fingered --to build/magic/fingered \
	  --out build/magic/fingered-log
	$(PYTHON) layout/ring_drains.py build/magic/fingered/lpf_core.spice build/layout/lpf_core_fingered.gds \
	  build/layout/lpf_core_fingered.spice

# The kit's stock OpenROAD flow on the trim controller, into build/flow.
.PHONY: flow
flow:
	flow/run.sh build/flow

# The trim controller's self-checking bench in Icarus, into build/rtl.
.PHONY: rtl
rtl:
	$(PYTHON) benches/rtl.py --out build/rtl

# The model's parameters at tt for the controller's testbench, from the model bench's block simulations.
.PHONY: model-params
model-params:
	signoff sim signoff/filter.toml model --corner tt --samples 0 --out build/model-params
	cp build/model-params/spec/model/tt/params.txt model/params_tt.txt
	sed -i '1a # Copied from the model bench at tt by `make model-params`, for the controller'"'"'s testbench.' model/params_tt.txt

# Records of the model too long for CI, written to doc/records whether they meet the limits or not (exit 2). A
# record that refuses, a tree with changes among them, stops the target.
.PHONY: model-records model-hd3
model-records: layout
	$(PYTHON) model/records.py calibration --out doc/records/model-calibration.md || [ $$? -eq 2 ]
	$(PYTHON) model/records.py grid --out doc/records/model-grid.md || [ $$? -eq 2 ]
	$(PYTHON) model/records.py hd3 --out doc/records/model-hd3.md || [ $$? -eq 2 ]

# HD3 against amplitude: the model's cubic term fitted to the transistors at each corner, about 18 minutes
# with the three corners at once.
model-hd3: layout
	$(PYTHON) model/records.py hd3 --out doc/records/model-hd3.md

# The datasheet's plots in doc/plots, redrawn from the run named by RUN: a signoff run's folder
# (build/signoff/filter), a folder given to `signoff sim --out`, or the build/signoff of a CI run. It needs
# matplotlib, which CI does not install (PYTHON=... names an interpreter that has it).
.PHONY: plots
plots:
	@if [ -z "$(RUN)" ]; then echo "make plots RUN=FOLDER: name the run to draw from" >&2; exit 2; fi
	$(PYTHON) doc/plots.py $(RUN) --out doc/plots --hd3 doc/records/model-hd3.md

# Y's net conductance and the gain at codes 0, trimmed and 31 at every corner and both temperature ends,
# written to doc/records/y-node.md whether the rows hold or not.
.PHONY: y-node
y-node: layout
	$(PYTHON) benches/blocks/y_record.py --out doc/records/y-node.md

# The trim at the two pairings of ibias and the driver's common mode that bind the trim range, and at the fast
# cold end with each alone and with neither, over ten mismatch samples each, written to
# doc/records/ibias-tolerance.md whether the trim holds or not, and a miss then stops the target (exit 2). It
# refuses a tree with changes. The five run at once, two ngspice runs each: 14 minutes on 8 cores on d08bdb3.
.PHONY: ibias-tolerance
ibias-tolerance: layout
	$(PYTHON) benches/tolerance_record.py --jobs 2
