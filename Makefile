SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS := $(filter-out %.limits.toml %.corners.toml,$(CONFIGS))
BENCHES := pulse trim leakage linearity noise psrr power stability startup
CORNER ?= tt
CROSSING_CORNERS := slow_cold_bcs fast_hot_3v0_bcs fast_hot_3v0_wcs
CROSSING_BENCHES := pulse linearity psrr
# the shortest bench of each block configuration, by its run time at tt
CROSSING_BLOCKS := core:core_devices shaper:shaper_trim support:bias_devices core_psrr:core_psrr core_psrr_a1:core_psrr_a1

.PHONY: all gds layout layout-xor seeds channel check test signoff blocks crossings schematic mismatch model-parameters model-spread records leakage-noise rate-long baseline-shift plots clean

all: channel

# DRAWN BLOCKS
# The kit's PCell library writes scratch modules under TMPDIR at import, and two
# runs that share it (fault copies built side by side) fail, so each run has its own.
# A new drawing removes the joined netlists of the old one, so nothing simulates a
# netlist of another layout.
DRAWN := core buffer bias shaper baseline_dac servo

gds:
	@rm -f $(foreach block,$(DRAWN),build/layout/$(block).spice)
	@for block in $(DRAWN); do \
	  scratch=$$(mktemp -d); TMPDIR=$$scratch $(PYTHON_EXE) layout/$$block.py; status=$$?; rm -rf $$scratch; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# SIMULATED NETLISTS OF THE DRAWN BLOCKS
# signoff refuses to extract while the extracted key names a netlist not yet written,
# so Magic's netlist comes from a copy of the block's configuration without that key.
# The joined netlist has one device per schematic device, with every extracted capacitance.
layout: gds
	@mkdir -p build/layout
	@for block in $(DRAWN); do \
	  sed -e '/^extracted = "build\/layout\/{cell}.spice"$$/d' signoff/$$block.toml > build/layout/extract_$$block.toml; \
	  if cmp -s signoff/$$block.toml build/layout/extract_$$block.toml; then \
	    echo "layout: no extracted key was removed from signoff/$$block.toml" >&2; exit 1; fi; \
	  echo "signoff extract build/layout/extract_$$block.toml $$block"; \
	  signoff extract build/layout/extract_$$block.toml $$block || exit 1; \
	  $(PYTHON) -m readout.fingers join build/extracted/$$block.spice build/layout/$$block.spice || exit 1; \
	done

# CORE LAYOUT AGAINST A REVISION (outside CI, which depends on no revision)
# Draws the core with the layout/ folder of REF and with the working tree's, both
# on the working tree's cells, and fails on any shape or label that differs.
REF ?=

layout-xor:
	@if [ -z "$(REF)" ]; then echo "layout-xor: give REF=<git revision>" >&2; exit 1; fi
	rm -rf build/xor && mkdir -p build/xor/ref build/xor/work
	git archive $(REF) layout | tar -x -C build/xor/ref
	cp -r layout build/xor/work/
	@for side in ref work; do \
	  cp -r cells build/xor/$$side/ || exit 1; \
	  scratch=$$(mktemp -d); TMPDIR=$$scratch $(PYTHON_EXE) build/xor/$$side/layout/core.py; status=$$?; rm -rf $$scratch; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	$(PYTHON_EXE) layout/xor.py build/xor/ref/build/layout/core.gds build/xor/work/build/layout/core.gds core

# OPERATING POINT SEEDS
# Rewrite benches/seeds_corners.sp after a change of any cell or of the layout: the
# operating point of every node at each sign-off corner, searched from the last seeds.
# benches/seeds_rig.sp takes the same operating points on the core's schematic, for
# the stability rig.
SEED_CORNERS := tt slow_cold fast_hot

seeds: layout
	@for corner in $(SEED_CORNERS); do \
	  signoff sim benches/records.toml operating_point --corner $$corner --out build/seeds/$$corner || exit 1; \
	  signoff sim benches/records.toml operating_point --corner $$corner --schematic --out build/seeds/schematic_$$corner || exit 1; \
	done
	$(PYTHON) -m readout.seeds $(foreach corner,$(SEED_CORNERS),build/seeds/$(corner)/spec/operating_point/$(corner)/nodes.txt) > build/seeds/seeds_corners.sp
	$(PYTHON) -m readout.seeds --rig $(foreach corner,$(SEED_CORNERS),build/seeds/schematic_$(corner)/spec/operating_point/$(corner)/nodes.txt) > build/seeds/seeds_rig.sp
	$(PYTHON) -m readout.seeds --schematic $(foreach corner,$(SEED_CORNERS),build/seeds/schematic_$(corner)/spec/operating_point/$(corner)/nodes.txt) > build/seeds/seeds_schematic.sp
	$(PYTHON) -m readout.seeds --rig --schematic $(foreach corner,$(SEED_CORNERS),build/seeds/schematic_$(corner)/spec/operating_point/$(corner)/nodes.txt) > build/seeds/seeds_rig_schematic.sp
	mv build/seeds/seeds_corners.sp benches/seeds_corners.sp
	mv build/seeds/seeds_rig.sp benches/seeds_rig.sp
	mv build/seeds/seeds_schematic.sp benches/seeds_schematic.sp
	mv build/seeds/seeds_rig_schematic.sp benches/seeds_rig_schematic.sp

# CHANNEL AT ONE CORNER
channel: layout
	@for bench in $(BENCHES); do \
	  signoff sim signoff/channel.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# TESTS AND SIGN-OFF
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# The channel's run is the longest by far, so the other configurations run beside it, one
# after another on two cores; the channel's report prints after theirs. They must end before
# the channel's fault copies, which copy the build folder, are made after its spec check: in
# the CI run of 2026-12-23 they ended 15.5 minutes after the start and that check at 17.
SIDE_RUNS := $(filter-out signoff/channel.toml,$(SIGNOFF_RUNS))

signoff: layout
	@mkdir -p build/logs; \
	signoff run --release signoff/channel.toml > build/logs/channel.log 2>&1 & channel=$$!; \
	status=0; for config in $(SIDE_RUNS); do \
	  signoff run --release -j 2 $$config || status=1; \
	done; \
	wait $$channel || status=1; cat build/logs/channel.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# BLOCK BENCHES
blocks:
	@for config in benches/blocks/*.toml; do \
	  for bench in $$(awk '/^\[\[bench\]\]/ {wanted = 1; next} wanted && /^name/ {gsub(/"/, "", $$3); print $$3; wanted = 0}' $$config); do \
	    signoff sim $$config $$bench --corner $(CORNER) || exit 1; \
	  done; \
	done

# CROSSINGS (outside CI, results are recorded in doc/datasheet.rst)
# Each run keeps its own folder under build/crossings, so every corner's figures stay.
crossings: layout
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/crossings.toml $$bench --corner $$corner \
	      --out build/crossings/$$corner/crossings.$$bench $(SIGNOFF_FLAGS) || status=1; \
	  done; \
	  for pair in $(CROSSING_BLOCKS); do \
	    config=$${pair%%:*}; bench=$${pair#*:}; \
	    signoff sim benches/blocks/$$config.toml $$bench --corner $$corner \
	      --out build/crossings/$$corner/$$config.$$bench $(SIGNOFF_FLAGS) || status=1; \
	  done; \
	done; exit $$status

# CHANNEL ON THE SCHEMATICS OF THE DRAWN BLOCKS (for the datasheet's side-by-side figures)
# The benches' seeds name the extracted blocks' inner nodes, which the schematics lack, and
# without them the operating point at tt fell to a false state with OUT near 105 mV; the
# benches run here from copies that read benches/seeds_schematic.sp instead, and the
# stability rig from a copy that reads benches/seeds_rig_schematic.sp.
schematic:
	@mkdir -p build/schematic/benches
	@for deck in benches/*.sp; do \
	  sed -e 's|^\.include benches/seeds_corners\.sp$$|.include benches/seeds_schematic.sp|' \
	    -e 's|^\.include benches/seeds_rig\.sp$$|.include benches/seeds_rig_schematic.sp|' \
	    -e 's|^\.include benches/stability_rig\.sp$$|.include build/schematic/benches/stability_rig.sp|' \
	    $$deck > build/schematic/$$deck; \
	done
	sed -e '/^layout = "build\/layout\/{cell}.gds"$$/d' -e '/^extracted = "build\/layout\/{cell}.spice"$$/d' \
	  -e 's|^deck = "benches/\([a-z_]*\.sp\)"$$|deck = "build/schematic/benches/\1"|' signoff/channel.toml > build/channel_schematic.toml
	@if cmp -s signoff/channel.toml build/channel_schematic.toml; then \
	  echo "schematic: no layout key was removed from signoff/channel.toml" >&2; exit 1; fi
	signoff run build/channel_schematic.toml --only spec

# LONG MISMATCH RUN (results are recorded in doc/datasheet.rst)
# Both benches run and both summaries print even when samples fail; the exit
# status still says that some did.
mismatch: layout
	@status=0; \
	signoff sim signoff/channel.toml leakage --samples 100 || status=1; \
	$(PYTHON) -m readout.samples build/signoff/channel.sim.leakage/spec/leakage post.log \
	  gain_change_pct\<=2 tail_pct\<=1 gain_1n_mv_fc baseline_1n_mv || status=1; \
	signoff sim signoff/channel.toml trim --samples 100 || status=1; \
	$(PYTHON) -m readout.samples build/signoff/channel.sim.trim/spec/trim command.log \
	  gain_mv_fc\>=98 gain_mv_fc\<=102 baseline_mv\>=290 baseline_mv\<=310 \
	  untrimmed_gain_mv_fc untrimmed_baseline_mv gain_code baseline_code readings || status=1; \
	exit $$status

# MODEL RECORDS (outside CI, results are recorded in doc/datasheet.rst)
# The model bench runs its block runs at each corner and leaves its parameter set in
# build/model/CORNER; the spread bench runs the same block runs at 1 nA over mismatch
# samples. The linearity record sets the transistor points of a whole sign-off run
# (LINEARITY_RUNS) beside the model's, and the rate record the rate bench's shifts
# (RATE_RUNS, the spec/rate folder of a sign-off run) beside its own at 100 and 200 kcps.
MODEL_CORNERS := tt slow_cold fast_hot
MODEL_SAMPLES ?= 20
LINEARITY_RUNS ?= build/signoff/channel/spec/linearity
RATE_RUNS ?=
MODEL_FILES = $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/spec/model/$(corner)/model_parameters.json)

model-parameters: layout
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/channel.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	done

model-spread: layout
	signoff sim benches/records.toml model_spread --samples $(MODEL_SAMPLES) --out build/model/spread

records: model-parameters model-spread
	@mkdir -p build/records
	$(PYTHON) -m readout.records linearity $(MODEL_FILES) --bench $(LINEARITY_RUNS) | tee build/records/linearity.txt
	$(PYTHON) -m readout.records noise $(MODEL_FILES) | tee build/records/noise.txt
	$(PYTHON) -m readout.records yield $(MODEL_FILES) --spread build/model/spread/spec/model_spread | tee build/records/yield.txt
	$(PYTHON) -m readout.records rate $(MODEL_FILES) $(if $(RATE_RUNS),--bench $(RATE_RUNS)) | tee build/records/rate.txt

# HELD BASELINE UNDER SHOT NOISE (outside CI, recorded in doc/datasheet.rst)
# Two 10 ms transients at tt and 10 nA, with the leakage's shot noise as a seeded
# current at IN and without it; about 40 minutes on one core.
leakage-noise: layout
	signoff sim benches/records.toml leakage_noise --corner tt --out build/records/leakage_noise

# HELD BASELINE AT 200 KCPS (outside CI, recorded in doc/datasheet.rst)
# 5 ms of 10 fC pulses at tt, where the rate bench's 600 us train has not settled.
rate-long: layout
	signoff sim benches/records.toml rate_long --corner tt --out build/records/rate_long

# BASELINE SHIFT OVER SUPPLY AND TEMPERATURE (outside CI, recorded in doc/datasheet.rst)
# The pulse bench at tt and mid codes, its supply and its temperature moved one at a time.
baseline-shift: layout
	signoff sim signoff/channel.toml pulse --corner tt --at vdd=3.0,3.3,3.6 --out build/baseline/supply
	signoff sim signoff/channel.toml pulse --corner tt --at temp=0,27,70 --out build/baseline/temperature

clean:
	rm -rf build

# DATASHEET PLOTS (needs matplotlib, see requirements-plots.txt)
# RUNS names another run root than build/signoff/channel/spec.
plots:
	$(PYTHON) doc/plots.py $(RUNS)
