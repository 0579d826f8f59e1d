* reference capacitors

* Read C_INT and C_SUPP from these kit MIMs, drawn at the unit's sizes, and
* never from a device inside the unit, whose names the extracted netlist
* does not keep. Each has its own mismatch draw (0.012% sigma for C_INT
* over 100 samples at tt), so it stands about 0.02% sigma from the unit's.
* Resize them with the unit's capacitors. Both plates sit on ground,
* because a node held by capacitors alone leaves the operating point
* singular.
xcint_ref 0 0 sky130_fd_pr__cap_mim_m3_1 W=40.6 L=40.6 MF=1
xcsupp_ref 0 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1
