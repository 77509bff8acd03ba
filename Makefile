# PICXO runs. Every target works from the project root; outputs go under build/.

CONFIG := signoff/picxo.toml
CORNERS := tt ss_cold ff_hot ff_hot_low_supply
CORNER ?= tt
BENCH ?= clock

.PHONY: test signoff pending unit sim pex clock-tt blocks layout curves plots review review-loop review-startup review-noise review-crossings review-xg review-noise-shares

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: unit layout signoff pending

DRAWN := picxo_colpitts picxo_bias_loop
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# drawn blocks: each script runs in its own folder and leaves NAME.gds there
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	rm -rf build/magic/$*
	mkdir -p build/magic/$* build/gds
	cd build/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	cp build/magic/$*/$*.gds $@

# the core's netlist for simulation: Magic's extraction through signoff, with each
# transistor's fingers merged into one device so that a bench evaluates one BSIM4
# instance where the layout has 64; every capacitance is kept
pex: $(DRAWN:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds tools/merge_fingers.py
	mkdir -p build/pex
	signoff extract signoff/$*.toml $*
	python3 tools/merge_fingers.py build/extracted/$*.spice $@

# whole sign-off of every configuration; a failed one fails the target after the rest have
# run. Two ngspice runs at a time, as on the two-core machine that CI's budget is set for:
# eight at once on this machine took about 1.6 times the CPU time of one run alone
# (design notes, Benches and CI time)
SIGNOFF_JOBS ?= 2

signoff: layout pex
	@status=0; for config in $(CONFIGS); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# tests of measurement code written outside ngspice
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# one bench at one corner while designing: make sim BENCH=kick CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

# block benches of the mirror, detector and slicer, every corner
blocks:
	for c in $(CORNERS); do \
	  signoff sim benches/blocks.toml mirror --corner $$c --samples 20 -j 1 --out build/blocks/mirror_$$c; \
	  signoff sim benches/blocks.toml detector --corner $$c --out build/blocks/detector_$$c; \
	  signoff sim benches/blocks.toml slicer --corner $$c --out build/blocks/slicer_$$c; \
	done

# the main job: whole circuit at tt giving its clock
clock-tt:
	signoff sim $(CONFIG) clock --corner tt --out build/sim/clock_tt

# review runs outside CI; results go to doc/design_review.rst
review: review-loop review-startup review-noise review-crossings review-xg review-noise-shares

# R4: phase margin with Rg as 1, 3, 10 and 30 segments
review-loop:
	for n in 1 3 10 30; do \
	  python3 tools/review_config.py segments --segments $$n; \
	  for c in tt ss_cold; do \
	    signoff sim build/review/rg$$n/review.toml loop --corner $$c --out build/review/rg$$n/out_$$c; \
	  done; \
	done

# R2: ibias 50 us after the supply ramp; the test edge is the testedge bench
review-startup: pex
	for c in $(CORNERS); do \
	  signoff sim $(CONFIG) startup --corner $$c --at ibias_delay=50u --out build/review/late_ibias_$$c; \
	done

# R3: whether each poly resistor makes its thermal noise in .noise
review-noise:
	python3 tools/review_config.py crossings
	signoff sim build/review/crossings/review.toml polynoise --corner tt --out build/review/polynoise

# R1 and the crossings of the corners, on the extracted core: rneg in both modes hot with
# high capacitance, cold with low, fast and hot at 1.6 V with either passive corner, fast
# and hot with high passives, slow and hot at 1.6 V with high passives, over an I0 sweep
# (ibias 0.9, 1.0, 1.1 uA); the cold kicks over the same sweep; the kicks where the
# amplitude is highest (fast and hot, high passives) and at 1.6 V, at 1.0 uA
CROSSINGS := ff_hot_hicap ss_cold_locap tt_cold_locap ff_hot_lowvdd ff_hot_high_passives \
	ff_hot_lowvdd_high_passives ss_hot_lowvdd_high_passives

review-crossings: pex
	python3 tools/review_config.py crossings
	for c in $(CROSSINGS); do \
	  signoff sim build/review/crossings/review.toml rneg --corner $$c --at ibias=0.9u,1u,1.1u --at test_level=0,1 --out build/review/crossings/rneg_$$c; \
	done
	for c in ss_cold_locap tt_cold_locap; do \
	  signoff sim build/review/crossings/review.toml kick --corner $$c --at ibias=0.9u,1u,1.1u --out build/review/crossings/kick_$$c; \
	done
	for c in ff_hot_lowvdd ff_hot_high_passives; do \
	  signoff sim build/review/crossings/review.toml kick --corner $$c --out build/review/crossings/kick_$$c; \
	done

# V1: real part of the admittance each block presents at xg at 16 MHz, at rest
review-xg:
	for c in $(CORNERS); do \
	  signoff sim benches/review.toml xg_load --corner $$c --out build/review/xg_load_$$c; \
	done

# V8: each contributor's share of the core current noise, closed and opened
review-noise-shares:
	for c in $(CORNERS); do \
	  signoff sim benches/review.toml loopnoise_shares --corner $$c --out build/review/noise_shares_$$c; \
	done

# datasheet curves on the extracted core, then the plots under doc/
CURVES := rneg_sweep loop_curve noise_curve detector model_start

curves: layout
	for b in $(CURVES); do \
	  for c in $(CORNERS); do \
	    signoff sim benches/curves/curves.toml $$b --corner $$c --out build/curves/$${b}_$$c || exit 1; \
	  done; \
	done

plots:
	python3 tools/datasheet_plots.py build/curves doc

