CHIP ?= ref
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all build netlist size tables test signoff mc check clean

all: build

size:
	$(PYTHON) -m islotune size chips/$(CHIP).toml

tables:
	$(PYTHON) -m islotune.devices

netlist:
	$(PYTHON) -m islotune build chips/$(CHIP).toml --no-layout

build:
	$(PYTHON) -m islotune build chips/$(CHIP).toml

test:
	$(PYTHON) -m pytest -q

signoff: build
	$(SIGNOFF) run signoff/dacea.toml -D variant=$(CHIP)

# 300 mismatch samples of the pedestal and offset rows at tt, outside CI
mc: build
	$(SIGNOFF) sim signoff/dacea.toml pedestal offset --corner tt --samples 300 -D variant=$(CHIP) --out build/signoff/mc-$(CHIP)

# THE PROJECT'S TEST COMMAND
# Each stage prints its time, so that CI's budget can be read per stage.
check:
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory build || status=$$?; \
	echo "stage build $(CHIP): $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; $(PYTHON) -m pytest -q || status=$$?; \
	echo "stage pytest: $$(( $$(date +%s) - start )) s"; exit $$status
	@echo "open items in signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'
	@start=$$(date +%s); status=0; $(SIGNOFF) run signoff/dacea.toml -D variant=$(CHIP) || status=$$?; \
	echo "stage signoff $(CHIP): $$(( $$(date +%s) - start )) s"; \
	table=build/signoff/dacea-$(CHIP)/spec/table.md; \
	if [ -f $$table ]; then echo "figures of the spec rows (signoff's $$table):"; cat $$table; \
	else echo "signoff wrote no $$table"; status=1; fi; exit $$status

clean:
	rm -rf build
