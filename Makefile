PYTHON_VENV := .venv
PYTHON := $(PYTHON_VENV)/bin/python
METHERM := bin/metherm
# The CI sample: every cell at the [ci] conditions of conditions.toml, and the box cells at its box conditions (low
# supply and cold, on the inverted side of the crossover). One cell at one condition: make CELLS=DHLx1_ASAP7_75t_R
# CONDITIONS=tt_0p60v_m40c BOX_CELLS= (an empty BOX_CELLS leaves the box out).
CONDITIONS ?= $(shell python3 -m metherm.conditions ci)
CELLS ?= DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R
BOX_CONDITIONS ?= $(shell python3 -m metherm.conditions box)
BOX_CELLS ?= DHLx1_ASAP7_75t_R
SIGNOFF_CONFIGS ?= signoff/metherm.toml signoff/metherm-box.toml

# metherm COMMAND for CELLS at CONDITIONS, or nothing where CELLS is empty (an empty --cells means every cell)
at = $(if $(2),$(METHERM) $(1) --cells $(2) --conditions $(3),true)

.PHONY: all setup kit characterise checks liberty merge samples report test signoff check clean

all: merge

setup: $(PYTHON_VENV)/done

$(PYTHON_VENV)/done: requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

kit: setup
	$(METHERM) kit --cells $(CELLS)

# The box is characterised and checked beside the CI condition's characterisation, so that its sessions share the
# cores with the others. A box cell waits for the box's checks before its CI condition, because an index value that
# they add to its grid is every condition's, and the CI condition must see it every time or never.
characterise: kit
	$(call at,characterise,$(filter-out $(BOX_CELLS),$(CELLS)),$(CONDITIONS)) & sample=$$!; \
	$(call at,characterise,$(BOX_CELLS),$(BOX_CONDITIONS)) && \
	$(call at,check,$(BOX_CELLS),$(BOX_CONDITIONS)) && \
	$(call at,characterise,$(filter $(BOX_CELLS),$(CELLS)),$(CONDITIONS)); box=$$?; \
	wait $$sample && exit $$box

# Own checks: unseen table points, constraints at plus and minus 2 ps, energy against a second simulation.
checks: characterise
	$(call at,check,$(CELLS),$(CONDITIONS))

liberty: checks
	$(call at,liberty,$(CELLS),$(CONDITIONS))
	$(call at,liberty,$(BOX_CELLS),$(BOX_CONDITIONS))

merge: liberty
	$(call at,merge,$(CELLS),$(CONDITIONS))
	$(call at,merge,$(BOX_CELLS),$(BOX_CONDITIONS))

# Committed samples are copies of the per-cell files of the CI conditions.
samples: merge
	mkdir -p samples/tt_0p70v_25c samples/tt_0p55v_m40c
	cp $(foreach cell,$(CELLS),build/lib/tt_0p70v_25c/$(cell).lib) samples/tt_0p70v_25c/
	cp $(foreach cell,$(BOX_CELLS),build/lib/tt_0p55v_m40c/$(cell).lib) samples/tt_0p55v_m40c/

report: checks
	mkdir -p reports
	for condition in $(CONDITIONS) $(BOX_CONDITIONS); do cp build/checks/$$condition/report.md reports/own_checks_$$condition.md; done

test: setup
	$(PYTHON) -m pytest -q tests

signoff: merge
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; $(METHERM) pending signoff/pending || status=1; exit $$status

# The tests share the cores with the build instead of running before it.
check:
	$(MAKE) --no-print-directory -j2 test signoff

clean:
	rm -rf build
