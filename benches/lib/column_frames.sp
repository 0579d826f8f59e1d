* column bench: calibration and frames of a victim and its neighbour

* default for a run by hand
.param vdd=5.0
.param vdig=1.8

* bench levels and the column blocks
.include $ROOT/benches/lib/levels.sp
xref vdd 0 vinj vpc vnc vsref blind vbn col column_reference
xcomparator vdd 0 vdig col vcm az clk dec column_comparator

* Each unit takes the reset level through its own ammeter, because the idle
* unit's sink also runs from vrst and would spoil the other's search.
vvictim_vrst victim_vrst vrst 0
vneighbour_vrst neighbour_vrst vrst 0

* estimated loads of the other rows and the column wires
ccol_est col 0 2p
cvbn_est vbn 0 28p
cvsupp_est vsupp 0 1.5p
cdec_est dec 0 10f

* supplies
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}

* comparator idle, its CDS switch closed
vaz az 0 {vdig}
vclk clk 0 0

* bolometers, 10 MOhm each, and the reference capacitors
rvictim_bol1 victim_bol1 0 10meg
rvictim_bol2 victim_bol2 0 10meg
rvictim_bol3 victim_bol3 0 10meg
rvictim_bol4 victim_bol4 0 10meg
rneighbour_bol1 neighbour_bol1 0 10meg
rneighbour_bol2 neighbour_bol2 0 10meg
rneighbour_bol3 neighbour_bol3 0 10meg
rneighbour_bol4 neighbour_bol4 0 10meg
rblind blind 0 10meg
.include $ROOT/benches/lib/reference_mims.sp

* signals: 5 nA more from the victim's bolometer 1 in its third frame, and
* the neighbour's case (set below) in its second and third frames
ivictim_signal victim_bol1 0 dc 0 pulse(0 5n 8m 10n 10n 1.1m 12m)
ineighbour_signal neighbour_bol1 0 dc 0 pulse(0 0 4034.7u 10n 10n 5.1m 12m)

* strobes through 500 Ohm
* Frames start every 4 ms, and the neighbour's start one row slot (34.7 us)
* after the victim's: select 25 us before reset ends, reset for 15 us,
* sample for 2 us ending 3 us before reset, then 3 ms of idle. Each unit
* drives the column line only in its own row slots: the one that holds its
* reset (from its select on) and the one in which its 1 ms ends (29 slots
* later). The first frame brings the hold nodes and VBN from the operating
* point to their frame state, the second is the victim's dark frame and the
* third its lit frame. The dc values are set for each calibration search.
vvictim_sel1_strobe victim_sel1_s 0 dc 0 pulse(0 {vdd} 5u 10n 10n 1.03m 4m)
rvictim_sel1_strobe victim_sel1_s victim_sel1 500
vvictim_supp_strobe victim_supp_s 0 dc 0 pulse(0 {vdd} 25u 10n 10n 2u 4m)
rvictim_supp_strobe victim_supp_s victim_supp 500
vvictim_rst_strobe victim_rst_s 0 dc 0 pulse(0 {vdd} 15u 10n 10n 15u 4m)
rvictim_rst_strobe victim_rst_s victim_rst 500
vvictim_rsel_strobe victim_rsel_s 0 dc 0 pwl(0 0 5u 0 5.01u {vdd} 39.7u {vdd} 39.71u 0
+ 1011.3u 0 1011.31u {vdd} 1046u {vdd} 1046.01u 0 4000u 0) r=0
rvictim_rsel_strobe victim_rsel_s victim_rsel 500
vneighbour_sel1_strobe neighbour_sel1_p 0 dc 0 pulse(0 {vdd} 39.7u 10n 10n 1.03m 4m)
vneighbour_sel1_park neighbour_sel1_s neighbour_sel1_p pwl(0 0 1 0)
rneighbour_sel1_strobe neighbour_sel1_s neighbour_sel1 500
vneighbour_supp_strobe neighbour_supp_p 0 dc 0 pulse(0 {vdd} 59.7u 10n 10n 2u 4m)
vneighbour_supp_park neighbour_supp_s neighbour_supp_p pwl(0 0 1 0)
rneighbour_supp_strobe neighbour_supp_s neighbour_supp 500
vneighbour_rst_strobe neighbour_rst_p 0 dc 0 pulse(0 {vdd} 49.7u 10n 10n 15u 4m)
vneighbour_rst_park neighbour_rst_s neighbour_rst_p pwl(0 0 1 0)
rneighbour_rst_strobe neighbour_rst_s neighbour_rst 500
vneighbour_rsel_strobe neighbour_rsel_s 0 dc 0 pwl(0 0 39.7u 0 39.71u {vdd} 74.4u {vdd} 74.41u 0
+ 1046u 0 1046.01u {vdd} 1080.7u {vdd} 1080.71u 0 4000u 0) r=0
rneighbour_rsel_strobe neighbour_rsel_s neighbour_rsel 500
* the other selects stay off
vvictim_sel2 victim_sel2 0 0
vvictim_sel3 victim_sel3 0 0
vvictim_sel4 victim_sel4 0 0
vneighbour_sel2 neighbour_sel2 0 0
vneighbour_sel3 neighbour_sel3 0 0
vneighbour_sel4 neighbour_sel4 0 0

* VSupp line: the victim's code, and the neighbour's around its sample
vsupp_src vsupp_p 0 dc 1.8 pulse(1.8 1.8 45u 100n 100n 30u 4m)
vsupp_park vsupp_s vsupp_p pwl(0 0 1 0)
rsupp_src vsupp_s vsupp 20k
.csparam vpark_level={vpark_level}
.csparam parking_run={parking_run}

* Lower gmin from its default of 1e-12 S, which would leak 3 pA from the
* hold node. Integrate with Gear, since the trapezoidal rule rings
* numerically on the stiff injection nodes. Tie every node to ground through
* 1e14 Ohm, so that the operating points of two extracted units, or of the
* whole extracted tile, converge at -20 C. With the channel benches' 1e16 Ohm
* they fall back to ngspice's transient operating point there, which in the
* tile leaves vbn unsettled near 0.2 V and every search on code 0. The tie
* leaks at most 50 fA from any node, alike in every neighbour case.
.options gmin=1e-15 method=gear rshunt=1e14

* Calibrate each unit at its bolometer's own bias by a floor search of its
* code, with that unit selected, reset and sampling and the other idle. The
* reset switch holds the node at vrst, so the unit's reset level ammeter
* carries its net current. Then run the three neighbour cases and
* compare the victim's charges.
.control
set num_threads=1

* the supply's value for the strobes' dc levels
op
let supply = v(vdd)
set supply = "$&supply"

* search each unit's code, most significant bit first
set victim_code = 0
set neighbour_code = 0
* unit 1 is the victim, unit 2 the neighbour
foreach unit 1 2
  if $unit = 1
    alter vvictim_sel1_strobe dc = $supply
    alter vvictim_rst_strobe dc = $supply
    alter vvictim_supp_strobe dc = $supply
    alter vneighbour_sel1_strobe dc = 0
    alter vneighbour_rst_strobe dc = 0
    alter vneighbour_supp_strobe dc = 0
  else
    alter vvictim_sel1_strobe dc = 0
    alter vvictim_rst_strobe dc = 0
    alter vvictim_supp_strobe dc = 0
    alter vneighbour_sel1_strobe dc = $supply
    alter vneighbour_rst_strobe dc = $supply
    alter vneighbour_supp_strobe dc = $supply
  end
  set code = 0
  set bit = 512
  repeat 10
    let trial_value = $code + $bit
    set trial = "$&trial_value"
    let level = 1.8 + $trial * 2.2 / 1023
    alter vsupp_src dc = $&level
    op
    if $unit = 1
      let net = i(vvictim_vrst)
    else
      let net = i(vneighbour_vrst)
    end
    if net >= 0
      set code = $trial
    end
    let half = floor($bit / 2)
    set bit = "$&half"
  end
  if $unit = 1
    set victim_code = $code
  else
    set neighbour_code = $code
  end
end

* Leave the neighbour selected, reset and sampling for each transient's
* operating point, the state its search converged in. With both units idle
* that point needs ngspice's transient fallback at -20 C. The strobes start
* the transient at their pulse values, and the first frame settles every node.
let victim_level = 1.8 + $victim_code * 2.2 / 1023
let neighbour_level = 1.8 + $neighbour_code * 2.2 / 1023
set victim_level = "$&victim_level"
set neighbour_level = "$&neighbour_level"
alter vsupp_src dc = $victim_level
alter @vsupp_src[pulse] = [ $victim_level $neighbour_level 45e-6 100e-9 100e-9 30e-6 4e-3 ]
echo "victim code $victim_code, neighbour code $neighbour_code"

* A search that ends on a rail code found no balance, so the frames below
* would not start from a calibrated dark level.
if $victim_code = 0 or $victim_code = 1023 or $neighbour_code = 0 or $neighbour_code = 1023
  echo "Error: a search ended on a rail code (victim $victim_code, neighbour $neighbour_code)"
  quit 1
end

* three neighbour cases, the victim's dark and lit charge in each
set cases = ( -5e-9 0 10e-9 )
set dark_list = ( )
set lit_list = ( )
foreach amplitude $cases
  alter @ineighbour_signal[pulse] = [ 0 $amplitude 4034.7e-6 10e-9 10e-9 5.1e-3 12e-3 ]
  tran 1u 9.0305m 0 2u
  let dark_start = 1e99
  let dark_end = 1e99
  let lit_start = 1e99
  let lit_end = 1e99
  let neighbour_low = 1e99
  meas tran dark_start find v(col) at=4030.5u
  meas tran dark_end find v(col) at=5030.5u
  meas tran lit_start find v(col) at=8030.5u
  meas tran lit_end find v(col) at=9030.5u
  meas tran neighbour_low min v(neighbour_nint) from=4000u to=9000u
  if dark_start > 1e98 or dark_end > 1e98 or lit_start > 1e98 or lit_end > 1e98 or neighbour_low > 1e98
    echo "Error: column line measure failed for the neighbour's case $amplitude"
    quit 1
  end
  let cint_pf = @c.xcint_ref.c1[capacitance] * 1e12
  let dark_pc = (dark_end - dark_start) * cint_pf
  let lit_pc = (lit_end - lit_start) * cint_pf
  let neighbour_na = $amplitude * 1e9
  echo "neighbour case $&neighbour_na nA"
  print neighbour_na dark_pc lit_pc neighbour_low

  * The calibrated dark frame leaves about one code of residual (0.3 pC),
  * and the lit frame adds 5 pC; anything far from that is a failed run.
  if abs(dark_pc) > 1 or lit_pc - dark_pc < 4 or lit_pc - dark_pc > 6
    echo "Error: the victim's frames are not calibrated (dark $&dark_pc pC, lit $&lit_pc pC)"
    quit 1
  end
  set dark_list = ( $dark_list "$&dark_pc" )
  set lit_list = ( $lit_list "$&lit_pc" )
end

* largest change between the cases, dark and lit, in % of 5 pC
let dark_max = -1e99
let dark_min = 1e99
foreach value $dark_list
  if $value > dark_max
    let dark_max = $value
  end
  if $value < dark_min
    let dark_min = $value
  end
end
let lit_max = -1e99
let lit_min = 1e99
foreach value $lit_list
  if $value > lit_max
    let lit_max = $value
  end
  if $value < lit_min
    let lit_min = $value
  end
end
let dark_crosstalk_pct = (dark_max - dark_min) / 5 * 100
let lit_crosstalk_pct = (lit_max - lit_min) / 5 * 100
let crosstalk_pct = dark_crosstalk_pct
if lit_crosstalk_pct > dark_crosstalk_pct
  let crosstalk_pct = lit_crosstalk_pct
end
print dark_crosstalk_pct lit_crosstalk_pct crosstalk_pct

* The neighbour stands for the column's other rows, one of which parks and
* one restarts in every row slot. Through each of the victim's frames, the
* first included so that both measured frames follow a parked neighbour,
* from one slot after the victim's start, it restarts in one slot (select,
* reset and a sample of the line's code) and parks in the next (the park
* level sampled onto its hold node), every 69.4 us. The pattern is locked
* to each frame's start, as in the array, so both frames see the same
* events. The park windows fall 55 to 59 us into each cycle, clear of the
* victim's samples, and the neighbour's own samples take the victim's code
* from the line. Only the victim's dark level and charge are printed; no
* row judges them, because what repeats in every frame joins the dark level.
if parking_run > 0
  alter @ineighbour_signal[pulse] = [ 0 0 4034.7e-6 10e-9 10e-9 5.1e-3 12e-3 ]
  alter @vneighbour_sel1_strobe[pulse] = [ 0 0 39.7e-6 10e-9 10e-9 1.03e-3 4e-3 ]
  alter @vneighbour_supp_strobe[pulse] = [ 0 0 59.7e-6 10e-9 10e-9 2e-6 4e-3 ]
  alter @vneighbour_rst_strobe[pulse] = [ 0 0 49.7e-6 10e-9 10e-9 15e-6 4e-3 ]
  alter @vneighbour_rsel_strobe[pwl] = [ 0 0 4e-3 0 ]
  alter @vsupp_src[pulse] = [ $victim_level $victim_level 45e-6 100e-9 100e-9 30e-6 4e-3 ]
  let park_step = vpark_level - $victim_level
  set park_step = "$&park_step"
  set sel_points = ( 0 0 )
  set rst_points = ( 0 0 )
  set supp_points = ( 0 0 )
  set line_points = ( 0 0 )
  foreach frame_start 0 4000e-6 8000e-6
    let cycle = 0
    while cycle < 15
      let start = $frame_start + 39.7e-6 + cycle * 69.4e-6
      let t1 = start
      let t2 = start + 10e-9
      let t3 = start + 34.7e-6
      let t4 = t3 + 10e-9
      set sel_points = ( $sel_points "$&t1" 0 "$&t2" $supply "$&t3" $supply "$&t4" 0 )
      let t1 = start + 10e-6
      let t2 = t1 + 10e-9
      let t3 = start + 25e-6
      let t4 = t3 + 10e-9
      set rst_points = ( $rst_points "$&t1" 0 "$&t2" $supply "$&t3" $supply "$&t4" 0 )
      let t1 = start + 20e-6
      let t2 = t1 + 10e-9
      let t3 = start + 22e-6
      let t4 = t3 + 10e-9
      let t5 = start + 56e-6
      let t6 = t5 + 10e-9
      let t7 = start + 58e-6
      let t8 = t7 + 10e-9
      set supp_points = ( $supp_points "$&t1" 0 "$&t2" $supply "$&t3" $supply "$&t4" 0 "$&t5" 0 "$&t6" $supply "$&t7" $supply "$&t8" 0 )
      let t1 = start + 55e-6
      let t2 = t1 + 100e-9
      let t3 = start + 59e-6
      let t4 = t3 + 100e-9
      set line_points = ( $line_points "$&t1" 0 "$&t2" $park_step "$&t3" $park_step "$&t4" 0 )
      let cycle = cycle + 1
    end
  end
  alter @vneighbour_sel1_park[pwl] = [ $sel_points ]
  alter @vneighbour_rst_park[pwl] = [ $rst_points ]
  alter @vneighbour_supp_park[pwl] = [ $supp_points ]
  alter @vsupp_park[pwl] = [ $line_points ]
  tran 1u 9.0305m 0 2u
  let dark_start = 1e99
  let dark_end = 1e99
  let lit_start = 1e99
  let lit_end = 1e99
  let park_sampled = 1e99
  meas tran dark_start find v(col) at=4030.5u
  meas tran dark_end find v(col) at=5030.5u
  meas tran lit_start find v(col) at=8030.5u
  meas tran lit_end find v(col) at=9030.5u
  meas tran park_sampled find v(vsupp) at=4304.9u
  if dark_start > 1e98 or dark_end > 1e98 or lit_start > 1e98 or lit_end > 1e98 or park_sampled > 1e98
    echo "Error: column line measure failed with the neighbour parking and restarting"
    quit 1
  end
  if abs(park_sampled - vpark_level) > 0.05
    echo "Error: the VSupp line sits at $&park_sampled V in a park window, not at the park level"
    quit 1
  end
  let cint_pf = @c.xcint_ref.c1[capacitance] * 1e12
  let parking_dark_pc = (dark_end - dark_start) * cint_pf
  let parking_charge_pc = (lit_end - lit_start) * cint_pf - parking_dark_pc
  let still_dark_pc = $dark_list[2]
  let still_charge_pc = $lit_list[2] - still_dark_pc
  let parking_dark_shift_pct = (parking_dark_pc - still_dark_pc) / 5 * 100
  let parking_charge_shift_pct = (parking_charge_pc - still_charge_pc) / 5 * 100
  echo "neighbour parking and restarting in every row slot"
  print parking_dark_pc parking_charge_pc parking_dark_shift_pct parking_charge_shift_pct
end
.endc
