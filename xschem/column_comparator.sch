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
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -980 0 0 {name=Ccds_p model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
N 60 -1010 60 -1030 {lab=ninp}
C {devices/lab_pin.sym} 60 -1030 3 0 {name=l1 sig_type=std_logic lab=ninp}
N 60 -950 60 -930 {lab=col}
C {devices/lab_pin.sym} 60 -930 1 0 {name=l2 sig_type=std_logic lab=col}
T {19 x 19 um (0.73 pF). The pair and wiring load ninp with about 85 fF, so 90% of a col step reaches the gate. A larger capacitor would slow the col line in reset, where it adds its full value.} 100 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -800 0 0 {name=Ccds_n model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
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
T {smallest switch: about 1.5 fC of channel charge, 1.4 mV on ninp} 170 -660 0 0 0.2 0.2 {}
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
T {clock buffer} 1600 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -980 0 0 {name=Mclock_p1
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
N 1680 -1010 1680 -1030 {lab=vdd}
C {devices/lab_pin.sym} 1680 -1030 3 0 {name=l13 sig_type=std_logic lab=vdd}
N 1680 -950 1680 -930 {lab=clkb}
C {devices/lab_pin.sym} 1680 -930 1 0 {name=l14 sig_type=std_logic lab=clkb}
N 1640 -980 1620 -980 {lab=clk}
C {devices/lab_pin.sym} 1620 -980 0 0 {name=l15 sig_type=std_logic lab=clk}
N 1680 -980 1700 -980 {lab=vdd}
C {devices/lab_pin.sym} 1700 -980 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {long devices: little crowbar current on the 10 ns clock edge} 1770 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 -840 0 0 {name=Mclock_n1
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
N 1680 -870 1680 -890 {lab=clkb}
C {devices/lab_pin.sym} 1680 -890 3 0 {name=l17 sig_type=std_logic lab=clkb}
N 1680 -810 1680 -790 {lab=vss}
C {devices/lab_pin.sym} 1680 -790 1 0 {name=l18 sig_type=std_logic lab=vss}
N 1640 -840 1620 -840 {lab=clk}
C {devices/lab_pin.sym} 1620 -840 0 0 {name=l19 sig_type=std_logic lab=clk}
N 1680 -840 1700 -840 {lab=vss}
C {devices/lab_pin.sym} 1700 -840 0 1 {name=l20 sig_type=std_logic lab=vss}
T {clkb falls in about 3 ns} 1770 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -660 0 0 {name=Mclock_p2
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
N 1680 -690 1680 -710 {lab=vdd}
C {devices/lab_pin.sym} 1680 -710 3 0 {name=l21 sig_type=std_logic lab=vdd}
N 1680 -630 1680 -610 {lab=clkd}
C {devices/lab_pin.sym} 1680 -610 1 0 {name=l22 sig_type=std_logic lab=clkd}
N 1640 -660 1620 -660 {lab=clkb}
C {devices/lab_pin.sym} 1620 -660 0 0 {name=l23 sig_type=std_logic lab=clkb}
N 1680 -660 1700 -660 {lab=vdd}
C {devices/lab_pin.sym} 1700 -660 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {weak pull-up, strong pull-down: clkd rises only once clkb is} 1770 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 -520 0 0 {name=Mclock_n2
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
N 1680 -550 1680 -570 {lab=clkd}
C {devices/lab_pin.sym} 1680 -570 3 0 {name=l25 sig_type=std_logic lab=clkd}
N 1680 -490 1680 -470 {lab=vss}
C {devices/lab_pin.sym} 1680 -470 1 0 {name=l26 sig_type=std_logic lab=vss}
N 1640 -520 1620 -520 {lab=clkb}
C {devices/lab_pin.sym} 1620 -520 0 0 {name=l27 sig_type=std_logic lab=clkb}
N 1680 -520 1700 -520 {lab=vss}
C {devices/lab_pin.sym} 1700 -520 0 1 {name=l28 sig_type=std_logic lab=vss}
T {below 1 V, well after Mswitch_n has opened} 1770 -560 0 0 0.2 0.2 {}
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
T {smallest size: precharges outp in a few ns} 170 -220 0 0 0.2 0.2 {}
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
T {matched to Mreset_outp} 170 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 140 0 0 {name=Mequalize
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
N 80 110 80 90 {lab=xn}
C {devices/lab_pin.sym} 80 90 3 0 {name=l37 sig_type=std_logic lab=xn}
N 80 170 80 190 {lab=xp}
C {devices/lab_pin.sym} 80 190 1 0 {name=l38 sig_type=std_logic lab=xp}
N 40 140 20 140 {lab=clkd}
C {devices/lab_pin.sym} 20 140 0 0 {name=l39 sig_type=std_logic lab=clkd}
N 80 140 100 140 {lab=vdd}
C {devices/lab_pin.sym} 100 140 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {shorts xp to xn in reset, so a large step leaves no memory} 170 100 0 0 0.2 0.2 {}
T {xp and xn have no reset devices of their own. They precharge to about vdd - 1.3 V through Mlatch_np and Mlatch_nn,} 0 260 0 0 0.2 0.2 {}
T {because the charge that a reset device injects there was worth 0.5 mV of offset sigma.} 0 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -180 0 0 {name=Mlatch_pp
W=2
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
N 1680 -210 1680 -230 {lab=vdd}
C {devices/lab_pin.sym} 1680 -230 3 0 {name=l41 sig_type=std_logic lab=vdd}
N 1680 -150 1680 -130 {lab=outp}
C {devices/lab_pin.sym} 1680 -130 1 0 {name=l42 sig_type=std_logic lab=outp}
N 1640 -180 1620 -180 {lab=outn}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l43 sig_type=std_logic lab=outn}
N 1680 -180 1700 -180 {lab=vdd}
C {devices/lab_pin.sym} 1700 -180 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {2 x 4 um: 6 mV of pair mismatch, about 0.3 mV at col} 1770 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -20 0 0 {name=Mlatch_pn
W=2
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
N 1680 -50 1680 -70 {lab=vdd}
C {devices/lab_pin.sym} 1680 -70 3 0 {name=l45 sig_type=std_logic lab=vdd}
N 1680 10 1680 30 {lab=outn}
C {devices/lab_pin.sym} 1680 30 1 0 {name=l46 sig_type=std_logic lab=outn}
N 1640 -20 1620 -20 {lab=outp}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l47 sig_type=std_logic lab=outp}
N 1680 -20 1700 -20 {lab=vdd}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {matched to Mlatch_pp} 1770 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 140 0 0 {name=Mlatch_np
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
N 1680 110 1680 90 {lab=outp}
C {devices/lab_pin.sym} 1680 90 3 0 {name=l49 sig_type=std_logic lab=outp}
N 1680 170 1680 190 {lab=xp}
C {devices/lab_pin.sym} 1680 190 1 0 {name=l50 sig_type=std_logic lab=xp}
N 1640 140 1620 140 {lab=outn}
C {devices/lab_pin.sym} 1620 140 0 0 {name=l51 sig_type=std_logic lab=outn}
N 1680 140 1700 140 {lab=vss}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l52 sig_type=std_logic lab=vss}
T {2 x 2 um: 5.8 mV of pair mismatch, about 0.2 mV at col} 1770 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 300 0 0 {name=Mlatch_nn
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
N 1680 270 1680 250 {lab=outn}
C {devices/lab_pin.sym} 1680 250 3 0 {name=l53 sig_type=std_logic lab=outn}
N 1680 330 1680 350 {lab=xn}
C {devices/lab_pin.sym} 1680 350 1 0 {name=l54 sig_type=std_logic lab=xn}
N 1640 300 1620 300 {lab=outp}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l55 sig_type=std_logic lab=outp}
N 1680 300 1700 300 {lab=vss}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matched to Mlatch_np} 1770 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 500 0 0 {name=Minput_p
W=12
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
C {devices/lab_pin.sym} 80 450 3 0 {name=l57 sig_type=std_logic lab=xp}
N 80 530 80 550 {lab=tail}
C {devices/lab_pin.sym} 80 550 1 0 {name=l58 sig_type=std_logic lab=tail}
N 40 500 20 500 {lab=ninp}
C {devices/lab_pin.sym} 20 500 0 0 {name=l59 sig_type=std_logic lab=ninp}
N 80 500 100 500 {lab=vss}
C {devices/lab_pin.sym} 100 500 0 1 {name=l60 sig_type=std_logic lab=vss}
T {12 x 10 um: the kit's 8.2 mV um gives 1.06 mV sigma for the pair, 1.24 mV at col} 170 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 660 0 0 {name=Minput_n
W=12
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
C {devices/lab_pin.sym} 80 610 3 0 {name=l61 sig_type=std_logic lab=xn}
N 80 690 80 710 {lab=tail}
C {devices/lab_pin.sym} 80 710 1 0 {name=l62 sig_type=std_logic lab=tail}
N 40 660 20 660 {lab=ninn}
C {devices/lab_pin.sym} 20 660 0 0 {name=l63 sig_type=std_logic lab=ninn}
N 80 660 100 660 {lab=vss}
C {devices/lab_pin.sym} 100 660 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matched to Minput_p} 170 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 500 0 0 {name=Mtail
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
N 1680 470 1680 450 {lab=tail}
C {devices/lab_pin.sym} 1680 450 3 0 {name=l65 sig_type=std_logic lab=tail}
N 1680 530 1680 550 {lab=vss}
C {devices/lab_pin.sym} 1680 550 1 0 {name=l66 sig_type=std_logic lab=vss}
N 1640 500 1620 500 {lab=clkd}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l67 sig_type=std_logic lab=clkd}
N 1680 500 1700 500 {lab=vss}
C {devices/lab_pin.sym} 1700 500 0 1 {name=l68 sig_type=std_logic lab=vss}
T {weak tail: about 3 uA keep the pair near weak inversion, so its gain of 20 to 30 hides the latch mismatch} 1770 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 660 0 0 {name=Mtail_precharge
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
N 1680 630 1680 610 {lab=vdd}
C {devices/lab_pin.sym} 1680 610 3 0 {name=l69 sig_type=std_logic lab=vdd}
N 1680 690 1680 710 {lab=tail}
C {devices/lab_pin.sym} 1680 710 1 0 {name=l70 sig_type=std_logic lab=tail}
N 1640 660 1620 660 {lab=clkd}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l71 sig_type=std_logic lab=clkd}
N 1680 660 1700 660 {lab=vdd}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {holds the tail at vdd in reset, so the pair's gate charge is the same when az falls and when clk rises} 1770 620 0 0 0.2 0.2 {}
T {SR latch on vdig} 3200 -1090 0 0 0.2 0.2 {}
T {NAND latch driven by outp and outn. Its input threshold is near 1 V, so the common fall of both outputs does not set it.} 3200 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3260 -960 0 0 {name=Mset_p1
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
N 3280 -990 3280 -1010 {lab=vdig}
C {devices/lab_pin.sym} 3280 -1010 3 0 {name=l73 sig_type=std_logic lab=vdig}
N 3280 -930 3280 -910 {lab=dec}
C {devices/lab_pin.sym} 3280 -910 1 0 {name=l74 sig_type=std_logic lab=dec}
N 3240 -960 3220 -960 {lab=outp}
C {devices/lab_pin.sym} 3220 -960 0 0 {name=l75 sig_type=std_logic lab=outp}
N 3280 -960 3300 -960 {lab=vdig}
C {devices/lab_pin.sym} 3300 -960 0 1 {name=l76 sig_type=std_logic lab=vdig}
T {5 V gates on vdig devices, which the oxide takes} 3370 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3260 -800 0 0 {name=Mset_p2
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
N 3280 -830 3280 -850 {lab=vdig}
C {devices/lab_pin.sym} 3280 -850 3 0 {name=l77 sig_type=std_logic lab=vdig}
N 3280 -770 3280 -750 {lab=dec}
C {devices/lab_pin.sym} 3280 -750 1 0 {name=l78 sig_type=std_logic lab=dec}
N 3240 -800 3220 -800 {lab=decb}
C {devices/lab_pin.sym} 3220 -800 0 0 {name=l79 sig_type=std_logic lab=decb}
N 3280 -800 3300 -800 {lab=vdig}
C {devices/lab_pin.sym} 3300 -800 0 1 {name=l80 sig_type=std_logic lab=vdig}
T {same size as Mset_p1, so both NAND gates are alike} 3370 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 -640 0 0 {name=Mset_n1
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
N 3280 -670 3280 -690 {lab=dec}
C {devices/lab_pin.sym} 3280 -690 3 0 {name=l81 sig_type=std_logic lab=dec}
N 3280 -610 3280 -590 {lab=set_stack}
C {devices/lab_pin.sym} 3280 -590 1 0 {name=l82 sig_type=std_logic lab=set_stack}
N 3240 -640 3220 -640 {lab=outp}
C {devices/lab_pin.sym} 3220 -640 0 0 {name=l83 sig_type=std_logic lab=outp}
N 3280 -640 3300 -640 {lab=vss}
C {devices/lab_pin.sym} 3300 -640 0 1 {name=l84 sig_type=std_logic lab=vss}
T {0.84 um: switches the 10 fF logic load at 1.62 V} 3370 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 -480 0 0 {name=Mset_n2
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
N 3280 -510 3280 -530 {lab=set_stack}
C {devices/lab_pin.sym} 3280 -530 3 0 {name=l85 sig_type=std_logic lab=set_stack}
N 3280 -450 3280 -430 {lab=vss}
C {devices/lab_pin.sym} 3280 -430 1 0 {name=l86 sig_type=std_logic lab=vss}
N 3240 -480 3220 -480 {lab=decb}
C {devices/lab_pin.sym} 3220 -480 0 0 {name=l87 sig_type=std_logic lab=decb}
N 3280 -480 3300 -480 {lab=vss}
C {devices/lab_pin.sym} 3300 -480 0 1 {name=l88 sig_type=std_logic lab=vss}
T {same size as Mset_n1} 3370 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3260 -300 0 0 {name=Mclear_p1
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
N 3280 -330 3280 -350 {lab=vdig}
C {devices/lab_pin.sym} 3280 -350 3 0 {name=l89 sig_type=std_logic lab=vdig}
N 3280 -270 3280 -250 {lab=decb}
C {devices/lab_pin.sym} 3280 -250 1 0 {name=l90 sig_type=std_logic lab=decb}
N 3240 -300 3220 -300 {lab=outn}
C {devices/lab_pin.sym} 3220 -300 0 0 {name=l91 sig_type=std_logic lab=outn}
N 3280 -300 3300 -300 {lab=vdig}
C {devices/lab_pin.sym} 3300 -300 0 1 {name=l92 sig_type=std_logic lab=vdig}
T {matched to Mset_p1, so outp and outn see the same load} 3370 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3260 -140 0 0 {name=Mclear_p2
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
N 3280 -170 3280 -190 {lab=vdig}
C {devices/lab_pin.sym} 3280 -190 3 0 {name=l93 sig_type=std_logic lab=vdig}
N 3280 -110 3280 -90 {lab=decb}
C {devices/lab_pin.sym} 3280 -90 1 0 {name=l94 sig_type=std_logic lab=decb}
N 3240 -140 3220 -140 {lab=dec}
C {devices/lab_pin.sym} 3220 -140 0 0 {name=l95 sig_type=std_logic lab=dec}
N 3280 -140 3300 -140 {lab=vdig}
C {devices/lab_pin.sym} 3300 -140 0 1 {name=l96 sig_type=std_logic lab=vdig}
T {matched to Mset_p2} 3370 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 20 0 0 {name=Mclear_n1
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
N 3280 -10 3280 -30 {lab=decb}
C {devices/lab_pin.sym} 3280 -30 3 0 {name=l97 sig_type=std_logic lab=decb}
N 3280 50 3280 70 {lab=clear_stack}
C {devices/lab_pin.sym} 3280 70 1 0 {name=l98 sig_type=std_logic lab=clear_stack}
N 3240 20 3220 20 {lab=outn}
C {devices/lab_pin.sym} 3220 20 0 0 {name=l99 sig_type=std_logic lab=outn}
N 3280 20 3300 20 {lab=vss}
C {devices/lab_pin.sym} 3300 20 0 1 {name=l100 sig_type=std_logic lab=vss}
T {matched to Mset_n1} 3370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 180 0 0 {name=Mclear_n2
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
N 3280 150 3280 130 {lab=clear_stack}
C {devices/lab_pin.sym} 3280 130 3 0 {name=l101 sig_type=std_logic lab=clear_stack}
N 3280 210 3280 230 {lab=vss}
C {devices/lab_pin.sym} 3280 230 1 0 {name=l102 sig_type=std_logic lab=vss}
N 3240 180 3220 180 {lab=dec}
C {devices/lab_pin.sym} 3220 180 0 0 {name=l103 sig_type=std_logic lab=dec}
N 3280 180 3300 180 {lab=vss}
C {devices/lab_pin.sym} 3300 180 0 1 {name=l104 sig_type=std_logic lab=vss}
T {matched to Mset_n2} 3370 140 0 0 0.2 0.2 {}
T {estimated wire loads, matched on each pair of nets} 3200 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 3260 460 0 0 {name=Cwire_ninp m=1 value=5f footprint=1206 device="estimated wire load"}
N 3260 430 3260 410 {lab=ninp}
C {devices/lab_pin.sym} 3260 410 3 0 {name=l105 sig_type=std_logic lab=ninp}
N 3260 490 3260 510 {lab=vss}
C {devices/lab_pin.sym} 3260 510 1 0 {name=l106 sig_type=std_logic lab=vss}
T {estimated wire load} 3280 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 3460 460 0 0 {name=Cwire_ninn m=1 value=5f footprint=1206 device="estimated wire load"}
N 3460 430 3460 410 {lab=ninn}
C {devices/lab_pin.sym} 3460 410 3 0 {name=l107 sig_type=std_logic lab=ninn}
N 3460 490 3460 510 {lab=vss}
C {devices/lab_pin.sym} 3460 510 1 0 {name=l108 sig_type=std_logic lab=vss}
T {estimated wire load} 3480 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 3660 460 0 0 {name=Cwire_outp m=1 value=3f footprint=1206 device="estimated wire load"}
N 3660 430 3660 410 {lab=outp}
C {devices/lab_pin.sym} 3660 410 3 0 {name=l109 sig_type=std_logic lab=outp}
N 3660 490 3660 510 {lab=vss}
C {devices/lab_pin.sym} 3660 510 1 0 {name=l110 sig_type=std_logic lab=vss}
T {estimated wire load} 3680 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 3860 460 0 0 {name=Cwire_outn m=1 value=3f footprint=1206 device="estimated wire load"}
N 3860 430 3860 410 {lab=outn}
C {devices/lab_pin.sym} 3860 410 3 0 {name=l111 sig_type=std_logic lab=outn}
N 3860 490 3860 510 {lab=vss}
C {devices/lab_pin.sym} 3860 510 1 0 {name=l112 sig_type=std_logic lab=vss}
T {estimated wire load} 3880 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 3260 620 0 0 {name=Cwire_xp m=1 value=2f footprint=1206 device="estimated wire load"}
N 3260 590 3260 570 {lab=xp}
C {devices/lab_pin.sym} 3260 570 3 0 {name=l113 sig_type=std_logic lab=xp}
N 3260 650 3260 670 {lab=vss}
C {devices/lab_pin.sym} 3260 670 1 0 {name=l114 sig_type=std_logic lab=vss}
T {estimated wire load} 3280 610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3460 620 0 0 {name=Cwire_xn m=1 value=2f footprint=1206 device="estimated wire load"}
N 3460 590 3460 570 {lab=xn}
C {devices/lab_pin.sym} 3460 570 3 0 {name=l115 sig_type=std_logic lab=xn}
N 3460 650 3460 670 {lab=vss}
C {devices/lab_pin.sym} 3460 670 1 0 {name=l116 sig_type=std_logic lab=vss}
T {estimated wire load} 3480 610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3660 620 0 0 {name=Cwire_tail m=1 value=2f footprint=1206 device="estimated wire load"}
N 3660 590 3660 570 {lab=tail}
C {devices/lab_pin.sym} 3660 570 3 0 {name=l117 sig_type=std_logic lab=tail}
N 3660 650 3660 670 {lab=vss}
C {devices/lab_pin.sym} 3660 670 1 0 {name=l118 sig_type=std_logic lab=vss}
T {estimated wire load} 3680 610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3860 620 0 0 {name=Cwire_clkd m=1 value=5f footprint=1206 device="estimated wire load"}
N 3860 590 3860 570 {lab=clkd}
C {devices/lab_pin.sym} 3860 570 3 0 {name=l119 sig_type=std_logic lab=clkd}
N 3860 650 3860 670 {lab=vss}
C {devices/lab_pin.sym} 3860 670 1 0 {name=l120 sig_type=std_logic lab=vss}
T {estimated wire load} 3880 610 0 0 0.2 0.2 {}
