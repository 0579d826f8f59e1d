# Tracking a common drift

The column reference sets VBN from a blind bolometer, so a change of the substrate temperature that moves every bolometer moves VBN too, and each sink should follow its own bolometer's bias. After calibration the codes are fixed, so a common fall of 2.5% in bolometer resistance raises each pixel's bias by 2.56% and the sink must rise by the same share at every code. The project's row drift holds this at 140, 200 and 260 nA: calibrate, let the blind and the pixel bolometer fall 2.5% together (the pixel's whole bias scales, its Norton offset included), then read the residual of a dark frame. The limit is the specification's residual limit, 0.5% of bias.

## What sets the code dependence

A change of VBN reaches the sink through the degenerated leg, whose share of it is its gm/I. For a leg of a mirror device over a triode stack with a voltage V across it,

    (1/I) dI/dVBN = 1 / (V * rho + I/gm)

where rho is the stack's incremental over its DC resistance and gm belongs to the mirror device. For a triode device rho = (Vov - V/2) / (Vov - V), which grows as the stack's overdrive Vov falls toward the voltage across it. The sink follows the reference by the ratio of the two legs' gm/I. The reference leg sits at one gate level, while the sink's triode gate runs over the code, so the ratio varies with the code. With twelve triode devices the stack took about 0.73 V, comparable to the overdrive at the 140 nA end, and the sink followed a 2.56% change by 0.71 at 140 nA, 1.00 at 200 nA and 1.16 at 260 nA.

## Attempt 1: a short stack

The triode stack now takes about half the voltage, so rho stays closer to 1 over the code. A scratch DC sweep of the sink leg against its reference leg at tt (ideal reference current, 207 nA raised by 2.56%) compared stack lengths, mirror sizes and vsref. The residual after the drift fell from -0.89/+0.38% (140/260 nA, twelve devices) to about -0.33/+0.16% with six devices, and the spread between the ends changed little below six. A bootstrap capacitor from the hold node to the top of the stack was also worked through in the same sweep. It cancels the dependence for a change within one hold (with about 0.72 of the stack's voltage fed back), but the hold node is sampled from VSupp before every frame, so a drift slower than a frame is not tracked at all. It was not built.

The built sizes:

| device | before | now |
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
