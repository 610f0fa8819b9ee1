Design review
=============

The plan was reviewed before the first circuit, by reading and hand calculation, and a second review added
four cases. Each finding below is tied to the bench or run that shows it on the circuit as built. Figures are
from the schematic at the typical corner unless a row says otherwise.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A plain common-source stage behind a lossless match is potentially unstable, with mu near 0.1 at
       0.1 GHz and near 0.6 in band.
     - high
     - The core is cascoded and a lossy shunt (rppd and 30 nH) sits at the port. These left mu at 0.83,
       so a series R-C (49 ohm, 7.4 pF) damps the node between the core and its cascode, where the
       negative resistance arises. mu is 1.13 to 1.17 over the corners and codes.
     - stability bench, row mu, every corner and trim code
   * - R2
     - Port 2 at dc 0 in place of the drain load leaves the core without current, so mu passes on a dead
       device.
     - high
     - Port 2 carries dc = vdd behind 50 ohm. The bench compares the drain current with port 2 and with the
       load, and stops with an error beyond 5%.
     - stability bench (idrain_mismatch_pct)
   * - R3
     - Replica and ladder devices drawn at the core's length give about 16% of window error at 3 sigma.
     - high
     - The ladder current comes from long-channel mirrors (L = 2 um, 76 um of width in 19 instances) under a
       cascode that holds their drain at the bench diode's voltage, and Mref and the replica are four
       instances of 22 um each. The trim DAC sums under a cascode too.
     - edges bench, rows edge_high and edge_low with 30 samples
   * - R4
     - A cold settle of 1.5 us from the ambient state leaves the gate short, so a good part fails the
       self-test.
     - high
     - pre closes transmission gates across Rb and the replica's gate resistor for the first 10 clock
       cycles of each cold settle. The gate settles slowest at ff and 70 C, and the cold settle is 20
       cycles, which leaves about 0.6 mV there. The selftest bench starts with mode = 0.
     - selftest bench (gate_residual_mv), rows main_typ and main
   * - R5
     - With S1 only a DC pull-down, the ambient port sees the match network and misses -12 dB.
     - high
     - S1 is 160 um wide, an RF short at the gate, so Lg and Cp form a tank across Ramb.
     - rf bench, row s11_ambient; the Ramb half-width fault
   * - R6
     - The Lg loss was budgeted against 50 ohm, not against the stepped-down input resistance.
     - medium
     - Lg is 8 nH with Q = 15 and the core is 1144 um wide (about 1.7 pF of gate capacitance).
     - rf bench, rows te and te_stretch
   * - R7
     - cold from a flop with a reset value makes RF benches measure the wrong state.
     - medium
     - cold = busy ? state : mode is combinational. RF benches print the core current of each state.
     - seq_reset row; rf bench (idrain_cold_ma, idrain_ambient_ma)
   * - R8
     - Sampling on the edge that launches a comparator pulse reads the previous decision.
     - medium
     - Each decision is read on the edge that ends its pulse. The real-number model registers its flags
       on the rising clk_cmp, and the sequencer's bench runs around it.
     - seq_bench row (RTL and gates around acl_model); selftest bench
   * - R9
     - Mref as a plain diode against cascoded core and replica gives up to 40% of mirror error at
       L = 0.13 um.
     - medium
     - Mref, the core and the replica each sit under a cascode on one shared cascode gate.
     - edges bench mean (rep_error_pct); rows te_supply and idd
   * - R10
     - The CPU tally left out the faults and the longer selftest.
     - medium
     - The circuit faults are aimed at the rf and model benches and the logic fault at the sequencer's
       bench. The selftest takes 6 to 7 CPU minutes a corner. CI with the model, the flow and four faults
       took 116 CPU minutes and 1,397 s on 8 cores.
     - CI wall time, printed by .ci/run

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - With the ladder fed from the trimmed reference, a stuck trim branch moves the window with the
       replica, so the self-test passes a part with the wrong bias.
     - high
     - The ladder is a fixed copy of the bench current taken ahead of the trim DAC, set to I_T at code 8.
       The tester runs the self-test at code 8.
     - edges bench; selftest bench at code 8
   * - 2
     - A trim search at every corner lets one die need different codes hot and cold.
     - high
     - The rf bench searches the code once at 27 C and 1.20 V and holds it at the corner's temperature
       and supply.
     - rf bench (trim_code)
   * - 3
     - Part of the drain load inside acl_core stays inside the two-port that mu judges.
     - medium
     - The whole termination is in acl_load, and port 2 replaces all of it.
     - stability bench
   * - 4
     - The ambient check ignores hi, so outputs bridged together pass the self-test.
     - medium
     - fault2 is set unless every ambient decision has lo = 1 and hi = 0.
     - seq_bench, bridged-output case

Cases of the review of the first circuit
----------------------------------------

Figures in this table are from the extracted core (merged netlist) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R11
     - No block carried wire capacitance, so every RF figure was from bare devices.
     - medium
     - acl_match, acl_load, acl_window and acl_top carry estimated wire capacitance with its basis (length,
       metal, capacitance per area and per edge) beside each capacitor. acl_core takes its own wiring from
       extraction.
     - rf, stability and selftest at every corner
   * - R12
     - The replica ran 2.4 to 4.6% above target, and the upper self-test margin was 3.4 sigma at typ.
     - high
     - The error came from drain voltages in the DAC, the pMOS mirror and the replica's cascode. The bench
       current now passes a cascode copy on its way into the diode, the pMOS mirror has a low-voltage cascode,
       and an amplifier holds the replica's drain at Mref's. The replica is within 0.5% of target at every
       corner in nominal runs. Mref and the replica are eight instances each, because the kit draws the length
       once an instance.
     - edges bench (rep_error_pct, margin_high_pct, margin_low_pct), 30 samples at typ in CI, and at
       slow_cold and fast_cold by `make mismatch`
   * - R13
     - abs(Gamma_opt - S11*) was 0.24, about 10 K of Te.
     - medium
     - Ls 1.3 nH with a 0.15 pF gate-source cap_cmim, which lowers omega_T at the same current density, and
       Camb in series with Ramb for the ambient state. 0.081 to 0.087 over the corners, with the search at
       code 8 at typ.
     - noise_match bench, stretch row noise_match at every corner
   * - R14
     - mu was least at 10 GHz and still falling, and extraction adds capacitance where the margin is thinnest.
     - medium
     - The stability bench prints the frequency of mu_min and of gamma_in_max. Both stay at 10 GHz on the
       extracted core, with mu at 1.069 or more and gamma_in at 0.943 or less.
     - stability bench on the extracted core at every corner
   * - R15
     - The window held a second copy of the cascode bias, and the ladder had 2.7% of corner error.
     - low
     - The ladder cascode is in acl_core with the DAC cascode, both on the ibias pin, and the window's
       preamplifier tails take the bench diode's voltage on the port nbias. The ladder is within 0.7% of
       nominal at every corner.
     - edges bench (ladder_error_pct, edge_low_dc_pct, edge_high_dc_pct)
   * - R16
     - The ambient state's noise temperature was never shown.
     - low
     - The rf bench prints Te of the ambient state and its difference from the physical temperature. It is
       0.66 to 0.92 K except at slow_hot (1.54 K), and the excess comes from the channel noise of the
       conducting S2 in the transistor model, which S2 at twice the width halved.
     - rf bench (ambient_te_difference_k) at every corner
   * - R17
     - The analog configuration listed acl_core alone, so its rf bench could not find the other cells.
     - high
     - signoff/acl_core.toml lists every leaf cell of the rf bench, with an empty layout for all but
       acl_core and the sequencer by its schematic key.
     - `signoff validate` and the te_core row of signoff/acl_core.toml
   * - R18
     - Re-centring the bias would lower the replica with the core, below the low edge at code 8.
     - high
     - The noise match keeps the core's current density (a gate-source capacitor, not a lower bias), so the
       replica needs no scaling and reads the target at code 8.
     - selftest at every corner, edges at typ
   * - R19
     - The selftest's CPU time followed simulated time, and a finger-by-finger extraction slows every run.
     - high
     - The selftest has a shorter lead-in and settles and a 1 ns step limit between edges. An edges sample
       took 354 s with one device a finger and 65 s merged, so both configurations sign off on a merged
       netlist with one multiplied device for each schematic transistor and Magic's capacitance.
     - .ci/run prints the wall time of each configuration
   * - R20
     - ngspice gives SOpt only with exactly two ports, and the stability bench has three.
     - medium
     - noise_match keeps its two ports, runs the rf search first, and is printed at every corner by a stretch
       row of the project's own.
     - noise_match at every corner
   * - R21
     - S1's source on Mcore's source strap would short src to vss.
     - medium
     - S1 has its own vss strap to the substrate ring, and src stays a separate net to its pin. The planted
       layout fault carries S1's strap onto src, and LVS reports src and vss shorted.
     - LVS of acl_core, layout fault

Cases of the review of the drawn core
-------------------------------------

Figures in this table are from both drawn cells extracted (merged netlists) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R22
     - A clean clone's CI ended SIGNOFF FAIL, because two fault builds started KLayout together with one
       TMPDIR, and the kit's PCell library writes and deletes the same file there at every start.
     - high
     - Every KLayout run in the Makefile gets a fresh TMPDIR under build/tmp.
     - three `--only faults` rounds in a row on a clean clone of 06f4bbe, all six faults caught in each
       (design notes, "Fault runs")
   * - R23
     - te_core's bench held the undrawn match, load, window, sequencer and inductors, so kind analog held the
       row to the schematic and acl_core.toml ended SIGNOFF OPEN.
     - high
     - The core bench holds acl_core alone, with the match, Ls, the load and the window's ends as its own kit
       devices and L-R pairs of the blocks' values. It reads 0.16 to 0.29 K above the rf bench at the four
       corners and picks the same trim code. tests/test_core_fixture.py keeps its values equal to the blocks'.
     - te_core of acl_core.toml, which ends SIGNOFF PASS; the fixture test
   * - R24
     - Rrep as 20 series groups of 12 units put the whole 608 uA through every link between groups, so 1 ohm
       of wiring a link would move both edges by about 5%, unseen by a capacitance-only extraction.
     - high
     - Rrep is 12 parallel strings of 20 units with one vdd point and rep at their junction. From the drawn
       metal and vias, a string has 5.8 to 8.3 ohm of wiring, the ladder 5.5 ohm to ladder_17 and 14.7 ohm to
       lad, which move edge_high by +0.13% and edge_low by -0.01% of I_T at typ (+0.18% and -0.06% with the
       high-corner sheet and via resistance).
     - window_edge_high and edges; the resistance table in the design notes
   * - R25
     - Moving Ls into one RF-path file would remove the line that the model bench edits for its current
       sense, so model_te would fail at every corner and the model fault would be caught by a broken bench.
     - high
     - acl_rf_path has a port at the far end of Ls, which acl_top ties to vss and the model bench senses.
       Every rf, stability, noise_match and edges figure at typ was unchanged by the move.
     - model_te at every corner; tests/test_model_bench.py on the repository's own files
   * - R26
     - Yosys's write_spice on today's wrapper would give a sequencer without supplies or the kit's cell
       include, so the selftest would not run.
     - high
     - Not taken up: the sequencer's netlist still comes from scripts/seq_netlist.py.
     - selftest, seq_reset
   * - R27
     - A per-device Te budget cannot be read on the extracted core, where devices are renumbered.
     - medium
     - The budget bench runs with --schematic and groups every device of the top into its contributor. Its
       shares add up to that run's Te with no remainder (67.9 K at code 0).
     - `make budget`; the datasheet's budget table
   * - R28
     - The window fixture fed lad and clk from ideal sources, and the rep and lad route loads would vanish
       with the window's own estimates.
     - low
     - The window bench takes lad from a copy of the core's bench diode and ladder mirror under its cascode,
       nbias from that diode, clk through sg13g2_buf_2 and hi and lo into sg13g2_dfrbpq_1 flops. The rep and
       lad route loads are in acl_top and in the benches that build the top.
     - window_edge_high of acl_window.toml
   * - R29
     - No defect was ever simulated on transistors. Without bench current the comparators tied, and the
       fault code (7) followed the latches' history.
     - medium
     - The window has a bias-presence check that holds lo and clears hi when nbias carries no current. No
       bench current now ends with fault0 alone, the trim MSB stuck at 0 with fault0, and S1 never closing
       with fault2, each with pass at 0.
     - no_bench_current fault on main_typ; `make defects`; the datasheet's defect table

Findings of the review of the signed-off design
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R30
     - A start right after pd falls would fail a good die while the bias restarts, and pd during a decision
       would end a test with the code of a missing bench current.
     - high
     - Not taken up yet. The part has no pd pin so far, and the sequencer's wake count and "no verdict" end
       come with the modes work.
     - the modes work (seq_bench cases for pd, selftest from pd = 1)
   * - R31
     - With the clock stopped the gate settles through Rb alone, 2.06 us after mode rises at typ, and a
       larger Rb for Te would slow it further.
     - high
     - Not taken up yet, as the one-shot precharge comes with the modes work. Rb was kept: doubling Rb and
       Rrep took 1.1 K off Te but moved the settle after mode rises from 2.02 to 4.00 us at typ (scratch
       transient of the extracted RF path, design notes, "Margin work").
     - the modes work (the modes rows at every corner)
   * - R32
     - Figures beyond the specification could not be goals, since a goal sees only rows' figures, and a
       missed target could not stand in signoff/pending.
     - high
     - Each target is a row of the project's own in signoff/arl_cold_load.toml. mu and Gamma_in are held by
       goals on spec.mu and spec.gamma_in, the model's supply-current error by a stretch row and a goal on
       spec.model_idd, and the two self-test margins by binding rows over the CI's 30 samples. The missed
       targets (Te at typ and worst, the ambient excess) are binding rows listed in signoff/pending with their
       best figures.
     - `signoff run signoff/arl_cold_load.toml`
   * - R33
     - A power-down current read at one moment would depend on how fast the mirror gates relax.
     - medium
     - Not taken up yet. The pd clamps and the two-window reading come with the modes work.
     - the modes work (the pd current row at every corner)
   * - R34
     - The modes bench with the clock running would cost about 40 CPU minutes a corner, on top of a CI that
       already took 163 CPU minutes.
     - high
     - The edges and window benches find each edge by a successive-approximation search in place of a ramp
       (design notes, "Edge search"), and the CI tally is written in the design notes ("CI run time after
       the margin work"). The modes bench itself comes with the modes work.
     - .ci/run's wall and CPU time
   * - R35
     - The datasheet gave stale trim codes and no wait after mode rises, so a receiver could integrate
       while the gate settles.
     - medium
     - The trim section points to the performance table, and the pins give the wait.
     - datasheet, "Pins", "Trim"
