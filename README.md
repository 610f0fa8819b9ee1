# arl-cold-load

arl-cold-load is an active cold load for IHP SG13G2. Its input port emits well below ambient noise temperature
at 1.4 GHz and serves as the cold calibration state of a radiometer receiver. A cascoded common-source
sg13_lv nMOS with inductive degeneration is biased and degenerated so that its optimum noise reflection lies
near S11*, and its drain sees a 50 ohm rppd load. A mode pin selects either that cold state or a passive 50 ohm
ambient termination. A bias mirror with a 4-bit trim, a window comparator and a self-test sequencer serve the
production tester.

```
 rfin ──┬── acl_match ── gate ── acl_core: core + cascode, Cgs ── drain ── acl_load (50 ohm) ── vdd
        │  (Cblk, Cp, Lg,           │ Ls (1.3 nH)   bias mirror, trim DAC, Rb, precharge, replica
        │   Rs + Llf)               vss             regulator, ladder mirror, S1 (gate)
        │                                                   │ rep, lad, nbias
        └── Ramb + Camb + S2 (ambient)                  acl_window ── hi, lo ── acl_seq ── busy, pass, fault2..0
                                                            ▲ clk_cmp (gated)            ▲ clk, rst_n, start, mode
```

## Results

The datasheet (doc/datasheet.md) has the pins, operating conditions, self-test procedure and its defect table,
trim, the noise budget, the real-number model and its use in a chip simulation, every row with its schematic,
extracted and model figures, and the main curves.

Both drawn cells, acl_core and acl_window, are extracted, and every row of the sign-off is judged with their
extracted netlists. The other blocks are schematics with estimated wire loads.

| Row | Limit | Schematic, typ | Extracted, typ | Extracted, worst corner |
|---|---|---|---|---|
| te, worst over 1.35 to 1.45 GHz | 210 K | 63.0 K (code 0) | 67.6 K (code 9) | 79.3 K (slow_hot) |
| s11_cold, worst in band after trim | -12 dB | -19.2 dB | -26.5 dB | -25.2 dB (slow_hot) |
| s11_ambient, worst in band | -12 dB | -24.9 dB | -24.9 dB | -20.5 dB (slow_hot) |
| mu, 0.1 to 10 GHz, every code | above 1 | 1.239 | 1.211 | 1.193 (fast_cold) |
| gamma_in with the load, 0.1 to 10 GHz | below 1 | 0.950 | 0.897 | 0.902 (fast_cold) |
| te_supply, 1.08 to 1.32 V at 27 C | 20 K | not run | 1.07 K | (typ only) |
| edge_high, mean and 3 sigma of 30 samples | 7 to 23% | not run | 12.4 to 17.5% | (typ only) |
| edge_low, mean and 3 sigma of 30 samples | -23 to -7% | not run | -17.4 to -13.1% | (typ only) |
| idd, largest state | 14 mA | not run | 9.01 mA | (typ only; 8.75 to 9.22 mA over the corners) |
| main_typ and main, self-test from mode = 0 at code 8 | pass | not run | pass | pass at every corner |
| model_te, model Te less transistor Te at code 10 | 15 K | | 0.04 K | 0.81 K (slow_cold) |
| seq_bench and seq_reset, sequencer around the model | 0 | | 0 and 0 | (no corner) |
| flow_setup, flow_hold, flow_route, routed sequencer | 0 ns, 0 ns, 0 | | 0.98 ns, 0.12 ns, 0 | (slow and fast, 5% derate) |
| te_core, core bench of signoff/acl_core.toml | 210 K | not run | 67.9 K (code 9) | 79.5 K (slow_hot) |
| window_edge_high, window bench of signoff/acl_window.toml, mean and 3 sigma of 30 samples | 7 to 23% | not run | 11.8 to 18.6% | (typ only) |

The targets beyond the specification are rows and goals of the project's own in signoff/arl_cold_load.toml.

| Target | Bound | Extracted, typ | Extracted, worst corner | State |
|---|---|---|---|---|
| mu, goal on spec.mu | 1.15 or more | 1.211 | 1.193 (fast_cold) | met |
| Gamma_in, goal on spec.gamma_in | 0.92 or less | 0.897 | 0.902 (fast_cold) | met |
| abs(Gamma_opt - S11*), goal on spec.noise_match | 0.10 or less | 0.092 | 0.093 (slow_hot) | met |
| model's supply-current error, goal on spec.model_idd | 2% or less | 0.12% | 0.12% (typ) | met |
| te_typ_target | 60 K at typ | 67.6 K | | missed, pending |
| te_worst_target | 72 K | 67.6 K | 79.3 K (slow_hot) | missed, pending |
| te_target_stretch | 50 K at typ | 67.6 K | | missed (stretch) |
| ambient_excess, ambient Te less physical temperature | 0.5 K | 0.93 K | 1.55 K (slow_hot) | missed, pending |
| margin_high, upper self-test margin over 30 samples | 5 sigma | 5.31 sigma (13.95%, sigma 2.63%) | (4.97 at slow_cold, 5.39 and 5.37 at slow_hot and fast_cold, `make mismatch`) | met at typ (row margin_high) |
| margin_low, lower self-test margin over 30 samples | 5 sigma | 6.21 sigma (16.28%, sigma 2.62%) | (5.85 to 6.40 over the other corners, `make mismatch`) | met at typ (row margin_low) |

| Reported figure | Extracted, typ | Extracted, range over the corners |
|---|---|---|
| replica error against the target current, 30 samples | +1.02%, sigma 2.76% | |
| trim code found at 27 C and 1.20 V | 9 | 8 (slow_hot, slow_cold, fast_cold) to 9 |
| core area (acl_core.area_um2) | 98,061 um2 | |
| window area (acl_window.area_um2) | 35,671 um2 | |

The extracted figures come from the CI run of commit 04859f5 (`.ci/run` on a clean clone with an empty HOME,
which runs `signoff run` on signoff/acl_core.toml, signoff/acl_window.toml and signoff/arl_cold_load.toml).
The CI run of 45406e5, whose drawn core differs from that of 04859f5 only in the TopVia1 cuts on Cgs's strap,
gave the same figure in every row to the digits given here, and ended SIGNOFF PASS for the two drawn cells and
SIGNOFF OPEN for arl_cold_load.toml, open only on the rows listed in signoff/pending. The
schematic figures come from `signoff sim CONFIG BENCH --corner typ --schematic` on commit 81947b1, whose
circuits are those of 04859f5. The match is tuned for the drawn core, so the schematic alone trims to code 0.
The margins at the other corners come from `make mismatch` (doc/crossings.md). Open items are listed by
`signoff run` and in signoff/pending: the two Te targets and the ambient excess, each missed after three
recorded attempts (doc/design_notes.md). The self-test margins meet 5 sigma in the CI's 30 samples at typ, and
the upper one reads 4.97 sigma in the 30 samples of `make mismatch` at slow_cold, which no row covers.

![acl_core layout](doc/acl_core_layout.png)

![acl_window layout](doc/acl_window_layout.png)

The layout pictures are made by `make layout-png` from the GDS that `make layout` writes.

## Blocks

| Cell | File | Contents |
|---|---|---|
| acl_match | spice/acl_match.spice | DC block, shunt Cp, series Lg, low-frequency shunt Rs + Llf |
| acl_core | spice/acl_core.spice, layout/acl_core.py | core and cascode with Cgs, cascode-node and drain damping, bias mirror with trim DAC, Rb with precharge, replica with its drain regulator, ladder mirror and cascode, S1, S2 with Ramb and Camb, mode buffer with its filter Rambf |
| acl_load | spice/acl_load.spice | 50 ohm rppd drain load and decoupling |
| acl_window | spice/acl_window.spice, layout/acl_window.py | Rrep as 12 strings of 20 units, 23-unit ladder, preamplifiers on nbias, two StrongARM comparators with latches, bias-presence check and output gates |
| acl_seq | rtl/acl_seq.sv | self-test sequencer, synthesised onto sg13g2_stdcell by rtl/acl_seq.tcl |
| acl_inductor | spice/acl_inductor.spice | lumped inductor, Q = 15 at 1.4 GHz |
| acl_rf_path | spice/acl_rf_path.spice | acl_match, acl_core, Ls and its wire, with the far end of Ls as a port (included, not a listed cell) |
| acl_top | spice/acl_top.spice | the RF path with Ls tied to vss, the load, the window and the sequencer |

The self-test is run by the tester at code 8. It checks the replica current against edges at 0.85 and 1.15 of
the target current in the cold state, and expects the replica below the low edge in the ambient state. The
fault code is fault0 (cold below the low edge), fault1 (cold above the high edge) and fault2 (ambient not below
the low edge, or above the high edge). Without bench current the window holds lo, so such a die ends with
fault0 alone.

## Set-up

The sign-off tool `signoff` must be on the PATH, with the kit under $PDK_ROOT, and ngspice, Yosys, Icarus
Verilog, KLayout, Magic and Netgen installed. `signoff` is the project's sign-off, and only a last line of
SIGNOFF PASS is signed off.

    .ci/run                     # build, tests, sign-off of every configuration and the open items
    make seq layout extract     # the sequencer netlist, both drawn cells' GDS and their merged extractions
    make test                   # the tests alone

`make noise`, `make sparams`, `make match`, `make supply`, `make edges`, `make selftest` and `make model` run the
rf, stability, noise_match, supply, edges, selftest and model benches at one corner (CORNER=typ by default) with
both drawn cells extracted and print their figures. `make core` runs the core bench of signoff/acl_core.toml and
`make window` the window bench of signoff/acl_window.toml. `make layout` draws acl_core and acl_window into
build/layout/, and `make extract` extracts them and merges their fingers into build/extracted/CELL_merged.spice.
Outside CI, `make defects` runs the self-test on two defective dies (the trim MSB stuck at 0, S1 never
closing), each in a copy of the project, and `make budget` prints each element's share of Te at typ on the
schematic at code 8. `make crossings` runs the rf, stability, edges and selftest benches at the crossings of the
specification's ranges, and `make mismatch` runs 30 edges samples at each of the four corners and prints the
self-test margins (doc/crossings.md). `make flow` takes the sequencer through the stock OpenROAD flow and times
it. The datasheet's plots are made by `python3 scripts/datasheet_plots.py build/signoff/arl_cold_load --label
RUN` from the output folder of a `signoff run` (matplotlib). Design notes are in doc/design_notes.md and the
review table in doc/design_review.rst.
