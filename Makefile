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
