# Crossings and mismatch

The sign-off corners pair slow transistors with slow passives at low supply and fast transistors with fast
passives at high supply. The specification's ranges (0 to 70 C, 1.08 to 1.32 V) allow other combinations, so
we run each block's shortest bench once at five crossings, and the edges bench with 30 mismatch samples at
slow_cold and fast_cold. None of these runs is part of CI.

Every figure below is from the final circuit of the drawn core. acl_core is its merged extraction
(build/extracted/acl_core_merged.spice, one multiplied device for each schematic transistor with Magic's capacitance), as the
sign-off configuration names it, and the other blocks are schematics with their estimated wire loads. The
tool's summary line calls such a run "on the schematic" because not every cell is extracted.

## Set-up

The runs go through crossings/arl_cold_load_crossings.toml. A configuration may not rename what it includes,
so `make crossings-base` writes a copy of signoff/arl_cold_load.toml without its name line to build/crossings,
and the crossings configuration includes that copy. The cells, benches and layout keys are therefore always
those of the sign-off configuration. The crossing corners are added to the locked ones. The file is kept out
of signoff/ because CI runs every configuration there in full.

| Corner | Process | Supply | Temperature | Passives | Crossing |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 V | 0 C | wcs | slow and cold at low supply (a locked corner) |
| fast_hot_low | ff | 1.08 V | 70 C | bcs | fast and hot at low supply |
| typ_hot_high | tt | 1.32 V | 70 C | typical | hot at high supply |
| slow_hot_bcs | ss | 1.08 V | 70 C | bcs | slow transistors against fast passives |
| fast_cold_wcs | ff | 1.32 V | 0 C | wcs | fast transistors against slow passives |

The two passive crossings keep the supply and temperature of the locked corner where their transistors bind,
and swap only the passives. For ss devices that is slow_hot, with the highest Te and the least headroom. For ff
devices it is fast_cold, with the most gain for the stability rows, the largest supply current and the largest
systematic replica error.

| Bench | Blocks | Figures |
|---|---|---|
| rf | match, core and load after the trim search | Te, S11 in both states |
| stability | cascode-node damping, every trim code | mu, Gamma_in |
| edges, nominal sample | window | both edges, replica error |
| selftest | sequencer and the whole circuit | pass, fault code, supply current |

Each case is one `signoff sim crossings/arl_cold_load_crossings.toml BENCH --corner CORNER --samples 0 -j 1
--out build/crossings/CORNER.BENCH`, with its log in build/crossings/CORNER.BENCH.log. `--samples 0` gives the
nominal run. The mismatch runs are `signoff sim crossings/arl_cold_load_crossings.toml edges --corner CORNER
--samples 30 -j 1 --out build/crossings/mismatch.CORNER` with the tool's fixed seeds, and
`python3 crossings/edge_margins.py` reads the 30 sample logs of each for the self-test margins.

| Target | Runs | Parallel runs |
|---|---|---|
| `make crossings` | the 20 crossing cases | CROSSING_JOBS, default 3 |
| `make mismatch` | a sampled run at each of the four corners, then the margins | MISMATCH_JOBS, default 2 |
| `make crossings-mismatch` | both sets on one pool, the sampled runs first | CROSSING_JOBS |

The figures below come from one `make crossings-mismatch` (22 runs, 123 CPU minutes, 41 minutes on three
cores). It exits with an error because the margins script found a margin below 4 sigma.

## Crossings

Verdicts for rf, stability and selftest are the row lines that `signoff sim` prints. Every binding row was met
at every crossing. The supply current row belongs to the typical corner alone, so the selftest's current is
only compared with the same 14 mA here.

| rf | Trim code | Te, worst in band | S11 cold | S11 ambient | Ambient Te above physical |
|---|---|---|---|---|---|
| slow_cold | 5 | 68.4 K | -28.1 dB | -27.4 dB | 0.91 K |
| fast_hot_low | 9 | 87.8 K | -24.8 dB | -25.7 dB | 1.66 K |
| typ_hot_high | 8 | 85.7 K | -25.0 dB | -27.2 dB | 1.04 K |
| slow_hot_bcs | 4 | 88.8 K | -23.0 dB | -26.4 dB | 1.74 K |
| fast_cold_wcs | 15 | 64.9 K | -28.2 dB | -29.1 dB | 0.58 K |
| limit | | 210 K | -12 dB | -12 dB | |

| stability | mu, least | Gamma_in, most | Drain current, port against load |
|---|---|---|---|
| slow_cold | 1.069 at 10 GHz | 0.943 at 10 GHz | 0.20% |
| fast_hot_low | 1.095 at 10 GHz | 0.935 at 10 GHz | 0.34% |
| typ_hot_high | 1.084 at 10 GHz | 0.938 at 10 GHz | 0.04% |
| slow_hot_bcs | 1.091 at 10 GHz | 0.934 at 10 GHz | 0.35% |
| fast_cold_wcs | 1.073 at 10 GHz | 0.943 at 10 GHz | 0.15% |
| limit | above 1 | below 1 | 5% |

The edge rows are statistics over mismatch samples, so a nominal run has no row verdict. Every nominal edge
below lies well inside the rows' bounds (7 to 23% and -23 to -7%).

| edges, nominal | Upper edge | Lower edge | Replica error | Upper margin | Lower margin |
|---|---|---|---|---|---|
| slow_cold | 14.9% | -15.1% | -0.48% | 15.4% | 14.6% |
| fast_hot_low | 15.9% | -14.6% | -2.36% | 18.2% | 12.3% |
| typ_hot_high | 15.9% | -14.6% | -0.21% | 16.1% | 14.4% |
| slow_hot_bcs | 15.4% | -14.6% | -0.14% | 15.5% | 14.5% |
| fast_cold_wcs | 15.9% | -14.1% | 0.10% | 15.8% | 14.2% |

| selftest | pass | Fault code | Supply current | Gate residual |
|---|---|---|---|---|
| slow_cold | 1 | 0 | 8.74 mA | 0.005 mV |
| fast_hot_low | 1 | 0 | 8.97 mA | 0.242 mV |
| typ_hot_high | 1 | 0 | 9.22 mA | 0.022 mV |
| slow_hot_bcs | 1 | 0 | 8.90 mA | 0.031 mV |
| fast_cold_wcs | 1 | 0 | 9.13 mA | 0.079 mV |

The selftest deck takes the gate residual against the gate one cycle before the cold state ends, which is
six cycles after the first decision. At fast_hot_low the gate still moves by about 0.03 to 0.05 mV a cycle
then, with a time constant of about 10 cycles, and an exponential fitted to the last six cycles puts the gate
about 0.56 mV from its final value at the first decision. That is the slowest case we have seen, and it is
still within the 1 mV that the cold settle was chosen for.

## Mismatch at the corners

These runs are one `make budget mismatch MISMATCH_JOBS=2 MISMATCH_CORES=2` on a clean clone of commit
0e98d15 with an empty HOME, with both drawn cells extracted, Mref and the replica as 16 single-finger
instances each (doc/design_notes.md, "Replica sigma") and the edge search. They took 34 minutes and 125 CPU
minutes, mostly beside a CI run. The crossing tables above were run on earlier circuits and were not run again.

| 30 samples | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| upper edge, mean - 3 sigma to mean + 3 sigma | 12.42 to 17.52% | 12.21 to 16.98% | 11.89 to 16.99% | 12.67 to 18.21% |
| lower edge, mean - 3 sigma to mean + 3 sigma | -17.41 to -13.11% | -17.47 to -13.48% | -17.47 to -13.50% | -17.53 to -12.61% |
| replica error, mean (sigma) | 1.02% (2.76%) | 0.78% (2.70%) | 0.58% (2.88%) | 1.28% (2.79%) |
| upper margin, edge_high - rep_error, mean (sigma) | 13.95% (2.63%) | 13.82% (2.56%) | 13.86% (2.79%) | 14.17% (2.64%) |
| upper margin, mean/sigma | 5.31 | 5.39 | 4.97 | 5.37 |
| lower margin, rep_error - edge_low, mean (sigma) | 16.28% (2.62%) | 16.25% (2.54%) | 16.06% (2.75%) | 16.35% (2.66%) |
| lower margin, mean/sigma | 6.21 | 6.40 | 5.85 | 6.14 |

Both edge rows are met at every corner. The upper margin at slow_cold is just under the 5 sigma of the
margin target, and the other seven margins are over it. The typ column equals the CI run's 30 samples. The
replica's own error sets most of the margins' sigma (2.7 to 2.9% against 0.7 to 0.9% for the edges). A sigma
from 30 samples is known only to about 13% (1 sigma).

The configuration of the crossings takes the sign-off's rows, margin_high and margin_low among them, so the
slow_cold run exits non-zero on margin_high (sigma/mean 0.2012 against 0.2). In that run `make mismatch`
stopped before its margins script, and the table above is from `python3 crossings/edge_margins.py` run by hand
on the four run folders. The target now prints the margins after a missed row and still fails. An earlier `make mismatch` on commit 81947b1, with the edges still swept in 0.5% steps, gave 4.93 and
5.75 sigma at slow_cold and 5.56 and 5.99 sigma at fast_cold.

## Open points

- At fast_cold_wcs the trim search takes code 15, the top of the range, so that crossing has no trim left
  above it.
- The ambient state's Te is 1.04 to 1.74 K above the physical temperature at the 70 C crossings, more than the
  1 K expected of a passive termination. No row covers it.
- mu was least at 10 GHz at every crossing (1.069 at slow_cold) before the drain damping was added, and the
  crossings were not run again since.

Only the four benches above were run at the crossings. The supply, noise_match and model benches were not, and
the mismatch runs of the current circuit cover the four sign-off corners.
