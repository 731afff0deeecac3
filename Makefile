# Fagim: the double-balanced active downconversion mixer.
#   make run       the conversion bench at the typical corner, with its figures
#   make test      the Python tests, then signoff run on each configuration in
#                  signoff/, then the list of what is still open
#   make twotone   transistor two-tone runs (IIP3) at tt and ss_hot, recorded
#                  in doc/runs/twotone.txt (too long for CI)

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test unit signoff pending twotone

run:
	$(SIGNOFF) sim signoff/mixer.toml conversion --corner tt

test: unit signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

twotone:
	@mkdir -p build doc/runs
	@{ echo "# make twotone: $(SIGNOFF) sim signoff/mixer.toml twotone --corner tt,ss_hot"; \
	   echo "# tree: $$(git describe --always --dirty 2>/dev/null || echo unknown), $$(date -u +%Y-%m-%d)"; \
	   $(SIGNOFF) sim signoff/mixer.toml twotone --corner tt,ss_hot 2>&1; } > build/twotone.txt; \
	 status=$$?; mv build/twotone.txt doc/runs/twotone.txt; cat doc/runs/twotone.txt; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# make rules: the project's own measure of two of the kit's layout rules on
# the drawn core, LU.b and the spacing beside wide metal (layout/rules.py);
# fails on a violation, a missing layer or a file that cannot be read.
.PHONY: rules
rules:
	$(PYTHON) layout/rules.py build/gds/mixer_core.gds
