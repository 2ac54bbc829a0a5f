# caecol

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DSEL ?= 1
KLAYOUT ?= klayout

.PHONY: setup sim test pytest signoff pending layout pictures plots rates solver-check column112-positions \
	column112-stress column112-race column112-setup power112-check column112-model-agreement

# install the Python packages the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# simulate the whole column at the typical corner and print its figures
sim: setup layout
	$(SIGNOFF) sim signoff/caecol.toml single_pixel two_events --corner typ --at dsel=$(DSEL)

# draw every cell of layout/ into build/gds
# The kit's PCell library writes each preprocessed module to one fixed name in the temporary folder and
# deletes it after loading, so two drawings at once must not share that folder.
LAYOUTS := $(wildcard layout/*.py)
layout:
	@for script in $(LAYOUTS); do \
		scratch=$$(mktemp -d) && \
		TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r $$script; \
		status=$$?; rm -rf $$scratch; [ $$status = 0 ] || exit $$status; \
	done

# draw the PNG pictures of every drawn cell into doc/
pictures: layout
	$(PYTHON) doc/draw_layouts.py

# run the unit tests, then every sign-off configuration whole
test: setup pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# rerun, outside CI, the column cases that once stopped the solver
# The counter reads of two_events are placed for events 40 ns apart, so at 35 ns its counted_events reads
# nothing and signoff reports that row unmeasured. The case is there to show that the run finishes with
# every event correct, so its status is not taken.
solver-check: setup layout
	$(SIGNOFF) sim signoff/caecol.toml stress
	$(SIGNOFF) sim signoff/caecol.toml single_pixel --corner fast_cold --at dsel=0,1,2,3
	$(SIGNOFF) sim signoff/caecol.toml dsel_change --corner typ,fast_cold
	$(SIGNOFF) sim signoff/caecol.toml release_race --corner fast_cold --at dsel=0,3
	-$(SIGNOFF) sim signoff/caecol.toml two_events --corner typ --at spacing=35e-9

# find the 112-pixel column's setup margin under 30 fixed-seed mismatch samples at slow_hot and code 00, outside CI
SETUP := build/column112_setup
column112-setup: setup layout
	@mkdir -p $(SETUP)
	@echo "setup_margin112 slow_hot, code 00, 30 samples: running"
	@/usr/bin/time -f "setup_margin112: %U s of CPU" \
		$(SIGNOFF) sim signoff/column112.toml setup_margin112 --corner slow_hot --at dsel=0 --samples 30 \
		--out $(SETUP)/slow_hot_0 -j 1 > $(SETUP)/slow_hot_0.log 2>&1; \
	status=$$?; cat $(SETUP)/slow_hot_0.log; exit $$status

# fire every pixel of the 112-pixel column once, outside CI, at the corner and code pairs of its event rows
# Each pair runs in its own folder under build/column112_positions, so `make -j2` can run two at once; its
# printout, with the CPU time of the whole command, stands in PAIR.log beside it.
POSITIONS := build/column112_positions
POSITION_PAIRS := typ_1 slow_hot_0 slow_cold_3 fast_cold_3
column112-positions: $(addprefix column112-positions-,$(POSITION_PAIRS))
column112-positions-%: setup layout
	@mkdir -p $(POSITIONS)
	@echo "column112_positions $*: running"
	@code=$(lastword $(subst _, ,$*)); \
	/usr/bin/time -f "column112_positions $*: %U s of CPU" \
		$(SIGNOFF) sim signoff/column112.toml column112_positions --corner $(patsubst %_$(lastword $(subst _, ,$*)),%,$*) \
		--at dsel=$$code --out $(POSITIONS)/$* -j 1 > $(POSITIONS)/$*.log 2>&1; \
	status=$$?; cat $(POSITIONS)/$*.log; exit $$status

# fire every pixel of the 112-pixel column once in the seeded stress order, at each corner, outside CI
# Each corner runs in its own folder under build/column112_stress, so `make -j2` can run two at once; its
# printout, with the CPU time of the whole command, stands in CORNER.log beside it.
STRESS := build/column112_stress
STRESS_CORNERS := typ slow_hot slow_cold fast_cold
column112-stress: $(addprefix column112-stress-,$(STRESS_CORNERS))
column112-stress-%: setup layout
	@mkdir -p $(STRESS)
	@echo "column112_stress $*: running"
	@/usr/bin/time -f "column112_stress $*: %U s of CPU" \
		$(SIGNOFF) sim signoff/column112.toml column112_stress --corner $* --out $(STRESS)/$* -j 1 \
		> $(STRESS)/$*.log 2>&1; \
	status=$$?; cat $(STRESS)/$*.log; exit $$status

# sweep pixel 85 across the bus release of pixel 42 on the 112-pixel column, outside CI
# Each corner and code pair runs in its own folder under build/column112_race, as the stress runs do.
RACE := build/column112_race
RACE_PAIRS := slow_hot_0 slow_hot_3 fast_cold_0 fast_cold_3
column112-race: $(addprefix column112-race-,$(RACE_PAIRS))
column112-race-%: setup layout
	@mkdir -p $(RACE)
	@echo "release_race112 $*: running"
	@code=$(lastword $(subst _, ,$*)); \
	/usr/bin/time -f "release_race112 $*: %U s of CPU" \
		$(SIGNOFF) sim signoff/column112.toml release_race112 --corner $(patsubst %_$(lastword $(subst _, ,$*)),%,$*) \
		--at dsel=$$code --out $(RACE)/$* -j 1 > $(RACE)/$*.log 2>&1; \
	status=$$?; cat $(RACE)/$*.log; exit $$status

# rerun, outside CI, the 112-pixel column's power under a seeded 1 Mcount/s Poisson input for 20 us at typ,
# beside the estimate of row power112 from the idle power and the event energy
power112-check: setup layout
	$(SIGNOFF) sim signoff/column112.toml power112 power112_check --corner typ

# run, outside CI, the model against the 112-pixel column: the seeded 10 us sequence at 10 Mcount/s and the
# run into one pixel at 50 Mcount/s, at typ unless CORNERS112 names others (about an hour a corner)
CORNERS112 ?= typ
column112-model-agreement: setup layout
	$(SIGNOFF) sim signoff/column112.toml model_agreement112 --corner $(CORNERS112)

# print what is not met or not built yet
pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# simulate one event at typ, then draw the datasheet plots from the run folder RUN, named RUN_NAME
RUN ?= build/signoff/caecol
WAVEFORMS := build/signoff/caecol.sim.event_waveforms/spec/event_waveforms/typ
plots: layout
	@test -n "$(RUN_NAME)" || { echo "name the run: make plots RUN=... RUN_NAME=\"CI run on commit ...\""; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir -r doc/requirements.txt
	$(SIGNOFF) sim signoff/caecol.toml event_waveforms --corner typ
	$(PYTHON) doc/make_plots.py $(RUN) --run "$(RUN_NAME)" \
		--waveforms $(WAVEFORMS) --waveforms-run "run on commit $$(git describe --always --dirty)"

# draw the column rate plot alone from the model benches of RUN, at CORNERS if given
rates:
	@test -n "$(RUN_NAME)" || { echo "name the run: make rates RUN=... RUN_NAME=\"CI run on commit ...\""; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir -r doc/requirements.txt
	$(PYTHON) doc/make_plots.py $(RUN) --run "$(RUN_NAME)" --plot rates $(if $(CORNERS),--corners $(CORNERS))
