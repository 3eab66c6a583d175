VENV    := .venv
PY      := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))

JOBS    ?= 2
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup main check test signoff pending synth layout gds logic flow crossings mismatch blocker testproc power model-records clean

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

main: setup gds
	signoff sim signoff/nesbit.toml ac --corner tt
	$(PY) records/plot_response.py build/signoff/nesbit.sim.ac/spec/ac/tt doc/img/response_tt.png
	signoff sim signoff/nesbit.toml func --corner tt

test: setup
	$(PY) -m pytest -q tests

# every configuration at once, each to its log; any FAIL or ERROR fails
signoff: setup
	@mkdir -p build; pids=""; \
	for c in $(CONFIGS); do signoff run $$c > build/$$(basename $$c .toml).signoff.log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for p in $$pids; do wait $$p || status=1; done; \
	for c in $(CONFIGS); do echo "== signoff run $$c"; cat build/$$(basename $$c .toml).signoff.log; done; \
	exit $$status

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
	$(PY) records/crossings.py

mismatch: setup gds
	$(PY) records/mismatch.py --jobs $(JOBS)

blocker: setup gds
	$(PY) records/blocker.py --jobs 3

testproc: setup gds
	$(PY) records/testproc_figures.py

power: setup gds
	$(PY) records/power.py

model-records: setup gds
	$(PY) records/model_records.py

clean:
	rm -rf build
