CONFIG := signoff/maevolt.toml
BENCH ?= regulation
CORNER ?= tt
export TMPDIR := /tmp

BENCHES := $(shell python3 -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('$(CONFIG)', 'rb')).get('bench', [])))")
CORNERS := $(shell python3 -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('signoff/maevolt.limits.toml', 'rb'))['corner']))")
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CTRL_NETLIST := build/ctrl/mv_ctrl.spice
NETWORK_GDS := build/layout/mv_network.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETWORK_PNG := doc/mv_network_layout.png
PYTHON_EXE ?= python3

STEPCHECK_OUT ?= build/stepcheck

.PHONY: run sim names rtl smoke logic logic-bench logic-reset stepcheck layout layout-png flow flow-png test pytest signoff crossings model-records comparator-idle network-nomim brownout-full clean

# MAIN JOB
run: BENCH = regulation
run: CORNER = tt
run: sim

sim: names rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

names:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; choose one of: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)" >&2; exit 2;; esac

# CONTROLLER NETLIST
rtl: $(CTRL_NETLIST)

$(CTRL_NETLIST): rtl/mv_ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_netlist.py $(CONFIG)
	python3 scripts/ctrl_netlist.py

# LOGIC SMOKE RUN
smoke:
	mkdir -p build/smoke
	iverilog -g2012 -o build/smoke/mv_ctrl_smoke.vvp tests/smoke/kit_cells.sv rtl/mv_ctrl.sv tests/smoke/mv_ctrl_smoke.sv
	vvp -n build/smoke/mv_ctrl_smoke.vvp | tee build/smoke/mv_ctrl_smoke.log
	grep -q "^SMOKE PASS" build/smoke/mv_ctrl_smoke.log

# ICARUS BENCHES
# Both synthesise the RTL again and time it with an SDF from the tt Liberty, in build/logic/.
logic: logic-bench logic-reset

logic-bench:
	python3 scripts/logic_sim.py logic

logic-reset:
	python3 scripts/logic_sim.py reset

# STEP CONTROL
# The regulation and load-step benches again with every step tolerance and the largest step halved.
stepcheck: rtl
	python3 scripts/stepcheck.py --out $(STEPCHECK_OUT)

# DRAWN NETWORK
layout: $(NETWORK_GDS)

$(NETWORK_GDS): layout/mv_network.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mv_network.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no $@" >&2; exit 1; }

# The picture in doc/ is committed, so it is remade only on request.
layout-png: $(NETWORK_GDS) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $(NETWORK_GDS) $(NETWORK_PNG)

# CONTROLLER FLOW
# The stock OpenROAD flow on sky130hd, timed at the slow and fast corners one at a time.
flow:
	bash flow/run.sh

flow-png: scripts/flow_png.py
	@test -s build/flow/results/sky130hd/mv_ctrl/base/6_final.gds || { echo "run make flow first" >&2; exit 1; }
	$(PYTHON_EXE) scripts/flow_png.py

# TESTS AS CI RUNS THEM
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# RECORDS OUTSIDE CI
# Block benches at the crossings of the specification's ranges, recorded in doc/crossings.md.
JOBS ?= 2
crossings: rtl layout
	@mkdir -p build; status=0; python3 scripts/crossings.py $(JOBS) > build/crossings.md || status=$$?; cat build/crossings.md; exit $$status

# The model from 1 to 300 uA and 3.0 to 3.6 V, with its parameters from the model bench at the three corners
# and at the typical corner at -40 and 85 C. The table goes to build/model_records.md; doc/model_records.md
# keeps the recorded run.
model-records: rtl layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/model_records/corners
	signoff sim $(CONFIG) model --corner tt --at temp=-40,85 -j $(JOBS) --out build/model_records/temperatures
	python3 scripts/model_records.py --runs build/model_records/corners build/model_records/temperatures \
	  --out build/model_records.md --plot build/model_efficiency.png $(if $(TRANSISTORS),--transistors $(TRANSISTORS))

# The fire comparator's idle current in the whole circuit at rest, to set beside the comparator bench's
# iq_devices_ua. The deck is not a CI bench, so it runs from a configuration written here.
comparator-idle: rtl layout
	mkdir -p build/records
	printf 'include = "signoff/maevolt.toml"\n\n[[bench]]\nname = "idle"\ndeck = "benches/idle.sp"\n' > build/records/idle.toml
	signoff sim build/records/idle.toml idle comparator --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/records/idle

# The network bench on the extracted network less the metal4 coupling that Magic's sky130A rules add over
# each MIM unit, beside the kit's own MIM device (layout note).
network-nomim: layout
	signoff extract signoff/mv_network.toml mv_network
	python3 scripts/network_nomim.py build/extracted/mv_network.spice build/records/nomim
	signoff sim build/records/nomim/nomim.toml network --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/records/nomim/runs

# The whole brown-out, with the fall that the CI bench leaves out because the starved converter fires
# back to back through it (about 15 CPU-minutes a run).
brownout-full: rtl layout
	mkdir -p build/records
	printf 'include = "signoff/maevolt.toml"\n\n[[bench]]\nname = "brownout_full"\ndeck = "benches/brownout_full.sp"\npost = "python3 -m maevolt.post brownout"\n' > build/records/brownout_full.toml
	signoff sim build/records/brownout_full.toml brownout_full --corner tt,ss_cold -j $(JOBS) --out build/records/brownout_full

clean:
	rm -rf build/ctrl build/flow build/layout build/logic build/signoff build/smoke build/stepcheck build/crossings build/crossings.md
