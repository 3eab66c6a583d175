# nesbit-ladder
#   make setup   the Python environment of the measurement code and plots
#   make main    the main job at typical: the whole circuit's response (.ac
#                at the picked trim code, doc/img/response_tt.png) and the
#                func transient (power-up, wanted and adjacent tones)
#   make check   the tests: pytest, then `signoff run` on each configuration
#                in signoff/, then the pending list (what .ci/run calls)
#   make synth   the conductance-aware synthesis: the cell and bank benches
#                at tt (model/cell_params.json), then model/synth.py rewrites
#                the capacitor banks of cells/nl_ladder.spice
#   make layout  the input stage's layout: build/gds/nl_input.gds from
#                layout/nl_input.py (KLayout in batch, the kit's PCells) and
#                its picture doc/img/nl_input_layout.png
#   make logic   nl_testctl's self-checking bench and reset test in Icarus
#   make flow    nl_testctl through the kit's stock OpenROAD flow (build/flow)
#   make crossings  each block's shortest bench and the whole circuit's
#                op_margins, ac and stab_input at the crossings the corners
#                leave out (architecture, Closing the corners): doc/crossings.md
#   make mismatch   the offset at slow and fast and the test path's shorted
#                state at every corner, 30 fixed seeds (architecture,
#                Mismatch): doc/mismatch.md
#   make blocker    the adjacent-channel level for 1 dB of desensitisation at
#                tt, slow and fast (design review R2-3): doc/blocker.md
#   make testproc   the test procedure's table of simulated figures,
#                testproc/data/figures.json (testpath and noise at tt, slow
#                and fast through signoff sim, and the spreads of
#                doc/mismatch.md); about 25 minutes, two simulations at a time
#   make model-records  the records that use the Verilog-A model: the model
#                bench at tt, slow and fast (its parameters from the block
#                benches there), then the model's response at the eight trim
#                codes and its gain against input level at each corner:
#                doc/model_records.md, doc/img/model_codes.png and
#                doc/img/model_compression.png
#   (crossings, mismatch, blocker, testproc and model-records run outside CI,
#   for tens of minutes: not in check; make mismatch JOBS=6 runs six samples
#   at once)
VENV    := .venv
PY      := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))

JOBS    ?= 2
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup main check test signoff pending synth layout gds logic flow crossings mismatch blocker testproc model-records clean

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

main: setup gds
	signoff sim signoff/nesbit.toml ac --corner tt
	$(PY) benches/plot_response.py build/signoff/nesbit.sim.ac/spec/ac/tt doc/img/response_tt.png
	signoff sim signoff/nesbit.toml func --corner tt

test: setup
	$(PY) -m pytest -q tests

# each configuration whole; a FAIL or ERROR stops make, OPEN and PASS go on
signoff: setup
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

check: test gds signoff pending

synth: setup
	$(PY) model/cell_params.py signoff/nesbit.toml --corner tt
	$(PY) model/synth.py

layout: build/gds/nl_input.gds doc/img/nl_input_layout.png

# the GDS alone, which the signoff runs of `make check` read
gds: build/gds/nl_input.gds

build/gds/nl_input.gds: layout/nl_input.py
	$(KLAYOUT) -r layout/nl_input.py -rd out=$@

doc/img/nl_input_layout.png: build/gds/nl_input.gds layout/plot_layout.py
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=$< -rd png=$@

logic:
	python3 benches/logic.py

flow:
	sh flow/run.sh

crossings: setup gds
	$(PY) benches/crossings.py

mismatch: setup gds
	$(PY) benches/mismatch.py --jobs $(JOBS)

blocker: setup gds
	$(PY) benches/blocker.py --record --jobs 3

testproc: setup gds
	$(PY) testproc/make_figures.py

model-records: setup gds
	$(PY) benches/model_records.py

clean:
	rm -rf build
