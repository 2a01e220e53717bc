PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
METHERM := bin/metherm
CONDITIONS ?= tt_0p70v_25c
CELLS ?= DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R
SIGNOFF_CONFIGS ?= signoff/metherm.toml

.PHONY: all setup kit characterise liberty merge samples test signoff check clean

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

liberty: characterise
	$(METHERM) liberty --cells $(CELLS) --conditions $(CONDITIONS)

merge: liberty
	$(METHERM) merge --conditions $(CONDITIONS)

# Committed samples are copies of the per-cell files of the CI condition.
samples: merge
	mkdir -p samples/tt_0p70v_25c
	cp $(foreach cell,$(CELLS),build/lib/tt_0p70v_25c/$(cell).lib) samples/tt_0p70v_25c/

test: setup
	$(PYTHON) -m pytest -q tests

signoff: merge
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
