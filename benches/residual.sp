penbolo residual bias error after a transistor-level search

* supplies and bench levels
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}
.include $ROOT/benches/lib/levels.sp

* bolometer under test with its bias offset, the others idle
rbol1 bol1 0 10meg
ioff1 bol1 0 0
vam1 bol1_pin bol1 0
rbol2 bol2 0 10meg
rbol3 bol3 0 10meg
rbol4 bol4 0 10meg
rblind blind 0 10meg

* one trial integration, then a 3 ms idle and a 1 ms frame
vsel1 sel1_src 0 pwl(0 0 1u 0 1.01u {vdd} 300u {vdd} 300.01u 0 3300u 0 3300.01u {vdd})
rsel1 sel1_src sel1 500
vrst rst_src 0 pwl(0 0 11u 0 11.01u {vdd} 26u {vdd} 26.01u 0
+ 3310u 0 3310.01u {vdd} 3325u {vdd} 3325.01u 0)
rrst rst_src rst 500
vsupp_strobe supp_src 0 pwl(0 0 21u 0 21.01u {vdd} 23u {vdd} 23.01u 0
+ 3320u 0 3320.01u {vdd} 3322u {vdd} 3322.01u 0)
rsupp_strobe supp_src supp 500
vvsupp vsupp_src 0 2.9
rvsupp vsupp_src vsupp 20k

* channel with its comparator idle
.include $ROOT/spice/channel.spice
xchan vdd 0 vdig bol1_pin bol2 bol3 bol4 blind sel1 0 0 0 vinj vpc vnc vsref vsupp supp vrst rst
+ 0 vcm 0 0 dec col vbn channel
cdec_est dec 0 10f

* same-size MIM that gives C_INT at the corner, since the extracted unit renumbers its devices
xcint_ref 0 0 sky130_fd_pr__cap_mim_m3_1 W=40.6 L=40.6 MF=1

.control
set num_threads=1
save v(xchan.xunit.nint) i(vam1)
echo "offset_na bias_na code step_v" > residual_levels.txt
echo "bias_na code step_v" > residual_drift.txt

* find the bolometer's own bias at mid code
tran 1u 280u
meas tran own_bias find i(vam1) at=276u
set own_bias = "$&own_bias"

* search each bias level on transistors, then integrate a dark frame
foreach target 140e-9 200e-9 260e-9
  let offset_value = $target - $own_bias
  set offset = "$&offset_value"
  alter ioff1 dc = $offset
  set code = 0
  set bit = 512
  repeat 10
    let trial_value = $code + $bit
    set trial = "$&trial_value"
    let level = 1.8 + 2.2 / 1023 * $trial
    alter vvsupp dc = $&level
    tran 1u 280u
    meas tran start_v find v(xchan.xunit.nint) at=31u
    meas tran end_v find v(xchan.xunit.nint) at=276u
    if end_v > start_v
      set code = $trial
    end
    let half = floor($bit / 2)
    set bit = "$&half"
  end

  * check the code found on a frame after idle
  let level = 1.8 + 2.2 / 1023 * $code
  alter vvsupp dc = $&level
  tran 1u 4335u
  meas tran start_v find v(xchan.xunit.nint) at=3330u
  meas tran end_v find v(xchan.xunit.nint) at=4330u
  meas tran bias find i(vam1) at=3330u
  let step = end_v - start_v
  let bias_na = bias * 1e9
  echo "level: offset $offset A, bias $&bias_na nA, code $code, frame step $&step V"
  echo "$offset $&bias_na $code $&step" >> residual_levels.txt

  * let the blind and pixel bolometers fall 2.5 % together, the pixel's whole bias with them
  let drift_offset = $offset / 0.975
  alter rbol1 = 9.75meg
  alter rblind = 9.75meg
  alter ioff1 dc = $&drift_offset
  tran 1u 4335u
  meas tran start_v find v(xchan.xunit.nint) at=3330u
  meas tran end_v find v(xchan.xunit.nint) at=4330u
  meas tran bias find i(vam1) at=3330u
  let step = end_v - start_v
  let bias_na = bias * 1e9
  echo "drift: bias $&bias_na nA, code $code, frame step $&step V"
  echo "$&bias_na $code $&step" >> residual_drift.txt
  alter rbol1 = 10meg
  alter rblind = 10meg
end

* C_INT at this corner and sample, from the bench's own copy of the MIM
let cint = @c.xcint_ref.c1[capacitance]
echo "$&cint" > residual_cint.txt
.endc
.end
