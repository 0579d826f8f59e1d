penbolo frame with moving column and VSupp lines

* supplies and bench levels
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}
.include $ROOT/benches/lib/levels.sp

* bolometer under test with its Norton offset and its 5 nA in the lit frame, the others idle
rbol1 bol1 0 10meg
ioff1 bol1 0 0
isig1 bol1 0 pwl(0 0 7325u 0 7325.01u 5n 8370u 5n 8370.01u 0)
vam1 bol1_pin bol1 0
rbol2 bol2 0 10meg
rbol3 bol3 0 10meg
rbol4 bol4 0 10meg
rblind blind 0 10meg

* A trial integration, then a dark and a lit frame, each after 3 ms of idle. The search runs the
* first 280 us alone, so its trials see the same strobes as the frames.
vsel1 sel1_src 0 pwl(0 0 1u 0 1.01u {vdd} 300u {vdd} 300.01u 0 3300u 0 3300.01u {vdd} 4335u {vdd}
+ 4335.01u 0 7335u 0 7335.01u {vdd} 8370u {vdd} 8370.01u 0)
rsel1 sel1_src sel1 500
vrst rst_src 0 pwl(0 0 11u 0 11.01u {vdd} 26u {vdd} 26.01u 0 3310u 0 3310.01u {vdd} 3325u {vdd}
+ 3325.01u 0 7345u 0 7345.01u {vdd} 7360u {vdd} 7360.01u 0)
rrst rst_src rst 500
vsupp_strobe supp_src 0 pwl(0 0 21u 0 21.01u {vdd} 23u {vdd} 23.01u 0 3320u 0 3320.01u {vdd} 3322u {vdd}
+ 3322.01u 0 7355u 0 7355.01u {vdd} 7357u {vdd} 7357.01u 0)
rsupp_strobe supp_src supp 500
* Read this row in its slot at each frame's reset and at its end, so the column line's step gives
* the charge.
vrsel rsel_src 0 pwl(0 0 3300u 0 3300.01u {vdd} 3335u {vdd} 3335.01u 0 4300u 0 4300.01u {vdd} 4335u {vdd}
+ 4335.01u 0 7335u 0 7335.01u {vdd} 7370u {vdd} 7370.01u 0 8335u 0 8335.01u {vdd} 8370u {vdd} 8370.01u 0)
rrsel rsel_src rsel 500

* channel with its comparator idle
.include $ROOT/spice/channel.spice
xchan vdd 0 vdig bol1_pin bol2 bol3 bol4 blind sel1 0 0 0 vinj vpc vnc vcl vsref vsupp supp vrst rst
+ rsel vcm 0 0 dec col vbn channel
cdec_est dec 0 10f

* The other rows' levels step every 34.7 us while this unit holds, from 1 us after its sample to
* the end of its frame. They were drawn once with Python's random.Random(347), uniform and rounded
* to 10 mV: 29 integration node levels over 1.45 to 3.80 V for the dark frame, 29 for the lit frame,
* then 29 and 29 VSupp levels over 1.8 to 4.0 V. vmove at 0 keeps both lines still.
vmove move 0 0
vaway away 0 pwl(0 0 3323u 0 3323.01u 1 4329.3u 1 4329.31u 0 7358u 0 7358.01u 1 8364.3u 1 8364.31u 0)

* VSupp line: this row's code, or another row's level while this unit holds
vcode code 0 2.9
vrow_supp row_supp 0 pwl(0 2.9 3323u 2.9 3323.01u 3.66 3357.7u 3.66 3357.71u 3.84 3392.4u 3.84 3392.41u 4 3427.1u 4 3427.11u 2.8
+ 3461.8u 2.8 3461.81u 3.66 3496.5u 3.66 3496.51u 3.02 3531.2u 3.02 3531.21u 3.39 3565.9u 3.39 3565.91u 2.77
+ 3600.6u 2.77 3600.61u 3.53 3635.3u 3.53 3635.31u 2.79 3670u 2.79 3670.01u 2.55 3704.7u 2.55 3704.71u 3.04
+ 3739.4u 3.04 3739.41u 3.88 3774.1u 3.88 3774.11u 3.06 3808.8u 3.06 3808.81u 3.35 3843.5u 3.35
+ 3843.51u 1.93 3878.2u 1.93 3878.21u 2.33 3912.9u 2.33 3912.91u 3.28 3947.6u 3.28 3947.61u 2.79
+ 3982.3u 2.79 3982.31u 2.15 4017u 2.15 4017.01u 3.21 4051.7u 3.21 4051.71u 3.19 4086.4u 3.19 4086.41u 2.31
+ 4121.1u 2.31 4121.11u 3.49 4155.8u 3.49 4155.81u 2.18 4190.5u 2.18 4190.51u 2.6 4225.2u 2.6 4225.21u 2.41
+ 4259.9u 2.41 4259.91u 3.19 4294.6u 3.19 4294.61u 2.62 4329.3u 2.62 4329.31u 2.9 7358u 2.9 7358.01u 1.85
+ 7392.7u 1.85 7392.71u 2.51 7427.4u 2.51 7427.41u 2.07 7462.1u 2.07 7462.11u 3.48 7496.8u 3.48
+ 7496.81u 2.51 7531.5u 2.51 7531.51u 3.84 7566.2u 3.84 7566.21u 3.4 7600.9u 3.4 7600.91u 3.53 7635.6u 3.53
+ 7635.61u 2.67 7670.3u 2.67 7670.31u 2.14 7705u 2.14 7705.01u 1.85 7739.7u 1.85 7739.71u 2.46 7774.4u 2.46
+ 7774.41u 2.31 7809.1u 2.31 7809.11u 3.11 7843.8u 3.11 7843.81u 2.41 7878.5u 2.41 7878.51u 2.49
+ 7913.2u 2.49 7913.21u 3.53 7947.9u 3.53 7947.91u 2.86 7982.6u 2.86 7982.61u 2.87 8017.3u 2.87
+ 8017.31u 3.09 8052u 3.09 8052.01u 3.64 8086.7u 3.64 8086.71u 2.06 8121.4u 2.06 8121.41u 2.95 8156.1u 2.95
+ 8156.11u 1.86 8190.8u 1.86 8190.81u 1.99 8225.5u 1.99 8225.51u 2.9 8260.2u 2.9 8260.21u 3.26 8294.9u 3.26
+ 8294.91u 2.49 8329.6u 2.49 8329.61u 3.06 8364.3u 3.06 8364.31u 2.9)
* In every slot the line also carries the park level for 4 us, for the unit whose frame has just
* been read, 20 us into the slot.
vpark_window park_window 0 pulse(0 1 3343.01u 100n 100n 4u 34.7u)
bvsupp vsupp_src 0 v = (v(code) + v(move) * v(away) * (v(row_supp) - v(code))) * (1 - v(move) * v(away) * v(park_window))
+ + v(move) * v(away) * v(park_window) * {vpark_level}
rvsupp vsupp_src vsupp 20k

* another row's follower and row select on the column line, as in the unit, deselected while this
* row is read
vpark park 0 2.6
vrow_nint row_nint 0 pwl(0 2.6 3323u 2.6 3323.01u 2.27 3357.7u 2.27 3357.71u 2.55 3392.4u 2.55 3392.41u 3.54 3427.1u 3.54
+ 3427.11u 2.61 3461.8u 2.61 3461.81u 3.18 3496.5u 3.18 3496.51u 3.49 3531.2u 3.49 3531.21u 2.07
+ 3565.9u 2.07 3565.91u 2.47 3600.6u 2.47 3600.61u 1.55 3635.3u 1.55 3635.31u 1.48 3670u 1.48 3670.01u 3.33
+ 3704.7u 3.33 3704.71u 3.38 3739.4u 3.38 3739.41u 2.23 3774.1u 2.23 3774.11u 1.98 3808.8u 1.98
+ 3808.81u 1.77 3843.5u 1.77 3843.51u 2.66 3878.2u 2.66 3878.21u 3.01 3912.9u 3.01 3912.91u 2.98
+ 3947.6u 2.98 3947.61u 2.99 3982.3u 2.99 3982.31u 2.46 4017u 2.46 4017.01u 2.72 4051.7u 2.72 4051.71u 2.4
+ 4086.4u 2.4 4086.41u 3.18 4121.1u 3.18 4121.11u 2.86 4155.8u 2.86 4155.81u 2.31 4190.5u 2.31 4190.51u 2.57
+ 4225.2u 2.57 4225.21u 3.68 4259.9u 3.68 4259.91u 2.78 4294.6u 2.78 4294.61u 1.93 4329.3u 1.93 4329.31u 2.6
+ 7358u 2.6 7358.01u 2.02 7392.7u 2.02 7392.71u 1.64 7427.4u 1.64 7427.41u 3.03 7462.1u 3.03 7462.11u 3.51
+ 7496.8u 3.51 7496.81u 1.58 7531.5u 1.58 7531.51u 3.74 7566.2u 3.74 7566.21u 3.18 7600.9u 3.18
+ 7600.91u 1.91 7635.6u 1.91 7635.61u 2.78 7670.3u 2.78 7670.31u 1.54 7705u 1.54 7705.01u 1.86 7739.7u 1.86
+ 7739.71u 3.26 7774.4u 3.26 7774.41u 2.45 7809.1u 2.45 7809.11u 2.67 7843.8u 2.67 7843.81u 2.94
+ 7878.5u 2.94 7878.51u 3.33 7913.2u 3.33 7913.21u 1.52 7947.9u 1.52 7947.91u 3.2 7982.6u 3.2 7982.61u 2.16
+ 8017.3u 2.16 8017.31u 1.63 8052u 1.63 8052.01u 3.44 8086.7u 3.44 8086.71u 2.51 8121.4u 2.51 8121.41u 2.62
+ 8156.1u 2.62 8156.11u 3.69 8190.8u 3.69 8190.81u 2.17 8225.5u 2.17 8225.51u 3.39 8260.2u 3.39
+ 8260.21u 2.22 8294.9u 2.22 8294.91u 2.3 8329.6u 2.3 8329.61u 2.79 8364.3u 2.79 8364.31u 2.6)
brow row_drive 0 v = v(park) + v(move) * (v(row_nint) - v(park))
rrow row_drive row_nint_pin 1k
xrow_follower vdd row_nint_pin row_fol row_fol sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xrow_seln row_fol row_rsel col 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xrow_selp col row_rselb row_fol vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1
vrow_rsel row_rsel_src 0 pwl(0 {vdd} 3299u {vdd} 3299.01u 0 3336u 0 3336.01u {vdd} 4299u {vdd} 4299.01u 0
+ 4336u 0 4336.01u {vdd} 7334u {vdd} 7334.01u 0 7371u 0 7371.01u {vdd} 8334u {vdd} 8334.01u 0
+ 8371u 0 8371.01u {vdd})
rrow_rsel row_rsel_src row_rsel 500
vrow_rselb row_rselb_src 0 pwl(0 0 3299u 0 3299.01u {vdd} 3336u {vdd} 3336.01u 0 4299u 0 4299.01u {vdd}
+ 4336u {vdd} 4336.01u 0 7334u 0 7334.01u {vdd} 7371u {vdd} 7371.01u 0 8334u 0 8334.01u {vdd}
+ 8371u {vdd} 8371.01u 0)
rrow_rselb row_rselb_src row_rselb 500

* kit MIMs at the unit's capacitor sizes, for C_INT at this corner and sample
.include $ROOT/benches/lib/reference_mims.sp

.control
set num_threads=1
save v(xchan.xunit.nint) i(vam1) v(col) v(vsupp)

* find the bolometer's own bias at mid code and offset it to 200 nA
tran 2u 280u
meas tran own_bias find i(vam1) at=276u
let offset_value = 200e-9 - own_bias
alter ioff1 dc = $&offset_value

* floor search on transistors with still lines
set code = 0
set bit = 512
repeat 10
  let trial_value = $code + $bit
  set trial = "$&trial_value"
  let level = 1.8 + 2.2 / 1023 * $trial
  alter vcode dc = $&level
  tran 2u 280u
  meas tran start_v find v(xchan.xunit.nint) at=31u
  meas tran end_v find v(xchan.xunit.nint) at=276u
  if end_v > start_v
    set code = $trial
  end
  let half = floor($bit / 2)
  set bit = "$&half"
end
let level = 1.8 + 2.2 / 1023 * $code
alter vcode dc = $&level
echo "code $code" > frame_record.txt
echo "frame: code $code"

* dark and lit frames with still lines, then with moving lines
set move = 0
foreach lines still moving
  alter vmove dc = $move
  tran 5u 8370u
  meas tran bias find i(vam1) at=3330u
  meas tran dark_first find v(xchan.xunit.nint) at=3330u
  meas tran dark_last find v(xchan.xunit.nint) at=4330u
  meas tran lit_first find v(xchan.xunit.nint) at=7365u
  meas tran lit_last find v(xchan.xunit.nint) at=8365u
  meas tran dark_col_first find v(col) at=3330u
  meas tran dark_col_last find v(col) at=4330u
  meas tran lit_col_first find v(col) at=7365u
  meas tran lit_col_last find v(col) at=8365u
  meas tran dark_col_low min v(col) from=3340u to=4295u
  meas tran dark_col_high max v(col) from=3340u to=4295u
  meas tran dark_vsupp_low min v(vsupp) from=3330u to=4330u
  meas tran dark_vsupp_high max v(vsupp) from=3330u to=4330u
  meas tran lit_col_low min v(col) from=7375u to=8330u
  meas tran lit_col_high max v(col) from=7375u to=8330u
  meas tran lit_vsupp_low min v(vsupp) from=7365u to=8365u
  meas tran lit_vsupp_high max v(vsupp) from=7365u to=8365u
  let dark_step = dark_last - dark_first
  let lit_step = lit_last - lit_first
  let dark_col_step = dark_col_last - dark_col_first
  let lit_col_step = lit_col_last - lit_col_first
  echo "$lines bias_a $&bias" >> frame_record.txt
  echo "$lines dark_step_v $&dark_step" >> frame_record.txt
  echo "$lines lit_step_v $&lit_step" >> frame_record.txt
  echo "$lines dark_col_step_v $&dark_col_step" >> frame_record.txt
  echo "$lines lit_col_step_v $&lit_col_step" >> frame_record.txt
  echo "$lines dark_col_low_v $&dark_col_low" >> frame_record.txt
  echo "$lines dark_col_high_v $&dark_col_high" >> frame_record.txt
  echo "$lines dark_vsupp_low_v $&dark_vsupp_low" >> frame_record.txt
  echo "$lines dark_vsupp_high_v $&dark_vsupp_high" >> frame_record.txt
  echo "$lines lit_col_low_v $&lit_col_low" >> frame_record.txt
  echo "$lines lit_col_high_v $&lit_col_high" >> frame_record.txt
  echo "$lines lit_vsupp_low_v $&lit_vsupp_low" >> frame_record.txt
  echo "$lines lit_vsupp_high_v $&lit_vsupp_high" >> frame_record.txt
  echo "frame: $lines lines, bias $&bias A, dark step $&dark_step V, lit step $&lit_step V"
  set move = 1
end

* capacitance of the bench MIM as the kit models it at this corner and sample
let cint = @c.xcint_ref.c1[capacitance]
echo "cint_f $&cint" >> frame_record.txt
.endc
.end
