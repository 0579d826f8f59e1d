penbolo hold bench

* default for a run by hand
.param vdd=5.0

* bench levels and the unit with its column
.include $ROOT/benches/lib/levels.sp
.include $ROOT/benches/lib/unit_bench.sp

* supply
vsupply vdd 0 {vdd}

* strobes through 500 Ohm, reset held, 2 us samples 3 ms apart
vsel1_strobe sel1_s 0 0
rsel1_strobe sel1_s sel1 500
vsel2_strobe sel2_s 0 0
rsel2_strobe sel2_s sel2 500
vsel3_strobe sel3_s 0 0
rsel3_strobe sel3_s sel3 500
vsel4_strobe sel4_s 0 0
rsel4_strobe sel4_s sel4 500
vsupp_strobe supp_s 0 pulse(0 {vdd} 10u 10n 10n 2u 3m)
rsupp_strobe supp_s supp 500
vrst_strobe rst_s 0 {vdd}
rrst_strobe rst_s rst 500
vrsel_strobe rsel_s 0 0
rrsel_strobe rsel_s rsel 500

* VSupp source, one level for each sample, then the far end of the span
vsupp_src vsupp_s 0 pwl(0 1.8 1m 1.8 1.01m 1.8 3.02m 1.8 3.03m 4.0)
rsupp_src vsupp_s vsupp 20k

* Lower gmin from its default of 1e-12 S. ngspice puts gmin across every
* junction, which at 1 pA/V would leak 3 pA from the hold node, a hundred
* times what the kit's junction and GIDL models give at 70 C. Integrate
* with Gear, since the trapezoidal rule rings numerically on the stiff injection nodes.
* Tie every node to ground through 1e16 Ohm. Without that path the first
* operating point of the extracted unit does not converge at -20 C, and a
* failed one silently starts the transient from a wrong state. It leaks at
* most 0.5 fA from any node.
.options gmin=1e-15 method=gear rshunt=1e16

* The reset switch holds the integration node at vrst and no bolometer is
* selected, so the reset level's source carries the sink current alone.
* The first sample brings the hold node from the operating point to its
* level, and VBN recovers from that step for 3 ms. The hold is measured
* for 2 ms from 4 us after the second sample, before the line moves, so
* the window takes in the line's step to the far end of the span, as when
* the other rows of the column drive the line while this unit holds. The
* step runs take the first sample at the other end of the span, so their
* change also holds VBN's recovery from a full-span step.
.control
set num_threads=1

* sample code 0, line to code 1023
tran 0.2u 5.02m 0 5u
let sink = -i(vrst_src)
let start_amps = 1e99
let end_amps = 1e99
meas tran start_amps find sink at=3.016m
meas tran end_amps find sink at=5.016m
if start_amps > 1e98 or end_amps > 1e98
  echo "Error: hold measure failed with the line moved up"
end
let hold_up_change_pct = (end_amps - start_amps) / 200e-9 * 100
print hold_up_change_pct
echo "up $&hold_up_change_pct" > hold_changes.txt

* sample code 1023, line to code 0
alter @vsupp_src[pwl] = [ 0 4.0 1m 4.0 1.01m 4.0 3.02m 4.0 3.03m 1.8 ]
tran 0.2u 5.02m 0 5u
let sink = -i(vrst_src)
let start_amps = 1e99
let end_amps = 1e99
meas tran start_amps find sink at=3.016m
meas tran end_amps find sink at=5.016m
if start_amps > 1e98 or end_amps > 1e98
  echo "Error: hold measure failed with the line moved down"
end
let hold_down_change_pct = (end_amps - start_amps) / 200e-9 * 100
print hold_down_change_pct
echo "down $&hold_down_change_pct" >> hold_changes.txt

* sample code 0 after code 1023, line to code 1023
alter @vsupp_src[pwl] = [ 0 4.0 1m 4.0 1.01m 1.8 3.02m 1.8 3.03m 4.0 ]
tran 0.2u 5.02m 0 5u
let sink = -i(vrst_src)
let start_amps = 1e99
let end_amps = 1e99
meas tran start_amps find sink at=3.016m
meas tran end_amps find sink at=5.016m
if start_amps > 1e98 or end_amps > 1e98
  echo "Error: hold measure failed after a step down"
end
let hold_step_up_change_pct = (end_amps - start_amps) / 200e-9 * 100
print hold_step_up_change_pct
echo "step_up $&hold_step_up_change_pct" >> hold_changes.txt

* sample code 1023 after code 0, line to code 0
alter @vsupp_src[pwl] = [ 0 1.8 1m 1.8 1.01m 4.0 3.02m 4.0 3.03m 1.8 ]
tran 0.2u 5.02m 0 5u
let sink = -i(vrst_src)
let start_amps = 1e99
let end_amps = 1e99
meas tran start_amps find sink at=3.016m
meas tran end_amps find sink at=5.016m
if start_amps > 1e98 or end_amps > 1e98
  echo "Error: hold measure failed after a step up"
end
let hold_step_down_change_pct = (end_amps - start_amps) / 200e-9 * 100
print hold_step_down_change_pct
echo "step_down $&hold_step_down_change_pct" >> hold_changes.txt
.endc

.end
