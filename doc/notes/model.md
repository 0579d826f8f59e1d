# Channel model and its fit

model/penbolo_channel.sv is a real-number SystemVerilog model of one readout unit with its column
blocks, written as the channel's equations:

| quantity | equation | parameters |
|---|---|---|
| mirrored bias | i_m = gain(i_bias) x i_bias while the bolometer is selected | gain at 140, 200 and 260 nA, straight between them and beyond |
| held sink | i_sink = sink(code) + sink_pedestal, taken while supp is high | sink at every one of the 1024 codes |
| net current | i_net = i_m + i_signal - i_sink | |
| node | v_int = v_reset while rst is high, then dv_int/dt = i_net / c_eff, held between v_floor and v_ceiling | c_eff, v_reset, v_floor, v_ceiling |
| column line | v_col = follower_gain x v_int + follower_offset | follower_gain, follower_offset |
| comparator | dec = (v_col - v_col at the end of az) > cmp_offset, on the clock's rising edge | cmp_offset |

Between input changes the net current is constant, so the model keeps the node as a clamped straight line
from the last change and evaluates it exactly at each event; nothing depends on a time step.
model/penbolo_trim_tb.sv runs the search logic (rtl/penbolo_search.sv) on it with the main bench's strobe
timing (reset 15 us with the sample in it, az to 1 us after the reset, comparator clock 250 us after the
reset, one decide edge, 280 us a step) and then a dark and a 5 nA frame of 1 ms with the code found.

## The fit

model/fit.py runs two ngspice decks on the transistors of the corner and mismatch sample that the signoff run
gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), both built on benches/model/strobes.sp so that every deck of the
fit and of the benches has the same devices in the same order and a mismatch sample draws the same values in
each:

- benches/model/static.sp, with the reset on, so the reset level's source carries the net current into the
  node:
  - at each of 140, 200 and 260 nA, the Norton offset that gives that bias, from three operating points (the
    bolometer node moves with the injection device's source resistance), and the mirror output current there
    (the sink at mid code, measured with the bolometer off, added back): the mirror gain table;
  - the sink at every code from a 20 ms VSupp ramp with the bolometer off (as the suppression bench);
  - the node's ceiling and floor, with the node left free and the sink at code 0 and code 1023;
  - the follower's transfer from a 2 ms ramp of the reset level; gain and offset are the straight line over
    the frames' span, 0.1 V wider at each end.
- benches/model/frames.sp at 200 nA and the floor code of the static tables: a dark and a 5 nA frame of 1 ms,
  each from its own reset and sample. c_eff is 5 pC over the lit-less-dark step of the node, the sink
  pedestal is what the dark frame's current leaves of the static prediction (the sample switch's charge on
  the hold node, and the node's own movement), and v_reset is the dark frame's node 5 us after the reset
  opens, less those 5 us of integration.

The comparator is not fitted. The search on the model in the model and residual benches runs with offset 0;
the logic bench takes it to its limit, 5 mV at 3 sigma, which is 0.08 nA through C_INT over 250 us. The
parameter file names the signoff run (corner, sample, folder) and the project's commit that made it.

Fitted at the three corners in the run of commit bbaa3dd on the extracted unit
(`signoff sim signoff/penbolo.toml model residual --corner tt,ss_cold,ff_hot --samples 0`):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| mirror gain at 140 / 260 nA | 1.0289 / 1.0301 | 1.0283 / 1.0297 | 1.0294 / 1.0305 |
| c_eff | 3.325 pF | 3.708 pF | 2.967 pF |
| sink pedestal | -0.002 nA | +0.014 nA | -0.017 nA |
| v_reset | 1.498 V | 1.499 V | 1.498 V |
| ceiling / floor | 4.90 / 0.27 V | 4.42 / 0.24 V | 5.38 / 0.31 V |
| follower gain / offset | 0.9961 / -0.854 V | 0.9970 / -0.948 V | 0.9945 / -0.763 V |

## Benches on it

- **model** (`benches/model_bench.py`): fits, searches 140, 200 and 260 nA on the model, applies the model's
  code on the model and on the transistors (benches/model/frames.sp at each level), and prints the worst
  difference of the column line's dark and 5 nA steps in % of full scale, that corner's smallest transistor
  step for 5 nA over 1 ms. In the run above: 0.575 % at tt, 0.497 % at ss_cold and 0.737 % at ff_hot, full
  scale 1.486, 1.335 and 1.662 V. The largest part is the dark step at 140 and 260 nA (up to 12 mV): the
  node's own movement changes the sink and the mirror a little, which the one pedestal fitted at 200 nA does
  not follow.
- **residual** (`benches/residual_bench.py`): fits, gives the model the targets 140, 200 and 260 nA, whose
  mirror output the gain table makes equal to the measured one, searches on the model, then applies each
  code on the transistors (benches/model/apply.sp) and reads the reset level's current with the node held,
  20 us after the sample switch opens. It fails if the bias the transistors carry differs from the model's by
  more than 0.05 nA, or if five codes away the current does not move by the sink table's change within 5 %.
  The same run reads the residual after the blind and pixel bolometers fall 2.5 % together. In the run above
  the worst residual was 0.165 % (ss_cold) and the worst after the drift 0.385 % (tt); with ten samples at tt,
  0.176 % and 0.405 %. The model and the transistors agreed on each level's residual within 0.04 nA.

Each bench takes 7 to 8 s at one corner on one core.

## Records by the model

`make model-records` fits the model at the three corners with the model bench and writes, by
model/search_records.py, doc/records/model_search.csv (the search at every bias from 130 to 270 nA in 1 nA steps:
code and the model's residual) and doc/records/model_transfer.csv (the column step from 0 to 5 nA in 0.25 nA
steps at 200 nA, and its distance from the best line). See doc/records/model.md.

## Not modelled

The comparator's own offset and noise; the node's effect on the sink and mirror within a frame beyond the
fitted c_eff and pedestal; the hold node's droop (0.004 % over 2 ms in the hold bench); the bolometer
node's settling after a change of bias; any row other than the one under test. The model's transfer is a
straight line up to its ceiling by construction, so linearity is judged on the transistors (swing bench).

## Design failures

- **Slope check past the top code.** The residual bench's first cut read the code plus 5 at every level. With
  the reference leg's triode stack one device short (the planted fault), the search on the model ends on code
  1023 at 260 nA, and the bench stopped on an index past the sink table instead of reporting the residual, so
  the fault was no catch. Fix: near the top code the check reads the code minus 5, and the bench then reports
  a residual of 5.0 to 11.0 % of bias at 260 nA under that fault.
- **Queue arguments in Icarus.** A task of the model's search bench that returned a list of biases through an
  `output real values[$]` argument stopped Icarus's elaboration with an internal assertion. Fix: the task fills
  module-level queues.
- **A string through `?:` in a void function.** In the logic bench's first draft, a `function automatic void`
  that assigned a string through a conditional expression left it empty in Icarus, with no warning, and a
  case passed with a wrong code. Fix: a task in its place.
- **A module name taken twice.** The model's record script was first model/records.py; pytest puts
  benches/post on the path first, whose records.py is the bench records reader, so a test of the new script
  imported the wrong module. Fix: model/search_records.py.
