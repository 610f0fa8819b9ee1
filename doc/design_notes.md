# Design notes

## Mode buffer drove S1 with the wrong sense

The first cut drove S1 and S2 from two inverters in series, so the gate was shorted to vss in the cold state.
The rf scratch run showed the gate at 0 V, 0.9 mA of supply current and Te of 301 K with the cold pin high.
The buffer now has three stages and drives S1 and S2 from amb, the inverse of cold. The same run then gave
8.2 mA in the core and Te of 84 K.

## Input match

The first values (Lg 11 nH, Cp 0.73 pF) gave -9 dB of cold S11. A sweep of Lg from 6.5 to 13 nH and Cp from
0.5 to 1.3 pF at typ put the best match at Lg 8 nH and Cp 1.25 pF. The rf bench at typ then printed Te of
70.6 K, cold S11 of -25.7 dB at trim code 8 and ambient S11 of -14.4 dB (schematic).

## Stability row mu

- Attempt 1: the first match with the port shunt of a 3.5 ohm rppd and 30 nH. The stability bench printed
  mu_min of 0.83 at every trim code, least near 0.8 GHz. gamma_in_max was 0.990.
- Attempt 2: the port shunt swept over 10 to 30 nH and 3 to 100 ohm in a scratch bench at code 8. The best was
  0.915 (10 nH, 50 ohm), so the shunt at the port alone cannot bring mu above 1 between 0.5 and 1.1 GHz.
- Attempt 3: the cascode gate. An ideal AC ground at vcas reached only 0.950, and series resistance in the
  cascode gate made mu worse (0.66). A 50 ohm shunt at the port with the ideal cascode ground gave 0.98 at a Te
  of 181 K, and 50 ohm in series with the gate gave 1.03 to 1.07 at about 205 K. Neither fits the Te budget.
- Cause: with the cascode removed and a port at mid, the core's drain shows a negative resistance from 0.5 to
  2 GHz (down to -42 ohm at 0.7 GHz) when the source at rfin is reactive. Cgd of Mcore (0.48 pF) with the
  degenerated source makes it, and the cascode passes it on to the drain.
- Attempt 4, met: a series R-C from mid to vss (49 ohm rppd and 7.4 pF cap_cmim). Cmid blocks DC, so the bias
  does not move. 100 ohm gave about 1.04 and 150 ohm or more stayed below 1, and 2.5 pF left a dip at
  0.67 GHz. The match was then retuned (Lg 8.9 nH, Cp 1.3 pF). mu_min is 1.13 to 1.17 over the four corners
  and 16 codes, Te at typ 70.4 K. Rmid costs about 2.5 K. The drain termination is still entirely in
  acl_load, so port 2 replaces all of it.

## Stability bench read the drain current from a nominal 50 ohm

The loaded copy's current was taken as (vdd - drain)/50, which is wrong where the rppd load is not 50 ohm, so
the 5% check stopped the bench at slow_hot, slow_cold and fast_cold. Both copies now read their current
directly (a zero-volt sense source in the load's supply, and the port's own current), and agree within 0.3%.
The rf and supply benches now print the supply current of each state instead.

## Trim search ran at the corner's temperature

ngspice's reset restores the deck's .temp, so `option temp=27` before the search loop was undone by the first
reset. slow_hot and slow_cold, one die at two temperatures, picked codes 15 and 6. The search now sets 27 C
after every reset and prints the temperature it searched at (search_temp_c).

## Cold settle at slow_cold

The first selftest deck ran out of its 30 minute time-out. A scratch run of the analog blocks alone, with cold
and pre driven by sources from the ambient state, showed that the gate was 20 mV short at the end of pre at
slow_cold and needed 1.6 us to come within 1 mV. The nMOS precharge switch passes 0.58 V with only about 0.5 V
of gate drive at 1.08 V and 0 C, so it was barely on. Both precharge switches are now transmission gates
(40 um each half across Rb, 4 um across the replica's gate resistor). The gate is then within 0.1 mV at 15
cycles after cold rises at slow_cold and within 0.2 mV at typ, so the cold settle went from 75 to 25 cycles.

The gate settles slowest after pre at the fast corners when hot, not at slow_cold, with a time constant of
about 10 cycles at ff, 70 C and 1.08 V. A cold settle of 15 cycles would leave about 0.9 mV there at the first
decision, so it is 20 cycles (a fit of the tail gives about 0.56 mV at that crossing and 0.23 mV at
fast_cold). The ambient state settles within one cycle, and its settle is 10 cycles.

## Selftest run time

The whole top takes about 0.5 s of CPU per simulated nanosecond, and 93% of it is the sequencer's 1200
transistors (a run with the sequencer replaced by sources took 14 s for 0.4 us, against 202 s). The shorter
cold settle cut the sequence from 142 to 92 clock cycles and the transient to 2.4 us, at 16.8 CPU minutes
(typ) and 15.7 (slow_cold).

ngspice 45 honours a maximum step. Without one, 3731 of 5007 steps sat at the 0.1 ns print step. With 1 ns a
0.4 us stretch took 80 s in place of 145 s, and 4 ns gave nothing more, because the clock edges set the step
there. The clk_cmp edges still get 11 to 13 points across their rise. With that limit, a lead-in of 20 ns of
reset and 60 ns to start, and the settles of the previous section (57 cycles from start to busy low), the
transient is 1.24 us and the selftest takes 5.7 to 6.7 CPU minutes a corner (schematic core, measured with
`time` around `signoff sim`).

## CI run time

A clean clone of commit 2cd90e3, with both cells drawn and six planted faults, run as `time .ci/run` with an
empty HOME on 8 cores, took 1,807 s of wall time and 152.3 CPU minutes (151.0 user, 1.3 system), so about
2 minutes over the 150 that CI aims at. acl_core.toml took 17 s, acl_window.toml 230 s (its 30 window samples
at about a minute each) and arl_cold_load.toml 1,530 s, of which the rows took 1,116 s and the four faults
413 s. A fault round of arl_cold_load ran beside it at the lowest priority for most of its run. On
2 cores the same CPU time comes to about 76 minutes, inside the 120 that a CI run may take.

After the solver changes of the rf, supply and model benches ("Solver time of the operating points and the
model's settling"), a clean clone of commit e0e27b3, run the same way with nothing else on the machine, took
1,284 s of wall time and 122.0 CPU minutes (120.6 user, 1.3 system): acl_core.toml 18 s, acl_window.toml
237 s and arl_cold_load.toml 997 s, of which the rows took 687 s and the four faults 309 s. 228 tests passed,
all three configurations ended SIGNOFF PASS and signoff/pending was empty. Every row's figure equals the
run of 2cd90e3 but model_te at slow_hot (0.604131 K against 0.604188 K) and at slow_cold (in the sixth
digit). On 2 cores the same CPU time comes to about 61 minutes.

The earlier tally, of commit 639f10b with only the core drawn, was 1,397 s and 116.1 CPU minutes. The
largest additions are the window's 30 samples, the extracted window in the rf, supply and model benches, whose
operating points end in gmin stepping, and the open-bias fault's selftest. KLU
in the selftest, stability, edges and window benches took back about 3 minutes a selftest and 1.5 a stability
run. The solver changes of the rf, supply and model benches (next section) took back the 30 CPU minutes between
the runs of 2cd90e3 and e0e27b3.

## Solver time of the operating points and the model's settling

The CI run of 2cd90e3 took 152.3 CPU minutes, 2 over the aim. The run folders of that run put the model bench
at slow_hot at 668 s against 69 s at typ, and the rf bench at about 200 s a corner. Runs on copies of those
decks, one ngspice thread each:

- The model bench's settling transient to the ambient state at slow_hot took 455 s on the default sparse
  solver and 4.9 s on KLU. The three settling transients now run in a deck of their own on KLU
  (model_settle.sp); the cold-state and ambient points stay on the default solver, as KLU breaks .noise.
- Every operating point of the top with the extracted window ends in dynamic gmin stepping after a plain
  Newton attempt of 100 iterations that fails (with itl1 = 1000 the point took twice as long and still
  ended in gmin stepping). `.options noopiter` skips that attempt: two operating points of the rf deck at
  typ fell from 6.1 and 5.3 s to 4.6 and 3.7 s, with the same supply current to 10 digits. The rf and supply benches and the
  model bench's point decks set it.
- Not kept: `gminsteps = 5` as well. It was faster again but ended in another solution, with hi at 1.11 V,
  lo at 0.24 V and 62 uA more supply current. With the clock stopped the window's output latches hold
  either state, and the operating point that ngspice finds depends on the path it takes. A `.nodeset` on
  the four latch nodes did not change that path (the gmin steps start from their own guess). No row reads
  the operating-point supply current; the selftest bench takes idd from a transient.

`signoff sim` at one corner each on the new decks, against the CI run of 2cd90e3: rf at typ 149 s with every
printed figure the same; supply at typ 151 s with every figure the same; model at typ 52 s with every figure
the same; model at slow_hot 46 s, with te_error_k 0.60413 K (0.604188 before), idd_error_pct 4.06% (4.08)
and fit_idd_residual_pct 0.18% (0.30), the moves that another latch state in the fit points gives.

## Self-test failed at fast_cold: trim DAC drain voltage

With the window in place, the selftest bench passed at typ, slow_hot and slow_cold but gave fault code 2 (hi
in the cold state) at fast_cold. An operating-point run of the analog blocks showed the replica at 1.12 I_T
at typ and 1.24 I_T at fast_cold, against a ladder current within 3% of nominal. Sense sources put the error
in the trim DAC: its output was 1.09 (typ) and 1.19 (fast_cold) of nominal. The DAC units' drains sat at
pdiode, 0.19 V above the bench diode at typ and 0.38 V at fast_cold, and the units at L = 2 um gave about 5%
more current for every 0.1 V. Longer units (L of 4 to 8 um) and longer cascodes on Mref and the replica were
tried in the same run and moved the error by 1% or less.

The DAC now sums into a node held near the bench diode's voltage by a cascode, biased from a diode stack of
the ladder cascode's kind. The replica against the ladder current is then 1.024 (typ), 1.046 (fast_cold),
0.991 (slow_cold) and 0.999 (slow_hot), where it was 1.118, 1.206, 1.021 and 1.037.

## Window comparator

- Ladder current too high. The core's ladder mirror gave 1.24 of its intended current at typ (1.16 to 1.31
  over the corners), because its drain sat at 0.84 V against 0.30 V on its diode, at about 0.5% for every
  10 mV in weak inversion. A cascode in the window now holds lad at the diode's voltage, biased by a copy of the
  bench diode and a copy of the cascode fed from an rppd resistor. A first bias resistor of rhigh gave only
  3.1 uA and left the ladder 0.945 to 1.0 of nominal. With the rppd bias the ladder is within +0.3% at typ,
  -2.7% at the slow corners and +2.6% at fast_cold. The rest follows the bias resistor's current, and a mirrored
  bias inside acl_core would remove it.
- Kickback. The StrongARM inputs, fed straight from the taps (4 to 6 kohm), moved by 0.3 to 1 V at each clock
  edge, and a 7.4 minute run at typ never switched hi or lo. An RC filter at each input gave an offset that
  swung from -4% to +2% with the capacitor, and a preamplifier without cascodes still passed the kick
  through its gate-drain capacitance (+1.9 and +2.4%). A static cascoded preamplifier with a capacitor on each
  output now sits ahead of each StrongARM. With the clock running, the core gate moves by 1 to 3 uV and rep by
  0.4 to 1.5 mV.
- Hysteresis of 1.4 to 1.9% on both edges. set_b and reset_b drove the latch directly, so the latch state
  changed their loads. Each now drives one identical inverter into a NOR latch.
- Comparator offset of 1.0% (sigma) in the first 30-sample run at typ. Runs with mismatch turned off by group
  split it between the preamplifier pair and the StrongARM latch. The pair went to 32 um2 and the latch devices
  to 4/0.5 um, with a preamplifier gain of about 6, and the offset fell to 0.5 to 0.6%.
- The edges bench's rep_error measure failed as a .meas param ("insertnumber: fails"). The arithmetic is now in
  the control section.

The edges bench at 30 samples (schematic) gives the upper edge within 9.5 to 21.8% and the lower within -19.6
to -9.4% (mean plus and minus 3 sigma) over the four corners. A sample takes about 55 s of CPU.

The replica's own error against I_T, before the DAC cascode, was 13.1% (typ) and 24.8% (fast_cold) in mean
with a sigma of 3.1 to 3.8%. After it, nominal runs give 2.7% and 7.3%. The mismatch samples were not rerun, so
the replica is not yet shown inside 8% at 3 sigma.

## Noise match, abs(Gamma_opt - S11*)

The first circuit gave 0.234 at typ and 0.220 to 0.243 at the other corners (schematic, code 8), with
Gamma_opt at 0.27 and 51 degrees and the cold S11 near 0.04.

- Earlier try, not kept: Ls 1.2 nH with the match retuned (Lg 9.5 nH, Cp 1.26 pF, Llf 22 nH) gave 0.090
  at typ, but the trim search chose code 0 at every corner, because the real part of the input impedance,
  about omega_T Ls, grew with Ls. Centring the cold match there wanted a smaller Cp and Lg, while the ambient
  tank wanted the opposite, and ambient S11 fell to -9 to -11 dB.
- Scratch sweeps at typ (no sequencer) showed that Ls alone rotates Gamma_opt but leaves its real part near
  0.11 (0.116 at 1.2 nH). A gate-source cap_cmim lowers omega_T at the same current density, so the bias,
  the replica and the supply current stay as they are, and it pulls that real part down at some cost in Te.
  A capacitor across Ramb matched the ambient state but left the half-width Ramb fault at -12.2 to
  -15.2 dB, so it was dropped.
- Attempt 1 (schematic): Ls 1.3 nH, Cgs 0.34 pF, Lg 7.96 nH, Cp 0.45 pF, and Camb (4.06 pF) in series with
  Ramb, S2 still 100 um. Every row held, with 0.063 to 0.071 over the corners, but the ambient state's
  excess Te grew to 1.2 to 2.7 K.
- Attempt 2 (schematic): the same with S2 at 200 um, Lg 8.1 nH and Cp 0.46 pF. 0.058 to 0.066 over the
  corners at codes 9, 10, 10 and 5, Te 62 to 79 K, cold S11 -25.3 dB or better, ambient S11 -24.9 dB or
  better, mu 1.14 or more, and an ambient excess of 0.74 to 1.70 K.
- On the extracted core the match was retuned (see the next section), which took Cgs down to 0.15 pF. The
  noise_match bench then gives 0.081 to 0.087 over the corners at codes 8, 5, 5 and 9.

noise_match now runs the rf bench's trim search on its loaded one-port copy before the sp run, and feeds its
bench current through the same 1 Mohm source as the rf bench, so that both land on the same code.

## Replica error against the target current

The replica ran 2.7% (typ) to 7.3% (fast_cold) above the target current in operating-point runs of the analog
blocks, and 2.0% to 3.5% below it at the slow corners. Sense points in the same runs split the error into
three parts, each a drain-voltage effect:

| Part | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| trim DAC against its nominal | -0.4% | -3.5% | -4.2% | +2.0% |
| pMOS mirror, Mpo against 12 Mpd | 0.0% | -0.8% | -1.0% | +0.7% |
| replica against Mref | +3.2% | +2.3% | +1.8% | +4.5% |

- The DAC's summing node sat 8 mV (typ) to 77 mV (slow_cold) below the bench diode and 36 mV above it at
  fast_cold. pdiode was only 0.34 V at the slow corners, so the DAC cascode was in triode there, and its gate
  came from an rppd-fed stack whose current followed the resistor. The bench current now passes a copy of the
  DAC and ladder cascodes (38 um, L = 1 um) on its way into the diode, so the ibias pin is the cascodes' gate.
  A wider pMOS mirror at L = 1 um lifts pdiode to 0.50 V at slow_cold. The DAC is then -0.03%, -0.45%,
  -0.64% and +0.36% off at typ, slow_hot, slow_cold and fast_cold.
- The pMOS mirror has a low-voltage cascode (Mpdc, Mpoc on vcp from a pMOS diode fed by four DAC units), and
  its ratio error is below 0.13% at every corner.
- Mref's cascode has its drain at vref, about 0.2 V above its source, while the replica's cascode has
  0.65 V across it. Through DIBL at L = 0.13 um the replica's cascode sat 11 to 46 mV lower in Vgs, so the
  replica's drain was higher than Mref's. We tried three fixes:
  - Longer cascodes (L = 0.5 um) on Mref and the replica. Mref's cascode went into triode at fast_cold, where
    vref is 0.46 V and rmid 0.41 V, and the replica ran 7 to 14% high there.
  - A separate, higher gate for Mref's cascode from a tap on the divider. The offset needed runs from 8 mV
    (slow_cold) to 85 mV (fast_cold), which no fixed share of vdd follows.
  - A five-transistor amplifier that holds repmid at rmid through the replica's cascode gate (kept). Its
    systematic offset, from the 0.3 V between its output and its diode, left the replica 1.0% low at every
    corner. The output-side load is 5% narrow to cancel it.
- The replica is now -0.01%, -0.20%, -0.48% and +0.22% off the target at typ, slow_hot, slow_cold and
  fast_cold (schematic, a transient 1.3 us after the cold state is selected, with the precharge). The ladder
  current is +0.36%, +0.05%, -0.08% and +0.66% off its nominal.

The ladder cascode moved from the window into acl_core on the same gate as the DAC cascode, and the window's
preamplifier tails take the bench diode's voltage on the new port nbias. The window no longer carries a bias
stack of its own.

The first 30-sample edges run with this bias (schematic, typ) gave a replica error of -0.26% with a sigma of
3.43%, an upper margin of 16.0% (4.9 sigma) and a lower margin of 14.2% (4.3 sigma). That run was voided by
the sign-off because the static upper edge still probed the window's old tap name, which the window now
takes as its port lad. The swept figures above were read from its 30 logs.

On the extracted core the same run gave a replica sigma of 3.81%, and margins of 3.75 and 3.98 sigma, below
the 4 sigma that the self-test needs. Operating-point runs over 30 seeds with the mismatch of one group of
devices at a time put 2.75% on Mref and the replica, 0.85% on the trim DAC, 0.36% on the pMOS mirror and
0.29% on the regulator. The kit draws a transistor's length once an instance, so Mref and the replica are
now eight instances of 11 um each in place of four of 22 um, with the same area and the same drawn row.
The same 30 seeds then gave a sigma of 2.19%.

With eight instances, `make mismatch MISMATCH_CORES=4` on the extracted core gave replica sigmas of 2.25%
(slow_cold) and 2.22% (fast_cold), and margins of 5.93 and 5.19 sigma at slow_cold and 6.32 and 4.72 sigma at
fast_cold (doc/crossings.md).

## Ambient noise temperature

The rf bench now takes Te of the ambient state as well and prints its difference from the physical
temperature. With the first circuit it was +1.08 K at typ, just over the 1 K that a passive termination
should show. A run with S2 twice as wide gave +0.69 K and one with S1 twice as wide +0.97 K, and an ideal
resistor in place of Ramb changed nothing, so most of the excess is the channel noise of S2 in triode. In a
scratch run a 44 ohm ideal resistor in series with the conducting S2 alone read 0.95 K above the physical
temperature, so the transistor model's channel noise at zero drain voltage runs above thermal, and the 1 K
test cannot tell it from a biased device that reaches the port.

S2 is now 200 um wide. On the extracted core the difference is +0.92 K (typ), +1.54 K (slow_hot), +0.91 K
(slow_cold) and +0.66 K (fast_cold). slow_hot stays above 1 K.

## Drawn core and its extraction

The first extraction of the drawn core put 151 to 214 fF of wiring on each of gate, src and drain, and 379 fF
on mid. With the schematic's match, the rf bench at typ then searched to code 15 and gave a cold S11 of
-15.1 dB, against code 7 and -24.6 dB on the schematic. Te moved only from 74.6 to 85.1 K. The match was
retuned on the extracted core (Lg 8.2 nH, Cp 0.70 pF, Cgs 0.15 pF, Camb 4.5 pF, Ramb 1.05 um long) in
scratch runs at typ, and the rf search now lands on code 8 at typ.

Magic writes one transistor a finger (1137 in acl_core). The same runs at slow_cold took, in CPU seconds:

| Run | Schematic | Extracted, a device a finger | Extracted, merged |
|---|---|---|---|
| rf at typ | 154 | 357 | 172 |
| one edges sample | about 55 | 354 | 65 |
| selftest | | not run | 370 |

An edges sample ran 6.4 times slower with a device a finger, so the configurations sign off on a merged
netlist. scripts/merge_fingers.py gives each schematic transistor one device of its drawn finger width with
m set to its number of fingers, and keeps every capacitor and resistor that Magic wrote. A merge into one
device with ng fingers was tried first and is wrong for this kit: the model divides the gate's outer fringe
capacitance by ng, so Mcore lost 0.45 pF of its 1.35 pF. With m, the rf bench at typ gave exactly the
figures of the per-finger netlist (code 5, -15.1 dB, 85.1 K, 8.64 mA on the layout of that day). The kit's
mismatch model scales the threshold draw with m, and draws the length once a device, as the schematic does.

## Sign-off tool

- A subcircuit that a listed cell uses must be defined in a listed cell or the kit. The lumped inductor is
  therefore a listed cell and not a spice include.
- A cell given as a netlist does not get the kit's standard cells, so the sequencer's netlist must include the
  kit's standard-cell SPICE itself. The netlist script writes that include.
- Once a cell names its own extracted netlist, `signoff extract` hands that netlist back in place of
  Magic's, and refuses to run while it is missing. `make extract` therefore extracts through a copy of
  signoff/acl_core.toml without the key.
- The pex check accepted a merged netlist made from an older layout, since it still matched the schematic
  and held enough capacitance. The Makefile remakes the merged netlist whenever the layout changes.
- `signoff sim` labels its rows "met on the schematic" even where the run's cells hold the extracted core.
  In kind models that is only a label, and `signoff run` passes the row with a note. In kind analog a row is
  signed off on layout only when every cell that its bench holds is drawn, as `signoff help spec` says, and a
  bench that holds an undrawn cell fails the row. te_core's first bench was the rf bench, which holds the
  match, load, window, sequencer and inductors, so acl_core.toml ended SIGNOFF OPEN. We first listed that as
  a fault of the tool, which it is not. The row now has a bench of its own that holds acl_core alone (see
  "Bench core for te_core").
- Two `signoff sim` runs of one bench of one configuration share a folder and empty it for each other. Runs
  at several corners go in one call (`--corner a,b -j N`), or through another configuration name.

## Sequencer flow

We take rtl/acl_seq.sv through the kit's stock OpenROAD flow with flow/seq_flow.sh, which signoff runs as the
command bench seq_flow. The flow repairs at the slow and fast corners together. The script then times the
routed design at each corner in a session of its own with only that corner's Liberty, the flow's extracted
parasitics and a 5% derate (0.95 early, 1.05 late), and runs the router's checks again on the final design
with its fill cells.

| Figure | Value | Worst path |
|---|---|---|
| setup_slack_ns | 0.98 | slow, clk_cmp register to the clk_cmp port |
| hold_slack_ns | 0.12 | fast, start_sync[0] to start_sync[1] |
| route_violations | 0 | |

The die is 145 x 145 um with a core of 104.6 x 102.1 um, and holds 180 standard cells (28 registers) at 24%
utilisation. A run takes about 70 s on two cores and 1.5 CPU minutes.

- The tester's ports get 30% of the 20 ns period on each side, with minimum delays of zero.
- hi and lo get half the period from the clk edge. clk_cmp must leave the block within 2 ns, so the
  comparators have 8 ns to decide. This bound sets the worst setup slack.
- cold follows mode through a multiplexer while the sequencer is idle, so it takes the tester's share like
  pre and not the 2 ns bound of clk_cmp. The first SDC gave cold the clk_cmp bound, which the path from mode
  could not meet with mode's 6 ns input budget.
- The first die (140 um) gave a core of 99.8 x 94.5 um after snapping, under the 100 um that the kit's power
  ring wants, although the grid went in without an error. The die is now 145 um.
- Before the clock tree the fast corner had a hold slack of -0.037 ns. The flow's repair after the clock
  tree, with a hold margin of 0.10 ns, clears it.

The platform has one OpenRCX rule set, so the two corners differ in Liberty and derate only, not in wire RC.
KLayout's DRC and LVS were not run on the sequencer's GDS.

## Real-number model and its bench

The model bench (scripts/model_bench.py) fits acl_model's parameters at the corner it is given from
operating-point, noise and S-parameter runs at codes 0, 4, 8, 12 and 15 at the corner's supply, codes 0, 8
and 15 at 1.08 and 1.32 V, one ambient point, and three transients of the replica ratio (cold with and
without pre, and back to ambient). The test point is code 10 at a supply midway to the next end of the range,
fixed before any fault was tried. Te hardly moves with the bias: over the whole trim range (-21 to +18% of
the current) it changes by 2.6 to 4.8 K, and a bench current of 30 to 70 uA moves it from 80.1 to 69.5 K at
typ. Te only climbs steeply once most of the bias is gone (125 K with 4 of the DAC's 38 units).

| Corner | te_error_k | Te model / transistors | Gamma_in error | idd error | flag errors |
|---|---|---|---|---|---|
| typ | 0.04 K | 72.45 / 72.41 K | 0.0003 | 0.56% | 0 |
| slow_hot | 0.60 K | 83.90 / 83.30 K | 0.0013 | 4.03% | 0 |
| slow_cold | 0.78 K | 65.32 / 64.54 K | 0.0050 | 4.19% | 0 |
| fast_cold | 0.12 K | 66.32 / 66.19 K | 0.0013 | 2.54% | 0 |

- The first bench ran the whole top, and every operating point needed gmin stepping in the sequencer's
  gates, about 18 s a point and 7.7 minutes a corner. The bench now simulates the analog part of acl_top
  with the sequencer's outputs driven by sources, 37 to 47 CPU seconds a corner. At typ and code 8 it
  reads 0.42 K below the whole top.
- ngspice's gmin notes on stderr split an echoed figure at slow_hot, and the bench failed on a missing figure.
  stdout and stderr now go to separate files.
- The model took "0,0162" as 0. It now stops on any text after the value.
- Printed at six decimals, rep_amb (3.4e-6) lost a digit. The bench prints nine significant digits.
- Without pre the ratio was still 0.4% short of its final value at 3 us, so that transient is 5 us.
- The replica fell back to the ambient state with the cold state's time constant (about 530 ns at typ), so in
  the sequencer's bench a replica 25% strong was still above the low edge at the first ambient decision
  and latched fault2 as well. S1 grounds the gate within a few nanoseconds (1.2 ns at typ), and the model
  now has a time constant of its own for that fall (tau_amb_ns).
- An unknown pre before the sequencer's reset gave the settling a time constant of 0, and the replica ratio
  stayed NaN from the 0/0. Only a known 1 on cold or pre now counts.
- tau_ns includes about 250 ns before the replica turns on, so the model settles more slowly after pre than
  the transistors do.
- The ambient supply current is 4% off at the slow corners, because the model gives the ambient current
  the cold state's supply slope. Its own slope is about 0.4 /V. The model has no separate parameter for it.

The planted fault for the model puts the 30 fixed units of the trim DAC on the MSB's steering node, in both
the schematic and the drawing. Below code 8 the fixed part is then dumped to vdd, while code 8 and above keep
nearly their current. No slip in the binary bits can move Te by 15 K, because an inverted MSB (21% of the
current) moves it by about 2.5 K. With the fault the model bench gives te_error_k of 18.0 K at typ (caught)
and 0.06 to 1.6 K at the other corners, so the catch rests on one corner with 3 K to spare. The fault shows at
every corner in the replica error (24 to 25%), the supply current error (16%), a flag error and the fit's own
Te residual (29 to 67 K against at most 0.54 K clean), but those have no row. Placing the fixed units on d2
instead gave 11.2 K at typ and 15.6 K at slow_hot.

## Sequencer bench on the real-number model

The sequencer's bench runs the sequencer (RTL and gates) around five instances of acl_model in place of its
own behavioural window: the typical part fitted at typ, replicas 25% strong and weak, a gate that stays biased
in the ambient state, and a second typical part with its own trim for cases where one decision of four must
differ. The part whose flags reach the sequencer is chosen at the rising clk_cmp, where the models register
their flags. Bench current, trim and mode are driven per case, so each fault code, the bridged outputs, a
missing bench current, a biased ambient state and codes 0 and 15 are covered, and any unknown output while
rst_n is high counts as a failure.


## KLayout runs that share a TMPDIR

A clean-clone CI run of commit d9e9d5f ended SIGNOFF FAIL. The build of the fault dac_fixed_units_on_msb
stopped with FileNotFoundError on TMPDIR/via_stack_code_pre.py while the build of ramb_half_width ran KLayout
at the same moment. The kit's PCell library writes and then deletes that file (and other *_pre.py files) in
TMPDIR at every KLayout start, and signoff builds the planted faults side by side. Earlier runs had passed
because the two starts happened not to overlap. The Makefile's KLAYOUT macro now gives every KLayout run a
fresh folder under build/tmp as its TMPDIR, and no other project script starts KLayout.

## Bench core for te_core

te_core of acl_core.toml is judged by the bench core (benches/core.sp), which holds acl_core alone. The match,
Ls, the drain load and the supply decoupling are the deck's own kit devices of the blocks' sizes (Cblk and Cp
as cap_cmim, Rs and Rload as rppd), and Lg, Llf and Ls are an inductance with the series resistance of
Q = 15 at 1.4 GHz. The deck carries the same wire loads as the blocks and acl_top. rep is ended by 15 of the
window's rppd units (3 strings of 5, the 5/3 unit of Rrep), lad by the window's 23 units, and nbias by two
gates of the preamplifier tails' size. The replica takes its gate through its own rhigh resistor, so these
ends do not reach the RF path. The bench runs the rf bench's 16-code search at 27 C and 1.20 V and a noiseless
50 ohm port. tests/test_core_fixture.py follows the nets of the core bench and of the blocks' files and fails
when any value differs, so a change of the match cannot leave the fixture behind.

Te on the extracted core, core bench against the rf bench (`signoff run signoff/acl_core.toml -j 2` and
`signoff sim signoff/arl_cold_load.toml rf --corner ...` on the same files):

| Corner | Core bench | rf bench | Difference | Trim code |
|---|---|---|---|---|
| typ | 74.42 K | 74.16 K | +0.26 K | 8 |
| slow_hot | 87.83 K | 87.67 K | +0.16 K | 5 |
| slow_cold | 68.57 K | 68.41 K | +0.16 K | 5 |
| fast_cold | 67.20 K | 66.91 K | +0.29 K | 9 |

The difference is the window and the sequencer, which the core bench leaves out, and both benches pick the
same code at every corner. The cold S11 at typ is -26.37 dB against -26.29 dB.

## One RF path

spice/acl_rf_path.spice holds acl_match, acl_core, Ls and its wire load, with a port at the far end of Ls
(ls_return) that acl_top ties to vss. acl_top and the stability, noise_match and edges benches include it, so
Ls has one value in the project. The model bench inlines the file and puts its current sense between
ls_return and vss, and stops with an error if the port, the include or the single Ls is missing.
tests/test_model_bench.py runs the model bench's netlist builder on the repository's own files.

Every figure of rf, stability, noise_match and edges at typ (extracted core) was the same before and after
the change, to its printed digits (Te 74.156 K, mu_min 1.0819, gamma_in_max 0.93826, abs(Gamma_opt - S11*)
0.084362, edges -14.622% and 15.378%). The model bench's te_error_k (0.041 K) and every time constant were
the same too. Two current figures were not: idd_error_pct went from 3.4785 to 3.4799 and
fit_idd_residual_pct from 0.5741 to 0.5706.

The cause is in the model bench and predates the change. With the comparator clock stopped, each of the
window's output SR latches has a metastable DC solution, and an operating point reached through gmin
stepping can land on it, with both latch nodes near 0.61 to 0.67 V and about 28.5 uA of crowbar current in
each latch. Before the change one fit point (code 15 at 1.32 V) sat there, and after it, with only the order
of the elements changed, two more did. A .nodeset on the latch nodes moved the metastable points to other fit
points. This stays open: the bench should reach each operating point with the comparators clocked once, or
check that hi and lo sit at a rail, and either changes the model's supply-current figures.

## Rrep as twelve strings

Rrep was 20 series groups of 12 units, so each link between groups carried the whole 608 uA, and 1 ohm of
wiring a link would have moved both edges by about 5%. It is now 12 parallel strings of 20 units, whose inner
links carry the ladder's 50.7 uA, with the string tops and the ladder top at one vdd point and rep at the
strings' common junction. On the schematic the change is exact: the edges bench at typ printed the same
figures before and after (edge_low -14.622%, edge_high 15.378%, rep_error -0.008%).

## Extracted window and the sparse solver

The first extracted window took more than 30 minutes for one window bench sample at typ, against about a
minute on the schematic, and signoff stopped it. Magic's netlist held 3077 capacitors on 669 nets, and the
tap routes that cross the resistor array couple to hundreds of string nodes (ladder_17 to 250 nets, rep to
133). ngspice's Sparse 1.3 solver fills that matrix: a 0.1 us stretch of the window bench took 171 s, and an
operating point with 21 ac points at 1.4 GHz took 63 s.

- KLU solved the same stretch in 2.5 s, with the same 1690 iterations. ngspice refuses noise analysis under
  KLU, and a solver set in the deck cannot be changed between analyses, so KLU serves only the benches
  without noise. The edges and window benches share benches/edge_sweep.inc, which now sets it.
- The rf, supply and noise_match benches need noise analysis and the sparse solver, and they hold the whole
  window. The merge now moves every coupling below 0.1 fF between two signal nets to ground at both of its
  ends (1930 of 2073 couplings, 68 fF of 304 fF, on the drawing of the sign-off runs), so each net keeps
  its total capacitance. The same stretch
  then took 5.3 s on the sparse solver, and the rf bench at typ took 4.5 CPU minutes against 3.7 with the
  schematic window. Te moved from 74.156 to 74.147 K. Couplings to vdd and vss are kept as Magic wrote them.
- Grounding at 0.3 fF and 1 fF was tried too. The operating point then needed 4,000 to 37,000 iterations
  through gmin stepping, because the output latches of both comparators are bistable with the clock stopped
  and the solver wandered between their solutions. At 0.1 fF it needed 1545.

## No bench current

The self-test must fail a die whose ibias pin is open. On transistors (selftest at typ, extracted core) it did
end with pass = 0, but with fault code 7 from a tie. With no bench current, rep, lad and ladder_17 all sit
within 0.3 mV of vdd and the preamplifier tails carry no current, so both sides of each preamplifier sat at
1.1899 to 1.1905 V, only 0.08 to 1.2 uV apart against a StrongARM offset of 2.8 mV at 1 sigma. The latches
split about 2 ns late, and the decisions alternated with their history (hi = lo = 0, then hi = lo = 1). On
silicon each comparator's own offset would decide, and the code could be 1, 4, 6 or 7.

A current-biased input stage cannot decide without its bias, so the window now detects it. A 4-unit nMOS on
nbias (5.3 uA at nominal) pulls the node absent low against a weak pMOS (w = 0.5 um, l = 10 um, 1.0 to
2.5 uA over the corners), and absent holds hi low and lo high through the output gates. absent stays below
30 mV with 50 uA of bench current and rises within 50 mV of vdd with 0.5 uA or less, at tt, ss at 0 C and
70 C, and ff at 0 C and at 70 C with 1.08 V (scratch operating points). The check costs about 2 uA. With it,
the selftest at typ on the schematic gives pass = 1 and code 0 with the bench current, and pass = 0 with
fault0 alone (code 1) without it, hi at 0 and lo at vdd through the whole sequence. fault0 is also the true
reading, since the replica carries no current.

## Drawn window

layout/acl_window.py draws acl_window with the kit's PCells, 268.0 x 133.1 um (35,671 um2). The resistor
array is 13 x 23 rppd units in a ring of dummies, 375 units with 112 dummies, each dummy with both ends on
vss so that LVS drops it. The ladder is the centre column, and the string columns come in mirrored pairs, one
on rows 1 to 20 and one on rows 2 to 21. Ladder units 1 to 17 sit on rows 19 to 3 and units 18 to 23 on rows
22 to 20 and 0 to 2, which puts the centroid of Rrep and of both taps at the array's centre and both taps at
one height. The strings start on a vdd bus at the bottom and meet a rep bus at the top, and rep is sensed at
the bus centre. The preamplifier pairs are ABBA with a dummy at each end and the tail on the pair's axis. Each
StrongARM is its own mirror image about its clock track, with vss and vdd shields along its whole length.
rep and each tap reach their preamplifier inputs by paths of 90.8 to 93.9 um that differ by 0.3 um or less
within a pair.

The StrongARM proved sensitive to unequal loading of its set and reset sides, about 1% of I_T of edge shift
for each fF of difference between set_b and reset_b. The edges bench at typ, one sample, on each drawing:

| Drawing | edge_low | edge_high | Cause |
|---|---|---|---|
| first layout | -14.62% | 14.38% | reset_b track beside amp_plus |
| inputs shielded by vss | -15.12% | 14.88% | |
| mirrored track order, every spine west of the comparator | -13.12% | 12.88% | |
| paired tracks of equal length | -13.62% | 13.38% | set_b 40.3 fF, reset_b 42.4 fF |
| mirrored spines | -17.12% | 16.88% | vdd shields missing in two channels, set_b 30.0 fF, reset_b 28.0 fF |
| final | -15.12% | 14.88% | set_b 30.37 fF, reset_b 30.41 fF |

The final drawing moves both edges 0.5% of I_T below the schematic (-14.62% and 15.38%), which is one step of
the sweep. With every window capacitor removed the edges equal the schematic's, so the shift comes from the
extracted capacitance. Adding 40 fF to the taps or to rep moved it by 0.1% at most, and its cause is still
open. q_b carries 28.4 fF against 19.7 fF on q, because only q_b drives an output gate.

## Wiring resistance of Rrep and the ladder

The extraction is capacitance only, so the resistance of the wiring inside Rrep and the ladder was taken
from the drawing. Sheet and via resistances are the kit's typical values (the ITF file sg13g2_typ.itf under
libs.tech/parasitics: Metal1 0.110 ohm/sq, Metal2 to Metal5 0.088 ohm/sq, 9 ohm a Via1 to Via4 cut), which
Magic's extraction deck repeats. Its high corner is Metal1 0.135, Metal2 to Metal5 0.103 ohm/sq and 20 ohm a
cut. Each string and the ladder carry 50.7 uA, and a unit is 248 ohm.

| Path | Contributions | Typ | Share of the path |
|---|---|---|---|
| each string, vdd point to rep | 19 Metal1 links 0.63, Via1 5 + 5 cuts 3.60, Metal2 links 0.76, vdd bus 0.26 to 1.78, rep bus 0.53 to 1.52 (ohm) | 5.78 to 8.29 ohm, mean 7.25 | 0.146% of 4960 ohm |
| ladder to ladder_17 | Metal2 feed 3.76, Via1 9 cuts about 1.2, 16 links 0.53 (ohm) | 5.49 ohm | 0.130% of 4216 ohm |
| ladder to lad | as above, plus two jumps between column ends 3.53 and 5.54, and 4 links 0.13 (ohm) | 14.69 ohm | 0.258% of 5704 ohm |

An edge moves by its tap's share less the strings' share, scaled by the edge's ratio. edge_high moves
115 x (0.258 - 0.146)% = +0.13% of I_T and edge_low 85 x (0.130 - 0.146)% = -0.01%, and with the high
corner's values +0.18% and -0.06%, all below the 0.5% that the plan allows. The ladder's jumps were widened and
given more vias for this, and the spreading resistance in the terminals is an estimate. The vdd and rep port
vias lie outside the sensed paths, so they move rep and the taps alike.

## Window bench

The window bench holds acl_window alone, as kind analog needs for a row on the drawn block. lad comes from a
copy of the core's bench diode (37.5 units) and its ladder mirror (38 units under one cascode), nbias from
that diode at 50 uA, the comparator clock through sg13g2_buf_2, and hi and lo go into sg13g2_dfrbpq_1 flops,
as in the edges bench, with which it shares benches/edge_sweep.inc. With the core left out, the window bench
and the edges bench gave the same edges at typ on the schematic (-14.622% and 15.378%), and the ladder's
current was 0.36% above I_T/12 in both.

## Edge search

The edges and window benches used to find each edge by ramping the bench current by 0.5% of I_T a decision,
36 decisions a ramp and 76 in all (3.04 us of transient). Almost all of the time goes to the clock edges,
about 128 timepoints a decision, of which some 50 fall in the nanosecond after clk_cmp rises and 42 after the
read edge, so the cost follows the number of decisions. A sample took 118 to 142 CPU seconds (edges at
slow_cold) and 88 to 104 s (window at typ). The figures were also quantised to the step. Both typ samples of
the edges bench gave edge_high = 16.378%, and signoff could not show mismatch acting on that row.

benches/edge_sweep.inc keeps the static sweep, the cascode, the clock through sg13g2_buf_2 and the read
flops, and replaces each ramp with a successive-approximation search about that edge's static crossing:

- The bench current is target times v(low) or v(high), the voltages of two 1 pF hold nodes, and it reaches
  rep through the same cascode. Both holds are zero during the static sweep, and alter sets them to the
  static crossings before the transient.
- 0.5 ns after each read edge, a 1 ns current pulse moves the hold by one step. The hold moves up while the
  read flop reports the current below the edge, and down otherwise. The first step is 1.125% of I_T, each
  later step is 1.6 times smaller, and there are 9 decisions, so the search spans 3% of I_T either side of
  the static crossing.
- One unread decision comes before the lower search, because the first decision after the operating point
  has none of the comparators' kickback. Without it, that decision misjudged the edge by up to 0.36%. After
  the last lower decision rep is handed to the upper search, and a second unread decision gives the upper
  preamplifier time to recover from saturation.
- The edge is the current that the search ends on, which is within 3%/1.6^9 = 0.044% of I_T of the
  comparator's threshold. A search that ends within its last step of either end of the range has taken every
  step in one direction. The bench then prints an Error line, and that voids the run.

The transient now lasts 20 decisions (0.80 us). A decision costs about 160 timepoints, because the output
latches and read flops now switch at about every other decision.

The steps shrink by 1.6 rather than 2 because the preamplifiers settle slowly. A decision still sees part of
the previous current. Scratch runs alternated a current 1% or 3% from the edge with a fine ramp. The threshold
that the ramp found moved by 0.09 of the step at typ, by the same amount for steps from above and from below, and by
0.14 at slow_hot. A binary search cannot recover from such an error, which would reach 0.2% of I_T after its
first step. With a ratio of 1.6 the later steps can make up an error of two thirds of a step, which covers
a settling residue of up to 0.25 of the previous step in a first-order model.

Over the runs below, at slow_hot and fast_cold and at the five crossings of
crossings/arl_cold_load_crossings.toml, the searched edges lay between 0.73% below and 0.37% above their
static crossings, so the 3% range leaves more than 2.2% in hand.

We took the reference from the old sweep with a step of 0.025% and 80 decisions a ramp, each ramp starting 1%
below that run's old edge. This reference reads to within 0.0125%. Below are the extracted blocks, with the
old sweep, the reference and the search:

| Run | edge_low, old | reference | search | search - reference | edge_high, old | reference | search | search - reference |
|---|---|---|---|---|---|---|---|---|
| edges, typ, nominal | -15.122 | -15.278 | -15.294 | -0.016 | 15.378 | 15.047 | 15.047 | -0.000 |
| edges, typ, sample 1 | -13.622 | -13.629 | -13.641 | -0.013 | 16.378 | 16.497 | 16.496 | -0.001 |
| edges, typ, sample 2 | -14.122 | -14.028 | -14.047 | -0.018 | 16.378 | 16.497 | 16.472 | -0.024 |
| edges, slow_cold, nominal | -15.621 | -15.527 | -15.520 | +0.008 | 14.379 | 14.473 | 14.458 | -0.015 |
| edges, slow_cold, sample 1 | -13.621 | -13.852 | -13.846 | +0.006 | 16.379 | 16.098 | 16.079 | -0.019 |
| edges, slow_cold, sample 2 | -14.121 | -14.152 | -14.152 | +0.001 | 16.379 | 16.098 | 16.096 | -0.002 |
| window, typ, nominal | -15.122 | -15.203 | -15.213 | -0.010 | 15.377 | 15.171 | 15.181 | +0.010 |
| window, typ, sample 1 | -15.622 | -15.479 | -15.493 | -0.014 | 15.378 | 15.171 | 15.176 | +0.005 |
| window, typ, sample 2 | -15.122 | -15.028 | -15.029 | -0.001 | 14.877 | 14.846 | 14.822 | -0.025 |

Every searched edge is within 0.025% of I_T of the reference. The old edges differed from it by up to 0.33%,
which is half a step plus the lag of the ramp, so the edge rows of the next CI run can move by about as much.
ladder_error_pct, edge_low_dc_pct and edge_high_dc_pct are the same as before to every printed digit.
rep_error_pct moved by +0.007 to +0.009%, because its average now spans the shorter transient, and the
margins follow the edges.

CPU time of one sample (`/usr/bin/time` around `signoff sim ... -j 1`, in two rounds with the old and new
benches run side by side, while other work loaded the machine):

| Bench | Old | New | Newton iterations of the transient, old and new |
|---|---|---|---|
| edges, slow_cold, nominal | 118 to 142 s | 42 to 54 s | 46,272 and 14,778 |
| window, typ, nominal | 88 to 104 s | 28 to 39 s | 44,179 and 14,500 |

Each round ran 2.65 to 2.92 times faster, and the iteration counts, which the machine's load does not change,
fell by 3.1 times.

The first CI run with the search (commit 4fb07d0) lost typ sample 7 of the edges bench. Its transient's
operating point failed every gmin and source stepping, and ngspice's transient operating point then starts
from zero, which left the hold capacitors, then tied to vss, at 0.742 and 1.005 in place of their centres of
0.848 and 1.149. Both searches ran to the end of their range, and the bench voided the sample as it should.
Each hold capacitor now sits on its centre source, so it starts with no voltage across it on either path. The
same sample's deck then gave -15.758% and 14.369%, and sample 6, whose operating point converged, gave every
figure to the printed digit as before.

## noise_match stalled on the extracted window

The first CI run with both cells drawn (commit 358aa67) was stopped, because noise_match would have run
past its time-out. That bench holds two copies of the RF path with two windows. It took 104 s at typ and
685 s at fast_cold, and after 14 and 17 CPU minutes at slow_hot and slow_cold it had searched only 5 of its 16
codes. Its operating points ran through
thousands of gmin steps, because the window's output latches are bistable with the clock stopped, and the
sparse solver is slow on the extracted window (see above). The rf and supply benches, which hold the same
window behind the sequencer, took 5 to 6 minutes a corner.

noise_match now ends rep and lad with the window's own rppd units at their DC levels, as the core bench does,
and holds no window. At the four corners it then took 17 s in all, with the same trim codes and
abs(Gamma_opt - S11*) of 0.0843 at typ against 0.0844, and 0.081 to 0.087 over the corners as before. Its row
is a stretch row, and the rhigh gate resistor keeps rep and lad off the RF path (the core bench, ended the
same way, reads Te within 0.3 K of the rf bench).

The model bench's operating points suffer from the same latches: in that CI run idd_error_pct was 11.8% at
fast_cold, against 3.5 to 4.3% at the other corners. The figure has no row, and the fix is the one named under
"One RF path".

## Fault runs

Three rounds in a row on one clean clone of commit 06f4bbe (git clone, empty HOME, TMPDIR in the clone),
after one `make seq layout extract`, each round running `signoff run CONFIG --only faults` on acl_core.toml,
acl_window.toml and arl_cold_load.toml in turn, with nothing else running on the machine's 8 cores:

| Round | acl_core (S1 source on src) | acl_window (missing Rrep via) | arl_cold_load (four faults) |
|---|---|---|---|
| 1 | caught, 11 s | caught, 6 s | 4 of 4 caught, 2,284 s |
| 2 | caught, 14 s | caught, 8 s | 4 of 4 caught, 2,461 s |
| 3 | caught, 13 s | caught, 7 s | 4 of 4 caught, 2,362 s |

The reports of rounds 2 and 3 give each catch: layout_s1_source_on_src by lvs of acl_core (src and vss
shorted), window_string_rep_via by lvs of acl_window (one rppd end left on its own net), fault2_ignores_hi by
seq_bench (10 failures), dac_fixed_units_on_msb by model_te (18.0 K at typ), ramb_half_width by s11_ambient
(-11.0 dB at slow_cold, all four corners over the limit) and no_bench_current by main_typ (pass 0). Round 1's
log gives "4 of 4 items passed" for arl_cold_load; its report was overwritten by round 2 before it was
copied.

For arl_cold_load, signoff ran the clean copy's rows and the four fault copies side by side with 2 cores each
(`-j 2` on each inner run), so once the four faults were judged, in about 14 minutes, the clean copy's rows
went on with 2 cores for about 25 minutes more; that is why a round takes longer than the CI run's whole
sign-off.

Earlier rounds, on commits 358aa67, f5f09de and 2cd90e3 while other runs shared the machine, caught both layout
faults each time and were stopped before arl_cold_load's clean pass ended.

## Margin work

The signed-off design had thin margins: mu of 1.069 and Gamma_in of 0.943 at 10 GHz at slow_cold, Te of
74.1 K at typ and 87.7 K at slow_hot, and an ambient state 0.66 to 1.54 K above its physical temperature. The
targets were mu of 1.15 or more, Gamma_in of 0.92 or less, Te of 60 K at typ and 72 K at every corner (50 K at
typ as a stretch), and 0.5 K of ambient excess, with every row kept and abs(Gamma_opt - S11*) at 0.10 or less.

We worked on a scratch bench of the RF path with the extracted core and the window's units as its ends (as
in the noise_match bench), which gives the trim code, Te, both states' S11, the ambient excess, mu, Gamma_in
and Gamma_opt in 20 s. Device changes were made in copies of the schematic and of the merged extraction.
Unless a line says otherwise, its figures are at typ after the rf bench's trim search.

### Budget before and after

`make budget` at code 8, schematic, typ. Before is commit 301b9c7, after is the circuit below.

| Contributor | Before (K) | After (K) |
|---|---|---|
| Lg | 28.74 | 28.41 |
| core (Mcore) | 12.58 | 13.27 |
| Llf with Rs | 6.39 | 2.66 |
| Rmid | 3.22 | 3.42 |
| cascode (Mcasc) | 2.92 | 2.74 |
| mode buffer (with Rambf after) | 2.77 | 0.29 |
| Ls | 2.43 | 2.27 |
| Rb | 1.43 | 1.57 |
| replica gate resistor (Rrep) | 1.41 | 1.55 |
| load | 1.12 | 0.87 |
| precharge inverter | 0.57 | 0.63 |
| Ramb and Camb behind the open S2 | 0.59 | 0.37 |
| sequencer | 0.42 | 0.46 |
| bias network | 0.38 | 0.36 |
| Cblk | 0.32 | 0.31 |
| drain damping (Rdd, Cdd) | | 0.04 |
| all others | 0.05 | 0.02 |
| Te of the run | 65.35 | 59.25 |

The shares add up to the run's Te with no remainder in both runs.

### Causes found

- mu at 10 GHz is set by the drain. There S21 is 0.0045 and |S12 S21| is 7e-6, so mu is close to 1/|S22|,
  and |S22| was 0.921 at typ. A series R-C in the match (Cp with an 80 um rppd in series) took Gamma_in to
  0.887 and left mu at 1.086. Without the drain's extracted wiring (214 fF, 150 fF of it to mid) the scratch
  bench gave 1.152, and without mid's 1.134.
- Gamma_in at 10 GHz is the port's shunt Cp with little loss behind it. A smaller Cp lowers the normalised
  susceptance there, which lowers |Gamma_in| at the same loss.
- The schematic reads 8 to 9 K below the extracted core at code 8. Without the extracted wiring of gate,
  src, drain and mid, the extracted core still read 4.6 K above the schematic (72.85 against 68.21 K, both
  at code 0), so most of the difference is not the RF wiring. The extracted devices carry the kit's
  pre_layout = 0, which changes their overlap and fringe terms. We did not split it further.

### Log

One line an attempt. Te and the match at typ, mu and Gamma_in at slow_cold. Scratch lines are marked, and
"code 8" lines are at a fixed code with no search.

| # | Change | Te typ (K) | mu, Gamma_in slow_cold | S11 cold, ambient (dB) | abs(Gamma_opt - S11*) |
|---|---|---|---|---|---|
| 0 | circuit of 301b9c7, rf and stability benches | 74.15 (code 8) | 1.069, 0.943 | -26.3, -27.5 | 0.084 |
| 1 | scratch, Cp with 80 um or 40 um of rppd in series | +0.9 and +2.1 at codes 9 | 1.086, 0.887 and 0.840 (typ) | -25.9, -27.1 | 0.079 |
| 2 | scratch, Rdd 50 ohm with Cdd from drain to vss: 0.3 and 1 pF at typ (codes 6 and 3), 0.3 and 0.5 pF at slow_cold code 8 | +0.23, +1.06 at typ; -0.40, -0.52 at slow_cold | 1.152, 1.196; 1.153 and 1.267 at typ | -25.3 and -22.7 at typ | 0.064 to 0.077 |
| 3 | scratch code 8, Rambf of 6.8 or 13.3 kohm between the buffer and the gates of S1 and S2 | -2.90, -3.08 | 1.086, 0.943 (typ) | -27.4, -27.5 | 0.097 |
| 4 | scratch code 8, 6.8 kohm rhigh in each precharge gate | +0.67 | unchanged | -26.5, -27.5 | 0.082 |
| 5 | scratch code 8, Llf 60 nH | -2.47 | 1.086 (typ) | -20.8, -21.9 | 0.098 |
| 6 | scratch code 8, Rmid 0.7, 1.5 and 2 times as long | -0.39, +0.32, +0.48 | 1.102, 1.072, 1.065 (typ) | | 0.074 to 0.100 |
| 7 | scratch code 8, S2 at 400 um and at 600 um | +3.8, +7.8 | unchanged | -23.2, -24.3 | 0.063, 0.046 |
| 8 | scratch code 8, S1 at 320 um | +5.1 | unchanged | -23.1, -28.9 | 0.092 |
| 9 | scratch, core and cascode 1.5 times as wide (12.2 mA at code 15), Lg 4.2 to 6 nH, Cp 0.15 to 0.49 pF, Ls 1.3 to 2.2 nH | 65.3 to 70.9 at codes 12 and 15; 72.4 at code 4 with Ls 1.6 nH | 1.084 (typ) | ambient -5.6 to -15.3 | 0.004 to 0.089 |
| 10 | scratch, core and cascode 1.25 times as wide, Lg 6.6 to 7.4 nH, Cp 0.18 to 0.34 pF, Ls 1.3 to 1.4 nH | 64.2 to 67.6 (codes 4 to 15, 8.2 to 10.5 mA) | 1.164 to 1.168 (typ, with 2, 3 and 5) | ambient -13.5 to -19.5 | 0.049 to 0.064 |
| 11 | scratch, Cgs 0.60 or 0.94 pF with Lg 5 or 6 nH | 69.8 to 72.0 (codes 7 to 15) | 1.086 (typ) | ambient -10.9 to -19.1 | 0.031 to 0.038 |
| 12 | scratch code 9, Rb and Rrep twice as long | -1.07 | unchanged | -23.2 | 0.098 |
| 13 | scratch code 9, 1 pF MIM on pre and on preb | -0.42 | unchanged | -23.5 | 0.097 |
| 14 | scratch, 2, 3, 5 and Rmid 0.7 with the match retuned (Cp 0.25 to 0.54 pF, Lg 7.8 to 8.6 nH, Ls 1.2 to 1.4 nH, Cgs 0.07 to 0.25 pF) | 64.5 to 69.6 | 1.207, 0.898 | -18.9 to -27.3 | 0.086 to 0.106 |
| 15 | kept: 2 (0.5 pF), 3 (13.3 kohm), 5, Rmid 0.7 times as long, Cp 0.30 pF, Lg 8.4 nH; core drawn again and extracted; rf, stability and noise_match benches | 67.59 (code 9) | 1.204, 0.894 | -26.5, -24.9 | 0.092 |

The rhigh values are from an operating point of the kit's rhigh at typ: 13.3 kohm at 4 um and 24.3 kohm at
7.4 um (Rb), so about 6.8 kohm at 2 um on the same line. Rdd reads 49 ohm.

Not kept, with the reason:
- 1 costs about 1 K of Te in band for its loss at 10 GHz, and a smaller Cp (14) did the same for free.
- 4 adds the resistors' own noise at the switches' gates.
- 9 and 10: Te follows the core current, and the wider core needs less Lg but brings more gate capacitance,
  so at the same current and a centred trim code it reads no lower than the present width. The wider core
  also needs 11 to 13 mA and leaves the drain near 0.5 V at slow_hot.
- 11: the extra gate capacitance lowers the core's transit frequency, and its noise share grows by about
  what Lg gives back.
- 12 moves the settle after mode rises, with the clock stopped, from 2.02 to 4.00 us at typ (scratch
  transient of the RF path with the extracted core). The settle may not get worse until the one-shot
  precharge is in place, so Rb stays.
- 13 would need two 26 um MIMs in the south row for 0.4 K.

With the kept circuit the settle after mode rises is 2.02 us at typ (same scratch transient), against
2.06 us before. The rf bench at slow_hot gives 79.30 K, against 87.7 K before.

### Te target

Te at typ and at the worst corner stays over its target after the three directions above: the small shares
(lines 3, 5, 6 and 15), a wider core at the same current density (9, 10) and more gate capacitance for a
smaller Lg (11). Lg, with its fixed Q of 15, is still 28.4 K of the 59.2 K schematic budget, and the core
12 to 13 K. The two targets are binding rows of the project's own (te_typ_target, te_worst_target) and are
listed in signoff/pending with their best figures. The 50 K stretch row is printed.

## Ambient state

The ambient excess is the channel noise of S1 and S2 in triode, which the kit's model puts above thermal.
From lines 7 and 8 of the log, with each switch's part taken as inversely proportional to its width, S2 at 200 um gives about 0.54 K of the 0.92 K at typ and S1 at 160 um about
0.33 K. A wider switch lowers its share but adds its off capacitance to the cold state's input, and every
width priced cost 4 to 8 K of cold Te at code 8: S2 at 400 um gave +0.65 K and S2 at 600 um +0.55 K, S1 at
320 um +0.75 K. Rambf, which filters the mode buffer from S1 and S2, left the excess at 0.91 K, so the
buffer's noise through S2's gate is not part of it. The cold-state costs above were taken at a fixed code
without a retune of the match, which would win back part of them.

The kept circuit gives +0.93 K at typ and +1.55 K at slow_hot (rf bench). The 0.5 K target is a binding row
of the project's own (ambient_excess), listed in signoff/pending.

## Replica sigma

The CI runs of 639f10b and 2cd90e3 gave the replica a sigma of 2.2% and 3.4% on one merged core netlist,
which both commits build byte for byte the same. The difference is the draw. signoff seeds each sample, and
every device takes its random numbers in netlist order. acl_rf_path puts acl_load after the core, and the
load's resistor and capacitor draw numbers of their own, so each core device got other numbers. With the load
moved ahead of the core in a scratch copy of the new bench, every one of the old run's 30 replica errors came
back within 0.0006%, with the extracted window in place.

An operating-point copy of the edges bench, which gives the edges bench's replica errors to 0.001%, gave
these sigmas over 300 samples at typ: 3.14% (2.91 to 3.41% at 95%) in the new setup, 3.15% in the old, and
3.18% on the schematic. The old run's first 30 samples were the lowest of its ten blocks of 30, and the split
of Mref and the replica into eight instances had been judged on those same 30 samples.

With mismatch on one group at a time (100 samples each), Mref and the replica give 3.16% of the spread, the
trim DAC 0.91%, the pMOS mirror 0.41% and the regulator 0.29%. A 2 nm longer Mref moves the replica by 3.4%,
and the kit draws one length an instance.

Attempts at the 5 sigma self-test margins, on the same operating-point deck over 300 samples (schematic):
- Mref and the replica as 16 single-finger instances each (w = 5.5 um), one length draw a drawn finger, with
  the same width, area and drawn row (kept). Sigma 2.59% (2.40 to 2.81%), nominal replica error unchanged
  at -0.006%. The edges bench's own 30 samples gave a replica sigma of 3.31% and margins of 4.43 and 4.24
  sigma, because those seeds are again the worst block of ten.
- Mref at twice the current (32 instances, with Mrc, Mpo and Mpoc doubled): 2.70%, for 0.6 mA more supply.
- Mref at four times the current (64 instances, Mpo and Mpoc 1920 um): 2.26%, for 1.8 mA more supply.

A sigma from 30 samples is known only to about 13%. With the 300-sample replica sigma and the 30-sample edge
sigma taken as independent, the upper margin comes to about 5.4 sigma, an estimate and not a run. The two
margins are binding rows of the project's own (margin_high, margin_low) over the CI's 30 samples at typ. In
the CI run of 04859f5 they read 5.31 and 6.21 sigma (replica error +1.02%, sigma 2.76%), so both are met
there. The 30 samples of `make mismatch` on a clean clone of 0e98d15 gave 4.97 and 5.85 sigma at slow_cold, and
5.37 to 6.40 sigma at slow_hot and fast_cold (doc/crossings.md), and no row covers those corners. The layout already drew 16 fingers of each, so the drawing did not change; the merged
extraction now gives each instance its one finger.

## Supply current of the model bench

The model bench took its supply current from the operating points of its fit and test points. With the
comparator clock stopped, the window's output latches are bistable, and the state that gmin stepping reaches
can draw a crowbar current. Against a transient after one clock pulse, the operating points carried 32 uA
extra at typ, code 8, and 85 to 101 uA at fast_cold (code 8, code 15 and the ambient test point).

The bench now takes every supply current from a transient of its own, on KLU (model_supply.sp):
- One clk_cmp pulse is driven through Rclk (rising at 2 ns, 0.2 ns edges, high for 20 ns).
- The current through Vdd is averaged from 80 to 100 ns, and the two halves of that window must agree within
  0.1%. After the falling edge the current dips by about 7 uA and recovers within about 60 ns.
- The deck integrates with gear. With the trapezoidal rule the current through Vdd, which feeds the
  preamplifier capacitors directly, alternated by 24 uA from one step to the next.
- The core current does not pass through the window. Its transient value matched the operating point within
  1 part in 50,000, so it still comes from the operating point.

At typ the test point's operating points were already in a defined state, and the 3.5% error was the model's
own law. The ambient supply current follows the trim (0.790, 0.914 and 1.022 mA at codes 0, 8 and 15) and has
a slope of 0.17 /V against 0.11 /V in the cold state, and the model gave the ambient state neither. acl_model
now has idd_amb_trim_ma and idd_amb_per_v, fitted from ambient transients at codes 0, 8 and 15 and at the
ends of the supply range. The settling transients got a step limit (10 ns without pre, 5 ns with pre and to
ambient), which pays for the new deck's 12 transients and moved tau_ns and tau_pre_ns by 0.03% at most.

| Corner | idd_error_pct before / after | CPU before / after |
|---|---|---|
| typ | 3.52 / 0.12% | 66 / 72 s |
| slow_hot | 4.06 / 0.03% | 55 / 55 s |
| slow_cold | 4.24 / 0.02% | 58 / 63 s |
| fast_cold | 11.95 / 0.09% | 54 / 64 s |

These runs were of the circuit of 301b9c7. Every other figure of the bench was unchanged. The target of 2% is
held by the stretch row model_idd and a goal on it.

## CI run time after the margin work

A clean clone of commit 04859f5, run as `time .ci/run` with an empty HOME on 8 cores with nothing else on the
machine, took 1,435 s of wall time and 122.0 CPU minutes (120.8 user, 1.2 system). acl_core.toml took 30 s,
acl_window.toml 168 s, and arl_cold_load.toml about 1,190 s, of which the rows took 753 s and the four faults
435 s. The build and the tests (246 passed) took under a minute. That run ended SIGNOFF FAIL only because
signoff/pending still listed the two self-test margins, which it met (nothing failed under those rows), and the
rows were taken out of the list for the next commit.

The run before it, of commit 4fb07d0 on a clean clone, took 1,644 s and 141.0 CPU minutes while two scratch
decks and a package install ran beside it, and lost edges sample 7 (design notes, "Edge search").

The CI run of e0e27b3 took 1,284 s and the same 122.0 CPU minutes, without the model bench's supply
transients and the new rows, and with the edges and window benches still on the ramp. acl_window.toml went from
237 to 168 s with the window bench on the search. On 2 cores the same CPU time comes to about
61 minutes.

## The DAC fault after the margin work

tests/faults/dac_fixed_units_on_msb.patch was applied to a copy of commit 198e432 (the redrawn core), built
with `make seq layout extract`, and the model bench was run at typ and slow_cold. At typ the model's Te was
18.46 K off the transistors' (47.57 against 66.03 K), over the 15 K of row model_te, so the fault is still
caught there. At slow_cold it read 0.11 K, as before the margin work. In both CI runs of this work the fault
stage passed 4 of 4 for arl_cold_load.toml, so the fault was left aimed at model_te.

The next clean-clone run, of commit 969bb04, ended SIGNOFF PASS for acl_core.toml and acl_window.toml and
SIGNOFF OPEN for arl_cold_load.toml, open only on the three rows of signoff/pending, with every row's figure
equal to the run of 04859f5. It took 1,985 s and 161 CPU minutes, because `make mismatch` on another clone
used four of the eight cores for most of it, so its time is not a tally.
