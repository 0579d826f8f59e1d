* model fit: static sweeps
*
* With the reset on, the integration node sits at vrst and the reset level's source carries the
* net current into the node: the mirrored bias less the sink. Writes
*   fit_levels.txt    at each bias level: the Norton offset that gives it, the bolometer's
*                     current and the mirror's output current (the sink at mid code added back)
*   fit_sink.txt      the sink over every code, from a slow VSupp ramp with bolometer 1 off
*   fit_follower.txt  the column line against the node, from a slow ramp of the reset level
*   fit_range.txt     the node's ceiling and floor: the node left free with the sink at code 0
*                     and at code 1023, bolometer 1 at the middle bias level

.control
set num_threads=1
* @SETTINGS@

* sink at mid code alone, then bolometer 1 selected at each bias level
alter vsupp_src dc = 2.9
alter vsel1_strobe dc = 0
op
let sink_mid = -i(vrst_src)
set sink_mid_amps = "$&sink_mid"
alter vsel1_strobe dc = $vdd_level
echo "offset_a bias_a mirror_a" > fit_levels.txt
foreach target $levels
  * the offset that gives the target: the bolometer node moves a little with its current
  set offset = 0
  repeat 3
    alter ioffset dc = $offset
    op
    let next = $target - @rbol1[i]
    set offset = "$&next"
  end
  alter ioffset dc = $offset
  op
  let bias = @rbol1[i] + $offset
  let mirror = i(vrst_src) + $sink_mid_amps
  echo "$offset $&bias $&mirror" >> fit_levels.txt
end
alter ioffset dc = 0

* Sink over the code, bolometer 1 off. A 20 ms ramp moves the sink by under 0.02 nA from its
* DC value; a DC sweep would fall back to gmin stepping at each code.
alter vsel1_strobe dc = 0
alter @vsupp_src[pwl] = [ 0 1.8 100u 1.8 20.1m 4.0 ]
tran 19.550342u 20.1m 100u 20u
linearize v(vsupp_s) i(vrst_src)
let sink = -i(vrst_src)
let vsupp_level = v(vsupp_s)
wrdata fit_sink.txt vsupp_level sink
alter @vsupp_src[pwl] = [ 0 2.9 1 2.9 ]
alter vsel1_strobe dc = $vdd_level

* node's ceiling and floor: reset for 15 us, then the net current of bolometer 1 at its own
* bias (about 200 nA) with the weakest sink (about +100 nA) and the strongest (about -90 nA)
* drives the node to its ends
alter @vrst_strobe[pwl] = [ 0 $vdd_level 15u $vdd_level 15.01u 0 ]
alter @vsupp_src[pwl] = [ 0 1.8 1 1.8 ]
tran 1u 300u 0 1u
let ceiling = 1e99
meas tran ceiling max v(xunit.nint) from=250u to=300u
if ceiling > 1e98
  echo "Error: the node's ceiling was not measured"
  quit 1
end
set ceiling_volts = "$&ceiling"
alter @vsupp_src[pwl] = [ 0 4.0 1 4.0 ]
tran 1u 300u 0 1u
let floor = 1e99
meas tran floor min v(xunit.nint) from=250u to=300u
if floor > 1e98
  echo "Error: the node's floor was not measured"
  quit 1
end
echo "$ceiling_volts $&floor" > fit_range.txt
alter @vrst_strobe[pwl] = [ 0 $vdd_level 1 $vdd_level ]

* follower: the reset holds the node at a slowly ramped reset level
alter @vrst_src[pwl] = [ 0 0.8 20u 0.8 2.02m 3.8 ]
tran 2u 2.02m 20u 2u
linearize v(xunit.nint) v(col)
let node = v(xunit.nint)
let column = v(col)
wrdata fit_follower.txt node column
.endc
