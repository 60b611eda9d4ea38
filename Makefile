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
