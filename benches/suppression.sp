penbolo suppression bench

* default for a run by hand
.param vdd=5.0

* bench levels
.include $ROOT/benches/lib/levels.sp

* supply
vsupply vdd 0 {vdd}

* unit and its column reference
xunit vdd 0 bol1 bol2 bol3 bol4 sel1 sel2 sel3 sel4 vinj vpc vnc vbn vsupp supp vrst rst rsel col readout_unit
xref vdd 0 vinj vpc vnc vsref blind vbn col column_reference

* estimated loads of the other rows and the column wires
ccol_est col 0 2p
cvbn_est vbn 0 28p
cvsupp_est vsupp 0 1.5p

* bolometers, blind one at its nominal value
rbol1 bol1 0 10meg
rbol2 bol2 0 10meg
rbol3 bol3 0 10meg
rbol4 bol4 0 10meg
rblind blind 0 10meg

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

* VSupp source, 1.8 V at code 0 to 4.0 V at code 1023
vsupp_src vsupp_s 0 1.8
rsupp_src vsupp_s vsupp 20k

* Give every node a 1 TOhm shunt. The idle unit has nodes with no DC path
* (mirror stacks, follower source), and without it each code of the sweep
* falls back to gmin stepping. It takes at most 4 pA from the sink.
.options rshunt=1e12

* No bolometer is selected and the reset switch holds the integration node
* at vrst, so the reset level's source carries the sink current alone.
.control
set num_threads=1

* sink at code 0
op
let sink_min_na = -i(vrst_src) * 1e9
let node_error = abs(v(vrst) - 1.5)
if node_error > 0.05
  echo "Error: integration node not held at vrst at code 0"
end
print sink_min_na

* sink at code 1023
alter vsupp_src dc = 4.0
op
let sink_max_na = -i(vrst_src) * 1e9
let node_error = abs(v(vrst) - 1.5)
if node_error > 0.05
  echo "Error: integration node not held at vrst at code 1023"
end
print sink_max_na

* sweep every code for the trim slope and code step
dc vsupp_src 1.8 4.001 2.1505376344086e-3
let sink = -i(vrst_src)
let points = length(sink)
wrdata suppression_sweep.txt sink
echo "sweep of $&points codes written"
.endc

.end
