# Sielto: build steps. `make test` is what CI runs (see README).
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# Schematics drawn by hand in xschem: no generator touches them, whether or not a source of theirs
# is still in xschem/src.
HAND_SCH := pfd cp
LEAVES := $(filter-out $(HAND_SCH),$(patsubst xschem/src/%.spice,%,$(wildcard xschem/src/*.spice)))
SCHEMATICS := $(sort $(LEAVES) $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch)))
PY ?= python3

.PHONY: all schematics netlists layouts check-schematics test signoff review loop loop-corners loop-two loop-fit loop-quarter loop-middle band-case step step-corners step5 figures trim jitter pumpmm crossings logic clean


all: netlists

# xschem/NAME.sch and .sym of each leaf in LEAVES are generated from the hand-written leaf
# xschem/src/NAME.spice; those in HAND_SCH are drawn by hand.
schematics: $(LEAVES:%=xschem/%.sch)
$(LEAVES:%=xschem/%.sch): xschem/%.sch: xschem/src/%.spice tools/spice2sch.py
	$(PY) tools/spice2sch.py $<

# The netlists that signoff simulates come from the schematics (every xschem/*.sch), through xschem.
netlists: $(SCHEMATICS:%=build/xschem/%.spice)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem gave no netlist of $*: see build/xschem/$*.log"; exit 1; }

# The drawn blocks: each layout/NAME.tcl, run in Magic from the project's root, writes
# build/layout/NAME.gds (and NAME.mag).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
layouts: $(DRAWN:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@: see build/layout/$*.log"; exit 1; }

# The committed generated schematics must be what the generator makes of their sources.
check-schematics:
	@tmp=$$(mktemp -d); for s in $(LEAVES:%=xschem/src/%.spice); do cp $$s $$tmp/; done; mkdir -p $$tmp/src; mv $$tmp/*.spice $$tmp/src/; \
	for s in $$tmp/src/*.spice; do $(PY) tools/spice2sch.py $$s; done; \
	for f in $$tmp/*.sch $$tmp/*.sym; do cmp -s $$f xschem/$$(basename $$f) || { echo "xschem/$$(basename $$f) is not what tools/spice2sch.py makes of its source: run make schematics"; exit 1; }; done; \
	rm -rf $$tmp; echo "schematics: $(words $(LEAVES)) leaves match their sources"

# The main job: the whole transistor loop locking at 800 MHz at tt, at the taps the logic picks for
# ratio 8, with its plot. The whole loop runs 75 to 90 minutes a corner: build/loop/sielto.toml gives
# it patience 3.
LOOP_CONFIG = mkdir -p build/loop && printf 'include = "signoff/sielto.toml"\npatience = 3\n' >build/loop/sielto.toml
loop: netlists layouts
	@$(LOOP_CONFIG)
	LOOP_RUN=whole LOOP_US=2 signoff sim build/loop/sielto.toml loop --corner tt --out build/loop/tt
	@mkdir -p docs/img && cp build/loop/tt/spec/loop/tt/lock_tt.png docs/img/lock_tt.png && echo "plot: docs/img/lock_tt.png"

# The whole transistor loop at the three corners at once, one ngspice run each, in build/loop/CORNER,
# at the product's taps.
LOOP_CORNERS := tt ss_hot ff_cold
loop-corners: netlists layouts
	@$(LOOP_CONFIG)
	@pids=""; for c in $(LOOP_CORNERS); do \
	  LOOP_RUN=whole LOOP_US=2 signoff sim build/loop/sielto.toml loop --corner $$c --out build/loop/$$c >build/loop/$$c.log 2>&1 & pids="$$pids $$!"; done; \
	  rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	  for c in $(LOOP_CORNERS); do echo "--- $$c"; grep -h ' = ' build/loop/$$c/spec/loop/$$c/command.log || grep -h ' = ' build/loop/$$c.log; done; exit $$rc

# The model's bench figures: the blocks bench at the three corners at once (one ngspice run each,
# so three times the bench's time-out: patience 3), its JSON copied to model/data/CORNER.json.
# Commit them with the trim package they feed.
MODEL_CORNERS := tt ss_hot ff_cold
figures: netlists layouts
	@mkdir -p build/figures && printf 'include = "signoff/sielto.toml"\npatience = 3\n' >build/figures/sielto.toml
	@pids=""; for c in $(MODEL_CORNERS); do \
	  SIELTO_JOBS=1 signoff sim build/figures/sielto.toml blocks --corner $$c --out build/figures/$$c >build/figures_$$c.log 2>&1 & pids="$$pids $$!"; done; \
	  rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	  for c in $(MODEL_CORNERS); do \
	    src=build/figures/$$c/spec/blocks/$$c/figures_$$c.json; \
	    test -s $$src || { echo "figures: no $$src (see build/figures_$$c.log)"; rc=1; continue; }; \
	    mkdir -p model/data && cp $$src model/data/$$c.json && echo "figures: model/data/$$c.json"; done; exit $$rc

# The trim package, generated from the committed figures of the three corners.
trim: rtl/sielto_trim_pkg.sv
rtl/sielto_trim_pkg.sv: model/trim.py model/plant.py model/logic.py model/curves.py $(MODEL_CORNERS:%=model/data/%.json)
	@mkdir -p rtl
	$(PY) model/trim.py --out $@
# The jitter estimate at tt, 800 MHz (ISF and .noise by source), with its plot.
# The plot is copied whether or not the row is met; make fails with signoff's verdict.
jitter: netlists layouts
	@signoff sim signoff/sielto.toml jitter --corner tt; status=$$?; mkdir -p docs/img; \
	cp build/signoff/sielto.sim.jitter/spec/jitter/tt/phase_noise_tt.png docs/img/phase_noise_tt.png && echo "plot: docs/img/phase_noise_tt.png"; \
	exit $$status
# The settling run's fit moved by 0.2 cell (design review R38), in the bench's copy of the fit: the
# gap between the runs' settled cells (cell_gap_runs) must show it.
loop-fit: netlists layouts
	LOOP_RUN=two LOOP_FIT_SHIFT=0.2 signoff sim signoff/sielto.toml loop --corner tt --out build/loop-fit

# CI's loop, the specification's two-run form, at the three corners at once, one ngspice run
# each, in build/loop/two-CORNER.
loop-two: netlists layouts
	@mkdir -p build/loop; pids=""; for c in $(LOOP_CORNERS); do \
	  LOOP_RUN=two SIELTO_JOBS=1 signoff sim signoff/sielto.toml loop --corner $$c --out build/loop/two-$$c >build/loop/two-$$c.log 2>&1 & pids="$$pids $$!"; done; \
	  rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	  for c in $(LOOP_CORNERS); do echo "--- $$c"; grep -h ' = ' build/loop/two-$$c/spec/loop/$$c/command.log || grep -h ' = ' build/loop/two-$$c.log; done; exit $$rc

# CI's two-run loop at tt at the middle taps, CPT = RCT = 8, which the product never uses.
loop-middle: netlists layouts
	LOOP_RUN=two LOOP_TAPS=middle signoff sim signoff/sielto.toml loop --corner tt --out build/loop/middle

# The loop at ss_hot with the landing in the last quarter of a cell (design review R22): REF a
# little off 100 MHz, chosen from the bench's own curves so that the landing falls at 0.875 of a cell.
loop-quarter: netlists layouts
	@$(LOOP_CONFIG)
	LOOP_RUN=whole LOOP_US=2 LOOP_LANDING=0.875 signoff sim build/loop/sielto.toml loop --corner ss_hot --out build/loop/quarter
	@cp build/loop/quarter/spec/loop/ss_hot/lock_ss_hot_quarter.png docs/img/ && echo "plot: docs/img/lock_ss_hot_quarter.png"

# The band search's failing case: ss_hot at 1.76 V, ratio 5, the whole transistor loop from the
# search's preset (cell 12) at CPT = RCT = 8 with code 1 and code 2 held, for the search's 64
# CLK_CTRL cycles, read as it reads A. Both codes at once, one ngspice run each, in
# build/band-case/codeCODE. signoff runs at nice 5, so the bench's own nice 5 makes ngspice's 10.
BAND_CASE_CODES := 1 2
BAND_CASE_US := 2.56
band-case: netlists layouts
	@$(LOOP_CONFIG)
	@mkdir -p build/band-case; pids=""; for b in $(BAND_CASE_CODES); do \
	  LOOP_RUN=whole LOOP_N=5 LOOP_BAND=$$b LOOP_TAPS=middle LOOP_US=$(BAND_CASE_US) SIELTO_JOBS=1 nice -n 5 \
	    signoff sim build/loop/sielto.toml loop --corner ss_hot --at vdd=1.76 --out build/band-case/code$$b \
	    >build/band-case/code$$b.log 2>&1 & pids="$$pids $$!"; done; \
	  rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	  for b in $(BAND_CASE_CODES); do echo "--- code $$b"; \
	    grep -h ' = ' build/band-case/code$$b/spec/loop/*/command.log || tail -5 build/band-case/code$$b.log; done; exit $$rc

# Reference phase steps against the model at ratio 4, tt (the row model_step), and at ratio 5 (R9).
step: netlists layouts
	signoff sim signoff/sielto.toml step --corner tt
	@cp build/signoff/sielto.sim.step/spec/step/tt/step_tt_n4.png docs/img/ && echo "plot: docs/img/step_tt_n4.png"

# The same at ss_hot and ff_cold, one after the other (one ngspice run at a time).
step-corners: netlists layouts
	@mkdir -p build/step; rc=0; for c in ss_hot ff_cold; do \
	  signoff sim signoff/sielto.toml step --corner $$c --out build/step/$$c >build/step/$$c.log 2>&1 || rc=1; \
	  cp build/step/$$c/spec/step/$$c/step_$${c}_n4.png docs/img/ 2>/dev/null; \
	  echo "--- $$c"; grep -h ' = ' build/step/$$c/spec/step/$$c/command.log || tail -3 build/step/$$c.log; done; exit $$rc

step5: netlists layouts
	STEP_RATIO=1 signoff sim signoff/sielto.toml step --corner tt
	@cp build/signoff/sielto.sim.step/spec/step/tt/step_tt_n5.png docs/img/ && echo "plot: docs/img/step_tt_n5.png"

# The design review's decks (benches/review.py): trains at five positions, the chain offset at 18
# stops with the VBF and VBS kicks, the VCO's start-up, REF stopped, the bias's start-up, the
# divider; one corner after another, two ngspice runs at a time, in build/review/CORNER, then the
# table build/review/review.md.
REVIEW_CORNERS ?= tt ss_hot ff_cold
review: netlists layouts
	@mkdir -p build/review && printf '%s\n' 'include = "signoff/sielto.toml"' '' '[[bench]]' 'name = "review"' \
	  'command = "python3 benches/review.py"' \
	  'cell = ["bias", "pfd", "cp", "refcur", "stcell", "dac_bias", "dac_unit", "vco_bias", "vco_cell", "outbuf", "tspc_dff"]' \
	  'minutes = 120' >build/review/sielto.toml
	@rc=0; for c in $(REVIEW_CORNERS); do echo "--- review at $$c"; \
	  SIELTO_JOBS=2 signoff sim build/review/sielto.toml review --corner $$c --out build/review/$$c >build/review/$$c.log 2>&1 || rc=1; \
	  grep -h '^\* review' build/review/$$c/spec/review/$$c/command.log || tail -5 build/review/$$c.log; done; \
	$(PY) benches/review.py --table $(foreach c,$(REVIEW_CORNERS),build/review/$(c)/spec/review/$(c)/review_$(c).json) >build/review/review.md || rc=1; \
	cat build/review/review.md; exit $$rc

# Every row at every corner; the last line is the verdict. Ten benches at once on eight cores: the
# long ones (blocks, loop, step at three corners) then all start together.
signoff: netlists layouts
	signoff run -j 11 signoff/sielto.toml

# Every configuration in signoff/: the drawn blocks' beside the whole clock multiplier (their logs
# printed after it). Each must end OPEN or PASS; all run even when one fails.
BLOCK_CONFIGS := $(filter-out signoff/sielto.toml %.limits.toml,$(wildcard signoff/*.toml))
test: check-schematics netlists layouts
	$(PY) -m pytest -q model benches
	@mkdir -p build/configs; rc=0; pids=""; \
	for c in $(BLOCK_CONFIGS); do n=$$(basename $$c .toml); signoff run $$c >build/configs/$$n.log 2>&1 & pids="$$pids $$!"; done; \
	echo "--- signoff run signoff/sielto.toml"; signoff run -j 11 signoff/sielto.toml || rc=1; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(BLOCK_CONFIGS); do n=$$(basename $$c .toml); echo "--- signoff run $$c"; cat build/configs/$$n.log; done; \
	echo "--- bench wall times (each bench prints its own on stderr, into its command.log)"; \
	grep -h '^\* [a-z]* at [a-z_]*: [0-9]* s' build/signoff/sielto/spec/*/*/command.log || echo "no bench time found in build/signoff/sielto/spec/*/*/command.log"; \
	echo "--- fault runs' bench wall times"; for f in build/signoff/sielto/faults/*; do \
	  t=$$(grep -h '^\* [a-z]* at [a-z_]*: [0-9]* s' $$f/run/spec/*/*/command.log 2>/dev/null); \
	  if [ -n "$$t" ]; then echo "$$t" | sed "s|^|$$(basename $$f): |"; else echo "$$(basename $$f): no bench time"; fi; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$rc

clean:
	rm -rf build

# The logic: cocotb on Icarus and Verilator, and a Yosys synthesis check (bench `logic`).
logic:
	$(PY) benches/logic.py
	@mkdir -p docs/img && cp build/logic/logic_acquire_tt.png docs/img/logic_acquire_tt.png && echo "plot: docs/img/logic_acquire_tt.png"
# The pump-mismatch bench, 30 samples at tt (two at a time).
pumpmm: netlists layouts
	signoff sim signoff/sielto.toml pumpmm --corner tt -j 2

# Each block's shortest bench once at the corner crossings; table in build/crossings/crossings.md.
crossings: netlists layouts
	SIELTO_JOBS=2 $(PY) benches/crossings.py

# The logic's OpenROAD flow and its checks (bench `flow`), in build/flowbench, with the layout plot.
.PHONY: flow
flow:
	$(PY) benches/flow.py
	@mkdir -p docs/img && cp build/flowbench/logic_layout.png docs/img/logic_layout.png && echo "plot: docs/img/logic_layout.png"
