v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {column comparator} 0 -1400 0 0 0.2 0.2 {}
T {CDS front end, StrongARM latch on vdd, SR latch on vdig. Nothing in it is self-biased and it has no feedback amplifier.} 0 -1360 0 0 0.2 0.2 {}
T {Both CDS capacitors hang from col, so the kickback of the pair sees one impedance. ninp is sampled when az falls, ninn when clk rises.} 0 -1330 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -1250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -1220 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -1190 0 0 {name=p3 lab=vdig}
C {devices/ipin.sym} 200 -1250 0 0 {name=p4 lab=col}
C {devices/ipin.sym} 200 -1220 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} 200 -1190 0 0 {name=p6 lab=az}
C {devices/ipin.sym} 200 -1160 0 0 {name=p7 lab=clk}
C {devices/opin.sym} 400 -1250 0 0 {name=p8 lab=dec}
T {CDS front end} 0 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -980 0 0 {name=Ccds_p model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 60 -1010 60 -1030 {lab=ninp}
C {devices/lab_pin.sym} 60 -1030 3 0 {name=l1 sig_type=std_logic lab=ninp}
N 60 -950 60 -930 {lab=col}
C {devices/lab_pin.sym} 60 -930 1 0 {name=l2 sig_type=std_logic lab=col}
T {22 x 22 um (0.98 pF). The pair loads ninp with about 70 fF, so 93% of a col step reaches the gate.} 100 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -800 0 0 {name=Ccds_n model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 60 -830 60 -850 {lab=ninn}
C {devices/lab_pin.sym} 60 -850 3 0 {name=l3 sig_type=std_logic lab=ninn}
N 60 -770 60 -750 {lab=col}
C {devices/lab_pin.sym} 60 -750 1 0 {name=l4 sig_type=std_logic lab=col}
T {matched to Ccds_p, far plate on col as well} 100 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -620 0 0 {name=Mswitch_p
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 80 -650 80 -670 {lab=ninp}
C {devices/lab_pin.sym} 80 -670 3 0 {name=l5 sig_type=std_logic lab=ninp}
N 80 -590 80 -570 {lab=vcm}
C {devices/lab_pin.sym} 80 -570 1 0 {name=l6 sig_type=std_logic lab=vcm}
N 40 -620 20 -620 {lab=az}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l7 sig_type=std_logic lab=az}
N 80 -620 100 -620 {lab=vss}
C {devices/lab_pin.sym} 100 -620 0 1 {name=l8 sig_type=std_logic lab=vss}
T {smallest switch: about 1 fC of channel charge, 1 mV on ninp} 170 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -440 0 0 {name=Mswitch_n
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 80 -470 80 -490 {lab=ninn}
C {devices/lab_pin.sym} 80 -490 3 0 {name=l9 sig_type=std_logic lab=ninn}
N 80 -410 80 -390 {lab=vcm}
C {devices/lab_pin.sym} 80 -390 1 0 {name=l10 sig_type=std_logic lab=vcm}
N 40 -440 20 -440 {lab=clkb}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l11 sig_type=std_logic lab=clkb}
N 80 -440 100 -440 {lab=vss}
C {devices/lab_pin.sym} 100 -440 0 1 {name=l12 sig_type=std_logic lab=vss}
T {same switch, so both inputs take the same charge when they open} 170 -480 0 0 0.2 0.2 {}
T {clock buffer} 1000 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -980 0 0 {name=Mclock_p1
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1080 -1010 1080 -1030 {lab=vdd}
C {devices/lab_pin.sym} 1080 -1030 3 0 {name=l13 sig_type=std_logic lab=vdd}
N 1080 -950 1080 -930 {lab=clkb}
C {devices/lab_pin.sym} 1080 -930 1 0 {name=l14 sig_type=std_logic lab=clkb}
N 1040 -980 1020 -980 {lab=clk}
C {devices/lab_pin.sym} 1020 -980 0 0 {name=l15 sig_type=std_logic lab=clk}
N 1080 -980 1100 -980 {lab=vdd}
C {devices/lab_pin.sym} 1100 -980 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {long devices: little crowbar current on the 10 ns clock edge} 1170 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -840 0 0 {name=Mclock_n1
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1080 -870 1080 -890 {lab=clkb}
C {devices/lab_pin.sym} 1080 -890 3 0 {name=l17 sig_type=std_logic lab=clkb}
N 1080 -810 1080 -790 {lab=vss}
C {devices/lab_pin.sym} 1080 -790 1 0 {name=l18 sig_type=std_logic lab=vss}
N 1040 -840 1020 -840 {lab=clk}
C {devices/lab_pin.sym} 1020 -840 0 0 {name=l19 sig_type=std_logic lab=clk}
N 1080 -840 1100 -840 {lab=vss}
C {devices/lab_pin.sym} 1100 -840 0 1 {name=l20 sig_type=std_logic lab=vss}
T {clkb falls in about 5 ns, close to the az edge} 1170 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -660 0 0 {name=Mclock_p2
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1080 -690 1080 -710 {lab=vdd}
C {devices/lab_pin.sym} 1080 -710 3 0 {name=l21 sig_type=std_logic lab=vdd}
N 1080 -630 1080 -610 {lab=clkd}
C {devices/lab_pin.sym} 1080 -610 1 0 {name=l22 sig_type=std_logic lab=clkd}
N 1040 -660 1020 -660 {lab=clkb}
C {devices/lab_pin.sym} 1020 -660 0 0 {name=l23 sig_type=std_logic lab=clkb}
N 1080 -660 1100 -660 {lab=vdd}
C {devices/lab_pin.sym} 1100 -660 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {weak pull-up, strong pull-down: clkd rises only once clkb} 1170 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -520 0 0 {name=Mclock_n2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1080 -550 1080 -570 {lab=clkd}
C {devices/lab_pin.sym} 1080 -570 3 0 {name=l25 sig_type=std_logic lab=clkd}
N 1080 -490 1080 -470 {lab=vss}
C {devices/lab_pin.sym} 1080 -470 1 0 {name=l26 sig_type=std_logic lab=vss}
N 1040 -520 1020 -520 {lab=clkb}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l27 sig_type=std_logic lab=clkb}
N 1080 -520 1100 -520 {lab=vss}
C {devices/lab_pin.sym} 1100 -520 0 1 {name=l28 sig_type=std_logic lab=vss}
T {is below about 1.5 V, when Mswitch_n is off} 1170 -560 0 0 0.2 0.2 {}
T {StrongARM latch} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -180 0 0 {name=Mreset_outp
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 80 -210 80 -230 {lab=vdd}
C {devices/lab_pin.sym} 80 -230 3 0 {name=l29 sig_type=std_logic lab=vdd}
N 80 -150 80 -130 {lab=outp}
C {devices/lab_pin.sym} 80 -130 1 0 {name=l30 sig_type=std_logic lab=outp}
N 40 -180 20 -180 {lab=clkd}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l31 sig_type=std_logic lab=clkd}
N 80 -180 100 -180 {lab=vdd}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {reset devices: smallest size, they precharge in a few ns} 170 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -20 0 0 {name=Mreset_outn
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 80 -50 80 -70 {lab=vdd}
C {devices/lab_pin.sym} 80 -70 3 0 {name=l33 sig_type=std_logic lab=vdd}
N 80 10 80 30 {lab=outn}
C {devices/lab_pin.sym} 80 30 1 0 {name=l34 sig_type=std_logic lab=outn}
N 40 -20 20 -20 {lab=clkd}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l35 sig_type=std_logic lab=clkd}
N 80 -20 100 -20 {lab=vdd}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {} 170 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 140 0 0 {name=Mreset_xp
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 80 110 80 90 {lab=vdd}
C {devices/lab_pin.sym} 80 90 3 0 {name=l37 sig_type=std_logic lab=vdd}
N 80 170 80 190 {lab=xp}
C {devices/lab_pin.sym} 80 190 1 0 {name=l38 sig_type=std_logic lab=xp}
N 40 140 20 140 {lab=clkd}
C {devices/lab_pin.sym} 20 140 0 0 {name=l39 sig_type=std_logic lab=clkd}
N 80 140 100 140 {lab=vdd}
C {devices/lab_pin.sym} 100 140 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {} 170 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 300 0 0 {name=Mreset_xn
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 80 270 80 250 {lab=vdd}
C {devices/lab_pin.sym} 80 250 3 0 {name=l41 sig_type=std_logic lab=vdd}
N 80 330 80 350 {lab=xn}
C {devices/lab_pin.sym} 80 350 1 0 {name=l42 sig_type=std_logic lab=xn}
N 40 300 20 300 {lab=clkd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l43 sig_type=std_logic lab=clkd}
N 80 300 100 300 {lab=vdd}
C {devices/lab_pin.sym} 100 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {} 170 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -180 0 0 {name=Mlatch_pp
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1080 -210 1080 -230 {lab=vdd}
C {devices/lab_pin.sym} 1080 -230 3 0 {name=l45 sig_type=std_logic lab=vdd}
N 1080 -150 1080 -130 {lab=outp}
C {devices/lab_pin.sym} 1080 -130 1 0 {name=l46 sig_type=std_logic lab=outp}
N 1040 -180 1020 -180 {lab=outn}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l47 sig_type=std_logic lab=outn}
N 1080 -180 1100 -180 {lab=vdd}
C {devices/lab_pin.sym} 1100 -180 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {2 x 2 um: 12 mV of pair mismatch, about 0.4 mV at the input} 1170 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 -20 0 0 {name=Mlatch_pn
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1080 -50 1080 -70 {lab=vdd}
C {devices/lab_pin.sym} 1080 -70 3 0 {name=l49 sig_type=std_logic lab=vdd}
N 1080 10 1080 30 {lab=outn}
C {devices/lab_pin.sym} 1080 30 1 0 {name=l50 sig_type=std_logic lab=outn}
N 1040 -20 1020 -20 {lab=outp}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l51 sig_type=std_logic lab=outp}
N 1080 -20 1100 -20 {lab=vdd}
C {devices/lab_pin.sym} 1100 -20 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {} 1170 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 140 0 0 {name=Mlatch_np
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1080 110 1080 90 {lab=outp}
C {devices/lab_pin.sym} 1080 90 3 0 {name=l53 sig_type=std_logic lab=outp}
N 1080 170 1080 190 {lab=xp}
C {devices/lab_pin.sym} 1080 190 1 0 {name=l54 sig_type=std_logic lab=xp}
N 1040 140 1020 140 {lab=outn}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l55 sig_type=std_logic lab=outn}
N 1080 140 1100 140 {lab=vss}
C {devices/lab_pin.sym} 1100 140 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2 x 2 um: 8.2 mV of pair mismatch, about 0.2 mV at the input} 1170 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 300 0 0 {name=Mlatch_nn
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1080 270 1080 250 {lab=outn}
C {devices/lab_pin.sym} 1080 250 3 0 {name=l57 sig_type=std_logic lab=outn}
N 1080 330 1080 350 {lab=xn}
C {devices/lab_pin.sym} 1080 350 1 0 {name=l58 sig_type=std_logic lab=xn}
N 1040 300 1020 300 {lab=outp}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l59 sig_type=std_logic lab=outp}
N 1080 300 1100 300 {lab=vss}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {} 1170 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 500 0 0 {name=Minput_p
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 80 470 80 450 {lab=xp}
C {devices/lab_pin.sym} 80 450 3 0 {name=l61 sig_type=std_logic lab=xp}
N 80 530 80 550 {lab=tail}
C {devices/lab_pin.sym} 80 550 1 0 {name=l62 sig_type=std_logic lab=tail}
N 40 500 20 500 {lab=ninp}
C {devices/lab_pin.sym} 20 500 0 0 {name=l63 sig_type=std_logic lab=ninp}
N 80 500 100 500 {lab=vss}
C {devices/lab_pin.sym} 100 500 0 1 {name=l64 sig_type=std_logic lab=vss}
T {10 x 10 um: the kit's 8.2 mV um gives 1.16 mV sigma for the pair} 170 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 660 0 0 {name=Minput_n
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 80 630 80 610 {lab=xn}
C {devices/lab_pin.sym} 80 610 3 0 {name=l65 sig_type=std_logic lab=xn}
N 80 690 80 710 {lab=tail}
C {devices/lab_pin.sym} 80 710 1 0 {name=l66 sig_type=std_logic lab=tail}
N 40 660 20 660 {lab=ninn}
C {devices/lab_pin.sym} 20 660 0 0 {name=l67 sig_type=std_logic lab=ninn}
N 80 660 100 660 {lab=vss}
C {devices/lab_pin.sym} 100 660 0 1 {name=l68 sig_type=std_logic lab=vss}
T {} 170 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 500 0 0 {name=Mtail
W=0.42
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1080 470 1080 450 {lab=tail}
C {devices/lab_pin.sym} 1080 450 3 0 {name=l69 sig_type=std_logic lab=tail}
N 1080 530 1080 550 {lab=vss}
C {devices/lab_pin.sym} 1080 550 1 0 {name=l70 sig_type=std_logic lab=vss}
N 1040 500 1020 500 {lab=clkd}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l71 sig_type=std_logic lab=clkd}
N 1080 500 1100 500 {lab=vss}
C {devices/lab_pin.sym} 1100 500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {weak tail: a few uA keep the pair near weak inversion, so its gain of about 30 hides the latch mismatch} 1170 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 660 0 0 {name=Mtail_precharge
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1080 630 1080 610 {lab=vdd}
C {devices/lab_pin.sym} 1080 610 3 0 {name=l73 sig_type=std_logic lab=vdd}
N 1080 690 1080 710 {lab=tail}
C {devices/lab_pin.sym} 1080 710 1 0 {name=l74 sig_type=std_logic lab=tail}
N 1040 660 1020 660 {lab=clkd}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l75 sig_type=std_logic lab=clkd}
N 1080 660 1100 660 {lab=vdd}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {holds the tail at vdd in reset, so the pair's gate charge is the same when az falls and when clk rises} 1170 620 0 0 0.2 0.2 {}
T {SR latch on vdig} 2000 -1090 0 0 0.2 0.2 {}
T {NAND latch driven by outp and outn. Its input threshold is below 1 V, so the common fall of both outputs does not set it.} 2000 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -960 0 0 {name=Mset_p1
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2080 -990 2080 -1010 {lab=vdig}
C {devices/lab_pin.sym} 2080 -1010 3 0 {name=l77 sig_type=std_logic lab=vdig}
N 2080 -930 2080 -910 {lab=dec}
C {devices/lab_pin.sym} 2080 -910 1 0 {name=l78 sig_type=std_logic lab=dec}
N 2040 -960 2020 -960 {lab=outp}
C {devices/lab_pin.sym} 2020 -960 0 0 {name=l79 sig_type=std_logic lab=outp}
N 2080 -960 2100 -960 {lab=vdig}
C {devices/lab_pin.sym} 2100 -960 0 1 {name=l80 sig_type=std_logic lab=vdig}
T {5 V gates on vdig devices, which the oxide takes} 2170 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -800 0 0 {name=Mset_p2
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2080 -830 2080 -850 {lab=vdig}
C {devices/lab_pin.sym} 2080 -850 3 0 {name=l81 sig_type=std_logic lab=vdig}
N 2080 -770 2080 -750 {lab=dec}
C {devices/lab_pin.sym} 2080 -750 1 0 {name=l82 sig_type=std_logic lab=dec}
N 2040 -800 2020 -800 {lab=decb}
C {devices/lab_pin.sym} 2020 -800 0 0 {name=l83 sig_type=std_logic lab=decb}
N 2080 -800 2100 -800 {lab=vdig}
C {devices/lab_pin.sym} 2100 -800 0 1 {name=l84 sig_type=std_logic lab=vdig}
T {} 2170 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 -640 0 0 {name=Mset_n1
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2080 -670 2080 -690 {lab=dec}
C {devices/lab_pin.sym} 2080 -690 3 0 {name=l85 sig_type=std_logic lab=dec}
N 2080 -610 2080 -590 {lab=set_stack}
C {devices/lab_pin.sym} 2080 -590 1 0 {name=l86 sig_type=std_logic lab=set_stack}
N 2040 -640 2020 -640 {lab=outp}
C {devices/lab_pin.sym} 2020 -640 0 0 {name=l87 sig_type=std_logic lab=outp}
N 2080 -640 2100 -640 {lab=vss}
C {devices/lab_pin.sym} 2100 -640 0 1 {name=l88 sig_type=std_logic lab=vss}
T {0.84 um: switches the 10 fF logic load at 1.62 V} 2170 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 -480 0 0 {name=Mset_n2
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2080 -510 2080 -530 {lab=set_stack}
C {devices/lab_pin.sym} 2080 -530 3 0 {name=l89 sig_type=std_logic lab=set_stack}
N 2080 -450 2080 -430 {lab=vss}
C {devices/lab_pin.sym} 2080 -430 1 0 {name=l90 sig_type=std_logic lab=vss}
N 2040 -480 2020 -480 {lab=decb}
C {devices/lab_pin.sym} 2020 -480 0 0 {name=l91 sig_type=std_logic lab=decb}
N 2080 -480 2100 -480 {lab=vss}
C {devices/lab_pin.sym} 2100 -480 0 1 {name=l92 sig_type=std_logic lab=vss}
T {} 2170 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -300 0 0 {name=Mclear_p1
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2080 -330 2080 -350 {lab=vdig}
C {devices/lab_pin.sym} 2080 -350 3 0 {name=l93 sig_type=std_logic lab=vdig}
N 2080 -270 2080 -250 {lab=decb}
C {devices/lab_pin.sym} 2080 -250 1 0 {name=l94 sig_type=std_logic lab=decb}
N 2040 -300 2020 -300 {lab=outn}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l95 sig_type=std_logic lab=outn}
N 2080 -300 2100 -300 {lab=vdig}
C {devices/lab_pin.sym} 2100 -300 0 1 {name=l96 sig_type=std_logic lab=vdig}
T {} 2170 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -140 0 0 {name=Mclear_p2
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2080 -170 2080 -190 {lab=vdig}
C {devices/lab_pin.sym} 2080 -190 3 0 {name=l97 sig_type=std_logic lab=vdig}
N 2080 -110 2080 -90 {lab=decb}
C {devices/lab_pin.sym} 2080 -90 1 0 {name=l98 sig_type=std_logic lab=decb}
N 2040 -140 2020 -140 {lab=dec}
C {devices/lab_pin.sym} 2020 -140 0 0 {name=l99 sig_type=std_logic lab=dec}
N 2080 -140 2100 -140 {lab=vdig}
C {devices/lab_pin.sym} 2100 -140 0 1 {name=l100 sig_type=std_logic lab=vdig}
T {} 2170 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 20 0 0 {name=Mclear_n1
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2080 -10 2080 -30 {lab=decb}
C {devices/lab_pin.sym} 2080 -30 3 0 {name=l101 sig_type=std_logic lab=decb}
N 2080 50 2080 70 {lab=clear_stack}
C {devices/lab_pin.sym} 2080 70 1 0 {name=l102 sig_type=std_logic lab=clear_stack}
N 2040 20 2020 20 {lab=outn}
C {devices/lab_pin.sym} 2020 20 0 0 {name=l103 sig_type=std_logic lab=outn}
N 2080 20 2100 20 {lab=vss}
C {devices/lab_pin.sym} 2100 20 0 1 {name=l104 sig_type=std_logic lab=vss}
T {} 2170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2060 180 0 0 {name=Mclear_n2
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2080 150 2080 130 {lab=clear_stack}
C {devices/lab_pin.sym} 2080 130 3 0 {name=l105 sig_type=std_logic lab=clear_stack}
N 2080 210 2080 230 {lab=vss}
C {devices/lab_pin.sym} 2080 230 1 0 {name=l106 sig_type=std_logic lab=vss}
N 2040 180 2020 180 {lab=dec}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l107 sig_type=std_logic lab=dec}
N 2080 180 2100 180 {lab=vss}
C {devices/lab_pin.sym} 2100 180 0 1 {name=l108 sig_type=std_logic lab=vss}
T {} 2170 140 0 0 0.2 0.2 {}
T {estimated wire loads, matched on each pair of nets} 2000 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 2060 460 0 0 {name=Cwire_ninp m=1 value=5f footprint=1206 device="estimated wire load"}
N 2060 430 2060 410 {lab=ninp}
C {devices/lab_pin.sym} 2060 410 3 0 {name=l109 sig_type=std_logic lab=ninp}
N 2060 490 2060 510 {lab=vss}
C {devices/lab_pin.sym} 2060 510 1 0 {name=l110 sig_type=std_logic lab=vss}
T {estimated wire load} 2080 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2260 460 0 0 {name=Cwire_ninn m=1 value=5f footprint=1206 device="estimated wire load"}
N 2260 430 2260 410 {lab=ninn}
C {devices/lab_pin.sym} 2260 410 3 0 {name=l111 sig_type=std_logic lab=ninn}
N 2260 490 2260 510 {lab=vss}
C {devices/lab_pin.sym} 2260 510 1 0 {name=l112 sig_type=std_logic lab=vss}
T {estimated wire load} 2280 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2460 460 0 0 {name=Cwire_outp m=1 value=3f footprint=1206 device="estimated wire load"}
N 2460 430 2460 410 {lab=outp}
C {devices/lab_pin.sym} 2460 410 3 0 {name=l113 sig_type=std_logic lab=outp}
N 2460 490 2460 510 {lab=vss}
C {devices/lab_pin.sym} 2460 510 1 0 {name=l114 sig_type=std_logic lab=vss}
T {estimated wire load} 2480 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2660 460 0 0 {name=Cwire_outn m=1 value=3f footprint=1206 device="estimated wire load"}
N 2660 430 2660 410 {lab=outn}
C {devices/lab_pin.sym} 2660 410 3 0 {name=l115 sig_type=std_logic lab=outn}
N 2660 490 2660 510 {lab=vss}
C {devices/lab_pin.sym} 2660 510 1 0 {name=l116 sig_type=std_logic lab=vss}
T {estimated wire load} 2680 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2060 620 0 0 {name=Cwire_xp m=1 value=2f footprint=1206 device="estimated wire load"}
N 2060 590 2060 570 {lab=xp}
C {devices/lab_pin.sym} 2060 570 3 0 {name=l117 sig_type=std_logic lab=xp}
N 2060 650 2060 670 {lab=vss}
C {devices/lab_pin.sym} 2060 670 1 0 {name=l118 sig_type=std_logic lab=vss}
T {estimated wire load} 2080 610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2260 620 0 0 {name=Cwire_xn m=1 value=2f footprint=1206 device="estimated wire load"}
N 2260 590 2260 570 {lab=xn}
C {devices/lab_pin.sym} 2260 570 3 0 {name=l119 sig_type=std_logic lab=xn}
N 2260 650 2260 670 {lab=vss}
C {devices/lab_pin.sym} 2260 670 1 0 {name=l120 sig_type=std_logic lab=vss}
T {estimated wire load} 2280 610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2460 620 0 0 {name=Cwire_tail m=1 value=2f footprint=1206 device="estimated wire load"}
N 2460 590 2460 570 {lab=tail}
C {devices/lab_pin.sym} 2460 570 3 0 {name=l121 sig_type=std_logic lab=tail}
N 2460 650 2460 670 {lab=vss}
C {devices/lab_pin.sym} 2460 670 1 0 {name=l122 sig_type=std_logic lab=vss}
T {estimated wire load} 2480 610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2660 620 0 0 {name=Cwire_clkd m=1 value=5f footprint=1206 device="estimated wire load"}
N 2660 590 2660 570 {lab=clkd}
C {devices/lab_pin.sym} 2660 570 3 0 {name=l123 sig_type=std_logic lab=clkd}
N 2660 650 2660 670 {lab=vss}
C {devices/lab_pin.sym} 2660 670 1 0 {name=l124 sig_type=std_logic lab=vss}
T {estimated wire load} 2680 610 0 0 0.2 0.2 {}
