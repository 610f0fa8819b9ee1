CONFIG := signoff/arl_cold_load.toml
CORNER ?= typ
SEQ_NETLIST := build/acl_seq/acl_seq.spice

.PHONY: all seq noise sparams match supply edges selftest model flow test signoff layout extract layout-png

all: seq

# SEQUENCER NETLIST
seq: $(SEQ_NETLIST)

$(SEQ_NETLIST): rtl/acl_seq.sv rtl/acl_seq.tcl scripts/seq_netlist.py
	TMPDIR=/tmp yosys -q -c rtl/acl_seq.tcl

# DRAWN CELLS
DRAWN := acl_core acl_window
LAYOUT_GDS := $(DRAWN:%=build/layout/%.gds)
# The kit's PCell library writes and deletes fixed file names in TMPDIR at every KLayout start, and runs
# that share a TMPDIR break each other, so every run gets a folder of its own under build/tmp.
KLAYOUT = mkdir -p build/tmp && TMPDIR=$$(mktemp -d $$PWD/build/tmp/klayout.XXXXXX) \
  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.py
	$(KLAYOUT) -r $<

EXTRACTED := $(DRAWN:%=build/extracted/%_merged.spice)

extract: $(EXTRACTED)

# signoff extract hands back the configuration's own netlist once it names one, so Magic's netlist comes
# from a copy of the configuration without its extracted key.
build/extract/%.toml: signoff/%.toml
	mkdir -p $(dir $@)
	grep -v '^extracted = ' $< > $@

# Magic writes one transistor a finger. The merge keeps its capacitors and gives each schematic transistor
# one multiplied device, which simulates as fast as the schematic. The window's couplings below 0.1 fF go
# to ground, because its tap routes over the resistor array made the RF benches' sparse solver crawl.
MERGE_OPTIONS_acl_window := --ground-below 0.1f

build/extracted/%_merged.spice: build/layout/%.gds build/extract/%.toml spice/%.spice scripts/merge_fingers.py
	signoff extract build/extract/$*.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice spice/$*.spice $@ $(MERGE_OPTIONS_$*)

# pictures for the documents, each under about 150 kB
PNG_SIZE_acl_core := 1400x700
PNG_SIZE_acl_window := 1000x600

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/layout_png.py
	export CELL=$* SIZE=$(PNG_SIZE_$*) && $(KLAYOUT) -r layout/layout_png.py

.SECONDARY: $(DRAWN:%=build/extract/%.toml)

# ONE BENCH AT ONE CORNER
noise: seq extract
	signoff sim $(CONFIG) rf --corner $(CORNER)

sparams: seq extract
	signoff sim $(CONFIG) stability --corner $(CORNER)

match: seq extract
	signoff sim $(CONFIG) noise_match --corner $(CORNER)

supply: seq extract
	signoff sim $(CONFIG) supply --corner typ

edges: seq extract
	signoff sim $(CONFIG) edges --corner $(CORNER)

selftest: seq extract
	signoff sim $(CONFIG) selftest --corner $(CORNER)

model: seq extract
	signoff sim $(CONFIG) model --corner $(CORNER)

# the drawn core alone, as row te_core of signoff/acl_core.toml judges it
.PHONY: core window
core: extract
	signoff sim signoff/acl_core.toml core --corner $(CORNER)

window: extract
	signoff sim signoff/acl_window.toml window --corner $(CORNER)

flow:
	signoff sim $(CONFIG) seq_flow --corner typ

# Outside CI. The defects run in copies under build/defects, and the budget on the schematic at typ.
.PHONY: defects budget
defects:
	sh scripts/defects.sh

# at the tester's code 8 unless BUDGET_CODE gives another (-1 runs the rf bench's trim search)
BUDGET_CODE ?= 8

budget: seq
	signoff sim $(CONFIG) budget --corner typ --schematic -j 1 --out build/sim/budget --at budget_code=$(BUDGET_CODE)
	cat build/sim/budget/spec/budget/typ*/budget_table.txt

# TESTS AND SIGN-OFF
test:
	python3 -m pytest -q tests

signoff: seq layout extract
	signoff run $(CONFIG)
	cat signoff/pending

# CROSSINGS AND MISMATCH
# Outside CI. Every run writes to its own folder under build/crossings, so runs of one bench can go side by side.
CROSSINGS_CONFIG := crossings/arl_cold_load_crossings.toml
CROSSINGS_BASE := build/crossings/arl_cold_load.toml
CROSSING_CORNERS := slow_cold fast_hot_low typ_hot_high slow_hot_bcs fast_cold_wcs
CROSSING_BENCHES := selftest rf stability edges
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(addsuffix .$(bench),$(addprefix crossing.,$(CROSSING_CORNERS))))
CROSSING_JOBS ?= 3
MISMATCH_CORNERS := typ slow_hot slow_cold fast_cold
MISMATCH_RUNS := $(addprefix mismatch.,$(MISMATCH_CORNERS))
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?= 2
MISMATCH_CORES ?= 1

.PHONY: crossings mismatch crossings-mismatch crossings-base

# The sign-off configuration without its name, so that the crossings get their own name and folders.
crossings-base:
	mkdir -p build/crossings
	awk '/^\[/ {table = 1} !(table == 0 && /^name *=/)' $(CONFIG) > $(CROSSINGS_BASE)
	signoff validate $(CROSSINGS_CONFIG)

crossings: seq extract crossings-base
	$(MAKE) -k -j$(CROSSING_JOBS) $(CROSSING_RUNS)

# The margins are printed even when a run misses a row (the sign-off's margin rows are in the base), and the
# target still fails then.
mismatch: seq extract crossings-base
	$(MAKE) -k -j$(MISMATCH_JOBS) $(MISMATCH_RUNS); runs=$$?; \
	  python3 crossings/edge_margins.py $(addprefix build/crossings/,$(MISMATCH_RUNS)); margins=$$?; \
	  [ $$runs -eq 0 ] && [ $$margins -eq 0 ]

# Both sets on one pool of CROSSING_JOBS, the long mismatch runs first.
crossings-mismatch: seq extract crossings-base
	$(MAKE) -k -j$(CROSSING_JOBS) $(MISMATCH_RUNS) $(CROSSING_RUNS); runs=$$?; \
	  python3 crossings/edge_margins.py $(addprefix build/crossings/,$(MISMATCH_RUNS)); margins=$$?; \
	  [ $$runs -eq 0 ] && [ $$margins -eq 0 ]

# crossing.CORNER.BENCH; the edges bench runs its nominal sample alone.
crossing.%:
	signoff sim $(CROSSINGS_CONFIG) $(lastword $(subst ., ,$*)) --corner $(firstword $(subst ., ,$*)) \
	  --samples 0 -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	  status=$$?; tail -n 4 build/crossings/$*.log; exit $$status

mismatch.%:
	signoff sim $(CROSSINGS_CONFIG) edges --corner $* --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_CORES) \
	  --out build/crossings/mismatch.$* > build/crossings/mismatch.$*.log 2>&1; \
	  status=$$?; tail -n 4 build/crossings/mismatch.$*.log; exit $$status
