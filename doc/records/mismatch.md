# Mismatch records

CI holds the charge and residual rows on ten fixed-seed mismatch samples at tt. Two make targets, outside CI, run more samples and the other corners:

| target | what it runs | runs in |
|---|---|---|
| `make charge-samples-100` | charge bench, 100 samples at tt | build/records/charge-samples-100 |
| `make mismatch-corners` | charge bench, then residual bench, 10 samples each at ss_cold and ff_hot | build/records/mismatch-corners-charge, build/records/mismatch-corners-residual |
| `make drift-crossings` | residual bench (rows drift and residual with 10 samples, drift_corners and residual_corners nominal) at the four crossings of benches/crossings.toml | build/records/drift-crossings |

Each charge run calibrates and integrates at three bias levels (about 140 nA, the bolometer's own bias of 201 to 219 nA, and 260 nA), and signoff judges every printed error_pct against the 3% limit. The tables give the charge error signed (the charge over 5 pC, less one), with its mean, standard deviation and extremes over the samples.

The runs were made twice on copies of the working tree on top of commit 9346d3e, before its changes were committed: sink legs of six triode devices with one W=4 L=20 mirror device in the unit and one W=5 L=20 in the column reference, vsref 2.8 V, vnc 2.2 V, the shared bench lines and the three-level charge bench. The first set simulates the schematic netlists of the leaf cells. The second, made later once the unit's layout key was in `signoff/penbolo.toml`, simulates the readout unit extracted (capacitance only) from the layout that `layout/readout_unit.tcl` then drew, with the column blocks on their schematics. That layout's DRC and LVS were not checked in these runs. For the second set the block benches set `rshunt=1e16`, without which the extracted unit's first operating points did not converge at -20 C (readout unit design notes, "Operating point of the extracted unit at -20 C"). Each command was `make -f Makefile -f records.mk TARGET` in the copy.


## Charge, 100 samples at tt, schematic

`make charge-samples-100`, 5.1 minutes on two cores. Row charge met: worst 1.79% (sample 56, at 260 nA) against 3%.

| bias level | mean | sigma | lowest | highest | column charge, range | follower gain |
|---|---|---|---|---|---|---|
| 140 nA | +0.08% | 0.30% | -0.77% | +0.80% | -1.17 to +0.41% | 0.9960 to 0.9962 |
| own, 209 to 211 nA | +0.99% | 0.24% | +0.30% | +1.56% | -0.10 to +1.15% | 0.9960 to 0.9962 |
| 260 nA | +1.29% | 0.21% | +0.70% | +1.79% | +0.29 to +1.39% | 0.9959 to 0.9961 |

The spread is 0.21 to 0.30% sigma, or 0.6 to 0.9% at three sigma. The mean rises by about 1.2% from 140 to 260 nA, and by 1.0 and 1.1% at ss_cold and ff_hot below.

## Charge, 10 samples at ss_cold and ff_hot, schematic

`make mismatch-corners`, charge part, 1.1 minutes on two cores. Row charge met: worst 1.96% (ss_cold sample 8, at 260 nA) against 3%.

| corner | bias level | mean | sigma | lowest | highest | column charge, range |
|---|---|---|---|---|---|---|
| ss_cold | 140 nA | +0.59% | 0.35% | -0.01% | +1.16% | -0.31 to +0.85% |
| ss_cold | own, 202 to 203 nA | +1.30% | 0.28% | +0.81% | +1.76% | +0.50 to +1.45% |
| ss_cold | 260 nA | +1.57% | 0.23% | +1.15% | +1.96% | +0.84 to +1.64% |
| ff_hot | 140 nA | -0.47% | 0.31% | -0.98% | +0.03% | -1.51 to -0.52% |
| ff_hot | own, 218 to 219 nA | +0.47% | 0.23% | +0.08% | +0.85% | -0.48 to +0.28% |
| ff_hot | 260 nA | +0.68% | 0.21% | +0.29% | +1.04% | -0.28 to +0.47% |

The follower's gain was 0.9969 to 0.9970 at ss_cold and 0.9942 to 0.9947 at ff_hot.

## Residual, 10 samples at ss_cold and ff_hot, schematic

`make mismatch-corners`, residual part, 3.5 minutes on two cores. The residual bench then took its codes from a floor search on the transistors, not from the model, which does not exist yet.

| corner | error_pct, lowest to highest | drift_pct, lowest to highest |
|---|---|---|
| ss_cold | 0.038 to 0.129% | 0.222 to 0.307% |
| ff_hot | 0.020 to 0.120% | 0.258 to 0.402% |

Rows residual and drift met at both corners: worst 0.129% (ss_cold sample 4) and 0.402% (ff_hot sample 3) against 0.5%.

## Charge, 100 samples at tt, extracted unit

`make charge-samples-100`, 7.2 minutes on two cores. Row charge met: worst 1.43% (sample 45, at 140 nA) against 3%.

| bias level | mean | sigma | lowest | highest | column charge, range | follower gain |
|---|---|---|---|---|---|---|
| 140 nA | -0.89% | 0.31% | -1.43% | -0.13% | -1.82 to -0.52% | 0.9960 to 0.9962 |
| own, 210 to 211 nA | 0.00% | 0.24% | -0.43% | +0.60% | -0.83 to +0.20% | 0.9959 to 0.9962 |
| 260 nA | +0.30% | 0.21% | -0.07% | +0.82% | -0.48 to +0.42% | 0.9959 to 0.9961 |

The extracted unit gives about 1% less charge than the schematic at every level, with the same spread.

## Charge, 10 samples at ss_cold and ff_hot, extracted unit

`make mismatch-corners`, charge part, 1.6 minutes on two cores. Row charge met: worst 2.04% (ff_hot sample 2, at 140 nA) against 3%.

| corner | bias level | mean | sigma | lowest | highest | column charge, range |
|---|---|---|---|---|---|---|
| ss_cold | 140 nA | -0.28% | 0.44% | -0.87% | +0.48% | -1.16 to +0.17% |
| ss_cold | own, 201 to 203 nA | +0.41% | 0.35% | -0.07% | +1.03% | -0.37 to +0.72% |
| ss_cold | 260 nA | +0.67% | 0.30% | +0.25% | +1.20% | -0.06 to +0.88% |
| ff_hot | 140 nA | -1.55% | 0.37% | -2.04% | -0.90% | -2.55 to -1.45% |
| ff_hot | own, 218 to 219 nA | -0.64% | 0.29% | -1.01% | -0.12% | -1.55 to -0.68% |
| ff_hot | 260 nA | -0.42% | 0.26% | -0.77% | +0.03% | -1.32 to -0.53% |

At ff_hot and 140 nA the charge at the column line reaches -2.55%, 0.45% inside the 3% that the row holds the integration node's charge to. The follower's gain was 0.9969 to 0.9970 at ss_cold and 0.9943 to 0.9948 at ff_hot. Two ss_cold samples needed ngspice's fallback to true gmin stepping for one operating point each, which then converged.

## Residual, 10 samples at ss_cold and ff_hot, extracted unit

`make mismatch-corners`, residual part, 6.3 minutes on two cores. The residual bench does not set `rshunt`. At ss_cold the operating points of its search did not converge on the extracted unit, every search ended hundreds of codes off, and rows residual and drift were missed in all ten samples. The target then exits with an error.

| corner | error_pct, lowest to highest | drift_pct, lowest to highest |
|---|---|---|
| ss_cold | **3.03 to 3.10%** | **2.93 to 3.00%** |
| ff_hot | 0.022 to 0.124% | 0.271 to 0.415% |

The same bench with `rshunt=1e16` added to the `[spice]` options of a scratch copy of `signoff/penbolo.toml` (`signoff sim COPY residual --corner ss_cold,ff_hot --samples 10`, 4.4 minutes on two cores) met both rows at both corners:

| corner | error_pct, lowest to highest | drift_pct, lowest to highest |
|---|---|---|
| ss_cold | 0.030 to 0.145% | 0.222 to 0.353% |
| ff_hot | 0.022 to 0.115% | 0.271 to 0.415% |

## All three targets on commit d16a762

Commit d16a762 in a clean clone, with the unit extracted from its layout and `rshunt=1e16` in the configuration's simulator options. Command `make RECORD_JOBS=6 crossings charge-samples-100 mismatch-corners`, 5.2 minutes on six cores for the three targets.

| target | row | worst | over |
|---|---|---|---|
| charge-samples-100 | charge | 1.43% (tt sample 45) | 300 values, three bias levels of 100 samples |
| mismatch-corners | charge | 2.04% (ff_hot sample 2) | 60 values |
| mismatch-corners | residual | 0.145% (ss_cold sample 8) | 20 values |
| mismatch-corners | drift | 0.415% (ff_hot sample 8) | 20 values |

The charge figures are the extracted unit's of the tables above. The residual on the extracted unit ran 0.030 to 0.145% at ss_cold and 0.022 to 0.115% at ff_hot, and the drift 0.222 to 0.353% at ss_cold and 0.271 to 0.415% at ff_hot. The limits are 3% for the charge and 0.5% for the residual and the drift. Before `rshunt` was set, the first operating point of the extracted unit did not converge at -20 C and every ss_cold sample of the residual bench missed, at about 3%.

## Residual with the model's search, 10 samples at ss_cold and ff_hot, extracted unit

The residual bench is now a command bench: it fits the model at each corner and sample, searches on it, and
reads the residual as the reset level's current with the node held (doc/notes/model.md). Its part of
`make mismatch-corners` was run alone on commit fa74616 in the working tree (uncommitted: documents only):
`signoff sim signoff/penbolo.toml residual --corner ss_cold,ff_hot --samples 10 -j 6 --out
build/records/mismatch-corners-residual`, 23 s on six cores.

| corner | error_pct, lowest to highest | drift_pct, lowest to highest |
|---|---|---|
| ss_cold | 0.045 to 0.175% | 0.272 to 0.358% |
| ff_hot | 0.048 to 0.184% | 0.362 to 0.483% |

Rows residual and drift met at both corners: worst 0.184% (ff_hot sample 10) and 0.483% (ff_hot sample 6)
against 0.5%. The drift after the model's search, read with the node held, runs higher at ff_hot than the
floor search's frame reading above (0.415%): 0.017% of margin is left in that sample.

## Drift at the crossings, 10 samples, schematic

The drift row with ten mismatch samples at each crossing of the ranges (Crossing runs), before and after the reference leg of the second attempt in the design note "Tracking a common drift". Both simulate the schematic netlists of the readout unit (with its clamp) and the column reference; the unit's layout could not be extracted at the time (its port vcl had no label yet).

After: commit b03a8b1 (five reference triode devices at vsref 2.55 V, mirror W=4.5), `make drift-crossings RECORD_FLAGS=--schematic`, 2.3 minutes on two cores. Before: commit 6dcee11 in a copy of the tree, `signoff sim benches/crossings.toml residual --corner tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_low_supply,ss_hot_low_supply,ff_cold_high_rc --schematic --samples 10 -j 2`.

| corner | drift_pct over 10 samples, before | samples over 0.5%, before | drift_pct nominal, before | drift_pct over 10 samples, after | samples over 0.5%, after | drift_pct nominal, after |
|---|---|---|---|---|---|---|
| ss_cold_low_rc | 0.241 to 0.360% | 0 | 0.298% | 0.250 to 0.356% | 0 | 0.319% |
| ff_hot_low_supply | 0.315 to 0.485% | 0 | 0.359% | 0.286 to 0.408% | 0 | 0.410% |
| ss_hot_low_supply | 0.416 to **0.571%** | **4** | **0.518%** | 0.358 to 0.481% | 0 | 0.368% |
| ff_cold_high_rc | 0.226 to 0.382% | 0 | 0.242% | 0.207 to 0.366% | 0 | 0.328% |
| tt | 0.283 to 0.415% | 0 | 0.321% | 0.260 to 0.383% | 0 | 0.292% |
| ss_cold | 0.255 to 0.357% | 0 | 0.295% | 0.248 to 0.353% | 0 | 0.316% |
| ff_hot | 0.307 to **0.525%** | **1** | 0.472% | 0.278 to 0.431% | 0 | 0.329% |

The tt, ss_cold and ff_hot rows after the change come from `signoff sim signoff/penbolo.toml residual --corner tt,ss_cold,ff_hot --schematic -j 2` on the same tree (1.6 minutes). Each worst is the drift at 140 nA, where the sink follows the drift short and the floor search's residual adds to it. After the change rows drift, drift_corners, residual and residual_corners are met at every corner and crossing; the worst drift is 0.481% (ss_hot_low_supply sample 4, 140 nA), 0.019% inside the 0.5% limit, and the worst residual 0.186% (ff_hot sample 5). Before, the drift row missed at ss_hot_low_supply (nominal and four samples) and in one ff_hot sample. The analysis and the levers left are in the design note "Tracking a common drift", "Attempt 2: the reference leg re-centred".

## All four targets on commit 36b55e2, extracted unit

Commit 36b55e2 with every change of the array element in: reset level 2.0 V, vnc 1.8 V, the clamp at vcl 1.88 V, the mirror output at W=6.25, the reference leg of the drift note's second attempt, and the unit drawn to tile. The readout unit is simulated from its extracted layout (capacitance only) and the column blocks from their schematics, and every charge figure is the column line's step times C_INT. Each command was `make TARGET RECORD_JOBS=8` in the work tree, whose only change from the commit was in the design review document.

| target | time | row figures, worst | samples over the limit |
|---|---|---|---|
| `make charge-samples-100` | 2.3 min | charge 1.240% (tt sample 80), column charge 4.938 to 5.038 pC over the three bias levels | 0 of 300 runs |
| `make mismatch-corners` | 1.0 min | charge 1.076% at ss_cold, 1.636% at ff_hot (sample 3); residual 0.136% at ss_cold, 0.157% at ff_hot; drift 0.305% at ss_cold, 0.413% at ff_hot (sample 6) | none |
| `make drift-crossings` | 0.7 min | see the table below | none |

| crossing | drift_pct over 10 samples | drift_pct nominal | error_pct (residual) over 10 samples |
|---|---|---|---|
| ss_cold_low_rc | 0.268 to 0.307% | 0.288% | 0.053 to 0.139% |
| ff_hot_low_supply | 0.291 to 0.387% | 0.254% | 0.047 to 0.162% |
| ss_hot_low_supply | 0.337 to 0.404% | 0.370% | 0.062 to 0.163% |
| ff_cold_high_rc | 0.215 to 0.300% | 0.290% | 0.049 to 0.170% |

Every row is met in every sample. On the extracted unit the drift at ss_hot_low_supply reads 0.404% at worst, against 0.481% on the schematic of commit b03a8b1 (previous section), which ran before the reset level and vnc moved.
