# arl-cold-load

arl-cold-load is an active cold load for IHP SG13G2. Its input port emits well below ambient noise temperature
at 1.4 GHz and serves as the cold calibration state of a radiometer receiver. A cascoded common-source
sg13_lv nMOS with inductive degeneration is biased and degenerated so that its optimum noise reflection equals
S11*, and its drain sees a 50 ohm rppd load. A mode switch selects either that cold state or a passive 50 ohm
ambient termination. A bias mirror with a 4-bit trim, a window comparator and a self-test sequencer serve the
production tester.

```
 rfin ── acl_match ── gate ── acl_core (core, cascode, bias, trim, replica, S1, S2) ── drain ── acl_load ── vdd
                                  │ rep, lad
                             acl_window ── hi, lo ── acl_seq ── busy, pass, fault2..0
```

## Results at the typical corner

Each figure is from the schematic, run with `signoff sim signoff/arl_cold_load.toml BENCH --corner typ`.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Te, worst over 1.35 to 1.45 GHz | 70.6 K | 210 K | rf |
| S11 cold, worst in band | -25.7 dB | -12 dB | rf |
| S11 ambient, worst in band | -14.4 dB | -12 dB | rf |
| trim code found at 27 C and 1.20 V | 8 | | rf |
| mu, least over 0.1 to 10 GHz and every code | 0.83 (missed) | above 1 | stability |
| Gamma_in, most over 0.1 to 10 GHz | 0.990 | below 1 | stability |

The supply, edges and selftest figures and abs(Gamma_opt - S11*) are not measured yet. signoff/pending
lists every open row.

## Set-up

The sign-off tool `signoff` must be on the PATH, with the kit under $PDK_ROOT. Only a last line of
SIGNOFF PASS is signed off.

    .ci/run                   # build, tests, sign-off and the open items
    python3 -m pytest tests   # the tests alone (after yosys -c rtl/acl_seq.tcl)
