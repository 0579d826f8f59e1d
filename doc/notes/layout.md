# Readout unit layout

The readout unit is drawn by `layout/readout_unit.tcl`, a Magic Tcl script that places the kit's g5v0d10v5 and MIM generators and paints every wire by coordinates. The unit is exactly 100 um x 100 um and abuts its neighbours at the array pitch. `layout/readout_tile.tcl` then places four units by abutment into the 2 x 2 tile `readout_tile`, and a 3 x 3 array `readout_array` for the coupling count. `make layout` builds all three into an emptied `build/layout/`, and `make layout-png` renders `doc/layout.png` (the unit) and `doc/layout_tile.png` (the tile) with KLayout. The device sizes and counts are variables at the top of the unit's script. When a size changes in the schematic, change the variable there and rebuild. The mirror rows, the sink rows, the triode rows and the clamp follow.

![Readout unit layout](../layout.png)

## Floorplan

| region | contents |
|---|---|
| top right | PMOS mirror, its dummies and n-taps, with the cascodes MCI and MCO below it |
| top left | injection devices, select switches and their inverters, the idle NOR |
| band above the MIMs | the row lines of the levels and strobes, on metal4 |
| bottom right | C_INT (40.6 um MIM), with the sink cascode, reset, idle and clamp switches, sink mirror, follower and row select gate under it |
| bottom middle | C_SUPP (22.4 um MIM) over the triode stack |
| left of C_SUPP | sample gate and its inverter |
| left edge | the column lines on metal5, over the input devices |

## Lines and ports

Column lines run top to bottom on metal5 (1.6 um wide) and row lines edge to edge on metal4 (0.4 um), except rsel, which runs on metal1 along the bottom edge because nint's wiring lies between the row select gate and the metal4 band. Each line reaches both opposite edges, so that it continues into the neighbour. vdd and vss are a grid: a column each, and a row each. The table gives each line's centre in the cell's own um.

| line | layer | position |
|---|---|---|
| vdd | metal5 | x = 2.0 |
| vbn | metal5 | x = 5.2 |
| vss | metal5 | x = 8.4 |
| vsupp | metal5 | x = 11.6 |
| col | metal5 | x = 14.8 |
| rsel | metal1 | y = 0.5 |
| vss | metal4 | y = 46.3 |
| rst | metal4 | y = 47.5 |
| vrst | metal4 | y = 48.5 |
| vnc | metal4 | y = 49.5 |
| vcl | metal4 | y = 50.6 |
| supp | metal4 | y = 51.8 |
| vpc | metal4 | y = 53.0 |
| sel4 | metal4 | y = 84.2 |
| sel3 | metal4 | y = 85.15 |
| sel2 | metal4 | y = 86.1 |
| sel1 | metal4 | y = 87.05 |
| vinj | metal4 | y = 92.725 |
| vdd | metal4 | y = 99.0 |

vbn lies between vdd and vss, away from the two moving column lines. col, vbn and vsupp reach their columns along the bottom edge (col on metal2 at y = 1.2, vbn on metal1 at 1.7, vsupp on metal2 at 2.2), under a vss metal2 shield between col and C_SUPP.

Each bolometer has a 3 um x 3 um contact on metal5 in its own 50 um quadrant, where its leg lands.

| terminal | quadrant | contact centre |
|---|---|---|
| bol1 | top left | (40.0, 97.5) |
| bol2 | top right | (70.0, 97.5) |
| bol3 | bottom left | (25.0, 46.0) |
| bol4 | bottom right | (55.0, 46.0) |

bol1 and bol2 run from their injection devices on metal4 at y = 94.0 and 95.2. bol3 and bol4 go down on metal5 at x = 25.0 and 34.5. Every port is a label on its line in the top cell, made a port in the symbol's order. nint, nhold, ndiode and nsrc are labelled too, so a bench can probe them under a layout fault. nd1 to nd4, selb1 to selb4, idle, suppb, rselb, nfol, nsd, npci and npco are labelled with their schematic names for the coupling count.

No line crosses a MIM. The row lines lie above both MIMs, the column lines left of them, and the wires along the bottom edge below them, so there is no line over a top plate that would need vss metal above it.

Wells, implants and devices keep at least 1 um from every edge. The mirror's n-well ends at x = 98.9 and the input devices' n-well starts at x = 1.0, so neighbouring n-wells are 2.1 um apart.

## Tile

The tile places the unit four times, with its origin at (0, 0), (100, 0), (0, 100) and (100, 100), by `box` and `getcell`. Neighbours share their lines by abutment: a row's lines join its two units and a column's lines join its two units. The tile's ports are labelled in its top cell, over the unit's own labels, in the order of `xschem/readout_tile.sym`.

| ports | names | count |
|---|---|---|
| supplies | vdd, vss | 2 |
| bolometer terminals | bolK_rowR_columnC (K = 1 to 4) | 16 |
| row lines | sel1 to sel4, vinj, vpc, vnc, vcl, supp, vrst, rst, rsel with _rowR | 24 |
| column lines | vbn, vsupp, col with _columnC | 6 |

Row 0 is the bottom row and column 0 the left column. `xschem/readout_tile.sch` holds the same four units and is written, with its symbol, by `xschem/readout_tile.py`. Its instances are x00, x01, x10 and x11 (row, then column), so `signoff extract signoff/readout_tile.toml readout_tile` names a unit's inner nets after them (x10_nint, x10_nhold).

![Readout tile layout](../layout_tile.png)

## Layout requirements

| item | as drawn |
|---|---|
| PMOS mirror | Four rows of two L=20 devices in series sharing diffusion: input (MMI1, MMI2), output (MMO1, MMO2), output (MMO3, MMO4), input (MMI3, MMI4) from the top. Both stacks have their centroid at the middle of the block. Every device has its source on the left, so current flows the same way in every row. Each row has an L=1 dummy of its own width 2 um from each end, a W=1 dummy row lies above and below, and an n-tap on li runs in every gap between rows, so each row sees the same diffusion on all four sides. The dummies are covered whole by vdd metal1, and LVS drops them as shorted. |
| hold node | C_SUPP's top plate is nhold and its bottom plate vss. The triode gates lie under that bottom plate, and a metal3 extension of it covers the sample gate and its nhold wiring. A 1 um vss metal2 shield runs between vsupp and nhold at the switch, vss metal1 covers each switch channel, and a vss metal2 shield covers col along the bottom edge. The switch's source and drain are on li, taken 1.6 um sideways to their contacts. The coupling is in the table below. |
| integration node | C_INT's top plate is nint and its bottom plate vss. nint leaves the plate at the middle of its top edge, to MCO and the follower on one side and to the sink cascode, reset, idle and clamp switches on the other, on metal2 under the bottom plate. The extraction puts 35.5 fF of wiring on nint and no coupling from sel1 to sel4. rsel puts 0.009 fF on it. |
| clamp | MCL beside the idle switch under C_INT, its source joined to the idle switch's nint terminal on metal1, its drain on metal3 over C_INT's top edge to the vdd spine, its gate up to the vcl row. |
| follower | MFOL with its guard ring in a p-well over deep n-well, drawn by the kit's `sky130::mvdeep_nwell_draw`. The guard ring is tied to the source nfol, and the n-well ring to vdd. |
| taps | A p-tap strip runs beside every group of NMOS devices. Magic's full deck in signoff checks LU.2 (n-diffusion within 15 um of a p-tap) and LU.3 (p-diffusion within 15 um of an n-tap). |
| size | 100 um x 100 um, set by the lines that cross it. |

## Sizes and counts

The script holds the sizes of the schematic as netlisted when the layout was drawn: mirror stacks of 4 x W=6 and 4 x W=6.25 at L=20, cascodes W=4 L=8, sink cascode W=2 L=4, sink mirror 1 x W=4 L=20, triode stack 6 x W=0.42 L=20, clamp W=2 L=1 (`clamp_w`, `clamp_l`). `mirror_n` and `triode_n` must be even, and the script stops with an error otherwise. The injection, switch and logic devices are drawn at fixed positions with their sizes in the script's body.

Other values were built from scratch copies of the script and checked with `signoff run signoff/readout_unit.toml --only drc` (KLayout and Magic's full rules), with no error for each: a mirror output width of 7 and of 5.5, a clamp of W=4 and one of L=2. LVS was not run on these copies, since the schematic keeps today's sizes. The vpc row stays at y = 53.0 when the mirror's height changes, joined to the cascode gates by a metal2 jog at the right edge.

## Results

The figures below come from `signoff run signoff/readout_unit.toml`, `signoff run signoff/readout_tile.toml` and `make coupling` on the working tree based on commit 1a75da6 with this note added, on the extracted unit and tile. Each `signoff run` took 10 to 20 s.

| check | unit | tile |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | no violation | no violation |
| LVS | 56 devices and 21 ports match | 224 devices and 48 ports match |
| extraction, capacitance only | 1017 fF of wiring | 4064 fF of wiring |
| fault `follower_without_deep_nwell` | caught by LVS: nfol merges with vss | none listed |
| verdict | SIGNOFF PASS | SIGNOFF OPEN, on tile_crosstalk alone (its bench was not yet written) |

The unit's one row is the mirror ratio, the mirror's output current into nint over the selected bolometer's current, with nint held at 2.5 V through the reset switch and the sink off. The bench is `benches/unit_mirror.sp`.

| corner | bolometer | mirror output | ratio | limit |
|---|---|---|---|---|
| tt, 5.0 V, 27 C | 210.57 nA | 216.83 nA | 1.0297 | 1.02 to 1.045 |
| ss_cold, 4.5 V, -20 C | 202.19 nA | 208.09 nA | 1.0292 | 1.02 to 1.045 |
| ff_hot, 5.5 V, 70 C | 218.51 nA | 225.08 nA | 1.0300 | 1.02 to 1.045 |

Those ratios are of the mirror output at W=6.19. With the output at W=6.25 (readout unit note, "Mirror ratio") the CI run of commit 00470a5 gives 1.0391 at tt, 1.0384 at ss_cold and 1.0395 at ff_hot.

The tile's one row, `tile_crosstalk`, is the change of a calibrated unit's output charge when the other unit of its column integrates -5, 0 or +10 nA instead of a dark frame, on the extracted tile, at most 0.1% of 5 pC. Its bench, benches/tile_crosstalk.sp, runs the column bench's frames on the tile's column 0. In the CI run of commit 00470a5 it gives 0.0134% at tt, 0.0126% at ss_cold and 0.0134% at ff_hot, and the tile's configuration ends SIGNOFF PASS.

## Coupling onto the hold and integration nodes

`make coupling` builds the 3 x 3 array, flattens it, extracts it with Magic (capacitance only, every coupling kept, `layout/array_extract.tcl`) and runs `layout/coupling.py --array` on the middle unit. So the count holds the unit's own nets, the lines it shares with its row and column in the neighbours, and the neighbours' own nets. The script sums the extracted capacitance from each net onto nhold, multiplies it by that net's swing and fails on a net that its swing table does not hold, on a netlist it cannot read and on a sum of 0.5 fC or more. A line takes its own swing, and a neighbour's net the swing of the same net in the unit. The inner nodes of the triode stack are the nets between two devices gated by nhold, and they take nsrc's swing. nsd and nsrc are given 10 mV: in a scratch operating point of the extracted unit with VBN at 2.185 V, moving nint by 1.71 V moved nsd by at most 2.34 mV and nsrc by at most 0.95 mV over the three corners (by 1.58 V on nint at ss_cold, where the reset switch held it no higher). A bolometer terminal is given 2.7 V, from 0 V deselected to 270 nA on 10 MOhm. The injection drains and the mirror's nodes are bounded by the rail.

| net | coupling | swing | charge |
|---|---|---|---|
| supp, row 1 | 0.0230 fF | 5.5 V | 0.127 fC |
| suppb | 0.0177 fF | 5.5 V | 0.097 fC |
| vsupp, column 1 | 0.0404 fF | 2.2 V | 0.089 fC |
| rsel, row 1 | 0.0109 fF | 5.5 V | 0.060 fC |
| col, column 1 | 0.0160 fF | 2.3 V | 0.037 fC |
| bol1 of the unit below | 0.0022 fF | 2.7 V | 0.006 fC |
| triode inner nodes and nsrc | 1.05 fF | 0.01 V | 0.011 fC |
| vss, vdd, vbn, vinj of the row below | 51.0 fF | 0 V | 0 |
| total | | | 0.427 fC |

The table above took the VSupp line's swing as 2.2 V, the column line's as 2.3 V and the node's as 1.71 V. The park level (1.0 V) and the bipolar range widen them to 3.0 V, 2.65 V and 2.47 V, and `make coupling` on commit 00470a5 then gives 0.121 fC from the VSupp line, 0.042 fC from the column line and 0.464 fC in all.

The limit is 0.5 fC. nint, sel1 to sel4 and rst of the unit, and every other net of the neighbours put no extracted capacitance onto nhold. The same count on `signoff extract signoff/readout_unit.toml` of the unit alone gives 0.420 fC, the same nets without the neighbour's bolometer line.

The script also prints every moving net's coupling onto nint, which has no limit of its own. nfol follows nint through the follower, so its share is no disturbance.

| net | coupling | swing | charge |
|---|---|---|---|
| nfol | 0.855 fF | 1.71 V | 1.463 fC |
| idle | 0.158 fF | 5.5 V | 0.869 fC |
| rst, row 1 | 0.133 fF | 5.5 V | 0.732 fC |
| supp, row 1 | 0.024 fF | 5.5 V | 0.134 fC |
| npco | 0.015 fF | 5.5 V | 0.080 fC |
| rsel, row 1 | 0.009 fF | 5.5 V | 0.050 fC |
| col, column 1 | 0.014 fF | 2.3 V | 0.033 fC |
| nsd, nsrc | 0.080 fF | 0.01 V | 0.001 fC |

No moving net of a neighbour and no select line couples onto nint. The levels on nint are vpc (0.826 fF), vrst (0.322 fF), vnc (0.230 fF), vcl (0.210 fF) and vbn (0.153 fF, and 0.006 fF from the column on the right).

## MIM extraction

Magic's sky130A extraction counts the metal4 that contacts a MIM's top plate against the metal3 bottom plate, on top of the MIM device, whose model already holds the area and perimeter capacitance. The top plate lies between the two metals, so this capacitance is not physical. On a kit MIM of 40.6 um contacted whole the count is 143 fF (4.3% of C_INT), and on one of 22.4 um it is 45 fF. Both MIMs are therefore drawn with their top plate contacted over a tenth of its area (`mim_contact_pct`), which leaves 19 fF of the count on C_INT. This is counted in the extracted netlist that the channel's benches simulate, so their charge figures carry about 0.6% of extra capacitance on nint that the silicon would not have.

## Design failures

**Via4 with no cut.** Via4 drawn as a 0.8 um square gave no cut in the GDS, because Magic's via4 area includes its metal4 enclosure (1.18 um), so LVS found the metal5 columns unconnected. Fix: via4 drawn as a 1.2 um square.

**vdd split after the mirror moved in.** The mirror was moved 1 um left to keep its n-well 1 um from the right edge. The vdd spine's via then missed the mirror's bottom n-tap, and LVS found the follower's n-well ring, the row select well and the clamp's drain on a net of their own. Fix: the spine moved to x = 97.4 over the n-tap.

**Unit rewritten by the tile script.** The first tile script ended with `writeall force`, which rewrote the unit's device cells at another scale, and Magic then found 1602 licon.9 + psdm.5a errors in the unit. Fix: the tile script saves its own cells alone.

**col beside C_SUPP.** The first extraction of the redrawn unit put 0.141 fF from col onto nhold (0.324 fC, 0.708 fC in all), from col's metal2 along the bottom edge 1.1 um below C_SUPP's top plate. Fix: a vss metal2 shield over col from x = 27.5 to 56.8. col now puts 0.016 fF on nhold.

**Bolometer lines under the next C_SUPP.** With bol1 and bol2 on metal4 along the top edge, bol2 put 0.043 fF on the nhold of the unit above (0.115 fC at 2.7 V). Fix: the bolometer lines moved down to y = 94.0 to 96.5, and the vdd row took the top edge. The nearest bolometer line now puts 0.002 fF on it.

**Couplings lost in the array's extraction.** A hierarchical extraction of the 3 x 3 array warned 89 times of "no such node" and dropped those couplings between units. Fix: the array is flattened before extraction, and `make coupling` fails on that warning.

**Spacing at the bolometer stacks.** The metal2 between a source contact and its via stack left 0.1 um notches (met2.2), and bol1's via4 sat 0.1 um from bol2's metal4 line (met4.2). Fix: a 0.6 um wide metal2 stack and the two lines 1.2 um apart.

**Tile netlist header.** xschem wrote the tile's long subcircuit header over four lines and left the continuation lines commented ("*+"), so the netlist lost most of its ports. Fix: the Makefile uncomments those lines with the header.

The failures below were met in the first drawing of the unit, before it tiled.

**MIM spacing.** The first via stacks onto the top plates sat 1.2 um from the capacitor layer, within Magic's 1.34 um (capm.11). Fix: the stacks were moved out to at least 1.37 um.

**N-taps in the mirror.** With n-taps only above and below the block, the middle rows lay more than 15 um from an n-tap (LU.3). Fix: an n-tap on li in the middle gap, then one in every gap, so that all rows keep the same surroundings.

**Coupling onto the hold node.** The first extraction gave 0.75 fC: vsupp 0.142 fF, supp 0.035 fF and suppb 0.043 fF. The sample gate's metal1 source and drain columns alone coupled 0.040 fF across the gate in a test cell. Fix: source and drain on li with contacts 1.6 um away (0.017 fF in the test cell), a 1 um vss shield between vsupp and nhold, vss metal1 over each channel and the bottom plate of C_SUPP over the switch. Now 0.324 fC.

**Extra capacitance on the MIMs.** With the top plates contacted whole, nint carried 154 fF of extracted wiring capacitance, mostly the count described under MIM extraction. Fix: top plates contacted over a tenth of their area. nint now carries 34 fF.

**Mirror bench at ss_cold.** With the row deselected, nfol and col floated, the operating point failed at ss_cold and ngspice's transient fallback read a ratio of 0.842. Fix: the bench selects the row and loads col with a resistor in place of the column's 1 uA load, and the operating point converges at every corner.

## Not checked

The extraction is capacitance only, so the wiring resistance of the mirror's long links, of the MIM plates and of the lines across the array is not simulated. Antenna and density rules are not run by signoff for these configurations. The mirror ratio row runs without mismatch samples. The coupling check is run by `make coupling` and tested by `make test`; no signoff row holds it. LVS of the scratch sizes was not run.
