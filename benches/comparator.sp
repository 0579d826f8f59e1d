column comparator bench

* levels and supplies
.include $ROOT/benches/lib/levels.sp
.param vdd=5 vdig=1.8 strobe_high=5
.param col_base=1.5
* A millivolt decision can be lost in the default tolerance, which scales with the 5 V nodes.
.option reltol=1e-5

vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* strobes through their source impedance
* Each 10 us cycle has az high from 0.5 to 4.5 us, a col step at 5.5 us and clk high from 7 to 9 us.
vaz az_source 0 pulse(0 {strobe_high} 0.5u 10n 10n 4u 10u)
raz az_source az 500
vclk clk_source 0 pulse(0 {strobe_high} 7u 10n 10n 2u 10u)
rclk clk_source clk 500

* column line
* Cycles 0 to 4 step col by -2 mV (warm-up), +2 mV, -2 mV, -1 V and +1 V.
* Cycles 5 to 38 scan the trip point from -2 mV to +2 mV in 0.25 mV steps,
* each point after a 1 V step of alternating sign, so any memory breaks the scan.
vcol col_source 0 pwl(
+ 0 {col_base}
+ 5.5u {col_base} 5.51u {col_base-2m} 9.5u {col_base-2m} 9.51u {col_base}
+ 15.5u {col_base} 15.51u {col_base+2m} 19.5u {col_base+2m} 19.51u {col_base}
+ 25.5u {col_base} 25.51u {col_base-2m} 29.5u {col_base-2m} 29.51u {col_base}
+ 35.5u {col_base} 35.51u {col_base-1} 39.5u {col_base-1} 39.51u {col_base}
+ 45.5u {col_base} 45.51u {col_base+1} 49.5u {col_base+1} 49.51u {col_base}
+ 55.5u {col_base} 55.51u {col_base+1} 59.5u {col_base+1} 59.51u {col_base}
+ 65.5u {col_base} 65.51u {col_base-2m} 69.5u {col_base-2m} 69.51u {col_base}
+ 75.5u {col_base} 75.51u {col_base-1} 79.5u {col_base-1} 79.51u {col_base}
+ 85.5u {col_base} 85.51u {col_base-1.75m} 89.5u {col_base-1.75m} 89.51u {col_base}
+ 95.5u {col_base} 95.51u {col_base+1} 99.5u {col_base+1} 99.51u {col_base}
+ 105.5u {col_base} 105.51u {col_base-1.5m} 109.5u {col_base-1.5m} 109.51u {col_base}
+ 115.5u {col_base} 115.51u {col_base-1} 119.5u {col_base-1} 119.51u {col_base}
+ 125.5u {col_base} 125.51u {col_base-1.25m} 129.5u {col_base-1.25m} 129.51u {col_base}
+ 135.5u {col_base} 135.51u {col_base+1} 139.5u {col_base+1} 139.51u {col_base}
+ 145.5u {col_base} 145.51u {col_base-1m} 149.5u {col_base-1m} 149.51u {col_base}
+ 155.5u {col_base} 155.51u {col_base-1} 159.5u {col_base-1} 159.51u {col_base}
+ 165.5u {col_base} 165.51u {col_base-0.75m} 169.5u {col_base-0.75m} 169.51u {col_base}
+ 175.5u {col_base} 175.51u {col_base+1} 179.5u {col_base+1} 179.51u {col_base}
+ 185.5u {col_base} 185.51u {col_base-0.5m} 189.5u {col_base-0.5m} 189.51u {col_base}
+ 195.5u {col_base} 195.51u {col_base-1} 199.5u {col_base-1} 199.51u {col_base}
+ 205.5u {col_base} 205.51u {col_base-0.25m} 209.5u {col_base-0.25m} 209.51u {col_base}
+ 215.5u {col_base} 215.51u {col_base+1} 219.5u {col_base+1} 219.51u {col_base}
+ 225.5u {col_base} 225.51u {col_base} 229.5u {col_base} 229.51u {col_base}
+ 235.5u {col_base} 235.51u {col_base-1} 239.5u {col_base-1} 239.51u {col_base}
+ 245.5u {col_base} 245.51u {col_base+0.25m} 249.5u {col_base+0.25m} 249.51u {col_base}
+ 255.5u {col_base} 255.51u {col_base+1} 259.5u {col_base+1} 259.51u {col_base}
+ 265.5u {col_base} 265.51u {col_base+0.5m} 269.5u {col_base+0.5m} 269.51u {col_base}
+ 275.5u {col_base} 275.51u {col_base-1} 279.5u {col_base-1} 279.51u {col_base}
+ 285.5u {col_base} 285.51u {col_base+0.75m} 289.5u {col_base+0.75m} 289.51u {col_base}
+ 295.5u {col_base} 295.51u {col_base+1} 299.5u {col_base+1} 299.51u {col_base}
+ 305.5u {col_base} 305.51u {col_base+1m} 309.5u {col_base+1m} 309.51u {col_base}
+ 315.5u {col_base} 315.51u {col_base-1} 319.5u {col_base-1} 319.51u {col_base}
+ 325.5u {col_base} 325.51u {col_base+1.25m} 329.5u {col_base+1.25m} 329.51u {col_base}
+ 335.5u {col_base} 335.51u {col_base+1} 339.5u {col_base+1} 339.51u {col_base}
+ 345.5u {col_base} 345.51u {col_base+1.5m} 349.5u {col_base+1.5m} 349.51u {col_base}
+ 355.5u {col_base} 355.51u {col_base-1} 359.5u {col_base-1} 359.51u {col_base}
+ 365.5u {col_base} 365.51u {col_base+1.75m} 369.5u {col_base+1.75m} 369.51u {col_base}
+ 375.5u {col_base} 375.51u {col_base+1} 379.5u {col_base+1} 379.51u {col_base}
+ 385.5u {col_base} 385.51u {col_base+2m} 389.5u {col_base+2m} 389.51u {col_base} )
rcol col_source col 20k
ccol col 0 2p

* comparator and its logic load
xcomparator vdd 0 vdig col vcm az clk dec column_comparator
cdec dec 0 10f

.control
set num_threads=1
save v(dec) v(clk) v(col) v(vdd) v(vdig) v(xcomparator.ninp) v(xcomparator.ninn) v(xcomparator.outp) v(xcomparator.outn) i(vsupply) i(vlogic)
tran 2n 390u

* read the supply levels and the clock's half level
meas tran supply_level find v(vdd) at=1u
meas tran logic_level find v(vdig) at=1u
meas tran clock_level max v(clk) from=7u to=9u
let logic_half = logic_level/2
let clock_half = clock_level/2

* read each decision after its clock falls
* The scan counts its ones, and any 0 after a 1 breaks it.
let read_failed = 0
let rail_errors = 0
let ones = 0
let breaks = 0
let scan_point = 0
let k = 0
while k lt 39
  let sample_time = k*10u + 9.8u
  let level = -1
  meas tran level find v(dec) at=$&sample_time
  if level lt -0.5
    let read_failed = read_failed + 1
  end
  let bit = level gt logic_half
  if k eq 1
    let cmp_pos_ok = bit
  end
  if k eq 2
    let cmp_neg_ok = 1 - bit
  end
  if k eq 3
    let rail_errors = rail_errors + bit
  end
  if k eq 4
    let rail_errors = rail_errors + 1 - bit
  end
  if k ge 5
    if scan_point eq 1
      if ones gt 0
        let breaks = breaks + 1 - bit
      end
      let ones = ones + bit
    else
      let rail_step = k - 5
      if rail_step - 4*floor(rail_step/4) eq 0
        let rail_errors = rail_errors + 1 - bit
      else
        let rail_errors = rail_errors + bit
      end
    end
    let scan_point = 1 - scan_point
  end
  let k = k + 1
end
let cmp_rail_ok = rail_errors eq 0

* decision delay from clk to dec
let delay_failed = 0
let delay_pos = -1
let delay_neg = -1
meas tran delay_pos trig v(clk) val=$&clock_half rise=1 td=10u targ v(dec) val=$&logic_half rise=1 td=10u
meas tran delay_neg trig v(clk) val=$&clock_half rise=1 td=20u targ v(dec) val=$&logic_half fall=1 td=20u
if delay_pos lt 0 or delay_pos gt 2u or delay_neg lt 0 or delay_neg gt 2u
  let delay_failed = 1
end
let cmp_delay_pos_ns = 1e9*delay_pos
let cmp_delay_neg_ns = 1e9*delay_neg

* kickback at ninp on the +2 mV step, until the latch starts to resolve
let kick_failed = 0
let split = v(xcomparator.outn) - v(xcomparator.outp)
let inputs = v(xcomparator.ninp) - v(xcomparator.ninn)
let resolve_time = -1
meas tran resolve_time when split=0.1 rise=1 td=17u
let ninp_before = -1
let inputs_before = -1e3
let ninp_lowest = -1
let ninp_highest = -1
let inputs_at_resolve = -1e3
meas tran ninp_before find v(xcomparator.ninp) at=16.99u
meas tran inputs_before find inputs at=16.99u
meas tran ninp_lowest min v(xcomparator.ninp) from=17u to=$&resolve_time
meas tran ninp_highest max v(xcomparator.ninp) from=17u to=$&resolve_time
meas tran inputs_at_resolve find inputs at=$&resolve_time
if resolve_time lt 17u or resolve_time gt 19u or ninp_before lt 0 or inputs_before lt -1e2 or inputs_at_resolve lt -1e2
  let kick_failed = 1
end
let kick_down = ninp_before - ninp_lowest
let kick_up = ninp_highest - ninp_before
let cmp_kick_mv = 1e3*kick_down
if kick_up gt kick_down
  let cmp_kick_mv = 1e3*kick_up
end
let cmp_kick_diff_mv = 1e3*(inputs_at_resolve - inputs_before)

* share of the +2 mV col step that reaches ninp
let gain_failed = 0
let col_start = -1
let col_end = -1
let ninp_start = -1
meas tran col_start find v(col) at=15.4u
meas tran col_end find v(col) at=16.99u
meas tran ninp_start find v(xcomparator.ninp) at=15.4u
if col_start lt 0 or col_end lt 0 or ninp_start lt 0 or ninp_before lt 0
  let gain_failed = 1
end
let cmp_cds_gain = (ninp_before - ninp_start)/(col_end - col_start)

* energy of one decision of each sign, clock edges and reset included
let energy_failed = 0
let charge_vdd_pos = 1
let charge_vdd_neg = 1
let charge_vdig_pos = 1
let charge_vdig_neg = 1
meas tran charge_vdd_pos integ i(vsupply) from=16.9u to=19.9u
meas tran charge_vdd_neg integ i(vsupply) from=26.9u to=29.9u
meas tran charge_vdig_pos integ i(vlogic) from=16.9u to=19.9u
meas tran charge_vdig_neg integ i(vlogic) from=26.9u to=29.9u
if charge_vdd_pos gt 0 or charge_vdd_neg gt 0 or charge_vdig_pos gt 0.1f or charge_vdig_neg gt 0.1f
  let energy_failed = 1
end
let energy_vdd = -supply_level*charge_vdd_pos
if -supply_level*charge_vdd_neg gt energy_vdd
  let energy_vdd = -supply_level*charge_vdd_neg
end
let energy_vdig = -logic_level*charge_vdig_pos
if -logic_level*charge_vdig_neg gt energy_vdig
  let energy_vdig = -logic_level*charge_vdig_neg
end
let cmp_energy_vdd_pj = 1e12*energy_vdd
let cmp_energy_vdig_pj = 1e12*energy_vdig
let cmp_power_100khz_uw = 1e6*(energy_vdd + energy_vdig)*100k

* idle supply current with az and clk low
let idle_current = 1
meas tran idle_current avg i(vsupply) from=34.6u to=35.4u
if idle_current gt 0
  let energy_failed = 1
end
let cmp_idle_na = -1e9*idle_current

* trip point of the scan, which must rise once and inside its range
let cmp_scan_ok = (breaks eq 0) and (ones gt 0) and (ones lt 17)
let cmp_trip_mv = 2.125 - 0.25*ones

* print each group of figures once its measures have succeeded
if read_failed gt 0
  echo "comparator bench: $&read_failed decisions could not be read"
  echo "cmp_pos_ok = failed"
  echo "cmp_neg_ok = failed"
  echo "cmp_rail_ok = failed"
  echo "cmp_scan_ok = failed"
  echo "cmp_trip_mv = failed"
else
  echo "cmp_pos_ok = $&cmp_pos_ok"
  echo "cmp_neg_ok = $&cmp_neg_ok"
  echo "cmp_rail_ok = $&cmp_rail_ok"
  echo "cmp_scan_ok = $&cmp_scan_ok"
  if cmp_scan_ok eq 1
    echo "cmp_trip_mv = $&cmp_trip_mv"
  else
    echo "cmp_trip_mv = failed"
  end
end
if delay_failed gt 0
  echo "cmp_delay_pos_ns = failed"
  echo "cmp_delay_neg_ns = failed"
else
  echo "cmp_delay_pos_ns = $&cmp_delay_pos_ns"
  echo "cmp_delay_neg_ns = $&cmp_delay_neg_ns"
end
if gain_failed gt 0
  echo "cmp_cds_gain = failed"
else
  echo "cmp_cds_gain = $&cmp_cds_gain"
end
if kick_failed gt 0
  echo "cmp_kick_mv = failed"
  echo "cmp_kick_diff_mv = failed"
else
  echo "cmp_kick_mv = $&cmp_kick_mv"
  echo "cmp_kick_diff_mv = $&cmp_kick_diff_mv"
end
if energy_failed gt 0
  echo "cmp_energy_vdd_pj = failed"
  echo "cmp_energy_vdig_pj = failed"
  echo "cmp_power_100khz_uw = failed"
  echo "cmp_idle_na = failed"
else
  echo "cmp_energy_vdd_pj = $&cmp_energy_vdd_pj"
  echo "cmp_energy_vdig_pj = $&cmp_energy_vdig_pj"
  echo "cmp_power_100khz_uw = $&cmp_power_100khz_uw"
  echo "cmp_idle_na = $&cmp_idle_na"
end
.endc
.end
