PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables run tank buffer test pytest signoff clean

all: tables

tables: build/gmid/.done

build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py
	touch $@

run: tables
	signoff sim signoff/gadrect_vco.toml top --corner tt

tank:
	$(PYTHON) benches/tank_ac.py

test: pytest tank signoff

pytest: tables
	$(PYTHON) -m pytest -q -rP tests

signoff: tables
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  signoff run $$config; status=$$?; \
	  $(PYTHON) tools/cpu_report.py build/signoff/$$name || exit 1; \
	  test $$status -eq 0 || exit $$status; \
	done

clean:
	rm -rf build

buffer:
	signoff sim signoff/gadrect_vco.toml lo_buffer_block --corner tt
