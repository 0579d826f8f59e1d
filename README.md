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
  [cascoded PMOS mirror, ratio 1.032]                   [PMOS mirror] --> [sink-leg replica] --vbn--+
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

Every figure below comes from one `signoff run signoff/penbolo.toml` of commit 9a989bc on the schematic
netlists of the three leaf cells, with estimated wire loads and no extracted layout. Worst values over the
corners tt (5.0 V, 27 C), ss_cold (4.5 V, -20 C, high passives) and ff_hot (5.5 V, 70 C, low passives); rows
with samples take ten fixed-seed mismatch samples at tt.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| residual bias error after the channel's own calibration | at most 0.5 % | 0.127 % | 0.098 % | 0.054 % | main |
| integrated charge error, 5 nA for 1 ms | at most 3 % | 0.55 % | 0.93 % | 1.23 % | main |
| output swing at the follower | at least 1.2 V | 1.554 V | 1.358 V | 1.712 V | swing |
| INL over that swing | at most 1 % | 0.022 % | 0.007 % | 0.010 % | swing |
| sink at code 0 | at most 140 nA | 65.9 nA | 61.1 nA | 71.2 nA | suppression |
| sink at code 1023 | at least 260 nA | 314.6 nA | 300.9 nA | 326.4 nA | suppression |
| residual at 140, 200 and 260 nA, transistor-level search | at most 0.5 % | 0.117 %, 0.159 % over 10 samples | 0.191 % | 0.067 % | residual |
| sink change over 2 ms of hold at 70 C | at most 0.2 % | 0.0077 % | 0.0013 % | 0.0016 % | hold |
| integrated charge error, block bench | at most 3 % | 0.76 % over 10 samples | | | charge |
| channel power at 5.0 V | at most 30 uW | 11.3 uW | | | power |
| residual after a common 2.5 % bolometer drift | at most 0.5 % | 0.202 % | 0.051 % | 0.425 % | residual |
| input-referred noise over 1 ms, an estimate from .noise (stretch) | at most 50 pA rms | 10.3 pA | 9.2 pA | 11.4 pA | noise |

The main bench calibrates four bolometers of about 140, 180, 220 and 260 nA with the channel's own loop
(follower, CDS, comparator, search logic in d_cosim and the bench VSupp source through 20 kOhm), then integrates
a dark and a 5 nA frame of 1 ms for each, each after 3 ms of idle. It takes 1 min 57 s at tt on one core, and
the whole CI run of that commit took 5 min 0 s on 8 cores (29 CPU-minutes).

The residual row of the specification asks for codes found by a search on the fitted model. Until that model
exists, its bench takes its codes from a floor search on the transistors. The drift row is the project's own.
The model, logic and flow rows are not built yet and stand in `signoff/pending`, with the other open items.

## Using it

You need the tools of the machine image: ngspice 45 with XSPICE and its Icarus bridge, xschem, Icarus Verilog,
Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

Run the whole channel at typical (netlists, logic and strobes are built first):

    make main

Run the tests of the project's measurement code:

    make test

`make signoff` runs every check of `signoff/penbolo.toml` at every corner. Items that are not met or not built
yet are listed in `signoff/pending`, each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: readout_unit, column_reference, column_comparator |
| spice/ | channel.spice, the level above the leaf cells |
| rtl/ | penbolo_search.sv, the VSupp search logic |
| benches/ | ngspice decks, bench levels in lib/, post scripts and the main bench's strobe writer in post/ |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| tests/ | pytest cases of the measurement code, with inputs in cases/ and planted faults in faults/ |
| doc/ | datasheet, design review, design notes |
