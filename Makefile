PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables model model-records run tank buffer layout extracted tank-capacitance test pytest signoff clean budget mismatch crossings ksweep substitution plots tail-current fold bias-start code-step

all: tables

tables: build/gmid/.done

build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py
	touch $@

model: build/model/gadrect_vco.osdi

build/model/gadrect_vco.osdi: model/gadrect_vco.va
	mkdir -p build/model
	openvaf $< -o $@

run: tables model
	signoff sim signoff/gadrect_vco.toml top --corner tt

tank:
	$(PYTHON) benches/tank_ac.py

test: pytest tank signoff

pytest: tables
	$(PYTHON) -m pytest -q -rP tests

signoff: tables model extracted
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

# design runs outside CI, two ngspice at most: command benches run two each, so
# they go one at a time, and the crossing decks run one each, two at a time
CROSSINGS := ff_hot_1v62,ss_cold_1v98,ss_rc_low,ff_rc_high

budget:
	signoff sim -j 1 tools/budget.toml budget --corner ss_cold

mismatch:
	signoff sim -j 1 --out build/mismatch signoff/gadrect_vco.toml phase_noise --corner tt --samples 8; \
	status=$$?; $(PYTHON) tools/mismatch_report.py build/mismatch && exit $$status

crossings:
	signoff sim -j 2 --out build/crossings crossings/gadrect_vco.toml core_dc top lo_buffer_block \
	  --corner $(CROSSINGS) --samples 0

# the model bench at every corner, then the model's tuning curves, Kvco and supply step
model-records: tables model extracted
	signoff sim -j 2 --out build/model_records signoff/gadrect_vco.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0
	$(PYTHON) tools/model_records.py build/model_records --commit $$(git rev-parse --short HEAD)

# the core's GDS into build/, its drawn series resistance into cells/ and its picture into layout/
layout:
	$(PYTHON) layout/vco_core.py

# magic's extraction with its parallel fingers merged, the core that the whole circuit's rows simulate
extracted: layout
	signoff extract layout/extract.toml vco_core
	$(PYTHON) layout/merge_fingers.py --tree build/layout/vco_core_tree.json build/extracted/vco_core.spice build/extracted/vco_core_merged.spice

# wiring capacitance of TP and TN side by side from the last extraction, fails outside 5%
tank-capacitance:
	$(PYTHON) tools/tank_capacitance.py build/extracted/vco_core.spice

# tail fingers against loop gain at ss_cold and coverage at ss_hot and ff_cold, on the extracted core
tail-current: tables model extracted
	$(PYTHON) tools/tail_current.py

KSWEEP_CHOICE ?= 1.4

# trap ratio sweep on the whole circuit, run by hand (about 50 minutes on two cores)
ksweep:
	$(PYTHON) tools/ksweep.py
	$(PYTHON) tools/ksweep.py --spread $(KSWEEP_CHOICE)

# third-harmonic and tail substitution runs at tt, mid code
substitution:
	$(PYTHON) tools/substitution.py

PN_LOG ?= build/pn_tt/spec/phase_noise/tt/command.log

# datasheet plots into doc/plots/, from the log of a phase_noise run at tt on the extracted core:
# signoff sim signoff/gadrect_vco.toml phase_noise --corner tt --samples 0 -j 1 --out build/pn_tt
plots:
	$(PYTHON) tools/datasheet_plots.py $(PN_LOG)

# schematic with the varactor fingers folded, at most three ngspice at once: the
# code-step corners run one deck each, two at a time, and the bias corners one at a time
FOLD_CONFIG := benches/bias.toml
BIAS_CORNERS := ss_cold,ff_cold,tt,ss_hot,ff_hot_1v62

fold:
	$(PYTHON) tools/fold_cells.py

# fast start of the core alone with its tank held: supply step, ramps and dip, filter settling, leakage
bias-start: tables model fold
	run=$$($(PYTHON) tools/bias_record.py revision); \
	signoff sim -j 1 --out build/bias_start $(FOLD_CONFIG) bias_start --corner $(BIAS_CORNERS) --samples 0; \
	status=$$?; $(PYTHON) tools/bias_record.py bias_start build/bias_start --run "$$run" && exit $$status

# bank code changes on the oscillating whole circuit, about 12 CPU minutes a corner
code-step: tables model fold
	run=$$($(PYTHON) tools/bias_record.py revision); \
	signoff sim -j 2 --out build/code_step $(FOLD_CONFIG) code_step --corner tt,ss_hot --samples 0; \
	status=$$?; $(PYTHON) tools/bias_record.py code_step build/code_step --run "$$run" && exit $$status
