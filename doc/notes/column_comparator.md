# Column comparator

The column comparator decides, once per calibration step, whether the column line rose between the fall of az and the clock pulse. It is a StrongARM latch behind a correlated double sampling (CDS) front end, with an SR latch on the logic supply that holds the decision. Nothing in it is self-biased and it has no feedback amplifier. Every device is g5v0d10v5, and the schematic is xschem/column_comparator.sch.

## Ports

| port | function |
|---|---|
| vdd, vss | 5 V analog supply and ground |
| vdig | 1.8 V logic supply, used by the SR latch alone |
| col | column line, about 0.6 V to 2.9 V |
| vcm | CDS level, 1.5 V from the bench levels |
| az | CDS sample strobe, active high |
| clk | latch clock, high for a few microseconds once per decision |
| dec | decision at vdig level, 1 when col rose, held until the next clk |

## How it works

Both CDS capacitors (19 x 19 um MIM, 0.73 pF) have their bottom plate on col. While az is high, Mswitch_p holds ninp at vcm. When az falls, ninp floats and from then on follows every change of col, 90% of it after the division by the input pair's gate. The other input, ninn, stays at vcm through Mswitch_n until clk rises. At the decision you therefore compare col now against col at the fall of az, and the follower's offset drops out.

The same capacitor and the same col line sit behind both inputs, so the pair's kickback, which pulls both gates down by 150 mV to 210 mV, moves them together. Mswitch_n opens on clkb before the latch is clocked, because clkd only rises once clkb is below 1 V.

The StrongARM runs from clkd. In reset the out nodes are precharged to vdd, the tail node is held at vdd by Mtail_precharge and Mequalize ties xp to xn. The input pair (12 x 10 um each) is off in reset and turns on only during the decision, from the same state each time. The tail device is weak (0.42 x 5 um), so the pair integrates at about 3 uA with a gain of 20 to 30, which hides the latch devices' mismatch.

The SR latch is two NAND gates on vdig driven directly by outp and outn. Their gates take the 5 V swing. The latch sets only when one output falls below about 1 V, which the common fall of both outputs at the start of a decision does not reach.

The comparator loads col with both CDS capacitors, 1.47 pF, while az is high, and with Ccds_n alone while az and clk are low. In reset the 1 uA column load therefore pulls about 3.5 pF with the 2 pF line estimate. The capacitors are 0.73 pF rather than 1 pF for that reason, at the cost of about 2% more division.

The cell also decides right with vcm at 2.5 V, but the channel uses 1.5 V. The pair's channel charge, which vdd returns after every decision, then drops, and ninp stays below vdd at 4.5 V when col rises by 2.5 V. With vcm at 2.5 V a decision took 8.4 pJ at tt and 10.2 pJ at ff_hot (1.03 uW at 100 kHz), from scratch runs of the same bench with its own model header.

## Results

All figures come from the schematic netlist (build/xschem/column_comparator.spice) with its estimated wire loads, in benches/comparator.sp. The bench feeds col through 20 kOhm with 2 pF of line load, loads dec with 10 fF, and drives az and clk at 5 V through 500 Ohm with 10 ns edges. The three columns were made by `signoff sim signoff/penbolo.toml comparator --corner CORNER` for tt, ss_cold and ff_hot.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| +2 mV, -2 mV and 1 V steps decided right | yes | yes | yes |
| trip point at col, mV (0.25 mV steps) | -0.125 | -0.125 | -0.625 |
| scan monotonic with 1 V steps of both signs before each point | yes | yes | yes |
| delay from clk to dec, ns | 101 | 105 | 102 |
| share of a col step at ninp | 0.897 | 0.903 | 0.891 |
| kickback at ninp before the latch resolves, mV | 180 | 156 | 208 |
| change of ninp - ninn over the same time, mV | 1.46 | 1.13 | 1.86 |
| energy per decision from vdd, pJ | 5.97 | 4.77 | 7.34 |
| energy per decision from vdig, pJ | 0.045 | 0.034 | 0.100 |
| power at 100 kHz, uW | 0.60 | 0.48 | 0.74 |
| idle current from vdd, nA | 0.14 | 0.12 | 0.15 |

The differential change over the decision includes the charge of Mswitch_n as it opens. It is already in the trip point, which is the figure that counts.

## Offset

The kit gives a threshold mismatch of 8.2 mV um for each nfet_g5v0d10v5 and 12 mV um for each pfet_g5v0d10v5. For the input pair of 120 um2 that is 1.06 mV of pair sigma at the gates.

To refer each device to col, a voltage source was put in series with one gate of a copy of the netlist and the trip point was found again at tt (scratch runs, not committed). The input device moves the trip point by 1.17 mV per mV, a little more than the 1.11 of the CDS division alone, because a shifted threshold also changes the channel charge that the device pulls from its floating input. The latch devices move it by 0.04 to 0.05 mV per mV, and the out-node reset devices and the CDS switches by less than 0.0025 mV per mV.

| source | pair sigma at its gates | at col |
|---|---|---|
| input pair, 12 x 10 um | 1.06 mV | 1.24 mV |
| Mlatch_np and Mlatch_nn, 2 x 2 um | 5.8 mV | 0.22 mV |
| Mlatch_pp and Mlatch_pn, 2 x 4 um | 6.0 mV | 0.30 mV |
| Mreset_outp and Mreset_outn, Mswitch_p and Mswitch_n | 26 mV and 18 mV | under 0.1 mV |
| total | | 1.30 mV, so 3.9 mV at 3 sigma |

A run of ten mismatch samples at tt (the kit's tt_mm section, seeds 1 to 10, with a copy of the bench whose scan spans -6 mV to +6 mV in 0.5 mV steps) gave trip points with a mean of +0.5 mV and a sigma of 1.06 mV, 3.2 mV at 3 sigma. The largest was +1.75 mV. Every sample decided its fixed steps right and scanned monotonically. The specification's residual budget allows 5 mV at 3 sigma.

## Simulation

A decision on a millivolt can be lost in ngspice's default tolerance, which scales with the 5 V nodes. In earlier sizings, whose regeneration hovered for tens of nanoseconds, the trapezoidal steps flipped the sign of the decision, and inputs within 2 mV of the trip point were decided at random. The bench therefore sets `.option reltol=1e-5`. On the final cell at tt, reltol of 1e-3, 1e-4 and 1e-5 gave the same 39 decisions and the same trip point (scratch runs). A deck that relies on decisions within a few millivolts of the trip point should still use 1e-4 or less.

## Design failures

These came up while the cell was designed, and each was fixed as described.

| failure | cause | fix |
|---|---|---|
| a +2 mV step decided 0 | the far plate of the ninn capacitor was on vcm, so the pair's kickback went out through 20 kOhm and 2 pF on the ninp side and through 1 kOhm on the ninn side, 40 mV apart at the decision | both capacitors hang from col, and ninn is held at vcm until clk rises |
| trip point 9 mV off during a run of quick decisions | the tail node floated in reset and rose slowly by subthreshold current, and its coupling through the pair's gates moved the floating ninp but not the held ninn | Mtail_precharge holds the tail at vdd in reset |
| 14 pJ per decision | crowbar current in vdd inverters after outp and outn, which fall slowly with a weak tail, and in the clock buffer on 10 ns edges | NAND latch on vdig driven directly by outp and outn, long devices in the clock buffer, vcm at 1.5 V |
| 0.46 mV of offset sigma from Mreset_xp and Mreset_xn | the charge that they inject into xp and xn depends on their threshold | no reset devices on xp and xn |
| more than 1.4 mV of memory after a 1 V step | without reset devices, a large step leaves one of xp and xn high and the other at 0, and they recharge unequally | Mequalize ties xp to xn in reset |
| decisions at random within 2 mV of the trip point | ngspice tolerance, see Simulation | reltol=1e-5 in the bench |

## Not run

This page's figures come from the block bench alone. In the whole channel, with col driven by the follower and the calibration step's reset timing, the comparator runs in the main bench, whose results are in the README. The comparator has no layout, so no figure here is from an extracted netlist. Mismatch samples were run at tt only, and the crossings of supply and temperature outside the three corners were not run. The bench drives az and clk at 5 V at every corner, so at ff_hot (5.5 V) they stay 0.5 V below vdd. Only the inverter gates of the clock buffer and the gate of Mswitch_p see them.
