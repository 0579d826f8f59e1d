penbolo readout unit mirror ratio

* default for a run by hand
.param vdd=5.0

* supply and bench levels
vsupply vdd 0 {vdd}
.include $ROOT/benches/lib/levels.sp

* unit alone
xunit vdd 0 bol1 bol2 bol3 bol4 sel1 sel2 sel3 sel4 vinj vpc vnc vcl vbn vsupp supp vrst rst rsel col readout_unit

* bolometers, the selected one through a current meter
vbol1_meter bol1 bol1_m 0
rbol1 bol1_m 0 10meg
rbol2 bol2 0 10meg
rbol3 bol3 0 10meg
rbol4 bol4 0 10meg

* bol1 selected, reset and sample switches closed, row selected
vsel1_strobe sel1_s 0 {vdd}
rsel1_strobe sel1_s sel1 500
vsel2_strobe sel2_s 0 0
rsel2_strobe sel2_s sel2 500
vsel3_strobe sel3_s 0 0
rsel3_strobe sel3_s sel3 500
vsel4_strobe sel4_s 0 0
rsel4_strobe sel4_s sel4 500
vrst_strobe rst_s 0 {vdd}
rrst_strobe rst_s rst 500
vsupp_strobe supp_s 0 {vdd}
rsupp_strobe supp_s supp 500
vrsel_strobe rsel_s 0 {vdd}
rrsel_strobe rsel_s rsel 500

* Sink off: its mirror gate is held at 0 V, so the reset level's source
* takes the mirror output alone.
vbn_src vbn_s 0 0
rbn_src vbn_s vbn {level_ohms}
vsupp_src vsupp_s 0 2.9
rsupp_src vsupp_s vsupp 20k

* The row is selected and the column line loaded by a resistor in place of
* the column's 1 uA load. With nfol and col left floating the operating
* point failed at ss_cold and ngspice's transient fallback read the mirror
* unsettled.
ccol col 0 2p
rcol col 0 1.5meg

.control
set num_threads=1

* Hold the integration node at mid-swing through the reset switch.
alter vrst_src dc=2.5
op

let i_in = i(vbol1_meter)
let i_out = i(vrst_src)
let v_nint = v(xunit.nint)
if i_in < 100n
  echo "Error: bolometer current $&i_in A, the selected bolometer is not biased"
  quit 1
end
if abs(v_nint - 2.5) > 10m
  echo "Error: integration node at $&v_nint V, not held at 2.5 V"
  quit 1
end

* print the currents in nA and their ratio
let in_na = i_in * 1e9
let out_na = i_out * 1e9
let ratio = i_out / i_in
echo "in_na = $&in_na"
echo "out_na = $&out_na"
echo "nint_v = $&v_nint"
echo "ratio = $&ratio"
.endc

.end
