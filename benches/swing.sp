penbolo swing bench

* default for a run by hand
.param vdd=5.0

* bench levels and the unit with its column
.include $ROOT/benches/lib/levels.sp
.include $ROOT/benches/lib/unit_bench.sp

* supply
vsupply vdd 0 {vdd}

* signal, 5 nA more drawn from bolometer 1 in the second frame
isignal bol1 0 dc 0 pulse(0 5n 4m 10n 10n 1.1m 8m)

* strobes through 500 Ohm
* The dc values hold bolometer 1 selected, reset and sample on for the
* calibration search. The pulses are integrations 4 ms apart: select 25 us
* before reset ends, reset for 15 us, sample for 2 us ending 3 us before
* reset, then 3 ms of idle. The first frame brings the hold node and VBN
* from the operating point to their frame state, the second is measured.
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

* Calibrate with a DC search. The reset switch holds the integration node
* at vrst, so the reset level's source carries the net current of the
* selected bolometer's mirror and the sink. The search keeps the highest
* code whose sink is still at most the mirrored current (floor side).
.control
set num_threads=1

* search the VSupp code, most significant bit first
setplot const
let code = 0
let bit = 512
while bit >= 1
  let trial = code + bit
  let level = 1.8 + trial * 2.2 / 1023
  alter vsupp_src dc = $&level
  op
  if i(vrst_src) >= 0
    let const.code = const.trial
  end
  destroy
  setplot const
  let bit = floor(bit / 2)
end
let level = 1.8 + code * 2.2 / 1023
alter vsupp_src dc = $&level
let cal_code = code
print cal_code

* integrate 5 nA for 1 ms from 0.5 us after the second reset opens
tran 1u 5030.5u 4030.5u 0.5u
let col_end = 1e99
let nint_end = 1e99
meas tran col_end find v(col) at=5030u
meas tran nint_end find v(xunit.nint) at=5030u
if col_end > 1e98 or nint_end > 1e98
  echo "Error: swing measure failed"
end
print col_end nint_end
linearize v(col)
wrdata swing_col.txt v(col)
.endc

.end
