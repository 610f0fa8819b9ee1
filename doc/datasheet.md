# arl-cold-load datasheet

arl-cold-load is an active cold load for IHP SG13G2. It is the cold calibration state of a 1.4 GHz radiometer
receiver: its RF port emits an available noise temperature of 62 to 79 K over 1.35 to 1.45 GHz across the
corners, well below the ambient temperature of a passive load. A cascoded common-source sg13_lv nMOS with
inductive source degeneration looks into the receiver. Its bias and degeneration put the optimum noise
reflection close to S11*, and its drain sees a 50 ohm rppd load, so the wave that leaves the input is mostly
the small share of channel noise that reaches the gate. A mode pin switches the port to a passive 50 ohm
termination (the ambient state). A bench current sets the core's bias through a mirror with a 4-bit trim, and
a replica, a window comparator and a self-test sequencer let the production tester check the bias in both
states.

```
 rfin ──┬── acl_match ── gate ── acl_core: core + cascode, Cgs ── drain ── acl_load (50 ohm) ── vdd
        │  (Cblk, Cp, Lg,           │ Ls (1.3 nH)   bias mirror, trim DAC, Rb, precharge, replica
        │   Rs + Llf)               vss             regulator, ladder mirror, S1 (gate)
        │                                                   │ rep, lad, nbias
        └── Ramb + Camb + S2 (ambient)                  acl_window ── hi, lo ── acl_seq ── busy, pass, fault2..0
                                                            ▲ clk_cmp (gated)            ▲ clk, rst_n, start, mode
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | inout | RF port to the receiver's calibration switch, no DC |
| ibias | in | bench current, 50 uA, sunk into an nMOS diode |
| trim3..trim0 | in | core bias = nominal x (0.8 + 0.4 code/15), binary code |
| mode | in | 1 selects the cold state, 0 the ambient termination |
| clk | in | tester clock, 50 MHz, used only by the self-test |
| rst_n | in | asynchronous reset of the sequencer, active low |
| start | in | a rising edge starts the self-test, ignored while busy |
| busy | out | high while the self-test runs |
| pass | out | 1 when the last self-test ended with fault code 0, held until the next start or reset |
| fault2..fault0 | out | fault code of the last self-test, held until the next start or reset |
| vdd, vss | supply | 1.2 V nominal |

The core follows mode whenever the self-test is not running, also under reset and with the clock stopped.
Outside a self-test pre stays low, so after mode rises the core's gate charges through Rb alone, and the core
current settles to within 1% of its final value 2.02 us later at typ with the clock stopped (a scratch
transient of the RF path with the extracted core, not kept in the repository). The other corners were not
run. The receiver must wait at least this long after mode rises before it integrates the cold state.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.20 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Bench current into ibias | | 50 | | uA |
| Tester clock clk (self-test only) | | 50 | | MHz |
| Trim code | 0 | 8 | 15 | |
| Inductors Lg, Ls and the port shunt's Llf, lumped, off the core | | Q = 15 at 1.4 GHz | | |

## Performance

The sign-off corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 70 C, wcs passives), slow_cold (ss,
1.08 V, 0 C, wcs) and fast_cold (ff, 1.32 V, 0 C, bcs). acl_core and acl_window are drawn, and the extracted
figures use their extractions (capacitance only, one device for each schematic transistor) with the other
blocks as schematics with estimated wire loads.

The extracted figures come from the CI run of commit 04859f5 (`.ci/run` on a clean clone with an empty HOME,
which ran `signoff run` on each configuration). The schematic figures come from `signoff sim CONFIG BENCH
--corner typ --schematic` on commit 81947b1, whose circuits are those of 04859f5. The match is tuned for the
extracted core, so the schematic alone trims to code 0. The model's agreement is the model bench's own
comparison at code 10 (row model_te and the table under "Real-number model").

| Row | Limit | Schematic, typ | Extracted, typ | Extracted, worst corner |
|---|---|---|---|---|
| te, worst over 1.35 to 1.45 GHz | 210 K | 63.0 K (code 0) | 67.6 K (code 9) | 79.3 K (slow_hot) |
| s11_cold, worst in band after trim | -12 dB | -19.2 dB | -26.5 dB | -25.2 dB (slow_hot) |
| s11_ambient, worst in band | -12 dB | -24.9 dB | -24.9 dB | -20.5 dB (slow_hot) |
| mu, 0.1 to 10 GHz, every code | above 1 | 1.239 | 1.211 | 1.193 (fast_cold) |
| gamma_in with the load, 0.1 to 10 GHz, every code | below 1 | 0.950 | 0.897 | 0.902 (fast_cold) |
| te_supply, 1.08 to 1.32 V at 27 C | 20 K | not run | 1.07 K | typ only |
| edge_high, mean and 3 sigma of 30 samples | 7 to 23% | not run | 12.4 to 17.5% | typ only |
| edge_low, mean and 3 sigma of 30 samples | -23 to -7% | not run | -17.4 to -13.1% | typ only |
| idd, largest state | 14 mA | not run | 9.01 mA | typ only (8.75 to 9.22 mA over the corners) |
| main_typ and main, self-test from mode = 0 at code 8 | pass | not run | pass | pass at every corner |
| model_te, model Te less transistor Te at code 10 | 15 K | | 0.04 K | 0.81 K (slow_cold) |
| seq_bench, failures around the model | 0 | | 0 (RTL and gates, no corner) | |
| seq_reset, unknown outputs under reset | 0 | | 0 (Icarus, no corner) | |
| flow_setup, worst of slow and fast with a 5% derate | 0 ns or more | | 0.98 ns (routed) | |
| flow_hold, worst of slow and fast with a 5% derate | 0 ns or more | | 0.12 ns (routed) | |
| flow_route, router violations | 0 | | 0 (routed) | |
| te_core, core bench of signoff/acl_core.toml | 210 K | not run | 67.9 K (code 9) | 79.5 K (slow_hot) |
| window_edge_high, window bench of signoff/acl_window.toml, 30 samples | 7 to 23% | not run | 11.8 to 18.6% | typ only |

The project's own targets beyond the specification are rows and goals in signoff/arl_cold_load.toml. Those
that were missed after three recorded attempts are binding rows listed in signoff/pending.

| Target | Bound | Extracted, typ | Extracted, worst corner | State |
|---|---|---|---|---|
| mu (goal) | 1.15 or more | 1.211 | 1.193 (fast_cold) | met |
| Gamma_in (goal) | 0.92 or less | 0.897 | 0.902 (fast_cold) | met |
| abs(Gamma_opt - S11*) at 1.4 GHz (goal on a stretch row) | 0.10 or less | 0.092 | 0.093 (slow_hot) | met |
| model's supply-current error (goal on a stretch row) | 2% or less | 0.12% | 0.12% (typ) | met |
| Te at typ | 60 K | 67.6 K | | missed |
| Te at every corner | 72 K | 67.6 K | 79.3 K (slow_hot) | missed |
| Te at typ, stretch | 50 K | 67.6 K | | missed |
| ambient Te less its physical temperature | 0.5 K | 0.93 K | 1.55 K (slow_hot) | missed |
| upper self-test margin, 30 samples | 5 sigma | 5.31 sigma (13.95%, sigma 2.63%) | 4.97 at slow_cold, 5.37 to 5.39 elsewhere (`make mismatch`) | met at typ (row margin_high) |
| lower self-test margin, 30 samples | 5 sigma | 6.21 sigma (16.28%, sigma 2.62%) | 5.85 to 6.40 (`make mismatch`) | met at typ (row margin_low) |

| Reported figure | Extracted, typ | Extracted over the corners |
|---|---|---|
| replica error against the target current, 30 samples | +1.02%, sigma 2.76% | |
| trim code found at 27 C and 1.20 V | 9 | 8 (slow_hot, slow_cold, fast_cold) |
| supply current in the self-test, cold state | 9.01 mA | 8.75 to 9.22 mA |
| core area (acl_core.area_um2) | 98,061 um2 | |
| window area (acl_window.area_um2) | 35,671 um2 | |

The self-test margins at every corner are in doc/crossings.md. The crossings of the supply,
temperature and passive ranges there were run on earlier circuits. The replica's larger sigma since the CI
run of 2cd90e3 was a draw of other random numbers, not a change of the circuit (doc/design_notes.md, "Replica
sigma"). The plots below are made by scripts/datasheet_plots.py from the output files of the CI run of
04859f5, with both the core and the window extracted.

![Te over the band at the four corners](plots/te_band.png)

![S11 of both states](plots/s11_band.png)

![mu and Gamma_in over frequency](plots/stability.png)

![Window edges and self-test margins over the mismatch samples](plots/edges.png)

## Self-test procedure

The tester runs the self-test with the trim at code 8, the bench current applied and the clock running.

1. Hold rst_n low for at least one clock cycle, then release it.
2. Set trim3..trim0 to 8 (1000). Set mode to either state.
3. Give start a rising edge. busy rises three clk cycles later.
4. Wait for busy to fall: 57 clk cycles after the start edge with mode = 0 and 67 with mode = 1 (1.14 and
   1.34 us at 50 MHz).
5. Read pass and fault2..fault0. Then set the part's own trim code.

| Phase | clk cycles | What happens |
|---|---|---|
| cold settle | 20 | the core goes to the cold state, pre shorts Rb and the replica's gate resistor for the first 10 |
| cold decisions | 7 | four comparator pulses on clk_cmp, each read on the edge after it |
| ambient settle | 10 | the core goes to the ambient state |
| ambient decisions | 7 | four more pulses |
| restore | 10 or 20 | the state that mode asks for, with its settle |

| Fault bit | Set when |
|---|---|
| fault0 | any cold decision finds the replica below 0.85 of its target current (lo) |
| fault1 | any cold decision finds the replica above 1.15 of its target current (hi) |
| fault2 | any ambient decision does not find lo, or finds hi |

pass is 1 only with fault code 0. The window compares the replica with a ladder copy of the bench current that
does not follow the trim, so the replica reads 0.79 of the target at code 0 and 1.18 at code 15, and the
self-test must run at code 8. In the model, codes 3 to 13 pass on a nominal part.

Each defect below was run through the selftest bench at typ, as a patch on a copy of the project, with both
drawn cells extracted. The last two are drawing defects and change the layout and the schematic alike.

| Defect | pass | Fault code | Run |
|---|---|---|---|
| no bench current (ibias open) | 0 | fault0 (1) | planted fault no_bench_current of the models configuration, on main_typ |
| trim MSB stuck at 0 inside the core | 0 | fault0 (1) | `make defects` |
| S1 never closes (gate drop on vss) | 0 | fault2 (4) | `make defects` |

Without bench current the comparators have no input bias, so the window's bias-presence check holds lo high
and hi low, and such a die latches fault0 alone. From its sense ratio and the pull-up's current, the check
should trip between about 0.19 and 0.47 of the nominal bench current over the corners (estimated, not swept).
The model does the same below 0.3 of its fitted bench current.

![Self-test waveform](plots/selftest.png)

## Trim

The trim sets the core's current to 0.8 + 0.4 code/15 of its nominal, from -21% at code 0 to +18% at code 15
of the value at code 8. The receiver's calibration picks the code with the best input match, and the code that
the rf bench's search finds at 27 C and 1.20 V at each corner is given under Performance. Te hardly moves with
the code, so the trim serves the match. Over the whole range it changes by 3.6 to 5.2 K at each corner's own
supply and temperature, in the model fitted to the CI run of 04859f5.

## Noise budget

The budget bench splits the cold state's Te at 1.4 GHz into each element's share from ngspice's noise
contributions. It runs on the schematic (`make budget`, which is `signoff sim signoff/arl_cold_load.toml
budget --corner typ --schematic --at budget_code=8`), where the devices keep their names, at the tester's
code 8. The shares add up to the run's Te with no remainder. The first column is the circuit of commit
301b9c7, before the margin work, and the second the circuit of this release.

| Contributor | Code 8 before (K) | Code 8 now (K) |
|---|---|---|
| Lg | 28.74 | 28.41 |
| core (Mcore) | 12.58 | 13.27 |
| Llf with Rs | 6.39 | 2.66 |
| Rmid | 3.22 | 3.42 |
| cascode (Mcasc) | 2.92 | 2.74 |
| mode buffer (now with Rambf) | 2.77 | 0.29 |
| Ls | 2.43 | 2.27 |
| Rb | 1.43 | 1.57 |
| replica gate resistor | 1.41 | 1.55 |
| load (Rload, Cdec) | 1.12 | 0.87 |
| precharge gates and their inverter | 0.58 | 0.63 |
| Ramb and Camb behind the open S2 | 0.59 | 0.37 |
| sequencer (pre output) | 0.42 | 0.46 |
| bias network | 0.38 | 0.36 |
| Cblk | 0.32 | 0.31 |
| drain damping (Rdd, Cdd) | | 0.04 |
| S1, S2, Cp, Cgs, Cmid, window | 0.05 | 0.02 |
| Te | 65.35 | 59.25 |

The extracted core reads 8 to 9 K above the schematic at the same code. The budget cannot be split on the
extracted netlists, whose devices signoff renumbers.

Lg is now almost half of Te, and its Q of 15 is fixed. Rambf (13.3 kohm of rhigh at typ) and the gate
capacitance of S1 and S2 filter the mode buffer's noise, and Llf at 60 nH halves the port shunt's share.
Doubling Rb and the replica's gate resistor would take off another 1.1 K but would double the settle time
after mode rises, so both stay until the state change gets a precharge of its own.

## Real-number model

model/acl_model.sv is a SystemVerilog real-number model of the cold load for the chip's simulations. It gives
Te and |Gamma_in| at 1.4 GHz, the supply current and the window flags against the trim code, supply and
temperature.

| Port | Direction | Type | Function |
|---|---|---|---|
| ibias_ua | in | real | bench current (uA) |
| vdd_v | in | real | supply (V) |
| temp_c | in | real | temperature (C) |
| trim | in | logic [3:0] | trim code |
| cold | in | logic | state select of the core (the sequencer's cold output, which follows mode outside the self-test) |
| pre | in | logic | precharge of the gate, from the sequencer |
| clk_cmp | in | logic | comparator clock, from the sequencer |
| te_k | out | real | Te at 1.4 GHz (K) |
| gamma_in | out | real | magnitude of the port's reflection at 1.4 GHz |
| idd_ma | out | real | supply current of the analog part (mA) |
| rep_ratio | out | real | replica current over its target, with the gate's settling |
| hi, lo | out | logic | window flags, registered on the rising clk_cmp |

Its equations are those of the circuit's bias. The core current is core_ma (ibias/ibias_fit) t(code)/t(8)
(1 + core_per_v (vdd - vdd_fit)) with t(code) = 0.8 + 0.4 code/15. Te and Gamma_in are quadratic in the
current's offset x from code 8 and linear in the supply, and Te scales with the absolute temperature. In the
ambient state Te is the physical temperature plus a small fitted excess, and the supply current has a trimmed
part and a supply slope of its own (idd_amb_trim_ma, idd_amb_per_v). The replica settles towards
rep_gain t(code)/t(8) of its target in the cold state with one time constant (a shorter one while pre is
high) and towards zero in the ambient state with a third, and hi and lo compare it with 0.85 and 1.15 at the
rising clk_cmp.

The parameters are read from a file (parameter PARAMS) of "name value" lines, with 26 names each given exactly
once. model/params/ holds one file for each sign-off corner, written by the model bench (`make model
CORNER=...`, which leaves acl_model.params in the bench's run folder). A chip simulation loads the file of
its corner:

    acl_model #(.PARAMS("model/params/typ.params")) cold_load (
      .ibias_ua, .vdd_v, .temp_c, .trim, .cold, .pre, .clk_cmp,
      .te_k, .gamma_in, .idd_ma, .rep_ratio, .hi, .lo);

The model bench compares the model with the transistors at code 10 and a supply that its fit did not use.

| Corner | Test supply | Te, model / transistors | te_error_k | Gamma_in error | Supply current error | Flag errors |
|---|---|---|---|---|---|---|
| typ | 1.26 V | 66.03 / 65.99 K | 0.04 K | 0.0016 | 0.12% | 0 |
| slow_hot | 1.20 V | 76.31 / 75.69 K | 0.62 K | 0.0044 | 0.03% | 0 |
| slow_cold | 1.20 V | 59.38 / 58.57 K | 0.81 K | 0.0083 | 0.02% | 0 |
| fast_cold | 1.20 V | 60.40 / 60.30 K | 0.10 K | 0.0017 | 0.09% | 0 |

These are the model bench's figures in the CI run of 04859f5, and model/params holds that run's fitted files.
The model is fitted on the analog blocks alone (the sequencer's outputs driven by sources). The bench takes
every supply current from a transient after one comparator clock pulse, so the window's latches hold a
defined state. The gate's time constant without pre includes the delay before the replica turns on, so the
model settles more slowly after pre than the transistors.

## Layout

acl_core is drawn by layout/acl_core.py with the kit's PCells: 458.2 x 214.0 um, 98,061 um2. The RF core and
cascode sit on the west side, Mref and the replica interleaved in one common-centroid row in the centre, the
bench-current mirror, trim DAC and ladder mirror in a common-centroid array on the east side, and the mode
switches on the south side. Cmid stands above the core, with the drain damping (Cdd and Rdd) west of it on
the drain pin's Metal5, and Rambf sits in the south row beside Rb and the replica's gate resistor. The
inductors are outside the core.

![acl_core layout](acl_core_layout.png)

acl_window is drawn by layout/acl_window.py: 268.0 x 133.1 um, 35,671 um2. Rrep's 12 strings and the ladder are
interleaved in one rppd array with a ring of dummies in the centre, each preamplifier stands beside it with its
input pair in ABBA order, and each StrongARM with its latch is mirror-symmetric about its clock track on the
outer side. The bias-presence check sits above the upper comparator.

![acl_window layout](acl_window_layout.png)

The kit's DRC and LVS pass on both cells, and both are extracted for capacitance. Each extraction is merged
into one device for each schematic transistor, and the window's couplings below 0.1 fF are moved to ground
at both ends, because the sparse solver that noise analysis needs slowed down 30 times on them.

## Sign-off status

In the CI run of 45406e5, signoff/acl_core.toml and signoff/acl_window.toml end SIGNOFF PASS and
signoff/arl_cold_load.toml ends SIGNOFF OPEN, open only on the project's own rows in signoff/pending. Its
figures equal those of the run of 04859f5 in every row, to the digits given here. Every row of the specification is met at every corner. The open
items are the project's own margin targets in signoff/pending, each missed after three recorded attempts: Te
at typ (60 K) and at every corner (72 K) and the ambient excess (0.5 K). The self-test margins meet 5 sigma
at typ, where CI samples them, and the upper one reads 4.97 sigma at slow_cold in `make mismatch`, which no row
covers. The kit's DRC and LVS
pass on both drawn cells. The planted faults are each caught in both runs: a layout slip in S1's source (LVS of
acl_core), a missing Via1 on one Rrep string (LVS of acl_window), Ramb at half width in the schematic and the
drawing (s11_ambient), the trim DAC's fixed units on the MSB's node (model_te, at typ), a sequencer that
ignores hi in the ambient state (seq_bench), and an open ibias pin (main_typ).
