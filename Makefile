PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables run test pytest signoff tank clean

all: tables

tables: build/gmid/.done

build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py
	touch $@

run: tables
	signoff sim signoff/gadrect_vco.toml top --corner tt

tank:
	$(PYTHON) benches/tank_ac.py

test: pytest signoff

pytest: tables
	$(PYTHON) -m pytest -q tests

signoff: tables
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
