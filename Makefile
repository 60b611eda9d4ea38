# Hoplin: the main job, the tests and the sign-off.
#   make mixer    conversion and noise benches at typical: gain, noise figure and power (schematic)
#   make test     the measurement code's tests (the command that .ci/run calls)
#   make signoff  the whole sign-off run, every bench at every corner (minutes)
#   make ci       what CI runs on a clean clone

PYTHON ?= python3
CONFIG := signoff/hoplin.toml

.PHONY: mixer test signoff ci

mixer:
	signoff sim $(CONFIG) conv noise --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

ci:
	bash .ci/run

# The layout: layout/hoplin.py (klayout.db) writes build/gds/hoplin.gds.
PYTHON_EXE ?= /opt/eda/bin/python3
gds:
	$(PYTHON_EXE) layout/hoplin.py

# make crossings: each block's shortest bench once at the five crossings of the specification's
# ranges (crossings/hoplin_crossings.toml), outside CI; every run in its own folder under
# build/crossings, CROSSINGS_JOBS at once (at most 4); writes docs/crossings.md
# (crossings/report.py) and fails while any figure there is missed or could not be judged.
CROSSINGS_JOBS ?= 4

.PHONY: crossings

crossings:
	$(PYTHON) crossings/run.py --jobs $(CROSSINGS_JOBS) --out build/crossings --command "make crossings CROSSINGS_JOBS=$(CROSSINGS_JOBS)"
	$(PYTHON) crossings/report.py --out build/crossings --doc docs/crossings.md
