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
* Then the frame ends: bol1 is released, the idle switch holds nint at vrst,
* and supp samples the line from 1070 to 1072 us, the park level in the
* parked run and the frame level in the unparked one. The unit idles until
* the next sample, of the frame level, from 2100 to 2102 us, and stays idle
* to 3100 us while the sink restarts.
vsel1_strobe sel1_s 0 pulse(0 {vdd} 10u 10n 10n 1059.69u 10m)
rsel1_strobe sel1_s sel1 500
vsel2_strobe sel2_s 0 0
rsel2_strobe sel2_s sel2 500
vsel3_strobe sel3_s 0 0
rsel3_strobe sel3_s sel3 500
vsel4_strobe sel4_s 0 0
rsel4_strobe sel4_s sel4 500
vrst_strobe rst_s 0 pulse(0 {vdd} 20u 10n 10n 15u 10m)
rrst_strobe rst_s rst 500
vsupp_strobe supp_s 0 pwl(0 0 30u 0 30.01u {vdd} 32.01u {vdd} 32.02u 0
+ 1070u 0 1070.01u {vdd} 1072.01u {vdd} 1072.02u 0
+ 2100u 0 2100.01u {vdd} 2102.01u {vdd} 2102.02u 0)
rsupp_strobe supp_s supp 500
vaz_strobe az_s 0 pulse(0 {vdd} 20u 10n 10n 16u 10m)
raz_strobe az_s az 500

* Keep the row selected through the whole run. Some row of the column is always
* read, so the column load draws its 1 uA in every row slot.
vrsel_strobe rsel_s 0 {vdd}
rrsel_strobe rsel_s rsel 500

* comparator clock of 100 kHz
vclk_strobe clk_p 0 pulse(0 {vdd} 5u 10n 10n 5u 10u)
rclk_strobe clk_s clk 500

* Stop the clock in a low phase once the frame has been read. The idle unit
* needs no decision, and 200 clock edges a millisecond would set the time
* step of both idle runs.
bclk_gate clk_s 0 v = time < 1072u ? v(clk_p) : 0

* decision loaded as a logic input
cdec_est dec 0 10f

* VSupp near mid-span (code 512) for the frame, through 20 kOhm. The parked
* run drives the line to the park level when the frame ends and back for
* the next sample.
vsupp_src vsupp_s 0 pwl(0 2.9 1 2.9)
.csparam vpark_level={vpark_level}
rsupp_src vsupp_s vsupp 20k

* Tie every node to ground through 1e16 Ohm. Without that path the first
* operating point of the extracted unit does not converge at -20 C, and a
* failed one silently starts the transient from a wrong state. It leaks at
* most 0.5 fA from any node.
.options rshunt=1e16

.control
set num_threads=1
save i(vsupply) i(vlogic) v(vdd) v(vdig) i(vrst_src) v(vrst_s)
* Both runs take steps of up to 1 us, because the idle stretches set their
* length; the average power moves by 0.3% against steps of 0.1 us.
* First run unparked: the frame level stays on the line, so the idle unit
* keeps its sink at the frame value, as without parking.
tran 0.1u 3100u 0 1u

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
if end_time < 3099.9u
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

* Idle: no bolometer selected, the idle switch holds nint at vrst, so the
* reset level's source carries the sink current, less the clamp's and the
* mirror's leakage. Averages start once the node has settled.
let sink = -i(vrst_src)
let unparked_amps = 1e99
meas tran unparked_amps avg sink from=1100u to=2095u
if unparked_amps > 1e98
  echo "Error: unparked idle current measure failed"
  quit 1
end
if unparked_amps < 10n
  echo "Error: the sink draws under 10 nA at its frame level, the unit is not biased"
  quit 1
end
let unparked_idle_na = unparked_amps * 1e9
echo "unparked_idle_na = $&unparked_idle_na"

* Mean sink in 99 windows of 10 us from 2102.1 us, after the next sample's
* strobe has fallen. Each window is one period of the comparator clock, so
* the clock's edges weigh alike in both runs. On the linearized 0.1 us grid
* index 21021 is 2102.1 us.
linearize i(vrst_src)
let frame_sink = -i(vrst_src)
let frame_windows = vector(99)
let k = 0
while k < 99
  let first = 21021 + k * 100
  let final = first + 99
  let frame_windows[k] = mean(frame_sink[$&first,$&final])
  let k = k + 1
end
set frame_plot = $curplot

* Second run parked: the park level is sampled when the frame ends.
let park_level = vpark_level
alter @vsupp_src[pwl] = [ 0 2.9 1069.7u 2.9 1069.71u $&park_level 2095u $&park_level 2095.01u 2.9 ]
tran 0.1u 3100u 0 1u
let last = length(time) - 1
let end_time = time[last]
if end_time < 3099.9u
  echo "Error: parked transient stopped at $&end_time s"
  quit 1
end
let sink = -i(vrst_src)
let idle_amps = 1e99
let park_amps = 1e99
meas tran idle_amps avg sink from=1100u to=2095u
meas tran park_amps avg sink from=2045u to=2095u
if idle_amps > 1e98 or park_amps > 1e98
  echo "Error: parked idle current measure failed"
  quit 1
end
let idle_na = idle_amps * 1e9
let park_na = park_amps * 1e9
echo "idle_na = $&idle_na"
echo "park_na = $&park_na"

* Restart: the end of the last window in which the parked run's sink is
* more than 0.01% away from the unparked run's, counted from 2102.1 us.
linearize i(vrst_src)
let park_sink = -i(vrst_src)
let last_far = -1
let k = 0
while k < 99
  let first = 21021 + k * 100
  let final = first + 99
  let window_mean = mean(park_sink[$&first,$&final])
  let frame_mean = {$frame_plot}.frame_windows[k]
  if abs(window_mean - frame_mean) > 1e-4 * frame_mean
    let last_far = k
  end
  let k = k + 1
end
if last_far > 88
  echo "Error: the sink is not back within 0.01% of its frame value in the last 100 us"
  quit 1
end
let restart_us = (last_far + 1) * 10
echo "restart_us = $&restart_us"
.endc

.end
