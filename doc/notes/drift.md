# Tracking a common drift

The column reference sets VBN from a blind bolometer, so a change of the substrate temperature that moves every bolometer moves VBN too, and each sink should follow its own bolometer's bias. After calibration the codes are fixed, so a common fall of 2.5% in bolometer resistance raises each pixel's bias by 2.56% and the sink must rise by the same share at every code. The project's row drift holds this at 140, 200 and 260 nA: calibrate, let the blind and the pixel bolometer fall 2.5% together (the pixel's whole bias scales, its Norton offset included), then read the residual of a dark frame. The limit is the specification's residual limit, 0.5% of bias.

## What sets the code dependence

A change of VBN reaches the sink through the degenerated leg, whose share of it is its gm/I. For a leg of a mirror device over a triode stack with a voltage V across it,

    (1/I) dI/dVBN = 1 / (V * rho + I/gm)

where rho is the stack's incremental over its DC resistance and gm belongs to the mirror device. For a triode device rho = (Vov - V/2) / (Vov - V), which grows as the stack's overdrive Vov falls toward the voltage across it. The sink follows the reference by the ratio of the two legs' gm/I. The reference leg sits at one gate level, while the sink's triode gate runs over the code, so the ratio varies with the code. With twelve triode devices the stack took about 0.73 V, comparable to the overdrive at the 140 nA end, and the sink followed a 2.56% change by 0.71 at 140 nA, 1.00 at 200 nA and 1.16 at 260 nA.

## Attempt 1: a short stack

The triode stack now takes about half the voltage, so rho stays closer to 1 over the code. A scratch DC sweep of the sink leg against its reference leg at tt (ideal reference current, 207 nA raised by 2.56%) compared stack lengths, mirror sizes and vsref. The residual after the drift fell from -0.89/+0.38% (140/260 nA, twelve devices) to about -0.33/+0.16% with six devices, and the spread between the ends changed little below six. A bootstrap capacitor from the hold node to the top of the stack was also worked through in the same sweep. It cancels the dependence for a change within one hold (with about 0.72 of the stack's voltage fed back), but the hold node is sampled from VSupp before every frame, so a drift slower than a frame is not tracked at all. It was not built.

The built sizes:

| device | before | after attempt 1 (attempt 2 changed the reference leg) |
|---|---|---|
| unit triode stack | 12 x W=0.42 L=20 | 6 x W=0.42 L=20 |
| unit sink mirror | 2 x W=2 L=20 | 1 x W=4 L=20 |
| reference triode stack | 12 x W=0.42 L=20 at vsref 2.9 V | 6 x W=0.42 L=20 at vsref 2.8 V |
| reference mirror | 2 x W=2 L=20 | 1 x W=5 L=20 |

The reference mirror is a quarter wider than the unit's. That shifts the reference's gm/I so the drift error is centred on the range (about -0.25% at 140 nA and +0.26% at 260 nA in the scratch sweep) instead of lying at -0.33% and +0.16%, because the floor search adds up to one code of positive residual at the 140 nA end. The sink mirror keeps the old gate area (80 um2), so the column's VBN line carries the same load. A wider mirror (2 x W=10 L=20) was tried first and left the ff_hot residual at -0.25%, since its gate charge kicked VBN at every sample.

Residual bench on the schematic of the unit and the reference, nominal (`signoff sim signoff/penbolo.toml residual --corner tt,ss_cold,ff_hot --samples 0`), on the working tree on top of commit 9346d3e whose sink legs were then committed as f204838:

| corner | drift at 140 / 200 / 260 nA | drift_pct | error_pct | sink at code 0 / 1023 |
|---|---|---|---|---|
| tt | +0.30 / -0.00 / -0.21% | 0.306 | 0.085 | 99.2 / 294.2 nA |
| ss_cold | +0.19 / -0.01 / -0.25% | 0.247 | 0.085 | 90.5 / 284.4 nA |
| ff_hot | +0.37 / -0.05 / -0.26% | 0.373 | 0.096 | 107.9 / 303.2 nA |

The same bench with ten mismatch samples at tt gave drift_pct 0.258 to 0.378% on that tree (`signoff sim signoff/penbolo.toml residual --corner tt`). Before the change, the review of the first delivery measured about 1% at 140 nA at every corner.

On the extracted unit, the CI run of commit ae2a595 (`.ci/run` in a clean clone) gave drift_pct 0.248 to 0.356% over ten samples at tt, and 0.364% (tt), 0.245% (ss_cold) and 0.278% (ff_hot) nominal. The mismatch record of commit d16a762 (doc/records/mismatch.md) gave at most 0.353% at ss_cold and 0.415% at ff_hot over ten samples each. The row is met everywhere it was run, with the least margin at ff_hot.

## Attempt 2: the reference leg re-centred

At ss, 70 C and 4.5 V with high passives (the crossing ss_hot_low_supply of benches/crossings.toml) the drift row missed: 0.519% nominal, and four of ten mismatch samples over 0.5% (worst 0.571% at 140 nA), with the unit's clamp in. The drift moves the residual by about +0.37% at 140 nA and -0.32% at 260 nA there, and the floor search adds up to one code of positive residual (0.21% of bias at 140 nA, about 0.11% at 260 nA), so the window ran from -0.32% to +0.58%.

What the column reference can move. The spread between the ends comes from the unit's triode stack (rho over the code), which the reference does not reach. The reference sets two things: VBN, and with it the voltage across every unit's stack, so the spread and the top of the sink's range together; and its own gm/I, which shifts the error of every code alike. A lower VBN takes spread away but also range: the sink at code 1023 must stay above the 268 nA that the mirror puts out for a 260 nA bolometer, with room for mismatch. A scratch sweep (copies of the tree with the reference's netlist edited, `signoff sim benches/crossings.toml residual suppression --schematic --samples 0` at the three corners and the four crossings) gave:

| reference leg | sink at code 1023, ff_cold_high_rc | drift part at 140 / 260 nA, ss_hot_low_supply | drift_pct, worst of 7 corners |
|---|---|---|---|
| 6 triode devices at 2.8 V, mirror W=5 (before) | 280.9 nA (crossing record, run B) | +0.37 / -0.32% | 0.519% |
| 6 at 2.8 V, W=4 | 293.4 nA | +0.48 / -0.22% | 0.635% |
| 6 at 2.8 V, W=6 | 270.7 nA | +0.29 / -0.39% | 0.474% |
| 6 at 2.6 V, W=5 | 311.1 nA | +0.55 / -0.41% | 0.606% |
| 6 at 3.0 V, W=5 | 258.2 nA | +0.28 / -0.27% | 260 nA runs out of code |
| 6 at 2.7 V, W=7 | 276.6 nA | +0.28 / -0.49% | 0.445% |
| 5 at 2.5 V, W=4.5 | 282.4 nA | +0.30 / -0.44% | 0.453% |
| 5 at 2.55 V, W=4.5 (built) | 274.7 nA | +0.27 / -0.40% | 0.410% |

The drift part is the residual after the drift less the residual before it. The mirror's width mostly shifts both ends alike; vsref mostly trades spread against range. A five-device stack at a lower vsref reaches the same spread as the wider mirror with 4 nA more range, because its own degeneration is deeper (rho further from 1) at the same VBN, which lowers the reference's gm/I and shifts the error down without taking range.

With ten mismatch samples at the three corners and the four crossings (70 runs each, same scratch copies, `--samples 10`), worst drift_pct and the samples over 0.5%:

| reference leg | worst | samples over 0.5% |
|---|---|---|
| 6 at 2.8 V, W=5 (before) | 0.571% (ss_hot_low_supply, 140 nA) | 4 at ss_hot_low_supply (and its nominal run), 1 at ff_hot |
| 6 at 2.8 V, W=5.5 | 0.533% (ss_hot_low_supply, 140 nA) | 2 at ss_hot_low_supply |
| 6 at 2.8 V, W=6 | 0.527% (ss_hot_low_supply, 140 nA) | 1 at ss_hot_low_supply |
| 5 at 2.55 V, W=4.5 (built) | 0.482% (ss_hot_low_supply, 140 nA) | none |

The built leg is five triode devices W=0.42 L=20 with vsref at 2.55 V and a mirror of W=4.5 L=20 (column reference schematic). VBN falls by about 15 mV at tt (1.383 V against 1.398 V) and sits at 1.25 to 1.58 V over the corners and crossings; the reference's cascode keeps a drain-source voltage of at least 0.27 V and its mirror at least 0.51 V (operating points printed by the suppression bench in the scratch sweep, schematic). The planted fault that wires the reference's stack one device short now shorts the fifth device; it still fails row residual_corners (11.4 to 16.1% at tt, ss_cold and ff_hot on the schematic, scratch copy with the patch applied).

The drift at every crossing is in the Mismatch records, "Drift at the crossings, 10 samples, schematic". The row holds there, but with 0.02% of margin at ss_hot_low_supply: after centring, the drift's own spread (0.67% there) and one code of search residual leave about ±0.46%, and mismatch moves each end by up to 0.1%. The remaining levers are outside the column reference:

- a VSupp span that reaches above 4.0 V, so that VBN can fall (less spread) and the top code still cancels 260 nA;
- a half-code offset in the VSupp map for the frames after the search (the search's floor residual then centred on zero), which by the trim slope (half a code) moves the 140 nA end down by about 0.10% and the 260 nA end by about 0.06%. It changes the map in every bench that applies a found code (main, charge and frame benches) and the column's VSupp driver, so it was only tried in a scratch copy whose residual bench alone applied code + 0.5 (`signoff sim benches/crossings.toml residual --corner tt,ff_hot,ss_hot_low_supply --schematic --samples 10 -j 2`). With the leg of before it gave a worst drift of 0.478% (ss_hot_low_supply, 140 nA) and a worst residual of 0.111%; with the built leg, 0.465% (ss_hot_low_supply, now at 260 nA) and 0.107%, so the two together leave about ±0.43% once the mirror is re-centred for them;
- in the unit, a stack that takes less voltage at the same range (a longer sink mirror, or fewer triode devices with a wider VSupp span).
