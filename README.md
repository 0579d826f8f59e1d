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
  [cascoded PMOS mirror, ratio 1.02]                    [PMOS mirror] --> [sink-leg replica] --vbn--+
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

RESULTS_TABLE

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
