Design review
=============

The channel plan was reviewed against the specification before design work started, by hand calculation from
the kit's model cards and without simulation. A second review added two cases, which were then run on the
schematic. A review of the layout plan added R10 to R14, and a review of the first delivery, run on cases
outside the project's own set, added D1 to D5. A review at the specification's sign-off and a review of the
column plan added the cases of a unit that sits in a column of the array (E and R15 to R18 below). Each finding below gives the case that fails, how serious it is, what the design does about it and
the row or printed figure that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS mirror devices of 60 um2 at 0.4 V overdrive give a ratio spread of 3.0 to 3.3 % at 3 sigma with
       12 mV um of threshold mismatch, which alone uses up the 3 % charge limit.
     - serious
     - Each mirror device has at least 450 um2, drawn as series stacks because the model bins end at
       L = 20 um.
     - Row charge with ten mismatch samples at tt. The 100-sample charge run is to come with the mismatch
       work and is listed in signoff/pending.
   * - R2
     - A 1.0 to 3.5 V VSupp span moves the triode device's overdrive 13:1, so the trim slope at the 140 nA end
       reaches 160 to 280 nA/V and one code step alone costs 0.4 to 0.7 nA against a 0.70 nA limit.
     - serious
     - The span is 1.8 to 4.0 V. The slope is budgeted at its steepest point and the comparator offset at
       5 mV at 3 sigma.
     - Rows residual, suppression_low and suppression_high. The suppression bench prints the steepest slope
       (slope_max_na_per_v) and the largest code step (code_step_max_na).
   * - R3
     - The injection device's source sits 2 V above its body, so with its gate at 2.6 V the bolometer sees
       only 1.4 to 1.5 V and carries 140 to 150 nA.
     - serious
     - VINJ is about 3.3 V, set so the bolometer sees at least 2.0 V at ss_cold, and the reference
       replicates it. The benches make the 5 nA signal as a current source across the bolometer.
     - The main bench prints each bolometer's voltage and current at every corner. Row swing.
   * - R4
     - After a step that rails the integration node, only the 1 uA load pulls the column line down, so a
       3 V fall takes 6 to 8 us and the next CDS sample sees a line still falling. A bit clears wrongly and
       the search ends far off with no flag.
     - serious
     - Reset lasts 15 us and az falls 1 us after reset.
     - The main bench's 260 nA bolometer rails on its first trial at every corner, and the bench prints the
       column line at each CDS sample. Rows main_residual_typical and main_residual.
   * - R5
     - A mirror ratio of 1.017 misses the injection loss (1.1 to 1.5 % of the signal) and the integration
       node's own parasitics (0.5 to 1 % beyond C_INT).
     - moderate
     - The ratio is about 1.02, set from simulation, and the MIM top plate is on the integration node.
     - Rows charge, main_charge_typical and main_charge.
   * - R6
     - A sink that just reaches 260 nA cannot cancel a 260 nA bolometer, whose mirrored current is about
       265 nA and up to 272 nA with mismatch.
     - moderate
     - The sink is designed to at most 135 nA at code 0 and at least 275 nA at code 1023.
     - Rows suppression_high and residual, and the main bench's 260 nA bolometer.
   * - R7
     - On the low-corner C_INT, 5 pC is 1.71 V, and with the positive residual the node needs about 3.66 V
       against a 3.6 V ceiling. The follower's gate-source voltage at ss_cold is about 0.9 V.
     - moderate
     - The PMOS cascode is sized for about 0.2 V of saturation voltage, the column load for under 0.15 V,
       and the swing is budgeted on the low-corner capacitor.
     - Rows swing and inl at every corner. The crossing runs are listed in signoff/pending until they are
       recorded.
   * - R8
     - Mirror devices of 450 um2 put 0.8 to 1.8 pF on the diode node, which takes 9 to 19 us to slew from
       idle, longer than a 10 us select lead.
     - moderate
     - The select signal rises 25 us before reset ends.
     - The main bench, which selects the four bolometers in turn after idle gaps.
   * - R9
     - An NMOS sample switch passes only about 2.8 V at 4.5 V, below the top of the VSupp span.
     - moderate
     - The sample switch is a transmission gate.
     - Rows suppression_high and hold at ss_cold and ff_hot.
   * - S1
     - With an undegenerated reference diode, a common drift of bolometer bias (substrate warming by 2.5 %)
       moves the degenerated sink by only 60 to 70 % as much, leaving 0.75 to 1 % of bias after calibration.
     - serious
     - The reference leg is a copy of the sink leg with its triode gate at a fixed mid-span level (vsref,
       2.9 V), so the sink follows a common change one for one near mid-span. The column load gets its own
       undegenerated diode, because the degenerated bias line sits too high for a low-saturation load.
     - Row drift, now at 140, 200 and 260 nA with ten mismatch samples (see D2).
   * - S2
     - In frames the hold capacitor is sampled while the sink is still collapsed from idle, and reset later
       restores the triode drop, which couples up to about 9 mV onto the hold node through the triode's
       gate. In the search the sink already conducts at sampling, so the code does not include that shift.
     - serious
     - The sample strobe ends 3 us before reset ends, with the integration node at vrst and the mirror and
       sink settled, in the search and in frames alike. An idle switch in the unit also holds the integration
       node at vrst while no bolometer is selected, so the sink never collapses between frames.
     - The main bench, which puts a 3 ms idle with no bolometer selected before each measured frame. Rows
       main_residual_typical and main_residual.
   * - R10
     - Once the unit is simulated from its extracted layout, its devices are renumbered, so benches that read
       C_INT as a device of the unit lose their charge and residual figures at every corner. Under a layout
       fault only nets labelled in the top cell can be probed.
     - serious
     - Every bench takes C_INT (and C_SUPP) at its corner and sample from a same-size kit MIM of its own,
       with both plates on ground. The layout labels nint, nhold, ndiode and nsrc in the top cell.
     - Every row of signoff/penbolo.toml, which simulates the extracted unit. The charge and residual benches
       were run on it with ``signoff sim`` at tt before the layout key was committed.
   * - R11
     - The residual bench makes 140 nA as the bolometer's own bias plus a Norton offset, and the bolometer node
       then moves by the injection device's source resistance: the transistors carry about 141.1 nA while a
       model given 140.00 nA finds that level's floor code, a residual of 1.1 to 1.4 nA. One mirror gain fitted
       at 210 nA is also off by about 0.36 nA at 140 nA in a 3 sigma sample.
     - serious
     - The fit finds each level's Norton offset by three operating points on the transistors of that corner
       and sample, and measures the mirror output current there; the model's mirror gain is a table over
       those levels, so the model is given the current the transistors carry.
     - Residual bench: it prints the bias given to the model, the mirror output current and the bias the
       transistors carry at each level, and fails where the biases differ by more than 0.05 nA (pytest case
       of 140.00 against 141.06 nA). Rows residual (ten samples), residual_corners and drift.
   * - R12
     - If the model and the transistors each ran their own search, their floor codes would differ by one
       whenever their crossings straddle a code boundary, and the outputs by about 6 % of the signal with a
       near-exact model; a full scale of the node's range (2.4 V) would let 2 % hide 0.14 nA of bias.
     - serious
     - The model bench runs the model's code on both sides and takes full scale as that corner's transistor
       step for 5 nA over 1 ms, the smallest of its three bias levels (1.335 V at ss_cold to 1.662 V at
       ff_hot in the run of commit bbaa3dd, extracted unit).
     - Row model at every corner on the extracted unit, and pytest of its measurement: 30 mV on 1.5 V is 2 %,
       the worst level in both orders, a missing full scale and unequal codes fail.
   * - R14
     - A search on the model can leave a negative residual. A check frame that starts at vrst must fall 0.44 V
       to show -0.5 % at 260 nA, and below about 1.28 V the sink weakens at ff_hot, so the reading is
       compressed towards a pass.
     - moderate
     - The residual bench reads the residual as the reset level's source current with the node held at vrst,
       20 us after the sample switch opens, so a negative residual reads as plainly as a positive one.
     - Residual bench: at every level, corner and sample it also reads the code plus 5 (minus 5 near the top
       code) and fails unless the residual moves by the fitted sink table's change within 5 %; at ff_hot and
       260 nA it moved 1.000 of it (run of commit bbaa3dd, extracted unit).
   * - R13
     - nint, col, vsupp and the strobes move while the unit holds its trim. Each fF from nint onto nhold costs
       about 1.9 % of the signal, and each fF from col or vsupp moves the sink by about 0.23 nA.
     - serious
     - nhold is shielded by vss metal and by C_SUPP's bottom plate. The sample gate's source and drain run on
       li with their contacts set back, and a vss shield runs between vsupp and nhold. The extracted coupling
       times swing onto nhold is 0.324 fC against a 0.5 fC budget.
     - ``make coupling`` prints the extracted coupling net by net, with pytest cases. Rows frame_residual and
       frame_charge, whose bench steps col and vsupp every 34.7 us while the unit integrates. The hold
       bench's window opens before its line moves.
   * - D1
     - At ss, 70 C and 4.5 V the charge reaches 3.6 % at 260 nA and the INL 0.4 %. The reference leg's
       twelve-device triode stack carries less than the blind bolometer's current there, so VBN rails and
       every sink mirror drops into triode, and the sink's output conductance grows with the code.
     - serious
     - Six-device triode stacks in both legs (see D2), which leave the reference mirror 0.5 V above
       saturation at that corner, and vnc at 2.2 V, which keeps every cascode 0.2 V above saturation.
     - Rows charge_hot_low_supply, swing_hot_low_supply and inl_hot_low_supply at every corner. The charge
       bench runs 140 nA, the bolometer's own bias and 260 nA. The crossing record.
   * - D2
     - A common 2.5 % fall of the blind and pixel bolometers leaves about 1 % of bias at 140 nA after
       calibration, because the triode stack's incremental-to-DC resistance ratio (2.0 at 140 nA, 1.2 at
       260 nA) sets how much of a VBN change each sink follows.
     - serious
     - One recorded attempt: triode stacks of six devices (half the voltage across them), one W=4 L=20 sink
       mirror device, a reference mirror a quarter wider to centre the error on the range, vsref at 2.8 V.
       On the extracted unit the drift residual is at most 0.364 % in the CI run of commit ae2a595 and
       0.415 % in the mismatch record at ff_hot, against 0.5 %. The analysis and the attempt are in the
       design notes.
     - Row drift at 140, 200 and 260 nA with ten mismatch samples at tt, row drift_corners nominal at every
       corner, and the mismatch record at ss_cold and ff_hot.
   * - D3
     - Fixed Norton offsets put the main bench's bolometers at 134 to 251 nA at ss_cold and 150 to 268 nA at
       ff_hot, so one end of the range goes untested at each extreme.
     - moderate
     - The main bench selects each bolometer alone in its settle time and holds the offset that makes it
       carry exactly 140, 180, 220 or 260 nA at that corner and sample.
     - The main bench prints the four biases, and its post script fails when one is more than 0.5 nA off.
   * - D4
     - The cascoded diodes are local loops, and the benches use Gear because the trapezoidal rule rang on
       the mirror. Whether the ringing is real was not shown.
     - moderate
     - Loop gains by double injection give 83 degrees of phase margin or more at every corner, and the
       trapezoidal ringing follows the time step, so it is numerical. No damping is added.
     - The diode-loop design note with its scratch runs.
   * - D5
     - The charge rows take the integration node's step, so the follower's gain and offset and the charge
       at the column line are not reported.
     - moderate
     - The main and charge benches print the column-line charge and the follower's gain beside each charge
       figure.
     - Benches main and charge, whose printed figures include follower_gain.
   * - E1
     - A unit of the same column integrating -5 nA takes its node to 0.47 V, below the sink's knee. Its sink
       leaves saturation and dips vbn by 0.17 mV, which moves a calibrated neighbour's dark output by 0.35 %
       of 5 pC at tt.
     - serious
     - A clamp MCL, a source follower from vdd onto nint with its gate on the level vcl (1.88 V), holds a
       cold node above the sink's knee, so the sink stays saturated. It is off by many decades at the dark
       level.
     - Row crosstalk (column bench, two units on one column) at every corner, and row tile_crosstalk on the
       extracted 2 x 2 tile.
   * - R15
     - A single isolation limit for every event cannot hold, because a neighbour's restart or change of
       bolometer moves a dark level by 0.10 to 0.13 % of 5 pC in every frame.
     - serious
     - What repeats in every frame joins the dark level that the shutter calibration removes. The limit of
       0.1 % of 5 pC applies to crosstalk, the part that follows a neighbour's signal from -5 to +10 nA.
     - Rows crosstalk and tile_crosstalk. The column bench runs the neighbour at -5, 0 and +10 nA.
   * - E2
     - The drawn unit does not tile. Its ports are labels on single edges, the four bolometer terminals
       share one quadrant, and the cell is 99.9 um high.
     - serious
     - The unit is redrawn at exactly 100 um with column lines on metal5 top to bottom, row lines edge to
       edge, and one metal5 bolometer contact per quadrant. Four units abut into a 2 x 2 tile with its own
       schematic.
     - signoff/readout_tile.toml (DRC, LVS and row tile_crosstalk on the extracted tile), and
       `make coupling`, which counts the eight neighbours' lines onto nhold and nint.
   * - E5
     - The charge rows take the integration node's step and leave out the follower's gain of 0.994 to
       0.997, while the specification takes the charge from the output.
     - moderate
     - Every charge figure is the column line's step times that corner's C_INT, with the node's printed
       beside it. The mirror output is widened to W=6.25, which centres the charge at the column line.
     - Rows main_charge, charge, charge_corners, charge_hot_low_supply and frame_charge.
   * - E7
     - The column line sits 0.55 to 0.73 V above ground at the dark level, so a negative signal clips at
       -1.6 to -1.9 nA.
     - serious
     - The reset level moves from 1.5 V to 2.0 V and vnc from 2.2 V to 1.8 V, which lowers the sink's
       knee. The clamp sits below the lowest point of an in-range frame.
     - Row range at every corner, and the range bench at the crossings in the crossing record.
   * - R18
     - Judged on the model, whose node is straight down to 0.27 V, the bipolar range would pass a design
       that fails on transistors.
     - serious
     - The range is a transistor row on the extracted unit: -2, 0 and +5 nA after calibration, each within
       1 % of 5 pC of the straight line through the dark and +5 nA column outputs.
     - Row range and the crossing record.

   * - E8
     - At ss, 70 C and 4.5 V with high passives the drift row reads 0.445 % nominal and misses in five of
       ten mismatch samples (0.613 % at 140 nA), because the sink follows a common drift short at low codes
       and the floor search's residual has the same sign there.
     - serious
     - A second recorded attempt: the column reference's sink leg has five triode devices at vsref 2.55 V
       and a W=4.5 mirror, which centres the drift error over the code range without taking the top of
       the sink's range. The analysis and the levers that remain are in the drift design note.
     - Rows drift (ten samples at tt) and drift_corners, and `make drift-crossings`, the drift row with ten
       samples at every crossing, in the mismatch record.
   * - E9
     - An idle unit's sink keeps running from vrst at 144 to 268 nA, about 19 uA a column and 3 mA across
       the array, and no bench measures it.
     - moderate
     - The power bench prints the idle current from vrst, parked and unparked. When a frame ends, the park
       level (1.0 V, below the VSupp span) is sampled onto nhold, so the sink runs at a few nanoamperes
       with its mirror and cascode saturated. The datasheet gives the array's power.
     - Row idle_current (at most 20 nA) at every corner, from the power bench.
   * - R16
     - A stopped sink restarts with about 270 fC of gate charge on vbn, which would put 2.7 to 5.4 % of
       5 pC on every integrating unit of the column.
     - serious
     - The sink is parked, never stopped. Its restart repeats in every frame and joins the dark level.
     - The power bench's restart time, and the column bench, which prints the victim's dark level and
       charge with its neighbour parking and restarting in every row slot.
