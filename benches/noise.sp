penbolo input-referred noise, an estimate from .noise

* ngspice has no periodic noise analysis, so this bench gives an estimate. A .noise
* run with the unit held in integration (bol1 selected, reset, sample and row
* switches open) gives the input-referred current density at bol1. The post script
* weights it by the 1 ms integration window and adds the two sampled kT/C terms
* that .noise cannot see (hold capacitor and reset on C_INT).

* supplies and bench levels
vsupply vdd 0 {vdd}
vlogic vdig 0 {vdig}
.include $ROOT/benches/lib/levels.sp

* bolometers, the blind one at its nominal value, and reference capacitors
.include $ROOT/benches/lib/bolometers.sp
.include $ROOT/benches/lib/reference_mims.sp

* test current at the selected bolometer, its Norton form
itest bol1 0 dc 0 ac 1

* channel
.include $ROOT/spice/channel.spice
xchan vdd 0 vdig bol1 bol2 bol3 bol4 blind sel1 sel2 sel3 sel4 vinj vpc vnc vcl vsref vsupp supp vrst rst
+ rsel vcm az clk dec col vbn channel

* Hold every strobe at its level during integration. The reset, sample and row
* switches are open, because an nfet fully on in the .noise circuit gives the
* kit's negative thermal noise. The post script fails on a negative density.
vsel1_strobe sel1_s 0 {vdd}
rsel1_strobe sel1_s sel1 500
vsel2_strobe sel2_s 0 0
rsel2_strobe sel2_s sel2 500
vsel3_strobe sel3_s 0 0
rsel3_strobe sel3_s sel3 500
vsel4_strobe sel4_s 0 0
rsel4_strobe sel4_s sel4 500
vrst_strobe rst_s 0 0
rrst_strobe rst_s rst 500
vsupp_strobe supp_s 0 0
rsupp_strobe supp_s supp 500
vrsel_strobe rsel_s 0 0
rrsel_strobe rsel_s rsel 500
vaz_strobe az_s 0 0
raz_strobe az_s az 500
vclk_strobe clk_s 0 0
rclk_strobe clk_s clk 500

* decision loaded as a logic input
cdec_est dec 0 10f

* VSupp source through 20 kOhm, set below
vsupp_src vsupp_s 0 2.9
rsupp_src vsupp_s vsupp 20k

* Give the hold node the sampled VSupp at DC. With the sample switch open only
* junction leakage would set it, near mid-supply. The inductor is open at every
* frequency of the run (6e14 Ohm at 1 Hz against 1.4e11 Ohm of the hold capacitor).
lhold_dc xchan.xunit.nhold vsupp_s 1e14

* Tie every node to ground through 1e16 Ohm. Without that path the first
* operating point of the extracted unit does not converge at -20 C, and a
* failed one silently starts the transient from a wrong state. It leaks at
* most 0.5 fA from any node.
.options rshunt=1e16

.control
set num_threads=1

* Balance the sink against the mirror so that the open integration node rests
* near 2.4 V, mid-swing. The node falls as VSupp rises.
set low = 1.8
set high = 4.0
repeat 40
  let middle = ($low + $high) / 2
  set trial = "$&middle"
  alter vsupp_src dc = $trial
  op
  let node = v(xchan.xunit.nint)
  if node > 2.4
    set low = "$trial"
  else
    set high = "$trial"
  end
end
alter vsupp_src dc = $low
op
let node = v(xchan.xunit.nint)
let node_error = abs(node - 2.4)
if node_error > 0.2
  echo "Error: integration node rests at $&node V, not near 2.4 V"
  quit 1
end
let hold = v(xchan.xunit.nhold)
echo "VSupp $low V puts the integration node at $&node V, hold node at $&hold V"

* capacitances of the hold and integration capacitors at this corner
let hold_cap = @c.xcsupp_ref.c1[capacitance]
let cint = @c.xcint_ref.c1[capacitance]
echo "hold_cap_f $&hold_cap" > noise_sampled.txt
echo "cint_f $&cint" >> noise_sampled.txt

* Measure the trim slope and the current gain with the node held at vrst.
let supply = v(vdd)
set strobe_high = "$&supply"
let raised = $low + 0.01
set trim_level = "$&raised"
alter vrst_strobe dc = $strobe_high
alter vsupp_strobe dc = $strobe_high
op
let base = i(vrst_src)
set base_amps = "$&base"
alter vsupp_src dc = $trim_level
op
let trim_slope = abs(i(vrst_src) - $base_amps) / 0.01
echo "trim_slope_a_per_v $&trim_slope" >> noise_sampled.txt
alter vsupp_src dc = $low
alter itest dc = 1n
op
let current_gain = abs(i(vrst_src) - $base_amps) / 1n
echo "current_gain $&current_gain" >> noise_sampled.txt
alter itest dc = 0
alter vrst_strobe dc = 0
alter vsupp_strobe dc = 0

* Run the input-referred density in A^2/Hz from 1 Hz. Slower flicker noise acts
* as offset drift, which a repeated shutter calibration removes.
set sqrnoise
noise v(xchan.xunit.nint) itest dec 20 1 1meg

* Step back from the integrated plot to the spectrum and write it.
setplot previous
set wr_singlescale
wrdata noise_spectrum.txt inoise_spectrum
let points = length(inoise_spectrum)
echo "noise spectrum of $&points points written"
.endc

.end
