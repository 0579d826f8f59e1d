# Readout unit

The readout unit sits under a 2x2 group of bolometers. Each bolometer has an NMOS injection device with its gate at vinj, which holds the bolometer near 2.1 V. A PMOS series switch in the injection drain selects one bolometer at a time, and the four drains share the diode of a cascoded PMOS mirror. The mirror copies the selected bolometer's current onto the integration node nint, where the sink leg removes the bias. The sink's triode degeneration takes its gate from the hold node nhold, which a transmission gate samples from the VSupp line. C_INT integrates what is left, and a body-tied source follower drives the column line through a transmission gate when the row is selected.

An idle switch holds nint at vrst while no bolometer is selected. Without it the sink pulls nint to 0 V between frames, and every reset then moves the sink mirror from triode to saturation and puts its channel charge on the shared VBN line (see the design failures below).

| port | function |
|---|---|
| vdd, vss | 5 V supply and ground |
| bol1 to bol4 | bolometer terminals |
| sel1 to sel4 | bolometer select, active high, at most one high |
| vinj | injection gate level |
| vpc, vnc | PMOS and NMOS cascode gate levels, vpc referred to vdd |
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
| mirror output | 4 x W=6.19 L=20 in series | ratio 1.032, set with the main and charge benches at the three corners once the estimated wire loads were in |
| PMOS cascodes | W=4 L=8 | about 0.2 V saturation voltage, long enough to keep impact ionization out of the output current |
| sink leg | cascode W=2 L=4, mirror 2 x W=2 L=20, triode 12 x W=0.42 L=20 | fixed for the channel |
| C_SUPP | MIM 22.4 x 22.4 um | 1.02 pF at tt |
| sample gate | NMOS and PMOS W=0.42 L=0.5 | equal overlap, so the strobe edges nearly cancel on nhold |
| C_INT | MIM 40.6 x 40.6 um | 3.32 pF at tt, 3.72 pF at ss_cold, 2.94 pF at ff_hot |
| reset and idle switches | NMOS W=1 L=0.5 | about 2 fC of charge injection each |
| follower | NMOS W=2 L=1, body on source | gate-source voltage of 0.77 to 0.95 V at 1 uA |
| row select gate | NMOS W=4 L=0.5 and PMOS W=8 L=0.5 | drops 0.4 to 0.9 mV at 1 uA over the whole column span |
| logic | inverters and NOR at W=1 (NMOS) and W=2 (PMOS), L=0.5 | minimum 5 V logic |

## Bench levels

The unit sets three values of the bench levels.

| level | value | reason |
|---|---|---|
| vinj_level | 3.4 V | bolometer at 2.02 V at ss_cold (1.94 V at 3.3 V) |
| vpc_drop | 1.9 V | mirror output within 0.1% up to 3.90 V on nint at ff and 70 C on 4.5 V, 4.01 V at ss_cold |
| vnc_level | 2.4 V | sink within 0.1% down to 1.02 V (ss_cold) and 1.28 V (ff_hot) on nint, below the 1.5 V reset level |

## Operating point

These figures come from plain ngspice operating points of the schematic netlists of the unit and the column reference, with bol1 selected, VSupp at 2.9 V and nint forced.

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

## Design failures

**Hold node leaking through gmin.** The first hold run missed at 70 C with 0.22%. ngspice puts its gmin of 1e-12 S across every junction, so the hold node leaked 1 pA for each volt to the substrate and the n-well. The kit's own junction and GIDL models give about 30 fA for the sample gate at 70 C. Fix: the benches set gmin to 1e-15.

**VBN kicked at every reset.** The swing bench first gave 1.65% of INL. Between frames the sink pulled nint to 0 V, so at reset the sink mirror went from triode to saturation and released about 270 fC onto VBN. That moved VBN by 7 mV on its 28 pF, and it recovered through the reference diode over about 300 us, well into the integration. Fix: the idle switch, driven by a NOR of the four selects, keeps nint at vrst while no bolometer is selected. The INL fell to 0.02%.

**Impact ionization in the output cascode.** With W=2 L=4 cascodes the mirror output rose by 0.07 nA as nint fell toward 1.5 V, which bent the integration. Fix: cascodes at W=4 L=8, flat within 0.01 nA from 1.5 to 3.5 V.

**Charge injection on the hold node.** A sample gate of NMOS W=1 and PMOS W=2 left nhold 1.5 mV above VSupp after the strobe, 0.15 nA of sink. Fix: W=0.42 on both sides.

**Mirror ratio.** With the ratio at 1.02 the charge came out 1.3% low at tt. Injection loss, the parasitics of nint and the output conductance over the swing take more than the ratio returned. Fix: ratio 1.025. Adding the estimated wire loads to the schematic (20 fF on nint) then left the main bench's charge 1.1% low at tt and 1.8% low at ff_hot, so the ratio is now 1.032.

**First frame measured from the operating point.** The charge bench first gave 2.3% at ff_hot, and the hold bench 0.21%. In both, the first sample moved nhold from the level the operating point left it at, and VBN was still recovering from that step while the frame was measured. Fix: each bench runs a first frame or sample before the measured one. The hold bench still prints step_change_pct, the change after a sample that stepped nhold across the whole span, which holds VBN's recovery.

**Slow code sweep.** A DC sweep over 1024 codes fell back to gmin stepping at every code and took 1.5 minutes. Fix: the suppression bench ramps VSupp over 20 ms instead, which moves the sink by under 0.02 nA from its DC value and runs in 3 s.

**Ringing under the trapezoidal rule.** With the trapezoidal rule, the net current rang by 20 nA around its value at a 200 ns time step, from the mirror's diode node. Gear integration and a 20 ns step both remove it, so the benches integrate with Gear.

**Bolometer voltage at ss_cold.** With vinj at 3.3 V the bolometer sat at 1.94 V at ss_cold. Fix: vinj at 3.4 V.
