* residual bench: the model's code applied on the transistors at one bias level
*
* At one Norton offset and code ($offset, $code), with the reset on throughout, the reset
* level's source carries the net current into the integration node, so a negative residual
* reads as plainly as a positive one. Each run starts from its operating point with the sample
* switch closed, opens it at 10 us (its charge lands on the hold node as in a frame) and reads
* the current from 30 to 40 us. Three runs: the code, the code plus 5 (the trim slope's check; minus 5 near the top code),
* and the code after the blind and pixel bolometers fall 2.5 % together, the pixel's whole bias
* scaling with them. Appends to apply.txt: case, code, bias and residual in A.

.control
set num_threads=1
* @SETTINGS@

alter @vsupp_strobe[pwl] = [ 0 $vdd_level 10u $vdd_level 10.01u 0 ]
alter ioffset dc = $offset

* cases: 0 the code found, 1 that code plus 5, 2 the code found after the drift
foreach case 0 1 2
  let trial = $code
  if $case = 1
    let trial = $code + 5
    if $code > 1018
      let trial = $code - 5
    end
  end
  if $case = 2
    let drift_offset = $offset / 0.975
    alter ioffset dc = $&drift_offset
    alter rbol1 = 9.75meg
    alter rblind = 9.75meg
    let trial = $code
  end
  set trial_code = "$&trial"
  let level = 1.8 + 2.2 / 1023 * trial
  alter @vsupp_src[pwl] = [ 0 $&level 1 $&level ]
  save i(vrst_src) @rbol1[i]
  tran 0.5u 40u 0 0.5u
  let residual = 1e99
  let resistor_amps = 1e99
  let bias = 1e99
  meas tran residual avg i(vrst_src) from=30u to=40u
  meas tran resistor_amps find @rbol1[i] at=35u
  if residual > 1e98 or resistor_amps > 1e98
    echo "Error: measure failed in case $case"
    quit 1
  end
  let bias = resistor_amps + @ioffset[dc]
  echo "$case $trial_code $&bias $&residual" >> apply.txt
end
.endc
