penbolo range bench

* default for a run by hand
.param vdd=5.0

* bench levels and the unit with its column
.include $ROOT/benches/lib/levels.sp
.include $ROOT/benches/lib/unit_bench.sp

* supply
vsupply vdd 0 {vdd}

* signal: 5 nA more drawn from bolometer 1 in the third frame, 2 nA less
* in the fourth
isignal bol1 0 dc 0 pwl(0 0 8m 0 8.00001m 5n 9.1m 5n 9.10001m 0 12m 0 12.00001m -2n 13.1m -2n 13.10001m 0)

* bias offset of bolometer 1, its Norton form, set for each level below
ioffset bol1 0 dc 0

* strobes through 500 Ohm
* The dc values hold bolometer 1 selected, reset and sample on for the
* calibration search. The pulses are integrations 4 ms apart: select 25 us
* before reset ends, reset for 15 us, sample for 2 us ending 3 us before
* reset, then 3 ms of idle. The first frame brings the hold node and VBN
* from the operating point to their frame state, the second is the dark
* frame, the third the +5 nA frame and the fourth the -2 nA frame.
vsel1_strobe sel1_s 0 dc {vdd} pulse(0 {vdd} 5u 10n 10n 1.03m 4m)
rsel1_strobe sel1_s sel1 500
vsel2_strobe sel2_s 0 0
rsel2_strobe sel2_s sel2 500
vsel3_strobe sel3_s 0 0
rsel3_strobe sel3_s sel3 500
vsel4_strobe sel4_s 0 0
rsel4_strobe sel4_s sel4 500
vsupp_strobe supp_s 0 dc {vdd} pulse(0 {vdd} 25u 10n 10n 2u 4m)
rsupp_strobe supp_s supp 500
vrst_strobe rst_s 0 dc {vdd} pulse(0 {vdd} 15u 10n 10n 15u 4m)
rrst_strobe rst_s rst 500
vrsel_strobe rsel_s 0 dc 0 pulse(0 {vdd} 5u 10n 10n 1.03m 4m)
rrsel_strobe rsel_s rsel 500

* VSupp source, set by the calibration search
vsupp_src vsupp_s 0 1.8
rsupp_src vsupp_s vsupp 20k

* Lower gmin from its default of 1e-12 S, which would leak 3 pA from the
* hold node, far more than the kit's junction models give. Integrate with
* Gear, since the trapezoidal rule rings numerically on the stiff injection nodes.
* Tie every node to ground through 1e16 Ohm. Without that path the first
* operating point of the extracted unit does not converge at -20 C, and a
* failed one silently starts the transient from a wrong state. It leaks at
* most 0.5 fA from any node.
.options gmin=1e-15 method=gear rshunt=1e16

* Run bolometer 1 at three bias levels: its own bias on 10 MOhm (target 0),
* then about 140 nA and 260 nA, the ends of the trim code's range, where a
* sink short of headroom shows first. Calibrate each with a DC search. The
* reset switch holds the integration node at vrst, so the reset level's
* source carries the net current of the selected bolometer's mirror and the
* sink. The search keeps the highest code whose sink is still at most the
* mirrored current (floor side).
.control
set num_threads=1

* find bolometer 1's own bias
op
let own = @rbol1[i]
set own_amps = "$&own"

foreach target 0 140e-9 260e-9

  * set the offset, then correct it once for the injection device's shift
  set offset = 0
  if $target > 0
    let first = $target - $own_amps
    alter ioffset dc = $&first
    op
    let second = $target - @rbol1[i]
    set offset = "$&second"
  end
  alter ioffset dc = $offset
  op
  let bias_na = (@rbol1[i] + $offset) * 1e9
  set bias_value = "$&bias_na"

  * search the VSupp code, most significant bit first
  set code = 0
  set bit = 512
  repeat 10
    let trial_value = $code + $bit
    set trial = "$&trial_value"
    let level = 1.8 + $trial * 2.2 / 1023
    alter vsupp_src dc = $&level
    op
    if i(vrst_src) >= 0
      set code = $trial
    end
    let half = floor($bit / 2)
    set bit = "$&half"
  end
  let level = 1.8 + $code * 2.2 / 1023
  alter vsupp_src dc = $&level

  * integrate a dark, a +5 nA and a -2 nA frame after a first frame
  tran 1u 13.0305m 0 2u
  let dark_start = 1e99
  let dark_end = 1e99
  let high_start = 1e99
  let high_end = 1e99
  let low_start = 1e99
  let low_end = 1e99
  let col_dark_start = 1e99
  let col_dark_end = 1e99
  let col_high_start = 1e99
  let col_high_end = 1e99
  let col_low_start = 1e99
  let col_low_end = 1e99
  meas tran dark_start find v(xunit.nint) at=4030.5u
  meas tran dark_end find v(xunit.nint) at=5030.5u
  meas tran high_start find v(xunit.nint) at=8030.5u
  meas tran high_end find v(xunit.nint) at=9030.5u
  meas tran low_start find v(xunit.nint) at=12030.5u
  meas tran low_end find v(xunit.nint) at=13030.5u
  meas tran col_dark_start find v(col) at=4030.5u
  meas tran col_dark_end find v(col) at=5030.5u
  meas tran col_high_start find v(col) at=8030.5u
  meas tran col_high_end find v(col) at=9030.5u
  meas tran col_low_start find v(col) at=12030.5u
  meas tran col_low_end find v(col) at=13030.5u
  if dark_start > 1e98 or dark_end > 1e98 or high_start > 1e98 or high_end > 1e98 or low_start > 1e98 or low_end > 1e98
    echo "Error: integration node measure failed at bias level $target"
    quit 1
  end
  if col_dark_start > 1e98 or col_dark_end > 1e98 or col_high_start > 1e98 or col_high_end > 1e98 or col_low_start > 1e98 or col_low_end > 1e98
    echo "Error: column line measure failed at bias level $target"
    quit 1
  end

  * Charge of each frame, dark frame subtracted, from the column line and
  * from the node, C_INT from the bench's reference MIM at this corner and
  * sample. The straight line runs through the dark and +5 nA outputs, so
  * the -2 nA frame's charge should be -0.4 times the +5 nA frame's.
  let cint_pf = @c.xcint_ref.c1[capacitance] * 1e12
  let bias_na = $bias_value
  let cal_code = $code
  let col_dark_step = col_dark_end - col_dark_start
  let high_charge_pc = (col_high_end - col_high_start - col_dark_step) * cint_pf
  let low_charge_pc = (col_low_end - col_low_start - col_dark_step) * cint_pf
  let range_pct = abs(low_charge_pc + 0.4 * high_charge_pc) / 5 * 100
  let dark_step = dark_end - dark_start
  let node_high_charge_pc = (high_end - high_start - dark_step) * cint_pf
  let node_low_charge_pc = (low_end - low_start - dark_step) * cint_pf
  let node_range_pct = abs(node_low_charge_pc + 0.4 * node_high_charge_pc) / 5 * 100
  echo "bias level $target: $&bias_na nA, code $code"

  * A search on a rail code, or a +5 nA frame far from 5 pC, means frames
  * that never left a rail, whose -2 nA point would sit on the line.
  if $code = 0 or $code = 1023 or high_charge_pc < 4 or high_charge_pc > 6
    echo "Error: frames not calibrated at bias level $target (code $code, +5 nA charge $&high_charge_pc pC)"
    quit 1
  end
  print bias_na cal_code cint_pf col_dark_step high_charge_pc low_charge_pc range_pct
  print dark_step node_high_charge_pc node_low_charge_pc node_range_pct high_end low_end col_low_end
end
.endc

.end
