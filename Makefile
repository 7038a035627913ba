# enkamp: 2.44 GHz differential class-AB PA driver on IHP SG13G2

SHELL := bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON := .venv/bin/python
CONFIG := signoff/enkamp.toml
CELLS := stab driver output_stage replica opamp bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := tone sparam quiescent loop startup power model

CORNER ?= tt
VDD ?=
T ?=
corner_name = $(if $(filter tt,$(CORNER)),tt,$(if $(filter ss ff,$(CORNER)),$(CORNER)_$(if $(filter -%,$(T)),cold,hot),$(CORNER)))
corner_at = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))

.PHONY: all typ corners test netlist schematics venv sizing layout pex model model-osdi datasheet clean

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
	@$(MAKE) --no-print-directory run-benches CORNER=tt VDD= T=

corners: venv netlist pex model-osdi
	@$(MAKE) --no-print-directory run-benches

run-benches:
	@mkdir -p build/figures
	@rm -f build/figures/$(corner_name).log
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(corner_name) $(corner_at)"; \
	  signoff sim $(CONFIG) $$bench --corner $(corner_name) $(corner_at) | tee -a build/figures/$(corner_name).log \
	    || exit 1; \
	done
	@echo "== figures at $(corner_name)"; grep -h "^row " build/figures/$(corner_name).log

test: venv netlist pex model-osdi
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s wall"; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $${status:-0}

# kit sweeps behind the sizing notes
sizing:
	@for deck in sizing/*.sp; do scripts/kitsim tt $$deck build/sizing/$$(basename $$deck .sp); done

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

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
