# enkamp: 2.44 GHz differential class-AB PA driver on IHP SG13G2

SHELL := bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON := .venv/bin/python
CONFIG := signoff/enkamp.toml
CELLS := stab driver output_stage replica opamp bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := tone sparam sparam_nostab quiescent loop startup power power_cw power_loop disabled model

# the specification's ranges, and the supply and temperature of each named corner
VDD_RANGE := 3.0 3.6
T_RANGE := -40 85
CORNER_TABLE := tt:3.3:27 ss_hot:3.0:85 ss_cold:3.0:-40 ff_hot:3.6:85 ff_cold:3.6:-40

CORNER ?= tt
VDD ?=
T ?=
# cores for each signoff sim, all of them when empty
JOBS ?=
corner_name = $(if $(filter tt,$(CORNER)),tt,$(if $(filter ss ff,$(CORNER)),$(CORNER)_$(if $(filter -%,$(T)),cold,hot),$(CORNER)))
corner_at = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
named = $(filter $(corner_name):%,$(CORNER_TABLE))
run_vdd = $(or $(VDD),$(word 2,$(subst :, ,$(named))))
run_temp = $(or $(T),$(word 3,$(subst :, ,$(named))))
run_tag = $(corner_name)_$(run_vdd)V_$(run_temp)C

.PHONY: all typ corners check-corner run-benches test netlist schematics venv sizing layout
.PHONY: layout-pictures pex model model-osdi model-bursts datasheet clean

all: typ

venv: .venv/done
.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

netlist: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch scripts/netlist
	scripts/netlist $< build/xschem

# pictures of the leaf schematics for the datasheet
schematics:
	scripts/schematic-png doc/schematic $(CELLS:%=xschem/%.sch)

# one bench at a time, each through signoff sim
typ: venv netlist pex model-osdi
	@$(MAKE) --no-print-directory run-benches CORNER=tt VDD= T= CHECKED=yes

# the corner is checked before anything is built
corners:
	@$(MAKE) --no-print-directory check-corner
	@$(MAKE) --no-print-directory venv netlist pex model-osdi
	@$(MAKE) --no-print-directory run-benches CHECKED=yes

check-corner:
	@case '$(CORNER)' in tt|ss|ff) ;; \
	  *) echo "make: CORNER must be tt, ss or ff, not '$(CORNER)'" >&2; exit 2 ;; \
	esac; \
	in_range() { awk -v x="$$1" -v low="$$2" -v high="$$3" \
	  'BEGIN { exit !(x ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)$$/ && x + 0 >= low && x + 0 <= high) }'; }; \
	if [ -n '$(VDD)' ] && ! in_range '$(VDD)' $(VDD_RANGE); then \
	  echo "make: VDD=$(VDD) is outside the specified supply, $(word 1,$(VDD_RANGE)) to $(word 2,$(VDD_RANGE)) V" >&2; exit 2; \
	fi; \
	if [ -n '$(T)' ] && ! in_range '$(T)' $(T_RANGE); then \
	  echo "make: T=$(T) is outside the specified temperature, $(word 1,$(T_RANGE)) to $(word 2,$(T_RANGE)) C" >&2; exit 2; \
	fi
	@if [ -z '$(T)' ]; then echo "make: T not given, so CORNER=$(CORNER) runs $(corner_name) at its own $(run_temp) C"; fi; \
	if [ -z '$(VDD)' ]; then echo "make: VDD not given, so $(corner_name) runs at its own $(run_vdd) V"; fi

# Every bench runs even after one fails, and the target fails at the end when a bench failed
# or a row was not met. signoff sim exits 1 on either, and a row line other than 'met' is
# counted too, so a bench whose exit status is lost still fails the run.
run-benches: $(if $(CHECKED),,check-corner)
	@mkdir -p build/figures
	@rm -rf build/figures/$(run_tag).log build/figures/$(run_tag)
	@set -o pipefail; failed=; \
	for bench in $(BENCHES); do \
	  echo "== $$bench at $(corner_name) $(corner_at)" | tee -a build/figures/$(run_tag).log; \
	  signoff sim $(CONFIG) $$bench $(if $(JOBS),-j $(JOBS)) --corner $(corner_name) $(corner_at) --out build/figures/$(run_tag)/$$bench \
	    2>&1 | tee -a build/figures/$(run_tag).log || failed="$$failed $$bench"; \
	done; \
	echo "== figures at $(corner_name), $(run_vdd) V, $(run_temp) C (build/figures/$(run_tag).log)"; \
	grep -h "^row " build/figures/$(run_tag).log; \
	missed=$$(grep -h "^row " build/figures/$(run_tag).log | grep -v "^row [^,]*, met" | sed 's/^row \([^,]*\),.*/\1/'); \
	if [ -n "$$failed$$missed" ]; then \
	  echo "make: failed benches:$${failed:- none}; rows not met: $$(echo $${missed:-none})" >&2; exit 1; \
	fi

# pytest takes one core for about two minutes, so it runs beside the sign-off and reports after it
test: venv netlist pex model-osdi
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s wall"; \
	done; \
	wait $$tests || status=1; \
	echo "== pytest"; cat build/pytest.log; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $${status:-0}

# The model bench with 200-cycle block bursts at three levels of the AM-PM knee beside the
# 20-cycle ones; the changes are in build/bursts/CORNER/spec/model/CORNER/model_bursts.csv.
model-bursts: venv netlist pex model-osdi
	MODEL_BURSTS=1 signoff sim $(CONFIG) model --corner $(CORNER) --out build/bursts/$(CORNER)

# kit sweeps behind the sizing notes
sizing:
	@for deck in sizing/*.sp; do scripts/kitsim tt $$deck build/sizing/$$(basename $$deck .sp); done

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# the committed pictures of the drawn cells
layout-pictures:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd pictures=doc/layout -r layout/core.py

# fingers merged back into the schematic's instances for the benches of signoff/enkamp.toml
pex: venv layout netlist
	signoff extract signoff/core.toml driver output_stage replica
	@mkdir -p build/pex
	@for cell in driver output_stage replica; do \
	  $(PYTHON) -m enkamp.pex build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

model-osdi: build/model/enkamp_model.osdi
build/model/enkamp_model.osdi: model/enkamp_model.va
	@mkdir -p build/model
	openvaf $< -o $@

# block runs, fit, the model's sweeps and the whole amplifier, at tt
model: venv netlist pex model-osdi
	signoff sim $(CONFIG) model --corner tt --out build/model/run

# from the last signoff run of each configuration, which make test leaves in build/signoff
datasheet: venv
	$(PYTHON) -m enkamp.datasheet

clean:
	rm -rf build

# Safe operating area: the soa bench's drive staircase at every corner, and on ff_cold and ss_hot
# at the lower supplies too (CORNER@VDD), recorded in doc/datasheet/soa.csv. A run takes 5 to 20
# minutes on one thread, so use make -j3 soa.
SOA_RUNS := tt ss_hot ss_cold ff_hot ff_cold ff_cold@3.3 ff_cold@3.0 ss_hot@3.3
soa_corner = $(word 1,$(subst @, ,$*))
soa_vdd = $(word 2,$(subst @, ,$*))

.PHONY: soa
soa: $(SOA_RUNS:%=build/soa/%.log)
	$(PYTHON) -m enkamp.post.soa --table doc/datasheet/soa.csv $(SOA_RUNS:%=build/soa/%)

build/soa/%.log: venv netlist pex model-osdi
	@mkdir -p build/soa
	signoff sim $(CONFIG) soa --corner $(soa_corner) $(if $(soa_vdd),--at vdd=$(soa_vdd)) \
	  --out build/soa/$* > $@.part
	@mv $@.part $@

# PAE against output at each output-power step, the power bench at STEPS_CORNER for codes 3 to 0.
# Its rows and its post's 14 dBm figures belong to the top step, so a lower step reaches signoff's
# exit 1 and that is let through; the table reads the levels themselves and fails when one is missing.
STEPS_CORNER ?= ff_hot
STEP_CODES := 3 2 1 0

.PHONY: steps-pae
steps-pae: $(STEP_CODES:%=build/steps/power_%.log)
	$(PYTHON) -m enkamp.post.steps_pae --table doc/datasheet/steps_pae.csv $(STEPS_CORNER) \
	  $(STEP_CODES:%=build/steps/power_%)

build/steps/power_%.log: venv netlist pex model-osdi
	@mkdir -p build/steps
	signoff sim $(CONFIG) power --corner $(STEPS_CORNER) --at code_pc=$* \
	  --out build/steps/power_$* > $@.part; \
	  test $$? -le 1
	@mv $@.part $@


# The segment pins switched from code 3 to code 0 and back on a continuous wave at 14 dBm, at
# CODE_CHANGE_CORNER, recorded in doc/datasheet/code_change.csv and code_change.png. The run takes
# about 40 minutes on one thread.
CODE_CHANGE_CORNER ?= ff_cold

.PHONY: code-change
code-change: build/code_change.log
	$(PYTHON) -m enkamp.post.code_change --table doc/datasheet/code_change.csv \
	  doc/datasheet/code_change.png $(CODE_CHANGE_CORNER) build/code_change

build/code_change.log: venv netlist pex model-osdi
	signoff sim $(CONFIG) code_change --corner $(CODE_CHANGE_CORNER) --out build/code_change > $@.part
	@mv $@.part $@

# Bias code against linearity at tt, recorded in doc/datasheet/linearity.csv: the twotone bench at
# code 10 finds the model's 6 dB back-off drive, and twotone_drive takes that drive as given at
# the other codes (CODE) and at code 10 with the drive moved (CODE@DB). power_cw runs at every code.
# A run takes 5 to 8 minutes on one thread, so use make -j3 linearity.
LINEARITY_DRIVES := 00 01 11 10@-6 10@-3 10@3
LINEARITY_CODES := 00 01 10 11
# power_cw centres its levels on this expansion at 14 dBm; the lower codes expand further
CW_EXPANSION_00 := 2.0
CW_EXPANSION_01 := 0.9
CW_EXPANSION_10 := 0.2
CW_EXPANSION_11 := 0.0
# and its supply current settles more slowly at code 00
CW_CYCLES_00 := 400
code_bits = $(subst 0,0 ,$(subst 1,1 ,$(1)))
code_at = --at code_ib1=$(word 1,$(call code_bits,$(1))) --at code_ib0=$(word 2,$(call code_bits,$(1)))
drive_code = $(word 1,$(subst @, ,$*))
drive_offset = $(or $(word 2,$(subst @, ,$*)),0)
LINEARITY_RUNS := twotone_10 $(LINEARITY_DRIVES:%=twotone_%) $(LINEARITY_CODES:%=cw_%)

.PHONY: linearity
linearity: $(LINEARITY_RUNS:%=build/linearity/%.log)
	$(PYTHON) -m enkamp.post.linearity --table doc/datasheet/linearity.csv \
	  $(LINEARITY_RUNS:%=build/linearity/%)

build/linearity/twotone_10.log: venv netlist pex model-osdi
	@mkdir -p build/linearity
	signoff sim $(CONFIG) twotone --corner tt --out build/linearity/twotone_10 > $@.part
	@mv $@.part $@

$(LINEARITY_DRIVES:%=build/linearity/twotone_%.log): build/linearity/twotone_%.log: build/linearity/twotone_10.log
	drive=$$($(PYTHON) -m enkamp.post.linearity --drive build/linearity/twotone_10 $(drive_offset)) && \
	signoff sim $(CONFIG) twotone_drive --corner tt --at pin_dbm_total=$$drive \
	  $(call code_at,$(drive_code)) --out build/linearity/twotone_$* > $@.part
	@mv $@.part $@

# The power_cw rows hold the specification at code 10, so signoff's exit 1 for a row missed at
# another code is let through. A bench that failed leaves no figures, and the table fails on it.
build/linearity/cw_%.log: venv netlist pex model-osdi
	@mkdir -p build/linearity
	signoff sim $(CONFIG) power_cw --corner tt $(call code_at,$*) \
	  --at cw_expansion_db=$(CW_EXPANSION_$*) $(if $(CW_CYCLES_$*),--at cw_cycles=$(CW_CYCLES_$*)) \
	  --out build/linearity/cw_$* > $@.part; \
	  test $$? -le 1
	@mv $@.part $@
