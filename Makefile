# Fagim: the double-balanced active downconversion mixer.
#   make run       the conversion bench at the typical corner, with its figures
#   make test      the Python tests, then signoff run on each configuration in
#                  signoff/, then the list of what is still open
#   make twotone   transistor two-tone runs (IIP3) at tt and ss_hot, recorded
#                  in doc/runs/twotone.txt (too long for CI)
#   make injection the noise estimate's transfers beside transient injections
#                  with the LO running, recorded in doc/runs/injection.txt

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test unit signoff pending twotone injection

run:
	$(SIGNOFF) sim signoff/mixer.toml conversion --corner tt

test: unit rules signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: gds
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

# The noise estimate's frozen-phase transfers (noise bench, h_*) beside
# transient injections with the LO running (injection bench), at tt.
injection: gds
	@mkdir -p build doc/runs
	@{ echo "# make injection: $(SIGNOFF) sim signoff/mixer.toml noise --corner tt, then injection --corner tt"; \
	   echo "# tree: $$(git describe --always --dirty 2>/dev/null || echo unknown), $$(date -u +%Y-%m-%d)"; \
	   $(SIGNOFF) sim signoff/mixer.toml noise --corner tt 2>&1; s1=$$?; \
	   $(SIGNOFF) sim signoff/mixer.toml injection --corner tt 2>&1; s2=$$?; \
	   echo "# exit: noise $$s1, injection $$s2"; [ $$s1 -eq 0 ] && [ $$s2 -eq 0 ]; } > build/injection.txt; \
	 status=$$?; mv build/injection.txt doc/runs/injection.txt; cat doc/runs/injection.txt; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# The drawn core: make gds writes build/gds/mixer_core.gds (built, never
# committed); make png draws it into doc/img/mixer_core.png for the datasheet.
PDK_ROOT ?= /opt/pdk
KLAYOUT  ?= klayout
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -r

.PHONY: gds png

gds:
	$(KLAYOUT_RUN) layout/mixer_core.py

png: gds
	$(KLAYOUT_RUN) layout/png.py

# make rules: the project's own measure of two of the kit's layout rules on
# the drawn core, LU.b and the spacing beside wide metal (layout/rules.py);
# fails on a violation, a missing layer or a file that cannot be read.
.PHONY: rules
rules: gds
	$(PYTHON) layout/rules.py build/gds/mixer_core.gds
