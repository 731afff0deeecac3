# Fagim: the double-balanced active downconversion mixer.
#   make run       the conversion bench at the typical corner, with its figures
#   make test      the Python tests, then signoff run on each configuration in
#                  signoff/, then the list of what is still open
#   make twotone   transistor two-tone runs (IIP3) at the four corners,
#                  recorded in doc/runs/twotone.txt (too long for CI)
#   make crossings each block's shortest bench and the power-down benches at
#                  the crossings of the specification's ranges, recorded in
#                  doc/runs/crossings.txt
#   make injection the noise estimate's transfers beside transient injections
#                  with the LO running, recorded in doc/runs/injection.txt
#   make noise-corners  the noise estimate at the four CI corners, at the
#                  crossings and at tt at 85 C, every figure (shares with
#                  their thermal and flicker parts) recorded in
#                  doc/runs/noise_corners.txt
#   make model-records  the model's gain and IIP3 against LO drive and RF
#                  frequency and its 1 dB compression point, at tt, ss_hot and
#                  ss_cold, recorded in doc/runs/model_records.txt
#   make plots     the datasheet's plots in doc/img from a sign-off run and the
#                  model's records (PLOT_SPEC, PLOT_LABEL required)
#   make gds, png  the drawn blocks (build/gds/BLOCK.gds) and their pictures
#   make rules     the project's own measure of LU.b and wide-metal spacing
#                  on every drawn block

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test unit signoff pending twotone crossings injection model-records noise-corners

run: gds
	$(SIGNOFF) sim signoff/mixer.toml conversion --corner tt

test: unit rules signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# The drawn blocks' configurations run beside the whole mixer's, one core
# each; their outputs are printed once all have ended, and any that failed
# fails the target. The mixer's run takes 12 jobs on 8 cores: signoff shares
# its jobs among the planted faults, and at 8 the model fault ran its four
# corners two at a time, in two rounds of 8 minutes.
BLOCK_CONFIGS := $(filter-out signoff/mixer.toml,$(CONFIGS))
MIXER_JOBS ?= 12

signoff: gds
	@mkdir -p build/blocks; rm -f build/blocks/*; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config -j 1 > build/blocks/$$name.log 2>&1; echo $$? > build/blocks/$$name.status ) & \
	done; \
	echo "== $(SIGNOFF) run signoff/mixer.toml -j $(MIXER_JOBS)"; \
	$(SIGNOFF) run signoff/mixer.toml -j $(MIXER_JOBS); status=$$?; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config -j 1"; \
	  cat build/blocks/$$name.log; \
	  [ "$$(cat build/blocks/$$name.status 2>/dev/null)" = 0 ] || { echo "== $$config: failed"; status=1; }; \
	done; \
	exit $$status

# Records too long for CI. Each names the tree it ran on and keeps every
# figure, failures too; the target fails if any of its runs failed.
CI_CORNERS := tt,ss_hot,ff_cold,ss_cold
CROSSINGS  := ss_cold_hv,ff_hot_lv,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs
TREE = echo "\# tree: $$(git describe --always --dirty 2>/dev/null || echo unknown), $$(date -u +%Y-%m-%d)"

twotone: gds
	@mkdir -p build doc/runs
	@{ echo "# make twotone: $(SIGNOFF) sim signoff/mixer.toml twotone --corner $(CI_CORNERS) -j 3"; \
	   $(TREE); \
	   $(SIGNOFF) sim signoff/mixer.toml twotone --corner $(CI_CORNERS) -j 3 2>&1; } > build/twotone.txt; \
	 status=$$?; mv build/twotone.txt doc/runs/twotone.txt; cat doc/runs/twotone.txt; exit $$status

# The noise estimate's frozen-phase transfers (noise bench, h_*) beside
# transient injections with the LO running (injection bench), at tt.
injection: gds
	@mkdir -p build doc/runs
	@{ echo "# make injection: $(SIGNOFF) sim signoff/mixer.toml noise --corner tt, then injection --corner tt"; \
	   $(TREE); \
	   $(SIGNOFF) sim signoff/mixer.toml noise --corner tt --out build/injection_noise 2>&1; s1=$$?; \
	   echo "# the estimate's transfers (noise bench, h_*), which the line above leaves out:"; \
	   grep '^h_' build/injection_noise/spec/noise/tt/command.log || s1=1; \
	   $(SIGNOFF) sim signoff/mixer.toml injection --corner tt 2>&1; s2=$$?; \
	   echo "# exit: noise $$s1, injection $$s2"; [ $$s1 -eq 0 ] && [ $$s2 -eq 0 ]; } > build/injection.txt; \
	 status=$$?; mv build/injection.txt doc/runs/injection.txt; cat doc/runs/injection.txt; exit $$status

# The model's records: at each corner and LO drive (differential peak EMF)
# the transistor conversion run, the fit and the model's runs; at 0.3 V also
# the RF sweep and the compression point.
RECORD_CORNERS := tt,ss_hot,ss_cold
LO_DRIVES      := 0.2,0.25,0.3,0.35,0.4

model-records: gds
	@mkdir -p build doc/runs
	@{ echo "# make model-records: $(SIGNOFF) sim signoff/mixer.toml model_records --corner $(RECORD_CORNERS) --at lo_emf=$(LO_DRIVES) -j 5"; \
	   $(TREE); \
	   $(SIGNOFF) sim signoff/mixer.toml model_records --corner $(RECORD_CORNERS) --at lo_emf=$(LO_DRIVES) -j 5 2>&1; } > build/model_records.txt; \
	 status=$$?; mv build/model_records.txt doc/runs/model_records.txt; cat doc/runs/model_records.txt; exit $$status

# benches/crossings.toml is signoff/mixer.toml with the crossing corners
# added (kept out of signoff/, which CI runs whole). The row-judged benches,
# bias_op and the power-down benches (power_down and startup_en, which no
# row reads) run at every corner of it, so that each row is held at its
# own corners (conv_gain_tt and power at tt alone); the two-tone, which no
# row reads, runs at the crossings (make twotone has the four CI corners);
# IREF at +-20 % runs on the CI corners.
CROSSING_JOBS ?= 3
CROSSING_RUNS = \
	"$(SIGNOFF) sim benches/crossings.toml conversion cmfb_loop startup bias_op power_down startup_en -j $(CROSSING_JOBS)" \
	"$(SIGNOFF) sim benches/crossings.toml twotone --corner $(CROSSINGS) -j $(CROSSING_JOBS)" \
	"$(SIGNOFF) sim signoff/mixer.toml conversion --at iref=16u,24u -j $(CROSSING_JOBS)" \
	"$(SIGNOFF) sim signoff/mixer.toml twotone --corner $(CI_CORNERS) --at iref=16u,24u -j $(CROSSING_JOBS)"

crossings: gds
	@mkdir -p build doc/runs
	@( echo "# make crossings: each command below, in turn"; \
	   $(TREE); \
	   status=0; \
	   for run in $(CROSSING_RUNS); do \
	     echo; echo "## $$run"; \
	     $$run 2>&1; rc=$$?; \
	     echo "## exit status $$rc"; \
	     [ $$rc -eq 0 ] || status=1; \
	   done; \
	   exit $$status ) > build/crossings.txt; \
	 status=$$?; mv build/crossings.txt doc/runs/crossings.txt; cat doc/runs/crossings.txt; exit $$status

# The noise estimate (noise bench) at the four CI corners, at the crossings
# of benches/crossings.toml and at tt at 85 C (a receiver runs hot); CI runs
# it at tt alone. Each run is "name|configuration|corners|--at", run into
# build/noise_corners/NAME; the record keeps signoff's summary and each
# corner's whole command.log (every figure, the FAIL lines too). A run fails
# where a corner has no command.log, no nf_dsb_db or a FAIL line; signoff's
# own exit status is recorded but not judged, since it also counts the
# nf_dsb row's 14 dB, which the specification asks at tt alone.
NOISE_JOBS ?= 3
NOISE_RUNS = \
	"ci|signoff/mixer.toml|$(CI_CORNERS)|" \
	"crossings|benches/crossings.toml|$(CROSSINGS)|" \
	"tt85|signoff/mixer.toml|tt|temp=85"

noise-corners: gds
	@mkdir -p build doc/runs
	@( echo "# make noise-corners: the noise bench at each set of corners below, in turn"; \
	   $(TREE); \
	   status=0; \
	   for run in $(NOISE_RUNS); do \
	     old_ifs=$$IFS; IFS='|'; set -- $$run; IFS=$$old_ifs; \
	     name=$$1; config=$$2; corners=$$3; at=$${4:-}; \
	     out=build/noise_corners/$$name; \
	     cmd="$(SIGNOFF) sim $$config noise --corner $$corners$${at:+ --at $$at} -j $(NOISE_JOBS) --out $$out"; \
	     echo; echo "## $$cmd"; \
	     $$cmd 2>&1; rc=$$?; \
	     want=$$(echo "$$corners" | tr ',' '\n' | wc -l); good=0; \
	     for log in $$out/spec/noise/*/command.log; do \
	       [ -f "$$log" ] || continue; \
	       echo; echo "### $$log"; cat "$$log"; \
	       if grep -q '^nf_dsb_db = ' "$$log" && ! grep -q 'FAIL' "$$log"; then good=$$((good + 1)); fi; \
	     done; \
	     echo; echo "## signoff exit status $$rc; $$good of $$want corners gave every figure"; \
	     [ $$good -eq $$want ] || status=1; \
	   done; \
	   exit $$status ) > build/noise_corners.txt; \
	 status=$$?; mv build/noise_corners.txt doc/runs/noise_corners.txt; cat doc/runs/noise_corners.txt; exit $$status

# make plots: the datasheet's plots (doc/plots.py) in doc/img, from a
# sign-off output folder and the model's records. PLOT_LABEL names the run
# that made the figures and is printed small in each plot, e.g.
#   make plots PLOT_LABEL="run F, CI on 1a2b3c4"
PLOT_SPEC  ?= build/signoff/mixer/spec
PLOT_LABEL ?=

.PHONY: plots
plots:
	$(if $(strip $(PLOT_LABEL)),,$(error PLOT_LABEL is empty: name the run that made the figures, e.g. PLOT_LABEL="run F, CI on 1a2b3c4"))
	$(PYTHON) doc/plots.py --spec $(PLOT_SPEC) --records doc/runs/model_records.txt --label "$(PLOT_LABEL)" --out doc/img

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# The drawn blocks: make gds writes build/gds/BLOCK.gds for each (built,
# never committed); make png draws each into doc/img/BLOCK.png for the
# datasheet.
PDK_ROOT ?= /opt/pdk
KLAYOUT  ?= klayout
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz
DRAWN := mixer_core lo_buffer cmfb bias_gen enable

.PHONY: gds png

# The kit's PCell library writes its preprocessed modules into the temporary
# folder under fixed names, so two builds at once (the faults' copies) would
# read each other's half-written files: each KLayout run gets a folder of
# its own.
gds:
	@set -e; for cell in $(DRAWN); do \
	  echo "$(KLAYOUT_ENV) -r layout/$$cell.py"; \
	  tmp=$$(mktemp -d); TMPDIR=$$tmp $(KLAYOUT_ENV) -r layout/$$cell.py; rm -rf $$tmp; \
	done

png: gds
	@set -e; for cell in $(DRAWN); do $(KLAYOUT_ENV) -rd cell=$$cell -r layout/png.py; done

# make rules: the project's own measure of two of the kit's layout rules on
# every drawn block, LU.b and the spacing beside wide metal (layout/rules.py);
# fails on a violation, a missing layer or a file that cannot be read.
.PHONY: rules
rules: gds
	@set -e; for cell in $(DRAWN); do \
	  echo "== layout/rules.py build/gds/$$cell.gds"; \
	  $(PYTHON) layout/rules.py build/gds/$$cell.gds; \
	done
