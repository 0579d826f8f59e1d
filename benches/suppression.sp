penbolo suppression bench

* default for a run by hand
.param vdd=5.0

* bench levels and the unit with its column
.include $ROOT/benches/lib/levels.sp
.include $ROOT/benches/lib/unit_bench.sp

* supply
vsupply vdd 0 {vdd}

* strobes through 500 Ohm
vsel1_strobe sel1_s 0 0
rsel1_strobe sel1_s sel1 500
vsel2_strobe sel2_s 0 0
rsel2_strobe sel2_s sel2 500
vsel3_strobe sel3_s 0 0
rsel3_strobe sel3_s sel3 500
vsel4_strobe sel4_s 0 0
rsel4_strobe sel4_s sel4 500
vsupp_strobe supp_s 0 {vdd}
rsupp_strobe supp_s supp 500
vrst_strobe rst_s 0 {vdd}
rrst_strobe rst_s rst 500
vrsel_strobe rsel_s 0 0
rrsel_strobe rsel_s rsel 500

* VSupp source, 1.8 V at code 0 to 4.0 V at code 1023, and a 20 ms ramp
* over the span for the code sweep
vsupp_src vsupp_s 0 dc 1.8 pwl(0 1.8 100u 1.8 20.1m 4.0)
rsupp_src vsupp_s vsupp 20k

* Integrate with Gear, since the trapezoidal rule rings numerically on the
* stiff injection nodes.
* Tie every node to ground through 1e16 Ohm. Without that path the first
* operating point of the extracted unit does not converge at -20 C, and a
* failed one silently starts the transient from a wrong state. It leaks at
* most 0.5 fA from any node.
.options method=gear rshunt=1e16

* No bolometer is selected and the reset switch holds the integration node
* at vrst, so the reset level's source carries the sink current alone.
.control
set num_threads=1

* sink at code 0
op
let sink_min_na = -i(vrst_src) * 1e9
let node_error = abs(v(xunit.nint) - v(vrst_s))
if node_error > 0.05
  echo "Error: integration node not held at vrst at code 0"
end

* A failed operating point leaves the sink unbiased, near zero or negative.
if sink_min_na < 1
  echo "Error: sink of $&sink_min_na nA at code 0, the operating point failed"
  quit 1
end
print sink_min_na

* sink at code 1023
alter vsupp_src dc = 4.0
op
let sink_max_na = -i(vrst_src) * 1e9
let node_error = abs(v(xunit.nint) - v(vrst_s))
if node_error > 0.05
  echo "Error: integration node not held at vrst at code 1023"
end
if sink_max_na < 1
  echo "Error: sink of $&sink_max_na nA at code 1023, the operating point failed"
  quit 1
end
print sink_max_na

* Sweep every code on a slow ramp. A DC sweep falls back to gmin stepping
* at each code and takes minutes. The ramp moves the sink by under 0.02 nA
* from its DC value.
tran 19.550342u 20.1m 100u 20u
linearize v(vsupp_s) i(vrst_src)
let volts = v(vsupp_s)
let sink = -i(vrst_src)
setscale volts
let points = length(sink)
wrdata suppression_sweep.txt sink
echo "ramp over $&points codes written"
.endc

.end
