# penbolo

penbolo is the readout channel of a 320 x 240 uncooled microbolometer imager at 60 frames/s, drawn on SKY130
with its 5 V devices (g5v0d10v5). One readout unit sits under each 2 x 2 group of bolometers. It biases each
bolometer at about 2 V, cancels its 200 nA bias current and integrates only the signal, up to 5 nA for 1 ms,
onto a 3.3 pF MIM capacitor. A column reference and a StrongARM comparator are shared by the units of a column,
and a 10-bit search logic trims each bolometer's bias cancellation before use.

The cancellation is current-mirroring injection with two-step bias suppression, after Hwang and Woo,
"Pixel-level Current Mirroring Injection with 2-step Bias-current Suppression for 2-D Microbolometer FPAs"
(2015). The column reference removes the common part of the bias, and an in-pixel sink, trimmed by a sampled
voltage VSupp, removes each bolometer's own share.

```
   bol1..bol4 (10 MOhm)                                     blind bolometer
        |                                                         |
  [injection x4, select] -- vinj                        [injection replica] -- vinj
        |                                                         |
  [cascoded PMOS mirror, ratio 1.042]                   [PMOS mirror] --> [sink-leg replica] --vbn--+
        |                                                         \--> [load diode] --> column load |
  vrst -[reset]--+------ nint ------+--[body-tied follower]--[row select]-- col --------------------+
                 |          |                                              |                      |
              [C_INT]   [NMOS sink: cascode, mirror on vbn, triode on nhold]                      |
                                    |                                      |                      |
                 vsupp -[sample TG]-+ nhold [C_SUPP]        col -> [CDS] -> [StrongARM + SR latch] -> dec
                                                                                     |
                                             dec -> [penbolo_search] -> code -> bench VSupp source (20 kOhm)
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the user guide: how the channel works, its pins,
levels, timing, key parameters, curves and known limits.

Every figure below comes from one `.ci/run` of commit 00470a5 in a clean clone with an empty HOME (5 min 44 s on
8 cores, 23.7 CPU-minutes of user and system time for the build, the tests and the three sign-offs; the run
of commit 6ace509, which adds a check to the range bench, printed the same figures in 4 min 45 s). The
readout unit is simulated from its extracted layout (capacitance only), and the column reference and the
comparator from their schematics; signoff's own table calls such a run "on the schematic" because the column
blocks have no layout. Worst values over the corners tt (5.0 V, 27 C), ss_cold (4.5 V, -20 C, high passives)
and ff_hot (5.5 V, 70 C, low passives). Rows marked "10 samples" take ten fixed-seed mismatch samples at tt,
and the rows below them hold the same figure nominal at each corner. Every charge figure is the column line's
step in the 5 nA frame less its step in the dark frame, times that corner's C_INT. All three configurations
ended SIGNOFF PASS, and signoff/pending is empty.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| residual bias error after the channel's own calibration | at most 0.5 % | 0.092 % | 0.144 % | 0.082 % | main |
| integrated charge error, 5 nA for 1 ms | at most 3 % | 0.60 % | 0.81 % | 1.33 % | main |
| output swing at the follower | at least 1.2 V | 1.543 V | 1.371 V | 1.696 V | swing |
| INL over that swing | at most 1 % | 0.200 % | 0.137 % | 0.279 % | swing |
| sink at code 0 | at most 140 nA | 97.7 nA | 89.4 nA | 105.8 nA | suppression |
| sink at code 1023 | at least 260 nA | 287.3 nA | 279.5 nA | 294.2 nA | suppression |
| residual at 140, 200 and 260 nA, code found by the search on the model | at most 0.5 % | 0.185 % over 10 samples | | | residual |
| the same, nominal | at most 0.5 % | 0.093 % | 0.147 % | 0.082 % | residual |
| sink change over 2 ms of hold at 70 C | at most 0.2 % | 0.0035 % | 0.0035 % | 0.0036 % | hold |
| charge error at 140 nA, own bias and 260 nA | at most 3 % | 0.89 % over 10 samples | | | charge |
| the same, nominal | at most 3 % | 0.64 % | 0.76 % | 1.39 % | charge |
| the same at 70 C on 4.5 V | at most 3 % | 0.94 % | 0.75 % | 1.35 % | charge |
| swing and INL at 70 C on 4.5 V | at least 1.2 V, at most 1 % | 1.545 V, 0.177 % | 1.352 V, 0.113 % | 1.723 V, 0.394 % | swing |
| channel power at 5.0 V | at most 30 uW | 11.5 uW | | | power |
| model against transistors on integrated output, the model's code on both | at most 2 % of full scale | 0.577 % | 0.489 % | 0.727 % | model |
| residual after a common 2.5 % bolometer drift, at 140, 200 and 260 nA | at most 0.5 % | 0.394 % over 10 samples | | | residual |
| the same, nominal | at most 0.5 % | 0.279 % | 0.285 % | 0.321 % | residual |
| residual of a dark frame with moving column and VSupp lines | at most 0.5 % | 0.025 % | 0.074 % | 0.042 % | frame |
| charge error with moving column and VSupp lines | at most 3 % | 0.13 % | 0.61 % | 0.58 % | frame |
| -2 nA charge off the line through the dark and +5 nA outputs, at 140 nA, own bias and 260 nA | at most 1 % of 5 pC | 0.058 % | 0.085 % | 0.419 % | range |
| change of a unit's charge while another unit of its column integrates -5, 0 or +10 nA | at most 0.1 % of 5 pC | 0.0134 % | 0.0126 % | 0.0136 % | column |
| the same on two units of the extracted 2 x 2 tile | at most 0.1 % of 5 pC | 0.0134 % | 0.0126 % | 0.0134 % | tile_crosstalk |
| current that an idle unit draws from vrst, its sink parked | at most 20 nA | 5.98 nA | 2.37 nA | 10.65 nA | power |
| input-referred noise over 1 ms, an estimate from .noise (stretch) | at most 50 pA rms | 9.9 pA | 9.2 pA | 10.6 pA | noise |
| failures of the search logic's self-checking bench around the model (45 cases) | 0 | 0 | | | logic |
| outputs unknown after reset, in Icarus | 0 | 0 | | | logic |
| routing and DRC violations of the stock OpenROAD flow (sky130hd) | 0 | 0 | | | flow |
| worst setup and hold slack at the slow and fast corners, 5 % derate, 100 ns clock | at least 0 ns | 77.85 ns, 0.298 ns | | | flow |

The drift, frame, corner, 70 C, range, crosstalk and idle-current rows are the project's own. The unit's
configuration, `signoff/readout_unit.toml`, signs off the drawn unit (SIGNOFF PASS in the same run): no DRC
error in KLayout's deck or Magic's full rules, an LVS match of 56 devices and 21 ports, exactly 100 um x 100 um,
and its mirror ratio of 1.038 to 1.040 over the corners against the project's window of 1.02 to 1.045. The
tile's configuration, `signoff/readout_tile.toml`, signs off four units placed by abutment (200 um x 200 um, no
DRC error, LVS of 224 devices and 48 ports) with the crosstalk row above on the extracted tile. Among its eight
neighbours, the unit's extracted coupling onto its hold node times each net's swing adds up to 0.464 fC against
a budget of 0.5 fC (`make coupling`, outside CI). The four planted faults are caught in the same run: the column
load drawn short (power), the reference leg's triode stack one device short (residual_corners, through the
fitted sink table), the search clearing the wrong trial bit (logic_bench) and the follower drawn without its
deep n-well (LVS).

The main bench calibrates four bolometers at 140, 180, 220 and 260 nA, set at each corner from the bolometer's own
voltage, with the channel's own loop (follower, CDS, comparator, search logic in d_cosim and the bench VSupp
source through 20 kOhm). It then integrates a dark and a 5 nA frame of 1 ms for each, each after 3 ms of idle,
and judges the charge at the column line, with the node's figure and the follower's gain (0.996 to 0.997) beside
it. It takes about 70 s a corner on one core, and the column bench as long (CI run of commit 00470a5).

As an element of an array, the unit resets to 2.0 V, so it integrates from -2 to +5 nA, and a clamp on its
integration node keeps a colder unit's sink saturated, so a neighbour's signal does not reach it through the
shared vbn line. When its frame ends, a park level (1.0 V) is sampled onto its hold node, and the idle sink then
draws a few nanoamperes from vrst instead of its frame current of about 200 nA. With the shares in the datasheet,
an array of 160 x 120 units with 160 column feet at 60 frames/s draws about 12.9 mW at tt with its idle units
parked, against 18.7 mW unparked (an estimate built from the power bench).

A real-number SystemVerilog model of the channel (model/penbolo_channel.sv) is fitted by model/fit.py from
block simulations that the model and residual benches run at their own corner and mismatch sample: the sink over
every code, the mirror output at each bias level, the node's range, the follower's transfer, and a dark and a
5 nA frame. The residual bench gives the model the mirror current the transistors carry at each level, runs the
search logic on it in Icarus, applies each code found on the transistors and reads the residual as the reset
level's current with the node held; the model bench runs the model's code on both and compares the output steps.
Each takes 7 to 8 s a corner (doc/notes/model.md).

Records too long for CI are make targets, outside CI, with their results in doc/records/: `make crossings`
(each block's shortest bench, the range and the column bench at four crossings of process, supply, temperature
and passives; worst range 0.455 %, crosstalk 0.0158 %), `make charge-samples-100` (worst 1.24 %), `make
mismatch-corners` (ten samples at ss_cold and ff_hot; worst charge 1.64 %, residual 0.157 % and drift 0.413 %),
`make drift-crossings` (the drift row with ten samples at each crossing; worst 0.404 %), and `make
model-records` (the search on the model at every bias from 130 to 270 nA and the transfer from 0 to 5 nA, at
each corner). Those records ran on commits 36b55e2 and 3b68bf9. Commit 00470a5 changes none of their circuits
or layout, and of their benches only the column bench (its tie to ground and its checks), whose crosstalk at
the crossings ran before that change.

## Using it

You need the tools of the machine image: ngspice 45 with XSPICE and its Icarus bridge, xschem, Magic, Netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

Run the whole channel at typical (netlists, layout, logic and strobes are built first):

    make main

Run the tests of the project's measurement code (it installs pytest first):

    make test

Draw the readout unit and its 2 x 2 tile into build/layout/, or print the extracted coupling onto the unit's hold
and integration nodes among its eight neighbours:

    make layout
    make coupling

Run the search logic's bench around the model and its reset test, or the stock OpenROAD flow on it (about
a minute on two threads, into build/flow/):

    make logic-bench
    make reset-test
    make flow

Record the datasheet's runs and draw its plots (matplotlib is installed first), or fit the model at each
corner and record the search and transfer on it:

    make datasheet-runs
    make datasheet-plots
    make model-records

`make signoff` runs every check of `signoff/penbolo.toml` at every corner, and `signoff run
signoff/readout_unit.toml` signs off the drawn unit alone, and `signoff run signoff/readout_tile.toml` the tile of four. Items that are not met or not built
yet are listed in `signoff/pending`, each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: readout_unit, column_reference, column_comparator; readout_tile, four units, with its writer |
| layout/ | readout_unit.tcl and readout_tile.tcl, the Magic scripts of the unit and its tile, and the coupling and plot scripts |
| spice/ | channel.spice, the level above the leaf cells |
| rtl/ | penbolo_search.sv, the VSupp search logic |
| tb/ | the search logic's self-checking bench around the model, its reset test and their runners |
| model/ | penbolo_channel.sv, the real-number channel model, its search bench, and its fit and records in Python |
| flow/ | the stock OpenROAD flow's configuration, constraints, runner and report reader for the search logic |
| plots/ | datasheet.py, which draws the datasheet's plots from recorded runs |
| benches/ | ngspice decks, bench levels in lib/, post scripts and the main bench's strobe writer in post/, the model and residual command benches and their decks in model/ |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| tests/ | pytest cases of the measurement code, with inputs in cases/ and planted faults in faults/ |
| doc/ | datasheet, design review, design notes, records of the runs outside CI, plots |
