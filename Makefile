# knitclock build

PYTHON ?= python3
CORNER ?= tt
# one sign-off job a core
JOBS ?= $(shell nproc)
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlists/%.sp,$(SCHEMATICS))

.PHONY: all netlists model logic-vvp test lock noise check clean

all: netlists model logic-vvp

# netlist every leaf and add its wire loads
netlists: $(NETLISTS)

build/netlists/%.sp: cells/%.sch knitclock/netlist.py $(wildcard cells/symbols/*.sym)
	$(PYTHON) -m knitclock.netlist $*

test: logic-vvp
	$(PYTHON) -m pytest -q tests

# run the closed transistor loop at one corner and plot it
# The lock bench adds the routed logic's power to the analog supply's, so the flow runs first.
lock: netlists model logic-vvp flow
	$(PYTHON) benches/lock.py --corner $(CORNER) --form whole
	$(PYTHON) -m knitclock.plots lock build/run/$(CORNER)/lock_all/cycles.csv doc/lock_transient.png \
	    --title "make lock: closed transistor loop at $(CORNER), 8.0 GHz, 60 ps step"

# run the model bench at ss and plot its phase noise by source
noise: netlists model logic-vvp
	$(PYTHON) benches/lock.py --mode model --corner ss
	$(PYTHON) -m knitclock.plots noise build/run/ss/noise/phase_noise.csv doc/phase_noise.png \
	    --title "make noise on $$(git rev-parse --short HEAD): model bench at ss, 8.0 GHz, model estimate"

# unit tests, the routed logic, then the sign-off over every bench and corner, each timed on
# the wall clock
check:
	start=$$(date +%s); $(MAKE) netlists model logic-vvp test flow || exit 1; \
	signoff_start=$$(date +%s); signoff run -j $(JOBS) signoff/knitclock.toml; status=$$?; \
	end=$$(date +%s); \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	echo "== bench CPU time"; $(PYTHON) -m knitclock.cpu_time build/signoff/knitclock || status=1; \
	echo "make check wall time: $$(( end - start )) s ($$(( (end - start) / 60 )) min) on $$(nproc) cores, of which the sign-off $$(( end - signoff_start )) s with $(JOBS) jobs"; \
	exit $$status

clean:
	rm -rf build

# compile the logic for d_cosim
LOGIC_SOURCES := $(wildcard rtl/*.sv)

.PHONY: logic-vvp

logic-vvp: build/logic/knitclock_logic.vvp build/logic/knitclock_logic_preset.vvp

build/logic/knitclock_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p build/logic
	iverilog -g2012 -s knitclock_logic -o $@ $(LOGIC_SOURCES)

# the same logic without the bias window, for decks that start the filter settled
build/logic/knitclock_logic_preset.vvp: $(LOGIC_SOURCES)
	mkdir -p build/logic
	iverilog -g2012 -s knitclock_logic -P knitclock_logic.BIAS_SETTLED=1 -o $@ $(LOGIC_SOURCES)

# route the logic on ASAP7 with the stock OpenROAD flow
# The flow reruns whole when the RTL or a flow file changes, and from detailed routing when
# only the detailed router's settings changed. It writes the routed logic power that the
# lock bench reads.
FLOW_SOURCES := $(wildcard flow/*)
FLOW_ROUTE_SOURCES := flow/detail_route.tcl

.PHONY: flow routed-picture

flow: build/flow/logic_power.txt

build/flow/logic_power.txt: $(LOGIC_SOURCES) $(FLOW_SOURCES)
	flow/run_flow.sh $(if $(filter-out $(FLOW_ROUTE_SOURCES),$?),,route)

# draw the routed logic
routed-picture: build/flow/logic_power.txt
	$(PYTHON) -m knitclock.routed_picture build/flow doc/routed_logic.png

# compile the loop model
model: build/model/oscillator.osdi build/model/model_top.vvp

build/model/oscillator.osdi: model/oscillator.va
	mkdir -p build/model
	openvaf $< -o $@

# behavioural oscillator edges, divider and detector around the logic
build/model/model_top.vvp: model/model_top.v model/model_oscillator.v model/model_divider.v model/model_detector.v \
		$(LOGIC_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -s model_top -o $@ $^

# Crossings, doubled wire loads and tuning curves: runs outside the sign-off
CORES ?= 3
WIRE ?= 1,2
WIRE_RUNS := build/sweeps/wire2/spec/oscillator

.PHONY: crossings wire2 tuning-curves

# block benches, the band step among them, at the slow-cold, fast-hot-low-supply and passive crossings
crossings: netlists model logic-vvp
	$(PYTHON) -m knitclock.sweeps crossings -j $(CORES)

# every corner bench at tt, ss and ff with each wire scale of WIRE
wire2: netlists model logic-vvp
	$(PYTHON) -m knitclock.sweeps wire2 --wire $(WIRE) -j $(CORES)

# tuning curves from the oscillator runs of make wire2
tuning-curves:
	$(PYTHON) -m knitclock.plots tuning doc/tuning_curves.png \
	    --run "tt=$(WIRE_RUNS)/tt_wire_scale_1.0/command.log" \
	    --run "ss=$(WIRE_RUNS)/ss_wire_scale_1.0/command.log" \
	    --run "ff=$(WIRE_RUNS)/ff_wire_scale_1.0/command.log" \
	    --run "tt, 2x wire=$(WIRE_RUNS)/tt_wire_scale_2.0/command.log" \
	    --title "make tuning-curves: oscillator bench, band at fine 0 (solid) and 127 (dashed)"

# Power by block and the analog area estimate, written into the datasheet: runs outside the sign-off
LOCKED ?= build/signoff/knitclock

.PHONY: power-split area

# every block on its own supply at tt at the 8.0 GHz code, beside the locked run of LOCKED if there is one
power-split: netlists
	$(PYTHON) -m knitclock.power_split --datasheet doc/datasheet.rst \
	    $(if $(wildcard $(LOCKED)/spec/lock/tt/command.log),--locked $(LOCKED))

# analog area from device counts
area: netlists
	$(PYTHON) -m knitclock.area --datasheet doc/datasheet.rst

# Frequency at the 8.0 GHz lock code over temperature at tt, ss and ff: runs outside the sign-off
.PHONY: drift

drift: netlists
	$(PYTHON) -m knitclock.drift -j $(CORES)

# The bias start with seeded device mismatch at tt and ss: runs outside the sign-off
START_CORNERS ?= tt,ss
START_SEEDS ?= 20

.PHONY: bias-start-mismatch

bias-start-mismatch: netlists
	$(PYTHON) -m knitclock.start_mismatch --corners $(START_CORNERS) --seeds $(START_SEEDS) -j 2
