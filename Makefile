CONFIG := signoff/arl_cold_load.toml
CORNER ?= typ
SEQ_NETLIST := build/acl_seq/acl_seq.spice

.PHONY: all seq noise sparams match supply edges selftest test signoff

all: seq

# SEQUENCER NETLIST
seq: $(SEQ_NETLIST)

$(SEQ_NETLIST): rtl/acl_seq.sv rtl/acl_seq.tcl scripts/seq_netlist.py
	TMPDIR=/tmp yosys -q -c rtl/acl_seq.tcl

# ONE BENCH AT ONE CORNER
noise: seq
	signoff sim $(CONFIG) rf --corner $(CORNER)

sparams: seq
	signoff sim $(CONFIG) stability --corner $(CORNER)

match: seq
	signoff sim $(CONFIG) noise_match --corner $(CORNER)

supply: seq
	signoff sim $(CONFIG) supply --corner typ

edges: seq
	signoff sim $(CONFIG) edges --corner $(CORNER)

selftest: seq
	signoff sim $(CONFIG) selftest --corner $(CORNER)

# TESTS AND SIGN-OFF
test:
	python3 -m pytest -q tests

signoff: seq
	signoff run $(CONFIG)
	cat signoff/pending
