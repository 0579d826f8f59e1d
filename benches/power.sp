penbolo channel power

* supplies and bench levels
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}
.include $ROOT/benches/lib/levels.sp

* bolometers, the blind one at its nominal value
.include $ROOT/benches/lib/bolometers.sp

* channel
.include $ROOT/spice/channel.spice
xchan vdd 0 vdig bol1 bol2 bol3 bol4 blind sel1 sel2 sel3 sel4 vinj vpc vnc vcl vsref vsupp supp vrst rst
+ rsel vcm az clk dec col vbn channel

* Select bol1 at 10 us, reset from 20 to 35 us, sample VSupp from 30 to 32 us,
* release az at 36 us, integrate to 1035 us and read the row until 1069.7 us.
vsel1_strobe sel1_s 0 pulse(0 {vdd} 10u 10n 10n 2m 4m)
rsel1_strobe sel1_s sel1 500
vsel2_strobe sel2_s 0 0
rsel2_strobe sel2_s sel2 500
vsel3_strobe sel3_s 0 0
rsel3_strobe sel3_s sel3 500
vsel4_strobe sel4_s 0 0
rsel4_strobe sel4_s sel4 500
vrst_strobe rst_s 0 pulse(0 {vdd} 20u 10n 10n 15u 4m)
rrst_strobe rst_s rst 500
vsupp_strobe supp_s 0 pulse(0 {vdd} 30u 10n 10n 2u 4m)
rsupp_strobe supp_s supp 500
vaz_strobe az_s 0 pulse(0 {vdd} 20u 10n 10n 16u 4m)
raz_strobe az_s az 500

* Keep the row selected through the whole run. Some row of the column is always
* read, so the column load draws its 1 uA in every row slot.
vrsel_strobe rsel_s 0 {vdd}
rrsel_strobe rsel_s rsel 500

* comparator clock of 100 kHz
vclk_strobe clk_s 0 pulse(0 {vdd} 5u 10n 10n 5u 10u)
rclk_strobe clk_s clk 500

* decision loaded as a logic input
cdec_est dec 0 10f

* VSupp near mid-span (code 512), through 20 kOhm
vsupp_src vsupp_s 0 2.9
rsupp_src vsupp_s vsupp 20k

* Tie every node to ground through 1e16 Ohm. Without that path the first
* operating point of the extracted unit does not converge at -20 C, and a
* failed one silently starts the transient from a wrong state. It leaks at
* most 0.5 fA from any node.
.options rshunt=1e16

.control
set num_threads=1
save i(vsupply) i(vlogic) v(vdd) v(vdig) i(vrst_src) v(vrst_s)
tran 0.1u 1069.7u

* average each supply over selection, reset, integration and readout
let vdd_current = 1
let vdig_current = 1
meas tran vdd_current avg i(vsupply) from=10u to=1069.7u
meas tran vdig_current avg i(vlogic) from=10u to=1069.7u
meas tran vdd_level find v(vdd) at=500u
meas tran vdig_level find v(vdig) at=500u

* The reset level feeds the idle switch and the reset, so its power counts too.
let reset_power_wave = -i(vrst_src) * v(vrst_s)
meas tran reset_power avg reset_power_wave from=10u to=1069.7u

* Check that the run reached the end of the window, because an average over
* an empty window reads 0 with no error.
let last = length(time) - 1
let end_time = time[last]
if end_time < 1069.6u
  echo "Error: transient stopped at $&end_time s"
  quit 1
end

* A supply that sources current reads negative, so a sentinel of +1 A marks a failed average.
if vdd_current = 1
  echo "Error: average of the vdd supply current failed"
  quit 1
end
if vdig_current = 1
  echo "Error: average of the vdig supply current failed"
  quit 1
end
if vdd_current > -100n
  echo "Error: vdd supplies under 100 nA, the channel is not biased"
  quit 1
end

* print the powers in uW
let analog_uw = -vdd_current * vdd_level * 1e6
let logic_uw = -vdig_current * vdig_level * 1e6
let reset_level_uw = reset_power * 1e6
let channel_uw = analog_uw + logic_uw + reset_level_uw
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "reset_level_uw = $&reset_level_uw"
echo "channel_uw = $&channel_uw"
.endc

.end
