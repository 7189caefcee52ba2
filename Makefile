PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff typical

# Unit tests of the project's own measurements, then sign-off on every configuration.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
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

# The filter at the typical corner: trim search and trimmed cutoff.
typical:
	signoff sim signoff/filter.toml trim --corner tt --samples 0

# Block benches at the crossings of the ranges, outside CI. Two cases run at once, one ngspice each.
.PHONY: crossings
crossings:
	@rm -rf build/crossings
	$(PYTHON) benches/blocks/crossings.py start build/crossings
	@cases=$$($(PYTHON) benches/blocks/crossings.py cases) || exit 1; \
	printf '%s\n' $$cases | xargs -P 2 -I CASE sh -c \
	  'OMP_NUM_THREADS=1 signoff sim benches/blocks/crossings.toml gm_cell cmfb tune_dac buffer trim \
	     --corner CASE --samples 0 -j 1 --out build/crossings/CASE >build/crossings/CASE.log 2>&1; \
	   echo $$? >build/crossings/CASE.rc; tail -n 1 build/crossings/CASE.log'
	$(PYTHON) benches/blocks/crossings.py write build/crossings doc/crossings.md

# Layouts drawn by the Magic scripts under layout/, written to build/layout: the ring test devices, the core and
# the core with the kit's two-finger devices for comparison.
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout:
	$(MAGIC) layout/ring_devices.tcl
	$(MAGIC) layout/lpf_core.tcl
	LPF_DEVICE=fingered $(MAGIC) layout/lpf_core.tcl
