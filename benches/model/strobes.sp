* model fit: strobes and sources of the unit under test
*
* Every deck of the model fit and the model and residual benches has the same devices, in the
* same order, so a mismatch sample draws the same values in each of them. They differ only in
* the values of the sources below, which draw nothing.

* supply and bench levels, the unit with its column reference and the bench bolometers
vsupply vdd 0 {vdd}
.include $ROOT/benches/lib/levels.sp
.include $ROOT/benches/lib/unit_bench.sp

* bolometer 1's bias offset (Norton form) and its signal, drawn from its node
ioffset bol1 0 dc 0
isignal bol1 0 dc 0

* strobes through 500 Ohm; bolometer 1 and the row are selected throughout
vsel1_strobe sel1_s 0 {vdd}
rsel1_strobe sel1_s sel1 500
vsel2_strobe sel2_s 0 0
rsel2_strobe sel2_s sel2 500
vsel3_strobe sel3_s 0 0
rsel3_strobe sel3_s sel3 500
vsel4_strobe sel4_s 0 0
rsel4_strobe sel4_s sel4 500
vrsel_strobe rsel_s 0 {vdd}
rrsel_strobe rsel_s rsel 500
vsupp_strobe supp_s 0 {vdd}
rsupp_strobe supp_s supp 500
vrst_strobe rst_s 0 {vdd}
rrst_strobe rst_s rst 500

* VSupp source, 1.8 V at code 0 to 4.0 V at code 1023, through 20 kOhm
vsupp_src vsupp_s 0 1.8
rsupp_src vsupp_s vsupp 20k
