* model fit and model bench: a dark and a 5 nA frame at each bias level and code
*
* At one Norton offset and code ($offset, $code): from the operating point (reset and sample on), a
* dark frame (reset until 15 us, sample until 12 us) and a 5 nA frame (reset from 1030 to
* 1045 us, sample from 1040 to 1042 us), each read 5 us after its reset opens and 1 ms later.
* Writes frames.txt: offset, code, bias, then the node and the column line at those four times.
* One run for each level, so that a level's settings stay plain variables.

.control
set num_threads=1
* @SETTINGS@

alter @vrst_strobe[pwl] = [ 0 $vdd_level 15u $vdd_level 15.01u 0 1030u 0 1030.01u $vdd_level 1045u $vdd_level 1045.01u 0 ]
alter @vsupp_strobe[pwl] = [ 0 $vdd_level 12u $vdd_level 12.01u 0 1040u 0 1040.01u $vdd_level 1042u $vdd_level 1042.01u 0 ]
alter @isignal[pwl] = [ 0 0 1025u 0 1025.01u 5n ]

let level = 1.8 + 2.2 / 1023 * $code
alter @vsupp_src[pwl] = [ 0 $&level 1 $&level ]
alter ioffset dc = $offset
save v(xunit.nint) v(col) @rbol1[i]
tran 1u 2052u 0 2u
set names = ( int_dark_first int_dark_last int_lit_first int_lit_last col_dark_first col_dark_last col_lit_first col_lit_last bias_a )
foreach name $names
  let $name = 1e99
end
meas tran int_dark_first find v(xunit.nint) at=20u
meas tran int_dark_last find v(xunit.nint) at=1020u
meas tran int_lit_first find v(xunit.nint) at=1050u
meas tran int_lit_last find v(xunit.nint) at=2050u
meas tran col_dark_first find v(col) at=20u
meas tran col_dark_last find v(col) at=1020u
meas tran col_lit_first find v(col) at=1050u
meas tran col_lit_last find v(col) at=2050u
meas tran bias_a find @rbol1[i] at=20u
foreach name $names
  if $name > 1e98
    echo "Error: measure $name failed"
    quit 1
  end
end
let bias_a = bias_a + $offset
echo "$offset $code $&bias_a $&int_dark_first $&int_dark_last $&int_lit_first $&int_lit_last $&col_dark_first $&col_dark_last $&col_lit_first $&col_lit_last" >> frames.txt
.endc
