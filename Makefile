ROOT     := $(CURDIR)
BUILD    := build
IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/aegpyrochannel.toml
RTL      := $(wildcard rtl/*.sv)
COSIM    := chanctl_cosim
BENCHES  := ac loop noise psrr replica model logic idd chop powerup range overload lin recover swing

.PHONY: rtl cosim model model-sweep flow test check tt signoff datasheet record review review-r1 review-r2 review-r3 review-r4 review-r5 review-r6 review-r7 review-crossings review-recover review-swing review-model-temperature layout layout-png extract clean
.DELETE_ON_ERROR:

# RTL
rtl: $(BUILD)/chanctl.vvp

$(BUILD)/chanctl.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s $(COSIM) -o $@ $(RTL)

# CHANNEL MODEL
OPENVAF ?= openvaf

model: $(BUILD)/model/aegpyrochannel.osdi

$(BUILD)/model/aegpyrochannel.osdi: model/aegpyrochannel.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# STANDARD-CELL FLOW
flow:
	flow/run

# PLAIN NGSPICE COPY
# The sign-off tool writes the project root for $$ROOT itself. ngspice lowers
# the case of sim_args paths, so the copy is refused under a mixed-case root.
cosim: $(BUILD)/chanctl.vvp $(BUILD)/chanctl.sp

$(BUILD)/chanctl.sp: ip/chanctl.sp | $(BUILD)
	@case '$(ROOT)' in *[A-Z]*) echo "error: ngspice cannot open $(ROOT)/$(BUILD)/chanctl.vvp once lowered" >&2; exit 1;; esac
	sed 's|\$$ROOT\b|$(ROOT)|g' $< > $@

# TESTS AND SIGN-OFF
test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl extract model
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config; done

check: test signoff
	@echo "== signoff/pending"; cat signoff/pending

# WHOLE CHANNEL AT TT
tt: rtl extract model
	@set -e; for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 > $(BUILD)/tt_$$bench.log 2>&1 || { cat $(BUILD)/tt_$$bench.log; exit 1; }; \
	  grep -v '^row ' $(BUILD)/tt_$$bench.log; done; \
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 > $(BUILD)/tt_trim.log 2>&1 || { cat $(BUILD)/tt_trim.log; exit 1; }; \
	grep -v '^row ' $(BUILD)/tt_trim.log

# DATASHEET CURVES
# tt runs behind the datasheet's curves, two at a time, then the plots (needs matplotlib)
datasheet: rtl extract model
	@mkdir -p $(BUILD)/datasheet
	@printf '%s\n' ac noise chop range 'recover --at shunt=10g --at sign=1 --at after=1' model | \
	xargs -P 2 -I {} sh -c 'set -- {}; $(SIGNOFF) sim $(CONFIG) "$$@" --corner tt --samples 0 -j 1 --out $(BUILD)/datasheet/$$1 \
	  > $(BUILD)/datasheet/$$1.log 2>&1 || { cat $(BUILD)/datasheet/$$1.log; exit 255; }'
	@$(MAKE) --no-print-directory model-sweep
	$(PYTHON) -m aegpyro.plots --runs $(BUILD)/datasheet

# The two-second chopped-lamp record and the temperature sweep, both on the model.
record: rtl extract model
	@mkdir -p $(BUILD)/datasheet
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out $(BUILD)/datasheet/model | grep -v '^row '
	@$(MAKE) --no-print-directory model-sweep
	$(PYTHON) -m aegpyro.plots --runs $(BUILD)/datasheet record_tt.png temperature_tt.png

model-sweep: model
	@mkdir -p $(BUILD)/datasheet/model_sweep
	ngspice -b benches/model_sweep.sp > $(BUILD)/datasheet/model_sweep/sweep.log 2>&1 || { cat $(BUILD)/datasheet/model_sweep/sweep.log; exit 1; }

# DESIGN REVIEW RUNS
review: review-r1 review-r2 review-r3 review-r4 review-r5 review-r6 review-r7 review-crossings

# twelve powerup runs, four at a time, each in a folder of its own; the table keeps their order
review-r1: rtl extract
	@set -e; mkdir -p doc/review $(BUILD)/review-r1; \
	for corner in tt ss_cold ff_hot; do for case in vcmramp=0 vcmramp=1 offset=0.05 offset=-0.05; do \
	  echo "$$corner $$case"; done; done | \
	xargs -P 4 -L 1 sh -c '$(SIGNOFF) sim $(CONFIG) powerup --corner $$0 --at $$1 --out $(BUILD)/review-r1/$$0_$$1 \
	  > $(BUILD)/review-r1/$$0_$$1.log 2>&1 || echo "failed: exit $$?" >> $(BUILD)/review-r1/$$0_$$1.log'; \
	for corner in tt ss_cold ff_hot; do for case in vcmramp=0 vcmramp=1 offset=0.05 offset=-0.05; do \
	  echo "$$corner $$case: $$(grep -m 1 -e '^powerup ' -e '^failed' $(BUILD)/review-r1/$${corner}_$$case.log || echo 'failed: no figures')"; \
	done; done | tee doc/review/powerup.txt

review-r2: extract
	$(PYTHON) -m aegpyro.review replica_op

review-r3:
	$(PYTHON) -m aegpyro.review trimdac_dc

review-r4: rtl
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 40 | head -n 3
	$(PYTHON) -m aegpyro.review trim

review-r5: extract
	$(PYTHON) -m aegpyro.review fbnet_cf

review-r6: rtl
	@set -e; mkdir -p doc/review; : > doc/review/chop_clock.txt; \
	for free in 0 1; do \
	  start=$$(date +%s); line=$$($(SIGNOFF) sim $(CONFIG) chop --corner tt --at clockfree=$$free | head -n 1); \
	  echo "clockfree=$$free: $$line; wall $$(( $$(date +%s) - start )) s" | tee -a doc/review/chop_clock.txt; done

review-r7: extract
	$(PYTHON) -m aegpyro.review flicker

review-crossings: rtl extract
	$(PYTHON) -m aegpyro.review crossings

# One combination of the recover bench over a mismatch set at ss_cold, for example
# make review-recover CASE="shunt=100g,sign=1,after=1". The table is written with its misses,
# and a run that gave no figures stands in it as failed.
review-recover: SAMPLES ?= 40
review-recover: rtl
	@test -n '$(CASE)' || { echo 'usage: make review-recover CASE="shunt=100g,sign=1,after=1" [SAMPLES=40]' >&2; exit 2; }
	@mkdir -p doc/review $(BUILD); out=$(BUILD)/review-recover; \
	$(SIGNOFF) sim $(CONFIG) recover --corner ss_cold --samples $(SAMPLES) -j 6 \
	  --at $$(echo '$(CASE)' | sed 's/,/ --at /g') --out $$out > $$out.log 2>&1; \
	{ echo "Written by make review-recover CASE=\"$(CASE)\" SAMPLES=$(SAMPLES) (signoff sim at ss_cold); feedback core extracted from its layout, other blocks schematic."; \
	  echo "Each sample's held copy is another die, so self_hi_mv and self_lo_mv (against the same record before the pulse) are the recovery figures; err is against the held copy."; \
	  cat $$out.log; echo; $(PYTHON) -m aegpyro.transfer $$out; } > doc/review/recover.txt && cat doc/review/recover.txt

review-swing: SAMPLES ?= 40
review-swing: rtl
	@mkdir -p doc/review $(BUILD); out=$(BUILD)/review-swing; \
	$(SIGNOFF) sim $(CONFIG) swing --corner ss_cold --samples $(SAMPLES) -j 6 --out $$out > $$out.log 2>&1; \
	{ echo "Written by make review-swing SAMPLES=$(SAMPLES) (signoff sim of the swing bench at ss_cold); feedback core extracted from its layout, other blocks schematic."; \
	  cat $$out.log; echo; $(PYTHON) -m aegpyro.transfer $$out; } > doc/review/swing.txt && cat doc/review/swing.txt

# The card of benches/model_tt.sp against the transistors of a model bench run at tt, at
# 0 to 70 C, 100 Hz and 1 kHz, both ranges, the typical codes and codes 5 and 28, with the
# detector shunt at 1 and 10 GOhm, then the held blocks' capacitance step against out - in.
# The table keeps its misses.
review-model-temperature: rtl extract model
	@mkdir -p doc/review $(BUILD); out=$(BUILD)/review-model-temperature; \
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out $$out > $$out.log 2>&1 || { cat $$out.log; exit 1; }; \
	$(PYTHON) -m aegpyro.modelbench --temperature $$out/spec/model/tt > $$out/model_temperature.txt; \
	cp $$out/model_temperature.txt doc/review/model_temperature.txt && cat doc/review/model_temperature.txt

# LAYOUT
# The feedback core, drawn by its script into build/layout. Magic reads the script from
# the command line and no console, so a Tcl error leaves no GDS behind.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fbcore.tcl < /dev/null
	@test -s $(BUILD)/layout/fbcore.gds || { echo "error: layout/fbcore.tcl wrote no GDS" >&2; exit 1; }

layout-png: layout
	klayout -zz -r doc/fbcore_layout.py -rd gds=$(BUILD)/layout/fbcore.gds -rd png=doc/fbcore_layout.png

# the core's extraction, and the same with its parallel units merged, which the channel's
# benches and the plain ngspice review runs simulate
extract: layout
	$(SIGNOFF) extract signoff/fbcore.toml fbcore
	$(PYTHON) -m aegpyro.netlist $(BUILD)/extracted/fbcore.spice $(BUILD)/extracted/fbcore_merged.spice

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
