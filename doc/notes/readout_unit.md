# Readout unit

The readout unit sits under a 2x2 group of bolometers. Each bolometer has an NMOS injection device with its gate at vinj, which holds the bolometer near 2.1 V. A PMOS series switch in the injection drain selects one bolometer at a time, and the four drains share the diode of a cascoded PMOS mirror. The mirror copies the selected bolometer's current onto the integration node nint, where the sink leg removes the bias. The sink's triode degeneration takes its gate from the hold node nhold, which a transmission gate samples from the VSupp line. C_INT integrates what is left, and a body-tied source follower drives the column line through a transmission gate when the row is selected. A clamp, an NMOS source follower from vdd with its gate at vcl, holds nint above the sink's knee when a scene far colder than the shutter drives the node down.

An idle switch holds nint at vrst while no bolometer is selected. Without it the sink pulls nint to 0 V between frames, and every reset then moves the sink mirror from triode to saturation and puts its channel charge on the shared VBN line (see the design failures below).

| port | function |
|---|---|
| vdd, vss | 5 V supply and ground |
| bol1 to bol4 | bolometer terminals |
| sel1 to sel4 | bolometer select, active high, at most one high |
| vinj | injection gate level |
| vpc, vnc | PMOS and NMOS cascode gate levels, vpc referred to vdd |
| vcl | clamp gate level |
| vbn | sink mirror gate, from the column reference |
| vsupp, supp | VSupp column line and its sample strobe |
| vrst, rst | reset level and reset strobe |
| rsel, col | row select and column line |

Benches probe the inner nets nint, nhold, ndiode (mirror gate) and nsrc (top of the triode stack).

## Sizes

| devices | size | reason |
|---|---|---|
| injection | W=4 L=1 | fixed for the channel, the column reference replicates it |
| select switch | PMOS W=2 L=0.5 | gate at 0 V and source near 3 V, so it drops under 1 mV and leaves the injection device its headroom |
| mirror input | 4 x W=6 L=20 in series | 480 um2, 0.43 V of overdrive at 215 nA, gm/I of 4.6 /V, so 12 mV um of threshold mismatch gives 1.06% of ratio at 3 sigma |
| mirror output | 4 x W=6.25 L=20 in series | width ratio 1.042, set with the charge and main benches on the extracted unit at the three corners, because the tiling layout put more wiring on nint and the charge is now read at the column line, after the follower gain of 0.994 to 0.997 |
| PMOS cascodes | W=4 L=8 | about 0.2 V saturation voltage, long enough to keep impact ionization out of the output current |
| sink leg | cascode W=2 L=4, mirror W=4 L=20, triode 6 x W=0.42 L=20 | about 0.35 V across the triode stack, so a common drift is followed alike over the code (see the drift note); the mirror keeps the old 80 um2 of gate on the column's VBN line |
| C_SUPP | MIM 22.4 x 22.4 um | 1.02 pF at tt |
| sample gate | NMOS and PMOS W=0.42 L=0.5 | equal overlap, so the strobe edges nearly cancel on nhold |
| C_INT | MIM 40.6 x 40.6 um | 3.32 pF at tt, 3.72 pF at ss_cold, 2.94 pF at ff_hot |
| reset and idle switches | NMOS W=1 L=0.5 | about 2 fC of charge injection each |
| follower | NMOS W=2 L=1, body on source | gate-source voltage of 0.77 to 0.95 V at 1 uA |
| clamp | NMOS W=2 L=1, body on vss | with vcl at 1.88 V it carries 5 nA at 1.08 V, 0.15 nA at 1.24 V and 10 fA at 1.68 V on nint at ff and 70 C (0.88, 1.00 and 1.33 V at ss_cold); the supply moves these by 2 mV from 4.5 to 5.5 V, so L=1 is long enough; a wider device only shifts the levels, which vcl sets |
| row select gate | NMOS W=4 L=0.5 and PMOS W=8 L=0.5 | drops 0.4 to 0.9 mV at 1 uA over the whole column span |
| logic | inverters and NOR at W=1 (NMOS) and W=2 (PMOS), L=0.5 | minimum 5 V logic |

## Bench levels

The unit sets five values of the bench levels.

| level | value | reason |
|---|---|---|
| vinj_level | 3.4 V | bolometer at 2.02 V at ss_cold (1.94 V at 3.3 V) |
| vpc_drop | 1.9 V | mirror output within 0.1% up to 3.90 V on nint at ff and 70 C on 4.5 V, 4.01 V at ss_cold |
| vrst_level | 2.0 V | the range of -2 to +5 nA over 1 ms, 0.68 V below and 1.70 V above the dark level on the 2.94 pF of ff_hot, with one code of residual above it; the +5 nA frame ends at 3.74 V at ff, 70 C and 4.5 V, under the mirror's knee |
| vnc_level | 1.8 V | sink knee (nsd following nint by 1%) at 1.03 V at ff_hot, 0.95 V at tt and 0.87 V at ss_cold, so a heating pixel's -2 nA frame, about 0.75 V below the reset level at its lowest, and the clamp's turn-on stay above it |
| vcl_level | 1.88 V | clamp at 10 fA at 1.68 V, so under 1 fA at the dark level by its slope (0.10 V a decade at 70 C); about 0.02 nA where the lowest -2 nA frame ends (1.33 V, ff, 70 C, 4.5 V) and about 0.1 nA at 1.26 V, a heating pixel's lowest point; 5 nA at 1.08 V (ff_hot), 0.99 V (tt) and 0.88 V (ss_cold), 0.05, 0.03 and 0.01 V above the sink's knee |

These come from DC sweeps of nint through the reset switch with no bolometer selected, on the schematic netlists, with scratch decks run by `signoff sim` at tt, ss_cold and ff_hot and at 70 C on 4.5 V. The sink's knee is the level at which the mirror's drain nsd moves by 1% of a change of nint, that is where the cascode leaves saturation and the mirror's drain starts to follow the node; the sink's current itself stays within 0.1% down to 0.69 to 0.74 V at ff, 70 C and 4.5 V. The clamp figures are the clamp device's own drain current.

Lowering vnc from 2.2 V takes headroom from the sink mirror. With nint at 2.0 V and 70 C on 4.5 V (operating points at codes 0 and 1023), its drain sits 0.37 to 0.38 V above its source at ff, 0.29 to 0.31 V at tt and 0.19 to 0.21 V at ss, which leaves it 0.20 to 0.25, 0.12 to 0.17 and 0.02 to 0.07 V above the model's saturation voltage; the reference leg's mirror has 0.21, 0.14 and 0.04 V. The rows at that crossing show no loss from it: the range, charge and swing rows hold at ss_hot_low_supply (Crossing runs, runs E and F), and the residual bench's drift figure there is 0.509% with vnc at 1.8 V against 0.517% with vnc at 2.2 V (both with vrst at 2.0 V and vcl at 1.9 V, nominal, schematic, `signoff sim benches/crossings.toml residual --corner ss_hot_low_supply --schematic --samples 0` with the level edited). Both are over the drift limit of 0.5% at that crossing, as the reset level of 1.5 V with vnc at 2.2 V is too (0.519%); the drift rows judge tt with samples and the three corners, where the drift is at most 0.445%.

## Operating point

These figures come from plain ngspice operating points of the schematic netlists of the unit and the column reference, with bol1 selected, VSupp at 2.9 V and nint forced, made in the first delivery with the twelve-device sink legs. With the six-device legs VBN sits at 1.40 V (tt), 1.41 V (ss_cold) and 1.39 V (ff_hot); the other columns were not run again.

| corner | bolometer | mirror ratio | ndiode | VBN | col at nint 1.4 V / 3.9 V |
|---|---|---|---|---|---|
| tt, 5.0 V, 27 C | 2.106 V | 1.0235 | 3.56 V | 2.185 V | 0.54 / 3.03 V |
| ss_cold, 4.5 V, -20 C | 2.022 V | 1.0231 | 2.98 V | 2.076 V | 0.45 / 2.94 V |
| ff_hot, 5.5 V, 70 C | 2.185 V | 1.0239 | 4.13 V | 2.282 V | 0.63 / 3.12 V |

After the bolometer is selected from idle, the net current is within 2 pA of its final value 25 us later, at reset end, at all three corners and at ff on 4.5 V.

## Block bench results

Each figure comes from `signoff sim` of the bench at one corner, on the schematics of the unit and the column reference, with a configuration that names the decks and their post scripts. They were made with the mirror ratio at 1.025 and before the estimated wire loads went onto the unit's inner nets. The README gives the figures of the schematic as it is now. Runs with `--samples 0` are nominal. The charge bench's ten mismatch samples at tt come from the same command without `--samples`.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| sink_min_na | 65.9 | 61.1 | 71.2 | at most 140 |
| sink_max_na | 314.6 | 300.9 | 326.4 | at least 260 |
| slope_max_na_per_v | 145.4 | 143.8 | 147.0 | |
| code_step_max_na | 0.313 | 0.309 | 0.316 | |
| hold change_pct (at 70 C) | 0.0077 | 0.0013 | 0.0016 | at most 0.2 |
| hold step_change_pct (at 70 C) | 0.019 | 0.0017 | 0.088 | |
| swing_v | 1.514 | 1.390 | 1.740 | at least 1.2 |
| inl_pct | 0.022 | 0.0069 | 0.0072 | at most 1 |
| charge error_pct | 0.23 | 0.57 | 0.63 | at most 3 |

The ten mismatch samples of the charge bench at tt gave 0.02% to 0.72%. The steepest trim slope is at code 0. At 140 nA the slope is 135 nA/V and one code moves the sink by 0.29 nA at tt.

## Range and crosstalk

The range bench (benches/range.sp) calibrates bolometer 1 at its own bias, about 140 nA and about 260 nA by the floor search, then integrates a dark, a +5 nA and a -2 nA frame. It prints range_pct, the -2 nA charge's distance from the straight line through the dark and +5 nA column outputs in % of 5 pC, and node_range_pct, the same from nint. Figures from `signoff sim signoff/penbolo.toml range --corner tt,ss_cold,ff_hot --schematic --samples 0` at commit d882747, schematic netlists; the crossings are in the crossing records (run F).

| corner | range at own / 140 / 260 nA | at the node, worst | -2 nA node, lowest | +5 nA node, highest |
|---|---|---|---|---|
| tt | 0.006 / 0.059 / 0.014% | 0.119% | 1.384 V | 3.560 V |
| ss_cold | 0.040 / 0.012 / 0.083% | 0.130% | 1.464 V | 3.398 V |
| ff_hot | 0.333 / 0.225 / 0.273% | 0.086% | 1.344 V | 3.779 V |
| crossings, worst | 0.439% (ff_cold_high_rc, 260 nA) | 0.494% | 1.322 V | 3.759 V |

The column bench (benches/column.sp) puts two units on one column (benches/lib/column_pair.sp), with the column reference, the comparator and the estimated loads of the other rows. Both units are calibrated at their own bias. The victim integrates a dark and a lit (+5 nA) frame while the neighbour, one row slot (34.7 us) later, integrates -5 nA, 0 or +10 nA; each unit drives the column line only in its two row slots. crosstalk_pct is the largest change of the victim's dark or lit charge between the neighbour's cases. Each unit takes vrst through its own ammeter for the search, because the idle unit's sink also runs from vrst. Figures from `signoff sim signoff/penbolo.toml column --corner C --schematic --samples 0 -j 1` at commit d882747, timed with the command, schematic netlists:

| corner | crosstalk | dark / lit | neighbour's node at -5 nA, lowest | time |
|---|---|---|---|---|
| tt | 0.0019% | 0.0019 / 0.0018% | 0.99 V | 17 s |
| ss_cold | 0.0019% | 0.0019 / 0.0018% | 0.88 V | 19 s |
| ff_hot | 0.0018% | 0.0018 / 0.0018% | 1.09 V | 21 s |
| crossings, worst | 0.0057% (ss_hot_low_supply) | | 0.88 V | |

The other rows, run with `signoff sim signoff/penbolo.toml swing charge suppression hold` and `... frame residual main` and `... power noise model` at tt, ss_cold and ff_hot with `--schematic --samples 0`, on the netlists and levels of commit d882747 (456e67a for the first four benches, whose figures came out the same at d882747): swing at least 1.362 V (1.354 V at 70 C on 4.5 V), INL at most 0.349% (0.438% at 70 C on 4.5 V), sink 90.5 to 108.0 nA at code 0 and 284.3 to 303.0 nA at code 1023, hold 0.0027%, charge error at most 1.12% (0.75% at 70 C on 4.5 V), main residual at most 0.151% and charge 1.10%, residual 0.152%, drift 0.445% (ff_hot), frame residual 0.080% and charge 0.96%, power at most 12.97 uW, noise at most 10.7 pA rms, model agreement at most 0.74%. Every row holds. The charge at the column line is 4.94 to 5.04 pC over the three corners, so the mirror's output width stays.

## Design failures

**Hold node leaking through gmin.** The first hold run missed at 70 C with 0.22%. ngspice puts its gmin of 1e-12 S across every junction, so the hold node leaked 1 pA for each volt to the substrate and the n-well. The kit's own junction and GIDL models give about 30 fA for the sample gate at 70 C. Fix: the benches set gmin to 1e-15.

**VBN kicked at every reset.** The swing bench first gave 1.65% of INL. Between frames the sink pulled nint to 0 V, so at reset the sink mirror went from triode to saturation and released about 270 fC onto VBN. That moved VBN by 7 mV on its 28 pF, and it recovered through the reference diode over about 300 us, well into the integration. Fix: the idle switch, driven by a NOR of the four selects, keeps nint at vrst while no bolometer is selected. The INL fell to 0.02%.

**Impact ionization in the output cascode.** With W=2 L=4 cascodes the mirror output rose by 0.07 nA as nint fell toward 1.5 V, which bent the integration. Fix: cascodes at W=4 L=8, flat within 0.01 nA from 1.5 to 3.5 V.

**Charge injection on the hold node.** A sample gate of NMOS W=1 and PMOS W=2 left nhold 1.5 mV above VSupp after the strobe, 0.15 nA of sink. Fix: W=0.42 on both sides.

**Mirror ratio.** With the ratio at 1.02 the charge came out 1.3% low at tt. Injection loss, the parasitics of nint and the output conductance over the swing take more than the ratio returned. Fix: ratio 1.025. Adding the estimated wire loads to the schematic (20 fF on nint) then left the main bench's charge 1.1% low at tt and 1.8% low at ff_hot, so the ratio went to 1.032. On the unit redrawn to tile, with every charge read at the column line after the follower's gain of 0.994 to 0.997, the charge bench on the extracted unit gave -0.6 to -2.3% at the three corners, all low (ff_hot worst), so the output stack is now W=6.25, a width ratio of 1.042, and the same bench gives 0.02 to 1.42% (`signoff sim signoff/penbolo.toml charge --corner tt,ss_cold,ff_hot --samples 0`, extracted, commit 69bacdc). The unit's mirror row reads 1.038 to 1.040, inside its window of 1.02 to 1.045.

**First frame measured from the operating point.** The charge bench first gave 2.3% at ff_hot, and the hold bench 0.21%. In both, the first sample moved nhold from the level the operating point left it at, and VBN was still recovering from that step while the frame was measured. Fix: each bench runs a first frame or sample before the measured one. The hold bench still prints step_change_pct, the change after a sample that stepped nhold across the whole span, which holds VBN's recovery.

**Slow code sweep.** A DC sweep over 1024 codes fell back to gmin stepping at every code and took 1.5 minutes. Fix: the suppression bench ramps VSupp over 20 ms instead, which moves the sink by under 0.02 nA from its DC value and runs in 3 s.

**Ringing under the trapezoidal rule.** With the trapezoidal rule, the net current rang by 20 nA around its value at a 200 ns time step. The diode-loop note shows that the ringing is numerical, on the stiff injection nodes, and that every diode loop has 83 degrees of phase margin or more. Gear integration removes it, so the benches integrate with Gear.

**Bolometer voltage at ss_cold.** With vinj at 3.3 V the bolometer sat at 1.94 V at ss_cold. Fix: vinj at 3.4 V.

**Sink legs out of headroom at slow process and 70 C.** At ss, 70 C and 4.5 V with high passives the charge came out low, and more so at high trim codes. The charge bench, run at its three bias levels on the schematic of commit 9346d3e (`signoff sim signoff/penbolo.toml charge --corner ss_cold --samples 0 --at vdd=4.5 --at temp=70`), gave 1.16% at 140 nA (code 349), 2.20% at the bolometer's own 212 nA (code 619) and 3.61% at 260 nA (code 822), and the swing bench gave 0.40% of INL. Scratch operating points of the unit and the column reference at that corner showed the cause. The reference leg's triode stack (12 x W=0.42 L=20, gate at vsref 2.9 V) carries at most 211 nA there, less than the 218 nA of the blind bolometer, so VBN rose to 4.2 V and the reference mirror and every sink mirror went into triode (Vds of 7 to 43 mV). Each sink was then held by its cascode alone over the triode's resistance, and its output conductance grew with the code, 0.002, 0.11 and 0.29 nA/V at codes 0, 512 and 1023 for nint from 1.5 to 3.5 V. At tt and 70 C the reference mirror was already 0.45 V short of saturation (VBN 2.83 V). Fix: the sink legs of the drift note (six triode devices, one wider mirror device in the unit and in the reference) take half the stack voltage, which put the reference mirror 0.5 V above saturation at that corner with VBN at 1.60 V. VBN then sits at 1.26 to 1.60 V over the three corners and the four crossings, so vnc at 2.4 V left the reference's cascode only 42 to 59 mV above saturation at the fast corners and the sink's 0.1% knee at 1.41 V, 0.09 V under the reset level at ff and 70 C. vnc is now 2.2 V, which leaves every cascode and mirror device of both legs at least 0.2 V above saturation (0.35 V for the reference mirror at ss and 70 C) and puts the knee at 1.25 V. The charge bench now runs 140 nA and 260 nA besides the bolometer's own bias, so the case is covered at both ends of the code range. With these changes the charge bench gives -0.18%, +0.86% and +1.20% at that corner on the schematic and the INL is 0.013% (Crossing runs, run B), and the sink's output conductance stays under 0.003 nA/V at every code.

**Operating point of the extracted unit at -20 C.** On the unit extracted from its first layout, the first operating point of several benches did not converge at ss_cold and at the cold crossings: the suppression bench's first `op`, and the initial operating point of each transient in the charge, swing, hold and power benches. ngspice then went on from an unconverged state. The suppression bench read a sink of -0.014 nA, the power bench 9.88 uW where the converged run gives 9.63 uW, and the residual bench found codes hundreds of steps off and missed its row with 3.1% at ss_cold. The schematic converged at every corner, and so did the extracted unit with gmin at 1e-12 S, which would leak picoamperes from the hold node. Fix: the block benches set `rshunt=1e16`, a 1e16 Ohm path from every node to ground, which leaks at most 0.5 fA and lets every operating point converge. The hold figures moved by 0.0001% of bias or less.

**A cold neighbour pulled VBN.** With the reset level at 1.5 V, vnc at 2.2 V and no clamp, the column bench gave 0.34% of crosstalk at tt: a neighbour integrating -5 nA took its node to 0.47 V, its sink cascode and then its mirror left saturation, and the mirror's gate charge moved VBN under the victim's frame. With the reset level at 2.0 V and vnc at 1.8 V alone (vcl at 0 V) it gave 0.044%. Fix: the clamp at vcl 1.88 V holds a cold node at 0.88 to 1.09 V over the corners, above the sink's knee, and the bench gives 0.0019% or less (0.0018 to 0.0022% with vcl anywhere from 1.80 to 1.90 V). Runs: `signoff sim build/scratch/scratch.toml column --corner tt --schematic --samples 0 --at vcl_level=0 [--at vrst_level=1.5 --at vnc_level=2.2]`, a scratch configuration that adds the column bench to the project's.

**INL from the sink cascode at the lower vnc.** With vnc at 1.8 V and the reset level at 2.0 V the swing bench's INL rose from 0.01-0.04% to 0.16-0.35% over the three corners (0.57% at ss_cold_low_rc), where vnc at 2.2 V with the same reset level gave 0.06% at tt. The sink cascode's source now sits near 0.73 V, so its drain-source voltage reaches about 2.8 V at the top of the swing. At ff, 70 C and 4.5 V, the current that the node loses rose by 0.049 nA from 2.0 to 3.5 V on nint while the cascode's channel current and the mirror's stayed within 0.003 nA (0.009 nA with vnc at 2.2 V): impact ionization to the substrate. The row still holds with room (at most 1%). Raising vnc again would raise the knee above the clamp, so the level stays, and a longer sink cascode (a device of the unit outside these changes) is the way to cut it.

**Column bench search spoiled by the idle unit.** The column bench's first search read the reset level's source, as the charge bench does, and found code 0 for both units: the idle unit's node is held at vrst by its idle switch, so its sink current (about 100 to 300 nA) flowed through the same source. Fix: each unit takes vrst through its own zero-volt ammeter in the bench, and the search reads the selected unit's.

**String tests in the control block.** A loop over the words victim and neighbour with `if $unit eq victim` never took the first branch, since ngspice compares numbers there. Fix: the loop runs over 1 and 2.

**Clamp leaking into a heating pixel's -2 nA frame.** With vcl at 1.9 V, a scratch copy of the range bench whose -2 nA frame at 260 nA also carried a current ramp from -3.55 to +3.55 nA (the 7.1 nA of a heating 260 nA pixel, with no thermal model) dipped to 1.27 to 1.30 V at ff_hot, and the clamp's leak there moved the -2 nA charge by 0.41% of 5 pC on 5.5 V and 0.75% on 4.5 V against the same run with vcl at 0 V; range_pct came out 0.93% on 5.5 V. Fix: vcl at 1.88 V, which still holds a -5 nA node above the sink's knee at every corner; the leak's share fell to 0.30 and 0.39% and range_pct in that run to 0.82% on 5.5 V (0.52% with the clamp off, so most of it is not the clamp). Run: `signoff sim build/scratch/scratch.toml range_heat --corner ff_hot --schematic --samples 0 --at vdd=4.5,5.5 --at vcl_level=0,1.85,1.88,1.9`, a scratch configuration and deck outside the project; the heating pixel's own bench does not exist yet, so this is an estimate for it.

**Crosstalk on the tile read from uncalibrated frames at -20 C.** In the first CI run with the tile's row (commit b266f4c), the tile's crosstalk bench passed at ss_cold with 0.0 %. Every operating point of that run had fallen back to ngspice's transient operating point, which left vbn near 0.2 V, unsettled on its 28 pF, so both searches ended on code 0, the victim's node rose to the rail in every frame and its charges were equal in all three cases. The column bench's operating points at ss_cold also needed the fallback, but converged to the right state. Cause: with the whole tile extracted, the 1e16 Ohm tie to ground that the channel benches use is too weak for the -20 C operating points to converge. Fix: the column and tile benches tie every node through 1e14 Ohm (at most 50 fA from any node, alike in every case), and every operating point then converges at all three corners; both benches now fail when a search ends on a rail code or when the victim's dark or lit charge is far from a calibrated frame (dark over 1 pC, lit less dark outside 4 to 6 pC).
