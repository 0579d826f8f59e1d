penbolo whole channel, calibration and frames

* supplies and bench levels
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}
.include $ROOT/benches/lib/levels.sp

* strobes, logic clock, signal currents and run length
.include $ROOT/build/bench/main_sources.sp

* bolometers and their bias spread (about 140, 180, 220 and 260 nA near 2.1 V)
rbol1 bol1 0 10meg
rbol2 bol2 0 10meg
rbol3 bol3 0 10meg
rbol4 bol4 0 10meg
ioff1 bol1 0 -70n
ioff2 bol2 0 -30n
ioff3 bol3 0 10n
ioff4 bol4 0 50n
rblind blind 0 10meg

* ammeters between the unit and its bolometers
vam1 bol1_pin bol1 0
vam2 bol2_pin bol2 0
vam3 bol3_pin bol3 0
vam4 bol4_pin bol4 0

* channel
.include $ROOT/spice/channel.spice
xchan vdd 0 vdig bol1_pin bol2_pin bol3_pin bol4_pin blind sel1 sel2 sel3 sel4 vinj vpc vnc vsref vsupp supp vrst rst
+ rsel vcm az clk dec col vbn channel

* search logic through d_cosim, dec loaded as a logic input
cdec_est dec 0 10f
ain [lclk rstn start decide dec] [dclk drstn dstart ddecide ddec] logic_in
.model logic_in adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=1n fall_delay=1n
asearch [dclk drstn dstart ddecide ddec] [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ddone] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/penbolo_search.vvp"]
aout [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ddone] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n

* bench VSupp source, 1.8 V to 4.0 V over the code, through 20 kOhm
bvsupp vsupp_src 0 v = 1.8 + 2.2 / 1023 * (512 * v(c9) + 256 * v(c8) + 128 * v(c7) + 64 * v(c6)
+ + 32 * v(c5) + 16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0))
rvsupp vsupp_src vsupp 20k

.control
set num_threads=1
save v(xchan.xunit.nint) v(col) v(bol1) v(bol2) v(bol3) v(bol4) i(vam1) i(vam2) i(vam3) i(vam4)
+ v(vsupp) v(dec)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done)
run

* write the waveforms on a 1 us grid for the post script
linearize
set wr_singlescale
set wr_vecnames
wrdata main_wave.txt v(xchan.xunit.nint) v(col) v(bol1) v(bol2) v(bol3) v(bol4) i(vam1) i(vam2)
+ i(vam3) i(vam4) v(vsupp) v(dec)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done)

* capacitance of C_INT as the kit models it at this corner and sample
let cint = @c.xchan.xunit.xcint.c1[capacitance]
echo "$&cint" > main_cint.txt
.endc
.end
