# Channel design notes

## Sink leg could not reach its range with a light triode

The first sink leg used three triode devices of W=0.42 L=20 in series. At tt it reached only 230 nA at the top
of the VSupp span, short of the 275 nA that the sink must give at code 1023. The triode drop was about 0.15 V,
so the sink's current hardly depended on its triode. A fixed parallel triode device at vdd, which linearises the
trim, needed over 60 series devices of L=20 um before the range opened far enough.

The leg now has twelve series triode devices. Their drop is about 0.74 V at 200 nA, and the range at tt is 66 to
295 nA over the span. The steepest trim slope is about 140 nA/V at the bottom of the span and about 120 nA/V where
the sink gives 140 nA, so one code step there is about 0.26 nA.

## Column load cannot hang from the sink bias line

With the reference leg degenerated like the sinks, vbn sits about 2.1 V above ground. A column load mirrored from
vbn would need a source degeneration of its own and could not keep its saturation voltage under 0.15 V, so the
column line could not reach 0.6 V. The column reference therefore has a third PMOS mirror output into an
undegenerated NMOS diode, which biases the 1 uA load alone.

## Control variables of a bench lost across analyses

The first residual bench kept its trial code in a vector made with `let`. Each `tran` opens a new plot, and a vector
of the previous plot is not visible from the new one, so the search read an empty code after its first trial. The
bench now keeps the code, the trial and the bias in control variables made with `set`, which belong to no plot.

## Trim slope above the plan's budget

The plan budgets the trim slope under 100 nA/V, so that one code step costs at most 0.22 nA at the 140 nA end.
With the twelve-device triode the slope where the sink gives 140 nA is about 135 nA/V at tt, and the suppression
bench prints a largest code step of 0.31 to 0.32 nA over the corners. The residual limit at 140 nA is 0.70 nA,
and with the comparator offset (0.08 nA), the model (0.10 nA) and the hold (0.10 nA) the total stays under it.
The residual and main benches at the three corners give 0.2 % of bias or less. A flatter trim needs a longer
triode stack or a parallel fixed conductance, which the first note above shows to be costly in area.

## Design failures

**Main bench biases off their span.** The main bench first gave its four bolometers fixed Norton offsets of -70, -30, 10 and 50 nA. The bolometer voltage follows the injection device's threshold, so the biases came out at 134 to 251 nA at ss_cold and 150 to 268 nA at ff_hot, and one end of the 140 to 260 nA range went untested at each extreme corner. Fix: the bench sets each offset from that bolometer's own voltage at the corner and sample (next note), and its post script fails when a bias is more than 0.5 nA from 140, 180, 220 or 260 nA.

**Operating points stopped the search logic.** Setting those offsets from a short operating point per bolometer in the control block, before the transient, left the transient without its search logic. Each analysis restarts the d_cosim instance, and an Icarus simulation can run only once in an ngspice process ("This VVP simulation has already run and can not be reused"), so from the second analysis on the instance had no ports. Fix: the offsets are set inside the one transient. In the settle time each bolometer is selected alone for 80 us with the reset switch closed, while a bench track-and-hold makes its offset the target less its own voltage over 10 MOhm, so the bolometer carries exactly its target. The hold opens 5 us before the select ends, and the held voltage fixes the offset for the rest of the run.
