# Readout unit layout

The readout unit is drawn by `layout/readout_unit.tcl`, a Magic Tcl script that places the kit's g5v0d10v5 and MIM generators and paints every wire by coordinates. `make layout` builds it into an emptied `build/layout/` (`readout_unit.mag` and the generated device cells), and `make layout-png` renders `doc/layout.png` from it with KLayout. The device sizes and counts are variables at the top of the script. When a size changes in the schematic, change the variable there and rebuild. The mirror rows, the sink rows and the triode rows follow.

![Readout unit layout](../layout.png)

## Floorplan

The cell is 100.0 um wide and 99.9 um high (9,990 um2).

| region | contents |
|---|---|
| top right | PMOS mirror, its dummies and n-taps, with the cascodes MCI and MCO below it |
| top left | injection devices, select switches and their inverters, the idle NOR |
| bottom right | C_INT (40.6 um MIM), with the sink cascode, reset and idle switches, sink mirror, follower and row select gate under it |
| bottom middle | C_SUPP (22.4 um MIM) over the triode stack |
| left of C_SUPP | sample gate and its inverter |
| middle left | vnc, vrst and rst on metal3 to the left edge, idle down to its switch, vdd across to the sample gate's well |

The bolometer terminals leave at the top edge. sel1 to sel4, vinj, vnc, vrst and rst are on the left edge, vpc on the right edge, and vbn, vsupp, supp, rsel and col on the bottom edge. vdd is labelled on the mirror's top n-tap and vss on the bottom p-tap. Every port is a label on metal in the top cell, made a port in the symbol's order. nint, nhold, ndiode and nsrc are labelled too, so a bench can probe them under a layout fault.

## Layout requirements

| item | as drawn |
|---|---|
| PMOS mirror | Four rows of two L=20 devices in series sharing diffusion: input (MMI1, MMI2), output (MMO1, MMO2), output (MMO3, MMO4), input (MMI3, MMI4) from the top. Both stacks have their centroid at the middle of the block. Every device has its source on the left, so current flows the same way in every row. Each row has an L=1 dummy of its own width 2 um from each end, a W=1 dummy row lies above and below, and an n-tap on li runs in every gap between rows, so each row sees the same diffusion on all four sides. The dummies are covered whole by vdd metal1, and LVS drops them as shorted. |
| hold node | C_SUPP's top plate is nhold and its bottom plate vss. The triode gates lie under that bottom plate, and a metal3 extension of it covers the sample gate and its nhold wiring. A 1 um vss metal2 shield runs between vsupp and nhold at the switch, and vss metal1 covers each switch channel. The switch's source and drain are on li, taken 1.6 um sideways to their contacts. The coupling is in the table below. |
| integration node | C_INT's top plate is nint and its bottom plate vss. nint leaves the plate at the middle of its top edge, to MCO and the follower on one side and to the sink cascode, reset and idle switches on the other, on metal2 under the bottom plate. The extraction puts 34 fF of wiring on nint and no coupling from sel1 to sel4, rsel or rselb. The nearest strobes are the unit's own reset and idle gates (0.09 fF and 0.16 fF). |
| follower | MFOL with its guard ring in a p-well over deep n-well, drawn by the kit's `sky130::mvdeep_nwell_draw`. The guard ring is tied to the source nfol, and the n-well ring to vdd. |
| taps | A p-tap strip runs beside every group of NMOS devices. Magic's full deck in signoff checks LU.2 (n-diffusion within 15 um of a p-tap) and LU.3 (p-diffusion within 15 um of an n-tap). |
| size | 100.0 um x 99.9 um. The devices under C_INT and C_SUPP use the area below the MIMs. |

## Sizes and counts

The script holds the sizes of the schematic as netlisted when the layout was drawn: mirror stacks of 4 x W=6 and 4 x W=6.19 at L=20, cascodes W=4 L=8, sink cascode W=2 L=4, sink mirror 1 x W=4 L=20, triode stack 6 x W=0.42 L=20. `mirror_n` and `triode_n` must be even, and the script stops with an error otherwise.

Other values were built from scratch copies of the script and checked with Magic's full DRC alone, with no error for each: a sink mirror of 2 x W=10 and of 2 x W=2, a triode stack of 12, mirror widths of 7 and 7.22 with cascodes of W=5, and a mirror length of 16 with cascodes of L=6. The copy with a sink mirror of 2 x W=10 L=20 also matched a netlist with that sink in LVS (`signoff extract` on a scratch configuration), with 0.324 fC of coupling onto nhold. These are scratch runs outside the project, made on the script that this note describes.

## Results

The figures below come from `signoff run signoff/readout_unit.toml`, `make coupling` and `signoff sim signoff/readout_unit.toml unit_mirror --corner CORNER --samples 0` on the working tree based on commit 9346d3e with this layout added, on the extracted unit. The whole `signoff run` took 9 s.

| check | result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 55 devices and 20 ports match |
| extraction | 810 fF of wiring capacitance, capacitance only |
| lock | passes; the configuration includes no locked limits and its limits are its own |
| fault `follower_without_deep_nwell` | caught by LVS: nfol merges with vss |
| verdict | SIGNOFF PASS |

The configuration's one row is the mirror ratio, the mirror's output current into nint over the selected bolometer's current, with nint held at 2.5 V through the reset switch and the sink off. The bench is `benches/unit_mirror.sp`.

| corner | bolometer | mirror output | ratio | limit |
|---|---|---|---|---|
| tt, 5.0 V, 27 C | 210.57 nA | 216.83 nA | 1.0297 | 1.02 to 1.045 |
| ss_cold, 4.5 V, -20 C | 202.19 nA | 208.09 nA | 1.0292 | 1.02 to 1.045 |
| ff_hot, 5.5 V, 70 C | 218.51 nA | 225.08 nA | 1.0300 | 1.02 to 1.045 |

The same bench on the schematic (`--schematic`) gives the same figures, since it is an operating point and the extraction adds capacitance only.

## Coupling onto the hold node

`make coupling` extracts the unit with `signoff extract` and runs `layout/coupling.py` on `build/extracted/readout_unit.spice`. The script sums the extracted capacitance from each net onto nhold, multiplies it by that net's swing and fails on a net that its swing table does not hold, on a netlist it cannot read and on a sum of 0.5 fC or more. The inner nodes of the triode stack are the nets between two devices gated by nhold, and they take nsrc's swing. nsd and nsrc are given 10 mV: in a scratch operating point of the extracted unit with VBN at 2.185 V, moving nint by 1.71 V moved nsd by at most 2.34 mV and nsrc by at most 0.95 mV over the three corners (by 1.58 V on nint at ss_cold, where the reset switch held it no higher).

| net | coupling | swing | charge |
|---|---|---|---|
| supp | 0.0230 fF | 5.5 V | 0.127 fC |
| suppb | 0.0177 fF | 5.5 V | 0.097 fC |
| vsupp | 0.0404 fF | 2.2 V | 0.089 fC |
| triode inner nodes and nsrc | 1.05 fF | 0.01 V | 0.010 fC |
| vss, vdd | 51.5 fF | 0 V | 0 |
| total | | | 0.324 fC |

The limit is 0.5 fC. nint, col, sel1 to sel4, rst and rsel put no extracted capacitance onto nhold. Most of what is left comes from the sample gate itself, across its 0.5 um gate.

## MIM extraction

Magic's sky130A extraction counts the metal4 that contacts a MIM's top plate against the metal3 bottom plate, on top of the MIM device, whose model already holds the area and perimeter capacitance. The top plate lies between the two metals, so this capacitance is not physical. On a kit MIM of 40.6 um contacted whole the count is 143 fF (4.3% of C_INT), and on one of 22.4 um it is 45 fF. Both MIMs are therefore drawn with their top plate contacted over a tenth of its area (`mim_contact_pct`), which leaves 19 fF of the count on C_INT. This is counted in the extracted netlist that the channel's benches simulate, so their charge figures carry about 0.6% of extra capacitance on nint that the silicon would not have.

## Design failures

**MIM spacing.** The first via stacks onto the top plates sat 1.2 um from the capacitor layer, within Magic's 1.34 um (capm.11). Fix: the stacks were moved out to at least 1.37 um.

**N-taps in the mirror.** With n-taps only above and below the block, the middle rows lay more than 15 um from an n-tap (LU.3). Fix: an n-tap on li in the middle gap, then one in every gap, so that all rows keep the same surroundings.

**Coupling onto the hold node.** The first extraction gave 0.75 fC: vsupp 0.142 fF, supp 0.035 fF and suppb 0.043 fF. The sample gate's metal1 source and drain columns alone coupled 0.040 fF across the gate in a test cell. Fix: source and drain on li with contacts 1.6 um away (0.017 fF in the test cell), a 1 um vss shield between vsupp and nhold, vss metal1 over each channel and the bottom plate of C_SUPP over the switch. Now 0.324 fC.

**Extra capacitance on the MIMs.** With the top plates contacted whole, nint carried 154 fF of extracted wiring capacitance, mostly the count described under MIM extraction. Fix: top plates contacted over a tenth of their area. nint now carries 34 fF.

**Mirror bench at ss_cold.** With the row deselected, nfol and col floated, the operating point failed at ss_cold and ngspice's transient fallback read a ratio of 0.842. Fix: the bench selects the row and loads col with a resistor in place of the column's 1 uA load, and the operating point converges at every corner.

## Not checked

The extraction is capacitance only, so the wiring resistance of the mirror's long links and of the MIM plates is not simulated. Antenna and density rules are not run by signoff for this configuration. The mirror row runs without mismatch samples. The coupling check is run by `make coupling` and tested by `make test`; no signoff row holds it.
