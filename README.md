# arl-cold-load

arl-cold-load is an active cold load for IHP SG13G2. Its input port emits well below ambient noise temperature
at 1.4 GHz and serves as the cold calibration state of a radiometer receiver. A cascoded common-source
sg13_lv nMOS with inductive degeneration is biased and degenerated so that its optimum noise reflection lies
near S11*, and its drain sees a 50 ohm rppd load. A mode pin selects either that cold state or a passive 50 ohm
ambient termination. A bias mirror with a 4-bit trim, a window comparator and a self-test sequencer serve the
production tester.

```
 rfin ──┬── acl_match ── gate ── acl_core: core + cascode ── drain ── acl_load (50 ohm) ── vdd
        │  (Cblk, Cp, Lg,           │ Ls        bias mirror, trim DAC, Rb, precharge
        │   Rs + Llf)               vss         S1 (gate), S2 + Ramb (port), replica, ladder mirror
        │                                           │ rep, lad
        └── S2 + Ramb (ambient)                 acl_window ── hi, lo ── acl_seq ── busy, pass, fault2..0
                                                    ▲ clk_cmp (gated)            ▲ clk, rst_n, start, mode
```

## Results at the typical corner

Every figure below is from the schematic (no layout is drawn yet), at tt, 1.20 V and 27 C, from
`signoff sim signoff/arl_cold_load.toml BENCH --corner typ` on the circuit of this commit. The edges figures
are from the 30 mismatch samples of `signoff run signoff/arl_cold_load.toml` on the same circuit.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Te, worst over 1.35 to 1.45 GHz | 73.5 K (code 9) | 210 K | rf |
| S11 cold, worst in band | -24.6 dB | -12 dB | rf |
| S11 ambient, worst in band | -16.8 dB | -12 dB | rf |
| mu, least over 0.1 to 10 GHz and all 16 codes | 1.149 | at least 1 | stability |
| Gamma_in with the load, most over 0.1 to 10 GHz | 0.9905 | below 1 | stability |
| Te spread over 1.08 to 1.32 V | 2.5 K | 20 K | supply |
| upper window edge, mean plus and minus 3 sigma of 30 samples | 13.0 to 18.1% | 7 to 23% | edges |
| lower window edge, mean plus and minus 3 sigma of 30 samples | -17.8 to -11.7% | -23 to -7% | edges |
| supply current, largest state (cold, self-test running) | 9.35 mA | 14 mA | selftest |
| self-test from mode = 0 at code 8 | pass, code 0 | pass, code 0 | selftest |
| abs(Gamma_opt - S11*) at 1.4 GHz | 0.239 | (reported) | noise_match |

abs(Gamma_opt - S11*) is not yet near zero. Ways to close it are in the design notes. The other corners and the
open items are listed by `signoff run` and in signoff/pending.

## Blocks

| Cell | File | Contents |
|---|---|---|
| acl_match | spice/acl_match.spice | DC block, shunt Cp, series Lg, low-frequency shunt Rs + Llf |
| acl_core | spice/acl_core.spice | core and cascode, cascode-node damping, bias mirror with trim DAC, Rb with precharge, replica, ladder mirror, S1, S2 and Ramb |
| acl_load | spice/acl_load.spice | 50 ohm rppd drain load and decoupling |
| acl_window | spice/acl_window.spice | Rrep, 23-unit ladder, preamplifiers, two StrongARM comparators with latches |
| acl_seq | rtl/acl_seq.sv | self-test sequencer, synthesised onto sg13g2_stdcell by rtl/acl_seq.tcl |
| acl_inductor | spice/acl_inductor.spice | lumped inductor, Q = 15 at 1.4 GHz |
| acl_top | spice/acl_top.spice | the blocks above with Ls |

The self-test is run by the tester at code 8. It checks the replica current against edges at 0.85 and 1.15 of
the target current in the cold state, and expects the replica below the low edge in the ambient state. The
fault code is fault0 (cold below the low edge), fault1 (cold above the high edge) and fault2 (ambient not low
with hi clear).

## Set-up

The sign-off tool `signoff` must be on the PATH, with the kit under $PDK_ROOT, and ngspice, Yosys and Icarus
Verilog installed. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off.

    .ci/run                     # build, tests, sign-off of every configuration and the open items
    make seq && make test       # the sequencer netlist and the tests alone

`make noise`, `make sparams`, `make match` and `make selftest` run the rf, stability, noise_match and selftest benches at one corner
(CORNER=typ by default) and print their figures. Design notes are in doc/design_notes.md and the review table
in doc/design_review.rst.
