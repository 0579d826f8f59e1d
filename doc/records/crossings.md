# Crossing runs

The locked limits judge every row at three corners: tt, ss_cold (4.5 V, -20 C, high passives) and ff_hot (5.5 V, 70 C, low passives). The specification's ranges also allow the crossings below, where process, supply, temperature and passives pull against each other. `make crossings` runs the shortest bench of each block once at each crossing, outside CI. Its configuration, `benches/crossings.toml`, includes `signoff/penbolo.toml` and adds the four corners. It sits outside `signoff/` because CI runs every configuration there. Runs land in `build/records/crossings`.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 4.5 V | -20 C | low |
| ff_hot_low_supply | ff | 4.5 V | 70 C | low |
| ss_hot_low_supply | ss | 4.5 V | 70 C | high |
| ff_cold_high_rc | ff | 5.5 V | -20 C | high |

| block | bench | figures |
|---|---|---|
| readout unit | charge | error_pct at about 140 nA, the bolometer's own bias and 260 nA, with the charge at the column line and the follower's gain |
| readout unit | range | range_pct at about 140 nA, the bolometer's own bias and 260 nA, with the node's figure, the lowest node level of the -2 nA frame and the highest of the +5 nA frame |
| readout unit | swing | swing_v, inl_pct |
| column reference | suppression | sink_min_na, sink_max_na |
| column comparator | comparator | cmp_pos_ok, cmp_neg_ok, cmp_rail_ok, cmp_scan_ok, cmp_trip_mv, delays |

The charge row carries mismatch samples, so `--samples 0` leaves it out of signoff's judgement. The tables give the charge error signed (the charge over 5 pC, less one), and compare its magnitude, the printed error_pct, with the specification's 3% limit. The comparator has no row of its own and is judged by its own checks (each `_ok` is 1 when met). Runs A and B simulate the schematic netlists of the three leaf cells. Run C simulates the readout unit extracted from its layout, with the column blocks on their schematics.

## Run A: commit 9346d3e

Schematics and bench levels of commit 9346d3e (sink legs of twelve triode devices, vsref 2.9 V, vnc 2.4 V), with this record's benches (charge at three bias levels, the shared bench lines, the reference MIMs). Command `make -f Makefile -f records.mk crossings` in a copy of that tree.

| crossing | charge error at 140 nA / own / 260 nA | column charge, worst | follower gain | swing | INL | sink at code 0 / 1023 | comparator |
|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | +0.45 / +1.15 / +1.39% | +1.08% | 0.9970 | 1.724 V | 0.017% | 61.1 / 300.9 nA | all ok, trip -0.125 mV, 107 to 109 ns |
| ff_hot_low_supply | -0.35 / +0.39 / +0.50% | -0.70% | 0.9965 | 1.721 V | 0.045% | 71.2 / 325.9 nA | all ok, trip -0.125 mV, 98 to 99 ns |
| ss_hot_low_supply | **-1.16 / -2.20 / -3.61%** | -3.96% | 0.9964 | 1.347 V | **0.397%** | 50.5 / 312.3 nA | all ok, trip -0.125 mV, 121 to 124 ns |
| ff_cold_high_rc | +0.08 / +0.60 / +0.74% | -0.46% | 0.9945 | 1.377 V | 0.018% | 83.7 / 292.6 nA | all ok, trip -0.375 mV, 81 ns |

At ss_hot_low_supply the charge at 260 nA misses the 3% limit, and the INL is ten to twenty times that of the other crossings. The cause (the reference leg's triode stack saturating below the blind bolometer's current, which rails VBN and leaves every sink mirror in triode) and its fix are in the readout unit's design notes under "Sink legs out of headroom at slow process and 70 C". Every other row is met at every crossing.

## Run B: working tree with the new sink legs

The working tree on top of commit 9346d3e, before these changes were committed: sink legs of six triode devices with one W=4 L=20 mirror device in the unit and one W=5 L=20 in the column reference, vsref 2.8 V, vnc 2.2 V, and the same benches. Command `make -f Makefile -f records.mk crossings` in a copy of that tree.

| crossing | charge error at 140 nA / own / 260 nA | column charge, worst | follower gain | swing | INL | sink at code 0 / 1023 | comparator |
|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | +0.46 / +1.17 / +1.42% | +1.11% | 0.9970 | 1.713 V | 0.021% | 90.5 / 284.4 nA | all ok, trip -0.125 mV, 107 to 109 ns |
| ff_hot_low_supply | -0.27 / +0.85 / +1.16% | +0.80% | 0.9965 | 1.728 V | 0.015% | 107.7 / 302.1 nA | all ok, trip -0.125 mV, 98 to 99 ns |
| ss_hot_low_supply | -0.18 / +0.86 / +1.20% | +0.84% | 0.9965 | 1.354 V | 0.013% | 92.0 / 309.6 nA | all ok, trip -0.125 mV, 121 to 124 ns |
| ff_cold_high_rc | +0.05 / +0.61 / +0.68% | -0.51% | 0.9945 | 1.380 V | 0.017% | 103.6 / 280.9 nA | all ok, trip -0.375 mV, 81 ns |

Every row is met at every crossing: charge errors of at most 1.42% against 3%, swing at least 1.354 V against 1.2 V, INL at most 0.021% against 1%, and the sink range from at most 107.7 nA to at least 280.9 nA against 140 and 260 nA. The narrowest margin is the sink at code 1023 at ff_cold_high_rc, 5.9 nA above the 275 nA that the design allows for the mirrored current with mismatch. The comparator passes its own checks at every crossing. The whole run took 1.2 minutes on two cores.

## Run C: working tree with the drawn readout unit

The same working tree as run B, later, with the unit's layout key in `signoff/penbolo.toml`, so signoff simulated the unit extracted (capacitance only) from the layout that `layout/readout_unit.tcl` then drew. The column reference and the comparator stayed schematic. This run did not check that layout's DRC or LVS. The block benches set `rshunt=1e16` by then, because without it the first operating points of the extracted unit did not converge at the cold crossings (readout unit design notes, "Operating point of the extracted unit at -20 C"); every operating point of this run converged. Command `make -f Makefile -f records.mk crossings` in a copy of that tree.

| crossing | charge error at 140 nA / own / 260 nA | column charge, worst | follower gain | swing | INL | sink at code 0 / 1023 | comparator |
|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | -0.66 / +0.04 / +0.29% | -0.96% | 0.9970 | 1.699 V | 0.020% | 90.5 / 285.1 nA | all ok, trip -0.125 mV, 107 to 109 ns |
| ff_hot_low_supply | -1.38 / -0.28 / +0.03% | -1.72% | 0.9965 | 1.722 V | 0.015% | 107.8 / 302.7 nA | all ok, trip -0.125 mV, 98 to 99 ns |
| ss_hot_low_supply | -1.07 / -0.03 / +0.30% | -1.42% | 0.9964 | 1.389 V | 0.013% | 92.0 / 310.1 nA | all ok, trip -0.125 mV, 121 to 124 ns |
| ff_cold_high_rc | -0.84 / -0.27 / -0.16% | -1.39% | 0.9945 | 1.373 V | 0.024% | 103.7 / 281.7 nA | all ok, trip -0.375 mV, 81 ns |

Every row is met at every crossing. The extracted unit gives 0.8 to 1.1% less charge than run B's schematic at every bias level, and the same follower gain. The run took 1.2 minutes on two cores.

## Run D: commit d16a762

Commit d16a762 in a clean clone, with the unit extracted from its layout and the column blocks on their schematics. The configuration's own charge row carries mismatch samples, which `--samples 0` leaves out, so this run added a nominal charge row to `benches/crossings.toml`. That row has since been dropped, because the row charge_corners of `signoff/penbolo.toml` (commit ae2a595) runs the same bench nominal at every corner, the crossings included. Command `make RECORD_JOBS=6 crossings`, 47 s on six cores. The run also repeats the rows at 70 C on 4.5 V at each crossing's process and passives.

Every figure of run C's table came out the same to the digits printed there, and every row is met at every crossing: the worst charge error is 1.38% (ff_hot_low_supply, 140 nA), the lowest swing 1.373 V, the largest INL 0.024%, and the sink range at most 107.8 nA at code 0 and at least 281.7 nA at code 1023. The comparator passes its own checks at every crossing.

## Run E: commit 6c51449, with the bipolar range

Commit 6c51449 in its worktree: reset level 2.0 V, vnc 1.8 V, the clamp at vcl 1.9 V, and the range bench added to the target. The readout unit's layout was being redrawn with the clamp, so this run simulated the schematic netlists of all three leaf cells. Command `make crossings CROSSING_FLAGS=--schematic`, 2.2 minutes on two cores.

| crossing | range at 140 nA / own / 260 nA | range at the node, worst | -2 nA node, lowest | +5 nA node, highest | -2 nA column line, lowest |
|---|---|---|---|---|---|
| ss_cold_low_rc | 0.224 / 0.300 / 0.432% | 0.494% | 1.322 V | 3.759 V | 0.372 V |
| ff_hot_low_supply | 0.099 / 0.183 / 0.205% | 0.239% | 1.330 V | 3.738 V | 0.556 V |
| ss_hot_low_supply | 0.048 / 0.036 / 0.044% | 0.008% | 1.452 V | 3.358 V | 0.600 V |
| ff_cold_high_rc | 0.316 / 0.357 / 0.439% | 0.251% | 1.464 V | 3.390 V | 0.594 V |

| crossing | charge error at 140 nA / own / 260 nA | column charge, worst | follower gain | swing | INL | sink at code 0 / 1023 | comparator |
|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | -0.33 / +0.17 / +0.10% | -0.61% | 0.9971 | 1.708 V | 0.565% | 90.5 / 284.3 nA | all ok, trip -0.125 mV, 107 to 109 ns |
| ff_hot_low_supply | -0.75 / +0.13 / +0.33% | -1.11% | 0.9964 | 1.727 V | 0.438% | 107.7 / 301.9 nA | all ok, trip -0.125 mV, 98 to 99 ns |
| ss_hot_low_supply | -0.39 / +0.48 / +0.66% | -0.72% | 0.9967 | 1.354 V | 0.135% | 92.1 / 308.8 nA | all ok, trip -0.125 mV, 121 to 124 ns |
| ff_cold_high_rc | +0.26 / +0.93 / +1.17% | +0.81% | 0.9964 | 1.385 V | 0.124% | 103.6 / 280.8 nA | all ok, trip -0.375 mV, 81 ns |

Every row is met at every crossing. The range row's worst is 0.439% against 1% (ff_cold_high_rc, 260 nA). The INL is now 0.12 to 0.57%, against at most 0.024% in run D: with vnc at 1.8 V the sink cascode's drain sits about 2.8 V above its source at the top of the swing, and its impact ionization current grows there (readout unit design notes, "INL from the sink cascode at the lower vnc").

## Run F: commit d882747, the clamp's gate at 1.88 V

Commit d882747 in its worktree, the same as run E but with vcl at 1.88 V instead of 1.9 V, on the schematic netlists of all three leaf cells for the same reason. Command `make crossings CROSSING_FLAGS=--schematic`, 2.4 minutes on two cores.

Every figure of run E came out the same to the digits printed there except the range at ff_hot_low_supply, 0.104 / 0.192 / 0.218% at 140 nA / own / 260 nA (0.251% at the node). Every row is met at every crossing; the range row's worst stays 0.439% (ff_cold_high_rc, 260 nA).

The column bench, run once at the crossings (`signoff sim benches/crossings.toml column --corner ss_cold_low_rc,ff_hot_low_supply,ss_hot_low_supply,ff_cold_high_rc --schematic --samples 0 -j 2`, not part of the target), gave a crosstalk of 0.0019, 0.0016, 0.0057 and 0.0006% of 5 pC at the four crossings, against at most 0.1%, with the neighbour's node at -5 nA held at 0.88 V or more.

## Run G: commit 3b68bf9, the array element extracted

Commit 3b68bf9 with only the record documents changed in the work tree: reset level 2.0 V, vnc 1.8 V, the clamp at vcl 1.88 V, the mirror output at W=6.25, the reference leg of the drift note's second attempt (five triode devices at vsref 2.55 V, mirror W=4.5), and the unit drawn to tile. The readout unit is simulated from its extracted layout (capacitance only), the column blocks from their schematics. The target now runs the column bench too. Command `make crossings RECORD_JOBS=4`, 2.5 minutes (the flag that runs the schematics is now RECORD_FLAGS).

| crossing | range at the column, worst of 140 nA / own / 260 nA | -2 nA node, lowest | +5 nA node, highest | -2 nA column line, lowest | crosstalk | neighbour's node at -5 nA, lowest | victim's dark level with the neighbour parking |
|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | 0.426% | 1.331 V | 3.764 V | 0.380 V | 0.0122% | 0.880 V | +0.242% of 5 pC |
| ff_hot_low_supply | 0.195% | 1.325 V | 3.728 V | 0.550 V | 0.0112% | 1.081 V | +0.231% |
| ss_hot_low_supply | 0.032% | 1.450 V | 3.398 V | 0.597 V | 0.0158% | 1.018 V | +0.347% |
| ff_cold_high_rc | 0.455% | 1.456 V | 3.397 V | 0.586 V | 0.0118% | 0.945 V | +0.173% |

| crossing | column charge, 140 nA to 260 nA | follower gain | swing | INL | sink at code 0 / 1023 | comparator |
|---|---|---|---|---|---|---|
| ss_cold_low_rc | 4.953 to 4.977 pC | 0.9971 | 1.715 V | 0.545% | 89.4 / 279.5 nA | all ok, trip -0.125 mV, 107 to 109 ns |
| ff_hot_low_supply | 4.933 to 4.984 pC | 0.9964 | 1.723 V | 0.394% | 105.6 / 293.2 nA | all ok, trip -0.125 mV, 98 to 99 ns |
| ss_hot_low_supply | 4.963 to 5.017 pC | 0.9967 | 1.352 V | 0.113% | 91.1 / 301.9 nA | all ok, trip -0.125 mV, 121 to 124 ns |
| ff_cold_high_rc | 4.992 to 5.036 pC | 0.9964 | 1.367 V | 0.183% | 102.1 / 275.5 nA | all ok, trip -0.375 mV, 81 ns |

Every row is met at every crossing. The worst charge error is 1.50% (ss_cold_low_rc at 70 C on 4.5 V, row charge_hot_low_supply), the range's 0.455% (ff_cold_high_rc), the crosstalk's 0.0158% against 0.1%, and the INL's 0.545% against 1%. The sink at code 1023 is 275.5 nA at ff_cold_high_rc, just above the 275 nA that the plan keeps for a 260 nA bolometer's mirrored current with mismatch; with the mirror at 1.04 times the bias that current is 271 nA nominal. The parking figure is printed, not judged: it repeats in every frame and joins the dark level, and the victim's charge moves by at most 0.021% of 5 pC with the neighbour parking.
