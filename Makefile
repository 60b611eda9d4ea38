# Hoplin: the main job, the tests, the layout and the sign-off.
#   make mixer       conversion and noise benches at typical: gain, noise figure and power
#   make filter      the IF filter alone at typical: trim search, f0, Q, gain, rejection, noise
#   make rx          the chain (drawn mixer and filter) at typical: its conversion gain
#   make test        the measurement code's tests (the command that .ci/run calls)
#   make gds         draws the whole mixer: layout/hoplin.py writes build/gds/hoplin.gds
#   make extracted   Magic's netlist of the drawn mixer (signoff extract, build/extracted/hoplin.spice)
#                    and the reduced netlist that signoff/hoplin.toml simulates
#                    (layout/reduce.py, build/reduced/hoplin.spice)
#   make signoff     the whole sign-off run of the three configurations (the mixer, the drawn
#                    mixer, the chain), every bench at every corner on the extracted mixer
#                    (minutes; makes the netlists first)
#   make layout-png  docs/layout.png from build/gds/hoplin.gds (layout/png.py)
#   make crossings   each block's shortest bench at the five crossings, outside CI
#   make results     the README's results tables from the last sign-off run of the three
#                    configurations (docs/results.py; RUN names that run in the README)
#   make datasheet   docs/datasheet.md and its plots from the last sign-off run (docs/datasheet.py)
#   make records     the records too long for CI: P1dB and the two-tone sweep at four corners, 100
#                    mismatch samples at ss_hot (records/; docs/records.md by make records-doc)
#   make ci          what CI runs on a clean clone

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/hoplin.toml
RX := signoff/hoplin_rx.toml

.PHONY: mixer filter rx test gds extracted signoff layout-png crossings results ci

mixer: extracted
	signoff sim $(CONFIG) conv noise --corner tt

filter:
	signoff sim $(RX) gmc_ac --corner tt

rx: extracted
	signoff sim $(RX) rx_conv --corner tt

test:
	$(PYTHON) -m pytest -q tests

gds:
	$(PYTHON_EXE) layout/hoplin.py

# Magic's netlist through signoff/hoplin_layout.toml, which names no netlist of its own (with
# library.extracted set, `signoff extract` copies that file back instead), then each device's
# parallel fingers as one instance with m (layout/reduce.py, which checks its own output).
# signoff/hoplin.toml names build/reduced/hoplin.spice; every planted fault builds with this target.
extracted: gds
	signoff extract signoff/hoplin_layout.toml hoplin
	$(PYTHON) layout/reduce.py build/extracted/hoplin.spice build/reduced/hoplin.spice

signoff: extracted
	signoff run $(CONFIG)
	signoff run signoff/hoplin_layout.toml
	signoff run $(RX)

layout-png: gds
	$(PYTHON_EXE) layout/png.py build/gds/hoplin.gds docs/layout.png

# Each block's shortest bench once at the five crossings of the specification's ranges
# (crossings/hoplin_crossings.toml), outside CI; every run in its own folder under build/crossings,
# CROSSINGS_JOBS at once (at most 4); writes docs/crossings.md (crossings/report.py) and fails while
# any figure there is missed or could not be judged.
CROSSINGS_JOBS ?= 4

crossings: extracted
	$(PYTHON) crossings/run.py --jobs $(CROSSINGS_JOBS) --out build/crossings --command "make crossings CROSSINGS_JOBS=$(CROSSINGS_JOBS)"
	$(PYTHON) crossings/report.py --out build/crossings --doc docs/crossings.md

# The records too long for CI (records/hoplin_records.toml), outside CI: input P1dB and the two-tone
# sweep at tt, ss_cold, ss_hot and ff_hot, and gain and IIP3 of 100 fixed-seed mismatch samples at
# ss_hot, on the extracted mixer; every run in its own folder under build/records, RECORDS_JOBS
# ngspice runs at once (at most 4); a run that finished is not rerun (records/run.py). records-doc
# writes docs/records.md and its plots (records/report.py; RECORDS_MODEL=FILE, a CSV
# corner,gain_db,iip3_dbm, draws the model's lines; RECORDS_BESIDE=FILE sets an earlier record's
# figures beside, by default the finger-by-finger one) and fails while any run is missing or failed.
RECORDS_JOBS ?= 4
RECORDS_MODEL ?=
# The finger-by-finger record's figures (records/finger_record.csv), set beside this record's.
RECORDS_BESIDE ?= records/finger_record.csv
RECORDS_RUN = $(PYTHON) records/run.py --jobs $(RECORDS_JOBS) --out build/records

.PHONY: records p1db twotone-sweep mm-record records-model records-doc

records: extracted
	$(RECORDS_RUN) --command "make records RECORDS_JOBS=$(RECORDS_JOBS)"
	$(MAKE) records-doc

p1db: extracted
	$(RECORDS_RUN) --bench p1db --command "make p1db RECORDS_JOBS=$(RECORDS_JOBS)"

twotone-sweep: extracted
	$(RECORDS_RUN) --bench twotone_sweep --command "make twotone-sweep RECORDS_JOBS=$(RECORDS_JOBS)"

mm-record: extracted
	$(RECORDS_RUN) --bench mm_record --command "make mm-record RECORDS_JOBS=$(RECORDS_JOBS)"

# The model's gain and IIP3 a corner from the last sign-off run (records/model_csv.py), for
# make records-doc RECORDS_MODEL=build/records/model.csv.
records-model:
	$(PYTHON) records/model_csv.py build/signoff/hoplin build/records/model.csv

records-doc:
	$(PYTHON) records/report.py --out build/records --doc docs/records.md --plots docs \
		$(if $(RECORDS_MODEL),--model $(RECORDS_MODEL)) $(if $(RECORDS_BESIDE),--beside $(RECORDS_BESIDE)) \
		--command "make records-doc$(if $(RECORDS_MODEL), RECORDS_MODEL=$(RECORDS_MODEL))"

RUN ?= the last `make signoff`

results:
	$(PYTHON) docs/results.py --run "$(RUN)" build/signoff/hoplin=extracted build/signoff/hoplin_layout=extracted
	$(PYTHON) docs/results.py --run "$(RUN)" --table filter --prefix-source "rx_=extracted mixer, schematic filter" \
		build/signoff/hoplin_rx=schematic

ci:
	bash .ci/run

# The datasheet, docs/datasheet.md with its plots docs/datasheet_*.png, from the last sign-off run
# of both configurations and build/gds/hoplin.gds (docs/datasheet.py, python3 with matplotlib:
# docs/requirements.txt; the GDS read with KLayout's Python); RUN names that run in the datasheet.
.PHONY: datasheet
datasheet:
	$(PYTHON) docs/datasheet.py --run "$(RUN)" --gds build/gds/hoplin.gds --klayout-python $(PYTHON_EXE) build/signoff/hoplin build/signoff/hoplin_layout
