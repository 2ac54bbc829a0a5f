# caecol

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DSEL ?= 1
KLAYOUT ?= klayout

.PHONY: setup sim test pytest signoff pending layout pictures plots rates solver-check power112-check \
	column112-model-agreement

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
