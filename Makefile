PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
METHERM := bin/metherm
CONDITIONS ?= tt_0p70v_25c
CELLS ?= DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R
SIGNOFF_CONFIGS ?= signoff/metherm.toml

.PHONY: all setup kit characterise checks liberty merge samples report test signoff check clean

all: merge

setup: $(PYTHON_VENV)/done

$(PYTHON_VENV)/done: requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

kit: setup
	$(METHERM) kit --cells $(CELLS)

characterise: kit
	$(METHERM) characterise --cells $(CELLS) --conditions $(CONDITIONS)

# Own checks: unseen table points, constraints at plus and minus 2 ps, energy against a second simulation.
checks: characterise
	$(METHERM) check --cells $(CELLS) --conditions $(CONDITIONS)

liberty: checks
	$(METHERM) liberty --cells $(CELLS) --conditions $(CONDITIONS)

merge: liberty
	$(METHERM) merge --conditions $(CONDITIONS)

# Committed samples are copies of the per-cell files of the CI condition.
samples: merge
	mkdir -p samples/tt_0p70v_25c
	cp $(foreach cell,$(CELLS),build/lib/tt_0p70v_25c/$(cell).lib) samples/tt_0p70v_25c/

report: checks
	mkdir -p reports
	cp build/checks/tt_0p70v_25c/report.md reports/own_checks_tt_0p70v_25c.md

test: setup
	$(PYTHON) -m pytest -q tests

signoff: merge
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; $(METHERM) pending signoff/pending || status=1; exit $$status

check: test signoff

clean:
	rm -rf build
