penbolo whole channel, calibration and frames

* supplies and bench levels
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}
.include $ROOT/benches/lib/levels.sp

* strobes, logic clock, signal currents and run length
.include $ROOT/build/bench/main_sources.sp

* bolometers with Norton offsets for 140, 180, 220 and 260 nA
.param rbol=10meg
rbol1 bol1 0 {rbol}
rbol2 bol2 0 {rbol}
rbol3 bol3 0 {rbol}
rbol4 bol4 0 {rbol}
boff1 bol1 0 i = 140n - v(held1) / {rbol}
boff2 bol2 0 i = 180n - v(held2) / {rbol}
boff3 bol3 0 i = 220n - v(held3) / {rbol}
boff4 bol4 0 i = 260n - v(held4) / {rbol}
rblind blind 0 10meg

* Hold each bolometer's own voltage, tracked while it is selected alone in the settle time. While it
* tracks, the offset makes the bolometer carry exactly its target, so the held voltage is the one it
* sits at with that bias at this corner and sample.
bsense1 sense1 0 v = v(bol1)
bsense2 sense2 0 v = v(bol2)
bsense3 sense3 0 v = v(bol3)
bsense4 sense4 0 v = v(bol4)
strack1 sense1 held1 track1 0 track
strack2 sense2 held2 track2 0 track
strack3 sense3 held3 track3 0 track
strack4 sense4 held4 track4 0 track
chold1 held1 0 1n
chold2 held2 0 1n
chold3 held3 0 1n
chold4 held4 0 1n
rstart1 held1 held_start 1t
rstart2 held2 held_start 1t
rstart3 held3 held_start 1t
rstart4 held4 held_start 1t
vheld_start held_start 0 2.1
.model track sw vt=2.5 vh=0.1 ron=1k roff=1e16

* ammeters between the unit and its bolometers
vam1 bol1_pin bol1 0
vam2 bol2_pin bol2 0
vam3 bol3_pin bol3 0
vam4 bol4_pin bol4 0

* channel
.include $ROOT/spice/channel.spice
xchan vdd 0 vdig bol1_pin bol2_pin bol3_pin bol4_pin blind sel1 sel2 sel3 sel4 vinj vpc vnc vcl vsref vsupp supp vrst rst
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

* kit MIMs at the unit's capacitor sizes, for C_INT at this corner and sample
.include $ROOT/benches/lib/reference_mims.sp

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

* capacitance of the bench MIM as the kit models it at this corner and sample
let cint = @c.xcint_ref.c1[capacitance]
echo "$&cint" > main_cint.txt
.endc
.end
