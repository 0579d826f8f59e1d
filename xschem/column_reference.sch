v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports, in symbol order} -620 -1060 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -970 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -940 0 0 {name=p3 lab=vinj}
C {devices/iopin.sym} -600 -910 0 0 {name=p4 lab=vpc}
C {devices/iopin.sym} -600 -880 0 0 {name=p5 lab=vnc}
C {devices/iopin.sym} -600 -850 0 0 {name=p6 lab=vsref}
C {devices/iopin.sym} -600 -820 0 0 {name=p7 lab=blind}
C {devices/iopin.sym} -600 -790 0 0 {name=p8 lab=vbn}
C {devices/iopin.sym} -600 -760 0 0 {name=p9 lab=col}
T {blind branch} -40 -1060 0 0 0.3 0.3 {}
N 20 -990 20 -1010 {lab=vdd}
C {devices/lab_pin.sym} 20 -1010 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -960 0 0 {name=MBLIND1
L=20
W=3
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
N -20 -960 -50 -960 {lab=nblind_diode}
C {devices/lab_pin.sym} -50 -960 0 0 {name=l2 sig_type=std_logic lab=nblind_diode}
N 20 -960 50 -960 {lab=vdd}
C {devices/lab_pin.sym} 50 -960 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {mirror stack 2 x W=3 L=20, the unit mirror's W/L (6/80), so it runs at the pixel's overdrive and Vds} 130 -972 0 0 0.2 0.2 {}
N 20 -930 20 -910 {lab=nblind_stack1}
C {devices/lab_pin.sym} 20 -910 0 1 {name=l4 sig_type=std_logic lab=nblind_stack1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -880 0 0 {name=MBLIND2
L=20
W=3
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
N -20 -880 -50 -880 {lab=nblind_diode}
C {devices/lab_pin.sym} -50 -880 0 0 {name=l5 sig_type=std_logic lab=nblind_diode}
N 20 -880 50 -880 {lab=vdd}
C {devices/lab_pin.sym} 50 -880 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 20 -850 20 -830 {lab=nblind_source}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l7 sig_type=std_logic lab=nblind_source}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -800 0 0 {name=MCBLIND
L=4
W=2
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
N -20 -800 -50 -800 {lab=vpc}
C {devices/lab_pin.sym} -50 -800 0 0 {name=l8 sig_type=std_logic lab=vpc}
N 20 -800 50 -800 {lab=vdd}
C {devices/lab_pin.sym} 50 -800 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {cascode W=2 L=4 at vpc as in the unit, about 0.15 V saturation} 130 -812 0 0 0.2 0.2 {}
N 20 -770 20 -750 {lab=nblind_diode}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l10 sig_type=std_logic lab=nblind_diode}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -720 0 0 {name=MINJ
L=1
W=4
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
N -20 -720 -50 -720 {lab=vinj}
C {devices/lab_pin.sym} -50 -720 0 0 {name=l11 sig_type=std_logic lab=vinj}
N 20 -720 50 -720 {lab=vss}
C {devices/lab_pin.sym} 50 -720 0 1 {name=l12 sig_type=std_logic lab=vss}
T {replica of the unit's injection device, so the blind bolometer sits at a pixel's voltage} 130 -732 0 0 0.2 0.2 {}
N 20 -690 20 -670 {lab=blind}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l13 sig_type=std_logic lab=blind}
T {reference leg, vbn diode} 960 -1060 0 0 0.3 0.3 {}
N 1020 -990 1020 -1010 {lab=vdd}
C {devices/lab_pin.sym} 1020 -1010 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -960 0 0 {name=MREF1
L=20
W=3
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
N 980 -960 950 -960 {lab=nblind_diode}
C {devices/lab_pin.sym} 950 -960 0 0 {name=l15 sig_type=std_logic lab=nblind_diode}
N 1020 -960 1050 -960 {lab=vdd}
C {devices/lab_pin.sym} 1050 -960 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {same stack as the blind input, copies the blind current 1:1} 1130 -972 0 0 0.2 0.2 {}
N 1020 -930 1020 -910 {lab=nref_stack1}
C {devices/lab_pin.sym} 1020 -910 0 1 {name=l17 sig_type=std_logic lab=nref_stack1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -880 0 0 {name=MREF2
L=20
W=3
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
N 980 -880 950 -880 {lab=nblind_diode}
C {devices/lab_pin.sym} 950 -880 0 0 {name=l18 sig_type=std_logic lab=nblind_diode}
N 1020 -880 1050 -880 {lab=vdd}
C {devices/lab_pin.sym} 1050 -880 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1020 -850 1020 -830 {lab=nref_source}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l20 sig_type=std_logic lab=nref_source}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -800 0 0 {name=MCREF
L=4
W=2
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
N 980 -800 950 -800 {lab=vpc}
C {devices/lab_pin.sym} 950 -800 0 0 {name=l21 sig_type=std_logic lab=vpc}
N 1020 -800 1050 -800 {lab=vdd}
C {devices/lab_pin.sym} 1050 -800 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {cascode as in the blind input} 1130 -812 0 0 0.2 0.2 {}
N 1020 -770 1020 -750 {lab=vbn}
C {devices/lab_pin.sym} 1020 -750 0 1 {name=l23 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -720 0 0 {name=MNCAS
L=4
W=2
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
N 980 -720 950 -720 {lab=vnc}
C {devices/lab_pin.sym} 950 -720 0 0 {name=l24 sig_type=std_logic lab=vnc}
N 1020 -720 1050 -720 {lab=vss}
C {devices/lab_pin.sym} 1050 -720 0 1 {name=l25 sig_type=std_logic lab=vss}
T {sink leg cascode as in the unit, drain is vbn (low-voltage cascode diode)} 1130 -732 0 0 0.2 0.2 {}
N 1020 -690 1020 -670 {lab=nleg_cascode}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l26 sig_type=std_logic lab=nleg_cascode}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -640 0 0 {name=MNMIR1
L=20
W=4.5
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
N 980 -640 950 -640 {lab=vbn}
C {devices/lab_pin.sym} 950 -640 0 0 {name=l27 sig_type=std_logic lab=vbn}
N 1020 -640 1050 -640 {lab=vss}
C {devices/lab_pin.sym} 1050 -640 0 1 {name=l28 sig_type=std_logic lab=vss}
T {sink leg mirror W=4.5 L=20, with the five-device triode at vsref centres the drift error on the code range} 1130 -652 0 0 0.2 0.2 {}
N 1020 -610 1020 -510 {lab=nleg_triode}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=l32 sig_type=std_logic lab=nleg_triode}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -480 0 0 {name=MTRI1
L=20
W=0.42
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
N 980 -480 950 -480 {lab=vsref}
C {devices/lab_pin.sym} 950 -480 0 0 {name=l33 sig_type=std_logic lab=vsref}
N 1020 -480 1050 -480 {lab=vss}
C {devices/lab_pin.sym} 1050 -480 0 1 {name=l34 sig_type=std_logic lab=vss}
T {sink leg triode 5 x W=0.42 L=20, the unit's device, gate at vsref so the sink follows a common change of the bolometers;
one device short of the unit's six, so vsref sits lower and the leg's gm/I follows the sinks' mid-range} 1130 -492 0 0 0.2 0.2 {}
N 1020 -450 1020 -430 {lab=ntriode1}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l35 sig_type=std_logic lab=ntriode1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MTRI2
L=20
W=0.42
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
N 980 -400 950 -400 {lab=vsref}
C {devices/lab_pin.sym} 950 -400 0 0 {name=l36 sig_type=std_logic lab=vsref}
N 1020 -400 1050 -400 {lab=vss}
C {devices/lab_pin.sym} 1050 -400 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1020 -370 1020 -350 {lab=ntriode2}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l38 sig_type=std_logic lab=ntriode2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -320 0 0 {name=MTRI3
L=20
W=0.42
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
N 980 -320 950 -320 {lab=vsref}
C {devices/lab_pin.sym} 950 -320 0 0 {name=l39 sig_type=std_logic lab=vsref}
N 1020 -320 1050 -320 {lab=vss}
C {devices/lab_pin.sym} 1050 -320 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1020 -290 1020 -270 {lab=ntriode3}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l41 sig_type=std_logic lab=ntriode3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -240 0 0 {name=MTRI4
L=20
W=0.42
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
N 980 -240 950 -240 {lab=vsref}
C {devices/lab_pin.sym} 950 -240 0 0 {name=l42 sig_type=std_logic lab=vsref}
N 1020 -240 1050 -240 {lab=vss}
C {devices/lab_pin.sym} 1050 -240 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1020 -210 1020 -190 {lab=ntriode4}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l44 sig_type=std_logic lab=ntriode4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -160 0 0 {name=MTRI5
L=20
W=0.42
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
N 980 -160 950 -160 {lab=vsref}
C {devices/lab_pin.sym} 950 -160 0 0 {name=l45 sig_type=std_logic lab=vsref}
N 1020 -160 1050 -160 {lab=vss}
C {devices/lab_pin.sym} 1050 -160 0 1 {name=l46 sig_type=std_logic lab=vss}
N 1020 -130 1020 -110 {lab=vss}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l47 sig_type=std_logic lab=vss}
T {vbn has no decoupling capacitor of its own. The 28 pF of sink gates and wire
put its pole near 1 kHz, and flicker noise below that dominates, so an added
100 pF MIM would take only 0.7 pA from the channel's noise estimate.} 960 520 0 0 0.25 0.25 {}
T {column load} 1960 -1060 0 0 0.3 0.3 {}
N 2020 -990 2020 -1010 {lab=vdd}
C {devices/lab_pin.sym} 2020 -1010 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -960 0 0 {name=MLOAD1
L=20
W=3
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
N 1980 -960 1950 -960 {lab=nblind_diode}
C {devices/lab_pin.sym} 1950 -960 0 0 {name=l70 sig_type=std_logic lab=nblind_diode}
N 2020 -960 2050 -960 {lab=vdd}
C {devices/lab_pin.sym} 2050 -960 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {same stack again, 200 nA for the load diode} 2130 -972 0 0 0.2 0.2 {}
N 2020 -930 2020 -910 {lab=nload_stack1}
C {devices/lab_pin.sym} 2020 -910 0 1 {name=l72 sig_type=std_logic lab=nload_stack1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -880 0 0 {name=MLOAD2
L=20
W=3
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
N 1980 -880 1950 -880 {lab=nblind_diode}
C {devices/lab_pin.sym} 1950 -880 0 0 {name=l73 sig_type=std_logic lab=nblind_diode}
N 2020 -880 2050 -880 {lab=vdd}
C {devices/lab_pin.sym} 2050 -880 0 1 {name=l74 sig_type=std_logic lab=vdd}
N 2020 -850 2020 -830 {lab=nload_source}
C {devices/lab_pin.sym} 2020 -830 0 1 {name=l75 sig_type=std_logic lab=nload_source}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -800 0 0 {name=MCLOAD
L=4
W=2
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
N 1980 -800 1950 -800 {lab=vpc}
C {devices/lab_pin.sym} 1950 -800 0 0 {name=l76 sig_type=std_logic lab=vpc}
N 2020 -800 2050 -800 {lab=vdd}
C {devices/lab_pin.sym} 2050 -800 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {cascode as in the blind input} 2130 -812 0 0 0.2 0.2 {}
N 2020 -770 2020 -750 {lab=nbl}
C {devices/lab_pin.sym} 2020 -750 0 1 {name=l78 sig_type=std_logic lab=nbl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -720 0 0 {name=MDIODE
L=8
W=4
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
N 1980 -720 1950 -720 {lab=nbl}
C {devices/lab_pin.sym} 1950 -720 0 0 {name=l79 sig_type=std_logic lab=nbl}
N 2020 -720 2050 -720 {lab=vss}
C {devices/lab_pin.sym} 2050 -720 0 1 {name=l80 sig_type=std_logic lab=vss}
T {load diode W=4 L=8, weak inversion at 200 nA, no degeneration so the load saturates under 0.15 V} 2130 -732 0 0 0.2 0.2 {}
N 2020 -690 2020 -670 {lab=vss}
C {devices/lab_pin.sym} 2020 -670 0 0 {name=l81 sig_type=std_logic lab=vss}
T {five copies of the diode give 1 uA at about 0.1 V saturation, L=8 for output resistance} 1960 -420 0 0 0.2 0.2 {}
N 2020 -330 2020 -360 {lab=col}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l82 sig_type=std_logic lab=col}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -300 0 0 {name=MCOL1
L=8
W=4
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
N 1980 -300 1950 -300 {lab=nbl}
C {devices/lab_pin.sym} 1950 -300 0 0 {name=l83 sig_type=std_logic lab=nbl}
N 2020 -300 2050 -300 {lab=vss}
C {devices/lab_pin.sym} 2050 -300 0 1 {name=l84 sig_type=std_logic lab=vss}
N 2020 -270 2020 -240 {lab=vss}
C {devices/lab_pin.sym} 2020 -240 0 0 {name=l85 sig_type=std_logic lab=vss}
N 2320 -330 2320 -360 {lab=col}
C {devices/lab_pin.sym} 2320 -360 0 0 {name=l86 sig_type=std_logic lab=col}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -300 0 0 {name=MCOL2
L=8
W=4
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
N 2280 -300 2250 -300 {lab=nbl}
C {devices/lab_pin.sym} 2250 -300 0 0 {name=l87 sig_type=std_logic lab=nbl}
N 2320 -300 2350 -300 {lab=vss}
C {devices/lab_pin.sym} 2350 -300 0 1 {name=l88 sig_type=std_logic lab=vss}
N 2320 -270 2320 -240 {lab=vss}
C {devices/lab_pin.sym} 2320 -240 0 0 {name=l89 sig_type=std_logic lab=vss}
N 2620 -330 2620 -360 {lab=col}
C {devices/lab_pin.sym} 2620 -360 0 0 {name=l90 sig_type=std_logic lab=col}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -300 0 0 {name=MCOL3
L=8
W=4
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
N 2580 -300 2550 -300 {lab=nbl}
C {devices/lab_pin.sym} 2550 -300 0 0 {name=l91 sig_type=std_logic lab=nbl}
N 2620 -300 2650 -300 {lab=vss}
C {devices/lab_pin.sym} 2650 -300 0 1 {name=l92 sig_type=std_logic lab=vss}
N 2620 -270 2620 -240 {lab=vss}
C {devices/lab_pin.sym} 2620 -240 0 0 {name=l93 sig_type=std_logic lab=vss}
N 2920 -330 2920 -360 {lab=col}
C {devices/lab_pin.sym} 2920 -360 0 0 {name=l94 sig_type=std_logic lab=col}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -300 0 0 {name=MCOL4
L=8
W=4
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
N 2880 -300 2850 -300 {lab=nbl}
C {devices/lab_pin.sym} 2850 -300 0 0 {name=l95 sig_type=std_logic lab=nbl}
N 2920 -300 2950 -300 {lab=vss}
C {devices/lab_pin.sym} 2950 -300 0 1 {name=l96 sig_type=std_logic lab=vss}
N 2920 -270 2920 -240 {lab=vss}
C {devices/lab_pin.sym} 2920 -240 0 0 {name=l97 sig_type=std_logic lab=vss}
N 3220 -330 3220 -360 {lab=col}
C {devices/lab_pin.sym} 3220 -360 0 0 {name=l98 sig_type=std_logic lab=col}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -300 0 0 {name=MCOL5
L=8
W=4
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
N 3180 -300 3150 -300 {lab=nbl}
C {devices/lab_pin.sym} 3150 -300 0 0 {name=l99 sig_type=std_logic lab=nbl}
N 3220 -300 3250 -300 {lab=vss}
C {devices/lab_pin.sym} 3250 -300 0 1 {name=l100 sig_type=std_logic lab=vss}
N 3220 -270 3220 -240 {lab=vss}
C {devices/lab_pin.sym} 3220 -240 0 0 {name=l101 sig_type=std_logic lab=vss}
T {estimated wire loads} 3700 -1060 0 0 0.3 0.3 {}
C {devices/capa.sym} 3750 -900 0 0 {name=C1
m=1
value=10f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 3750 -930 0 0 {name=l102 sig_type=std_logic lab=nblind_diode}
C {devices/lab_pin.sym} 3750 -870 0 0 {name=l103 sig_type=std_logic lab=vss}
T {estimated wire load} 3770 -910 0 0 0.2 0.2 {}
C {devices/capa.sym} 4050 -900 0 0 {name=C2
m=1
value=10f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 4050 -930 0 0 {name=l104 sig_type=std_logic lab=nbl}
C {devices/lab_pin.sym} 4050 -870 0 0 {name=l105 sig_type=std_logic lab=vss}
T {estimated wire load} 4070 -910 0 0 0.2 0.2 {}
C {devices/capa.sym} 4350 -900 0 0 {name=C3
m=1
value=20f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 4350 -930 0 0 {name=l106 sig_type=std_logic lab=blind}
C {devices/lab_pin.sym} 4350 -870 0 0 {name=l107 sig_type=std_logic lab=vss}
T {estimated wire load} 4370 -910 0 0 0.2 0.2 {}
