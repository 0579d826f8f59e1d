# Column reference

The column reference sets the sink bias line vbn and the column load of one column. A blind bolometer hangs from a replica of the unit's injection device, so it sits at a pixel's voltage and its current follows the substrate temperature. A cascoded PMOS mirror copies that current twice. The first copy runs down a diode-connected copy of the unit's sink leg, whose triode gates sit at vsref, and the cascode's drain is vbn. The second copy biases an undegenerated NMOS diode (nbl), and five copies of that diode load the column line with about 1 uA.

| port | function |
|---|---|
| vdd, vss | 5 V supply and ground |
| vinj | injection gate level, the same as the units' |
| vpc, vnc | PMOS and NMOS cascode gate levels (vpc referred to vdd) |
| vsref | triode gate level of the reference leg, 2.55 V |
| blind | blind bolometer terminal |
| vbn | sink gate bias line of the column |
| col | column line, follower load |

## Sizes

| devices | size | reason |
|---|---|---|
| injection replica | W=4 L=1 | the unit's device, so the blind bolometer sees a pixel's voltage |
| PMOS mirror, three branches | 2 x W=3 L=20 in series | the unit mirror's W/L, so overdrive and Vds follow supply and temperature alike (0.44 V and 0.60 V here, 0.43 V and 0.60 V in the unit at tt) |
| PMOS cascodes | W=2 L=4 | as in the unit, about 0.15 V saturation |
| reference leg | cascode W=2 L=4, mirror W=4.5 L=20, triode 5 x W=0.42 L=20 | the unit's sink leg devices; one triode device fewer than the unit's, at a lower vsref, and a wider mirror, so that a common drift leaves an error centred on the 140 to 260 nA range within the sink's range (design note "Tracking a common drift", attempt 2) |
| load diode | W=4 L=8 | weak inversion at 200 nA, no degeneration |
| column load | 5 x W=4 L=8 | 1 uA, saturated from about 0.15 V |

Mismatch of the reference is common to the column and is trimmed out by the VSupp calibration, so the mirror does not need the unit's 450 um2 devices. A copy at the unit's full size (4 x W=6 L=20) lowered the channel's continuous noise estimate from 7.6 to 7.2 pA in a scratch run of the noise bench, which is not worth the area.

## Operating point

These figures come from plain ngspice operating points of the schematic netlist with the bench levels (vinj 3.4 V), a 10 MOhm blind bolometer, 28 pF on vbn and the column line held at 1.5 V. The vbn and triode columns were run again on commit 0b96e68, with the six-device leg at vsref 2.8 V and vnc 2.2 V; the load columns come from the first delivery, whose load branch is unchanged.

| corner | blind bolometer | vbn | triode drop | column load at 0.6 V | at 0.15 V |
|---|---|---|---|---|---|
| tt, 5.0 V, 27 C | 2.106 V, 211 nA | 1.398 V | 0.35 V | 1.052 uA | 0.987 uA |
| ss_cold, 4.5 V, -20 C | 2.022 V, 202 nA | 1.406 V | 0.31 V | 1.007 uA | 0.953 uA |
| ff_hot, 5.5 V, 70 C | 2.185 V, 219 nA | 1.385 V | 0.39 V | 1.099 uA | 1.021 uA |

The table is for the six-device leg. With the five-device leg at vsref 2.55 V ("Tracking a common drift", attempt 2), the operating points that the suppression bench prints (schematic, scratch copy of the tree) give vbn 1.383, 1.396 and 1.365 V and a triode drop of 0.34, 0.30 and 0.37 V at tt, ss_cold and ff_hot; the other columns were not run again.

The load current rises by 1.9% from 0.6 V to 2.9 V on the column line at tt. The cell draws 0.63 uA from vdd besides the column load.

With the readout unit's schematic in the same run (bol1 selected, reset closed at vrst, sample switch closed at VSupp = vsref), the net current into the integration node stayed between 1.83% and 2.15% of bias from 4.5 to 5.5 V and from -20 to 70 C at tt. The unit's mirror ratio, about 1.02 when this was run (1.042 by width now), accounts for the 2%.

With vnc at 2.2 V the reference leg's cascode and mirror device stay at least 0.2 V above their saturation voltages at the three corners and the four crossings (see the readout unit's note on headroom at slow process and 70 C). That margin is set by vnc. vnc is now 1.8 V for the bipolar range, which leaves the reference leg's mirror 0.21 V above its saturation voltage at ff, 0.14 V at tt and 0.04 V at ss, each at 70 C on 4.5 V (readout unit's note, bench levels).

## Start-up

Every branch hangs from the bench levels and the blind bolometer, and the only loop is the diode connection of each mirror, so there is one operating point. A transient from all nodes at 0 V, with vdd ramped in 10 us and the levels present, settles at the operating point within 3 uV at tt, ss_cold and ff_hot. At tt vbn rises monotonically and comes within 1 mV after 1.7 ms, limited by 200 nA into the 28 pF of the line.

## Decoupling of vbn

vbn has no decoupling capacitor of its own. The 28 pF of sink gates and wire put the pole of the degenerated diode near 1 kHz, about where the 1 ms integration window has its first null, and the flicker noise of the injection replica and the PMOS mirror dominates below that. In scratch runs of the noise bench, an extra 100 pF on vbn lowered the continuous noise estimate from 7.6 to 6.9 pA, and 1 nF to 6.0 pA. A 100 pF MIM would take 50,000 um2.

## Channel power and noise

Both figures come from the schematics of the three cells, at tt, with `signoff sim signoff/penbolo.toml power --corner tt` and `signoff sim signoff/penbolo.toml noise --corner tt`, the latter followed by the noise post script on its run folder.

| figure | value | limit |
|---|---|---|
| channel power, vdd and vdig, averaged from bolometer select to the end of readout | 11.2 uW | at most 30 uW |
| input-referred noise over 1 ms, an estimate from .noise | 10.4 pA rms | at most 50 pA rms (stretch) |

The power bench keeps the row selected for the whole run, because some row of the column is always read and the column load draws its 1 uA in every row slot. Of the 2.24 uA from vdd, the column reference takes 0.63 uA and the column load 1.06 uA.

The noise estimate splits into 7.65 pA from the .noise spectrum weighted by the 1 ms window from 1 Hz up, 7.00 pA from the hold capacitor's kT/C through the trim slope (110 nA/V), and 0.12 pA from the reset kT/C on C_INT. Below 1 Hz the flicker noise acts as offset drift, which a repeated shutter calibration removes. In a scratch .noise run summed per device from 1 to 500 Hz, the column reference gave about 57% of the noise power, mostly flicker noise of its injection replica and PMOS mirror. That part is common to every unit of the column.

The scratch noise runs quoted on this page were made before the comparator's schematic existed, with a stand-in for it. With the row switch open the comparator does not reach the integration node, and the scratch run gave the same 7.6 pA as the bench run.

## Design failures

**Integration node at the rail in the noise bench.** The first noise run put the integration node at 4.8 V, whatever VSupp was. With the sample switch open, only junction leakage set the hold node at DC, and it sat near 2.5 V. Fix: a 1e14 H inductor from the hold node to the VSupp source gives it the sampled level at DC and is open at every frequency of the run. VSupp is then bisected until the node rests near 2.4 V.

**Vectors lost between analyses.** In ngspice's control language a vector lives in the plot of the analysis that made it, so the trim slope read as empty after the next operating point, and the noise plots are numbered after every earlier plot. Fix: carry values across analyses in variables, and step from the integrated noise plot to the spectrum with `setplot previous`.
