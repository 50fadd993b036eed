CHIP ?= ref
CHIPS ?= ref cs47
PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 2

# A chip name with no chip file stops make with this one line.
CHIP_FILE = $(if $(wildcard chips/$(CHIP).toml),chips/$(CHIP).toml,$(error chips/$(CHIP).toml: no chip file of that name))

# VIEWS THAT SIGN-OFF JUDGES
# A chip with any of its views in views/ has them held to its new build (signoff/views_committed.toml). Any
# other chip has the LEF of its own build judged (signoff/views_built.toml). The shell text reads chip and sets views.
PICK_VIEWS = set --; for kind in lef spice sym; do [ -f views/dacea_$$chip.$$kind ] && set -- "$$@" dacea_$$chip.$$kind; done; \
	if [ $$\# -gt 0 ]; then views=committed; \
	    echo "signoff: views=committed for $$chip, whose views in views/ ($$*) are held to the new build"; \
	else views=built; \
	    echo "signoff: views=built for $$chip, which has no view in views/, so the LEF of its own build is judged"; fi

.PHONY: all build netlist size tables envelope views test signoff mc crossings datasheet check clean model model-check

all: build

size:
	$(PYTHON) -m islotune size $(CHIP_FILE)

tables:
	$(PYTHON) -m islotune.devices

envelope:
	$(PYTHON) -m islotune.envelope

netlist:
	$(PYTHON) -m islotune build $(CHIP_FILE) --no-layout

build:
	$(PYTHON) -m islotune build $(CHIP_FILE)

# the chip's netlist, symbol and LEF abstract, committed; sign-off's rebuilt check compares them with a new build
views: build
	mkdir -p views
	cp build/$(CHIP)/dacea_$(CHIP).spice build/$(CHIP)/dacea_$(CHIP).sym build/$(CHIP)/dacea_$(CHIP).lef views/

test:
	$(PYTHON) -m pytest -q

# a faulted copy builds whatever its C_P does, so the unfaulted build is held to a flat C_P reading here
signoff: build
	$(PYTHON) -m islotune.parasitics $(CHIP_FILE) --flat
	@chip=$(CHIP); $(PICK_VIEWS); \
	echo "$(SIGNOFF) run signoff/dacea.toml -D variant=$$chip -D views=$$views"; \
	$(SIGNOFF) run signoff/dacea.toml -D variant=$$chip -D views=$$views

# 300 mismatch samples of the pedestal and offset rows at tt, outside CI
mc: build
	$(SIGNOFF) sim signoff/dacea.toml pedestal offset --corner tt --samples 300 -D variant=$(CHIP) --out build/signoff/mc-$(CHIP)

# every bench at the crossings of corner, passives and supply, into doc/crossings.md, outside CI
crossings: build
	$(PYTHON) -m islotune.crossings $(CHIP) --jobs $(JOBS)

# doc/datasheet_CHIP.md and its transfer plot from the chip's sign-off run and build, with --run, --build or
# --commit in DATASHEET_OPTIONS
datasheet:
	$(PYTHON) -m islotune datasheet $(CHIP_FILE) $(DATASHEET_OPTIONS)

# the behavioural model's .model cards, one for each corner, fitted against a complete sign-off run
RUN ?= build/signoff/dacea-$(CHIP)
CORES ?=
MODEL_CORNERS ?=
MODEL_JOBS = $(if $(CORES),--cores $(CORES),--jobs $(JOBS))

model:
	$(PYTHON) -m islotune.model parameters $(CHIP_FILE) --run $(RUN) $(MODEL_JOBS)

# the model against the extracted block over an actuator staircase, into doc/model.md; CI runs it without the note
model-check:
	$(PYTHON) -m islotune.model check $(CHIP_FILE) $(if $(MODEL_CORNERS),--corners $(MODEL_CORNERS)) $(MODEL_JOBS)

# THE PROJECT'S TEST COMMAND
# Every chip of CHIPS is built, pytest runs once, the behavioural model is held to each extracted block,
# and then signoff runs whole for each chip. A failed chip does not stop the next one, and check fails at
# the end if any stage failed. Each stage prints its time, so that CI's budget can be read per stage.
check:
	@status=0; \
	for chip in $(CHIPS); do \
	    start=$$(date +%s); $(MAKE) --no-print-directory build CHIP=$$chip || status=1; \
	    $(PYTHON) -m islotune.parasitics chips/$$chip.toml --flat || status=1; \
	    echo "stage build $$chip: $$(( $$(date +%s) - start )) s"; \
	done; \
	start=$$(date +%s); $(PYTHON) -m pytest -q || status=1; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; \
	for chip in $(CHIPS); do \
	    start=$$(date +%s); $(PYTHON) -m islotune.model check chips/$$chip.toml --no-note --jobs $(JOBS) || status=1; \
	    echo "stage model check $$chip: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "open items in signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'; \
	for chip in $(CHIPS); do \
	    $(PICK_VIEWS); \
	    start=$$(date +%s); $(SIGNOFF) run signoff/dacea.toml -D variant=$$chip -D views=$$views || status=1; \
	    echo "stage signoff $$chip: $$(( $$(date +%s) - start )) s"; \
	    table=build/signoff/dacea-$$chip/spec/table.md; \
	    if [ -f $$table ]; then echo "figures of the spec rows of $$chip (signoff's $$table):"; cat $$table; \
	    else echo "signoff wrote no $$table"; status=1; fi; \
	done; \
	if [ $$status -ne 0 ]; then echo "check failed: see the stages above"; fi; exit $$status

clean:
	rm -rf build
