# Idle current and the parked sink

While none of its bolometers is selected, a unit's idle switch holds nint at vrst, and its sink keeps running at the level that its last frame sampled onto nhold. That current comes from vrst. At 60 frames/s about 91 of the 120 units of a column are idle at any time, so without parking a column draws about 19 uA from vrst and the array about 3 mA.

The sink cannot be stopped: a stopped sink restarts with about 270 fC of its mirror's gate charge onto the shared VBN line (readout unit note, "VBN kicked at every reset"). It is parked instead. When a unit's frame ends, after its read, the VSupp column line is driven to the park level and the unit's own supp strobe samples it onto nhold. The sink then runs at a few nanoamperes with its mirror and cascode still saturated, until the next frame's sample of its code brings it back. The unit itself is unchanged: parking is timing and one more level on the VSupp line.

## The park level

The park level, vpark_level in benches/lib/levels.sp, is 1.0 V. It lies below the VSupp span (1.8 V at code 0 to 4.0 V at code 1023): at code 0 the sink still runs at 90 to 108 nA, so no level within the span parks it. The column's VSupp driver therefore needs one more output, the park level, which it drives onto the line in the row slot of the unit that has just been read. The line's swing grows from 2.2 V to 3.0 V, which the coupling from VSupp onto a holding unit's nhold must allow for.

At 1.0 V the sink runs at 2.4 nA at ss_cold and 10.7 nA at ff_hot, half the 20 nA limit at the fast and hot end. A higher level moves less gate charge at the restart, but the current grows by about 8 nA per 0.1 V at ff_hot: the power bench with `--at vpark_level=0.9,1.0,1.1` (schematic, working tree on top of commit 6dcee11) gave 5.1, 10.7 and 18.8 nA at ff_hot and 0.44 nA at ss_cold for 0.9 V, and 6.0 and 21.7 nA at tt for 1.0 and 1.2 V.

## The power bench

The power bench (benches/power.sp) keeps its frame as before: select bol1 at 10 us, reset, sample VSupp at 2.9 V (code 512), integrate 1 ms and read to 1069.7 us, and its supply figures are averaged over that window alone. Then bol1 is released, and the bench runs twice to 3100 us:

| run | after the frame |
|---|---|
| unparked | the line stays at 2.9 V; supp strobes at 1070 and 2100 us sample the frame level again |
| parked | the line goes to the park level, supp samples it from 1070 to 1072 us; at 2095 us the line returns to 2.9 V and supp samples it from 2100 to 2102 us |

With no bolometer selected the idle switch holds nint at vrst, so the reset level's source carries the sink current, less the clamp's and the mirror's leakage.

| figure | meaning |
|---|---|
| unparked_idle_na | the idle current from vrst without parking, 1100 to 2095 us of the unparked run |
| idle_na | the idle current from vrst with the sink parked, 1100 to 2095 us of the parked run; row idle_current, at most 20 nA at every corner |
| park_na | the parked sink's current, 2045 to 2095 us |
| restart_us | time from the end of the next sample (2102.1 us) to the end of the last 10 us window in which the parked run's sink is more than 0.01% away from the unparked run's |

The restart compares the two runs window by window, 10 us each, so that the hold node's own creep after a sample (about 0.005% of the sink per ms at tt) drops out. The comparator's clock stops in a low phase at 1072 us, once the frame has been read, and both runs take steps of up to 1 us. With the clock running through the idle stretches and steps of 0.1 us the bench took about 100 s a corner; it now takes about 47 s (CI run of commit 00470a5), the idle figures moved by about 0.03 nA and the channel's power at tt from 11.433 to 11.469 uW.

## Results

Schematic of the readout unit, the column reference and the comparator, `signoff sim benches/crossings.toml power --corner tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_low_supply,ss_hot_low_supply,ff_cold_high_rc --schematic --samples 0 -j 2` on commit b03a8b1 (vrst 1.5 V, vcl 1.9 V, vnc 2.2 V), 7.7 minutes on two cores. The unit's layout could not be extracted at the time (its port vcl had no label yet).

| corner | unparked_idle_na | idle_na | park_na | restart_us | channel_uw |
|---|---|---|---|---|---|
| tt | 207.7 | 6.05 | 6.25 | 200 | 11.376 |
| ss_cold | 200.8 | 2.43 | 2.60 | 200 | 9.724 |
| ff_hot | 214.3 | 10.73 | 10.97 | 200 | 13.155 |
| ss_cold_low_rc | 200.8 | 2.43 | 2.60 | 190 | 9.749 |
| ff_hot_low_supply | 213.6 | 10.74 | 10.99 | 200 | 10.585 |
| ss_hot_low_supply | 211.8 | 5.82 | 6.06 | 270 | 10.188 |
| ff_cold_high_rc | 204.7 | 6.05 | 6.22 | 150 | 12.498 |

Row idle_current is met at every corner and crossing, worst 10.74 nA against 20 nA. Parking leaves the channel's power as it was, since its window ends with the read: on the working tree on top of commit 6dcee11, before the column reference's change (design note "Tracking a common drift", attempt 2), the extended bench gave the same 11.242 uW at tt as the old one. The reference's change moves it to 11.376 uW.

Across the array, 91 idle units of each of 160 columns draw about 3.0 mA from vrst unparked (201 to 214 nA each) and 35 to 156 uA parked.

The restart takes 150 to 270 us to come within 0.01%, through VBN: the restart takes the mirror's gate charge from the line, about 0.73 mV on the 28 pF estimate of VBN (about 20 fC) at tt, ss_cold and ff_hot, and the reference diode returns it with a time constant of about 100 us (scratch runs of the bench on commit 6dcee11 with VBN and nhold written out). That kick repeats in every frame and joins the dark level, like every restart of a column's units.

## Design failures

**Restart read against a creeping frame value.** The first restart figure took the frame value from the parked run itself, 2 ms after the next sample, and read 1894 us at tt. After a sample the hold node creeps by about 0.005% of the sink per ms (the hold row's figure), which is half of the 0.01% window, so the sink crossed the window's edge again near the end of the run. Taking the unparked run as the frame value at the same instant first failed the other way at ss_cold and read about 810 us at ff_hot, because points interpolated across the comparator clock's edges differ between the two runs. Fix: compare the two runs' mean sink in windows of one clock period (10 us); the restart then reads 150 to 270 us, where the written-out waveforms show the sink within 0.003% of the unparked run by 300 us after the sample.

**Park windows in the frame bench undershooting.** The frame bench puts the park level on its moving VSupp line for 4 us in every row slot. With 10 ns edges on the window, the line read 0.82 V at its lowest in the moving run at tt, 0.18 V under the park level, where a line driven through 20 kOhm onto about 2.5 pF cannot go: the undershoot came from the integration step across the 3 V edge. Fix: the window's edges take 100 ns, and the line's lowest level is then 0.98 V (`signoff sim` of a copy of the bench with extra measures at tt, commit 00470a5's tree). The frame rows moved by under 0.002 %.
