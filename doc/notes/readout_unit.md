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
| sink leg | cascode W=2 L=4, mirror W=4 L=20, triode 6 x W=0.42 L=20 | about 0.35 V across the triode stack, so a common drift is followed alike over the code (see the drift note); the mirror keeps the old 80 um2 of gate on the column's VBN line |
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
| vnc_level | 2.2 V | every cascode and mirror device of the sink and reference legs at least 0.2 V above its saturation voltage at the three corners and the four crossings; sink within 0.1% down to 1.25 V on nint at ff and 70 C, below the 1.5 V reset level |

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

## Design failures

**Hold node leaking through gmin.** The first hold run missed at 70 C with 0.22%. ngspice puts its gmin of 1e-12 S across every junction, so the hold node leaked 1 pA for each volt to the substrate and the n-well. The kit's own junction and GIDL models give about 30 fA for the sample gate at 70 C. Fix: the benches set gmin to 1e-15.

**VBN kicked at every reset.** The swing bench first gave 1.65% of INL. Between frames the sink pulled nint to 0 V, so at reset the sink mirror went from triode to saturation and released about 270 fC onto VBN. That moved VBN by 7 mV on its 28 pF, and it recovered through the reference diode over about 300 us, well into the integration. Fix: the idle switch, driven by a NOR of the four selects, keeps nint at vrst while no bolometer is selected. The INL fell to 0.02%.

**Impact ionization in the output cascode.** With W=2 L=4 cascodes the mirror output rose by 0.07 nA as nint fell toward 1.5 V, which bent the integration. Fix: cascodes at W=4 L=8, flat within 0.01 nA from 1.5 to 3.5 V.

**Charge injection on the hold node.** A sample gate of NMOS W=1 and PMOS W=2 left nhold 1.5 mV above VSupp after the strobe, 0.15 nA of sink. Fix: W=0.42 on both sides.

**Mirror ratio.** With the ratio at 1.02 the charge came out 1.3% low at tt. Injection loss, the parasitics of nint and the output conductance over the swing take more than the ratio returned. Fix: ratio 1.025. Adding the estimated wire loads to the schematic (20 fF on nint) then left the main bench's charge 1.1% low at tt and 1.8% low at ff_hot, so the ratio is now 1.032.

**First frame measured from the operating point.** The charge bench first gave 2.3% at ff_hot, and the hold bench 0.21%. In both, the first sample moved nhold from the level the operating point left it at, and VBN was still recovering from that step while the frame was measured. Fix: each bench runs a first frame or sample before the measured one. The hold bench still prints step_change_pct, the change after a sample that stepped nhold across the whole span, which holds VBN's recovery.

**Slow code sweep.** A DC sweep over 1024 codes fell back to gmin stepping at every code and took 1.5 minutes. Fix: the suppression bench ramps VSupp over 20 ms instead, which moves the sink by under 0.02 nA from its DC value and runs in 3 s.

**Ringing under the trapezoidal rule.** With the trapezoidal rule, the net current rang by 20 nA around its value at a 200 ns time step. The diode-loop note shows that the ringing is numerical, on the stiff injection nodes, and that every diode loop has 83 degrees of phase margin or more. Gear integration removes it, so the benches integrate with Gear.

**Bolometer voltage at ss_cold.** With vinj at 3.3 V the bolometer sat at 1.94 V at ss_cold. Fix: vinj at 3.4 V.

**Sink legs out of headroom at slow process and 70 C.** At ss, 70 C and 4.5 V with high passives the charge came out low, and more so at high trim codes. The charge bench, run at its three bias levels on the schematic of commit 9346d3e (`signoff sim signoff/penbolo.toml charge --corner ss_cold --samples 0 --at vdd=4.5 --at temp=70`), gave 1.16% at 140 nA (code 349), 2.20% at the bolometer's own 212 nA (code 619) and 3.61% at 260 nA (code 822), and the swing bench gave 0.40% of INL. Scratch operating points of the unit and the column reference at that corner showed the cause. The reference leg's triode stack (12 x W=0.42 L=20, gate at vsref 2.9 V) carries at most 211 nA there, less than the 218 nA of the blind bolometer, so VBN rose to 4.2 V and the reference mirror and every sink mirror went into triode (Vds of 7 to 43 mV). Each sink was then held by its cascode alone over the triode's resistance, and its output conductance grew with the code, 0.002, 0.11 and 0.29 nA/V at codes 0, 512 and 1023 for nint from 1.5 to 3.5 V. At tt and 70 C the reference mirror was already 0.45 V short of saturation (VBN 2.83 V). Fix: the sink legs of the drift note (six triode devices, one wider mirror device in the unit and in the reference) take half the stack voltage, which put the reference mirror 0.5 V above saturation at that corner with VBN at 1.60 V. VBN then sits at 1.26 to 1.60 V over the three corners and the four crossings, so vnc at 2.4 V left the reference's cascode only 42 to 59 mV above saturation at the fast corners and the sink's 0.1% knee at 1.41 V, 0.09 V under the reset level at ff and 70 C. vnc is now 2.2 V, which leaves every cascode and mirror device of both legs at least 0.2 V above saturation (0.35 V for the reference mirror at ss and 70 C) and puts the knee at 1.25 V. The charge bench now runs 140 nA and 260 nA besides the bolometer's own bias, so the case is covered at both ends of the code range. With these changes the charge bench gives -0.18%, +0.86% and +1.20% at that corner on the schematic and the INL is 0.013% (Crossing runs, run B), and the sink's output conductance stays under 0.003 nA/V at every code.

**Operating point of the extracted unit at -20 C.** On the unit extracted from its first layout, the first operating point of several benches did not converge at ss_cold and at the cold crossings: the suppression bench's first `op`, and the initial operating point of each transient in the charge, swing, hold and power benches. ngspice then went on from an unconverged state. The suppression bench read a sink of -0.014 nA, the power bench 9.88 uW where the converged run gives 9.63 uW, and the residual bench found codes hundreds of steps off and missed its row with 3.1% at ss_cold. The schematic converged at every corner, and so did the extracted unit with gmin at 1e-12 S, which would leak picoamperes from the hold node. Fix: the block benches set `rshunt=1e16`, a 1e16 Ohm path from every node to ground, which leaks at most 0.5 fA and lets every operating point converge. The hold figures moved by 0.0001% of bias or less.
