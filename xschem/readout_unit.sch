v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=bol1}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=bol2}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=bol3}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=bol4}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=sel1}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=sel2}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=sel3}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=sel4}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=vinj}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=vpc}
C {devices/iopin.sym} -400 -40 0 0 {name=p13 lab=vnc}
C {devices/iopin.sym} -400 -25 0 0 {name=p21 lab=vcl}
C {devices/iopin.sym} -400 -10 0 0 {name=p14 lab=vbn}
C {devices/iopin.sym} -400 20 0 0 {name=p15 lab=vsupp}
C {devices/iopin.sym} -400 50 0 0 {name=p16 lab=supp}
C {devices/iopin.sym} -400 80 0 0 {name=p17 lab=vrst}
C {devices/iopin.sym} -400 110 0 0 {name=p18 lab=rst}
C {devices/iopin.sym} -400 140 0 0 {name=p19 lab=rsel}
C {devices/iopin.sym} -400 170 0 0 {name=p20 lab=col}
T {ports, in symbol order} -420 -460 0 0 0.3 0.3 {}
T {injection and select, one of four} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MINJ1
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
N 20 -130 20 -150 {lab=nd1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=nd1}
N 20 -70 20 -50 {lab=bol1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 sig_type=std_logic lab=bol1}
N -20 -100 -40 -100 {lab=vinj}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l3 sig_type=std_logic lab=vinj}
N 20 -100 50 -100 {lab=vss}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W=4 L=1 fixed, the column reference replicates it} 110 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -280 0 0 {name=MSEL1
L=0.5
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
N 20 -310 20 -330 {lab=ndiode}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=ndiode}
N 20 -250 20 -230 {lab=nd1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l6 sig_type=std_logic lab=nd1}
N -20 -280 -40 -280 {lab=selb1}
C {devices/lab_pin.sym} -40 -280 0 0 {name=l7 sig_type=std_logic lab=selb1}
N 20 -280 50 -280 {lab=vdd}
C {devices/lab_pin.sym} 50 -280 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {series switch, gate at 0 V from a 3 V source drops about 1 mV} 110 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MSI1P
L=0.5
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
N 20 70 20 50 {lab=vdd}
C {devices/lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 20 130 20 150 {lab=selb1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l10 sig_type=std_logic lab=selb1}
N -20 100 -40 100 {lab=sel1}
C {devices/lab_pin.sym} -40 100 0 0 {name=l11 sig_type=std_logic lab=sel1}
N 20 100 50 100 {lab=vdd}
C {devices/lab_pin.sym} 50 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {select inverter, minimum 5 V logic} 110 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MSI1N
L=0.5
W=1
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
N 20 220 20 200 {lab=selb1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l13 sig_type=std_logic lab=selb1}
N 20 280 20 300 {lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 sig_type=std_logic lab=vss}
N -20 250 -40 250 {lab=sel1}
C {devices/lab_pin.sym} -40 250 0 0 {name=l15 sig_type=std_logic lab=sel1}
N 20 250 50 250 {lab=vss}
C {devices/lab_pin.sym} 50 250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {inverter pull-down, minimum} 110 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -100 0 0 {name=MINJ2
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
N 1520 -130 1520 -150 {lab=nd2}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l17 sig_type=std_logic lab=nd2}
N 1520 -70 1520 -50 {lab=bol2}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l18 sig_type=std_logic lab=bol2}
N 1480 -100 1460 -100 {lab=vinj}
C {devices/lab_pin.sym} 1460 -100 0 0 {name=l19 sig_type=std_logic lab=vinj}
N 1520 -100 1550 -100 {lab=vss}
C {devices/lab_pin.sym} 1550 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as bolometer 1} 1610 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -280 0 0 {name=MSEL2
L=0.5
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
N 1520 -310 1520 -330 {lab=ndiode}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l21 sig_type=std_logic lab=ndiode}
N 1520 -250 1520 -230 {lab=nd2}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l22 sig_type=std_logic lab=nd2}
N 1480 -280 1460 -280 {lab=selb2}
C {devices/lab_pin.sym} 1460 -280 0 0 {name=l23 sig_type=std_logic lab=selb2}
N 1520 -280 1550 -280 {lab=vdd}
C {devices/lab_pin.sym} 1550 -280 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {as bolometer 1} 1610 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 100 0 0 {name=MSI2P
L=0.5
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
N 1520 70 1520 50 {lab=vdd}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1520 130 1520 150 {lab=selb2}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l26 sig_type=std_logic lab=selb2}
N 1480 100 1460 100 {lab=sel2}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l27 sig_type=std_logic lab=sel2}
N 1520 100 1550 100 {lab=vdd}
C {devices/lab_pin.sym} 1550 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {as bolometer 1} 1610 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 250 0 0 {name=MSI2N
L=0.5
W=1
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
N 1520 220 1520 200 {lab=selb2}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l29 sig_type=std_logic lab=selb2}
N 1520 280 1520 300 {lab=vss}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1480 250 1460 250 {lab=sel2}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l31 sig_type=std_logic lab=sel2}
N 1520 250 1550 250 {lab=vss}
C {devices/lab_pin.sym} 1550 250 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as bolometer 1} 1610 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MINJ3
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
N 1820 -130 1820 -150 {lab=nd3}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l33 sig_type=std_logic lab=nd3}
N 1820 -70 1820 -50 {lab=bol3}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l34 sig_type=std_logic lab=bol3}
N 1780 -100 1760 -100 {lab=vinj}
C {devices/lab_pin.sym} 1760 -100 0 0 {name=l35 sig_type=std_logic lab=vinj}
N 1820 -100 1850 -100 {lab=vss}
C {devices/lab_pin.sym} 1850 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as bolometer 1} 1910 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -280 0 0 {name=MSEL3
L=0.5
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
N 1820 -310 1820 -330 {lab=ndiode}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l37 sig_type=std_logic lab=ndiode}
N 1820 -250 1820 -230 {lab=nd3}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l38 sig_type=std_logic lab=nd3}
N 1780 -280 1760 -280 {lab=selb3}
C {devices/lab_pin.sym} 1760 -280 0 0 {name=l39 sig_type=std_logic lab=selb3}
N 1820 -280 1850 -280 {lab=vdd}
C {devices/lab_pin.sym} 1850 -280 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {as bolometer 1} 1910 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 100 0 0 {name=MSI3P
L=0.5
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
N 1820 70 1820 50 {lab=vdd}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1820 130 1820 150 {lab=selb3}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l42 sig_type=std_logic lab=selb3}
N 1780 100 1760 100 {lab=sel3}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l43 sig_type=std_logic lab=sel3}
N 1820 100 1850 100 {lab=vdd}
C {devices/lab_pin.sym} 1850 100 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {as bolometer 1} 1910 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 250 0 0 {name=MSI3N
L=0.5
W=1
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
N 1820 220 1820 200 {lab=selb3}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l45 sig_type=std_logic lab=selb3}
N 1820 280 1820 300 {lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l46 sig_type=std_logic lab=vss}
N 1780 250 1760 250 {lab=sel3}
C {devices/lab_pin.sym} 1760 250 0 0 {name=l47 sig_type=std_logic lab=sel3}
N 1820 250 1850 250 {lab=vss}
C {devices/lab_pin.sym} 1850 250 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as bolometer 1} 1910 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -100 0 0 {name=MINJ4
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
N 2120 -130 2120 -150 {lab=nd4}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l49 sig_type=std_logic lab=nd4}
N 2120 -70 2120 -50 {lab=bol4}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l50 sig_type=std_logic lab=bol4}
N 2080 -100 2060 -100 {lab=vinj}
C {devices/lab_pin.sym} 2060 -100 0 0 {name=l51 sig_type=std_logic lab=vinj}
N 2120 -100 2150 -100 {lab=vss}
C {devices/lab_pin.sym} 2150 -100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as bolometer 1} 2210 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -280 0 0 {name=MSEL4
L=0.5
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
N 2120 -310 2120 -330 {lab=ndiode}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l53 sig_type=std_logic lab=ndiode}
N 2120 -250 2120 -230 {lab=nd4}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l54 sig_type=std_logic lab=nd4}
N 2080 -280 2060 -280 {lab=selb4}
C {devices/lab_pin.sym} 2060 -280 0 0 {name=l55 sig_type=std_logic lab=selb4}
N 2120 -280 2150 -280 {lab=vdd}
C {devices/lab_pin.sym} 2150 -280 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {as bolometer 1} 2210 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 100 0 0 {name=MSI4P
L=0.5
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
N 2120 70 2120 50 {lab=vdd}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 2120 130 2120 150 {lab=selb4}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l58 sig_type=std_logic lab=selb4}
N 2080 100 2060 100 {lab=sel4}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l59 sig_type=std_logic lab=sel4}
N 2120 100 2150 100 {lab=vdd}
C {devices/lab_pin.sym} 2150 100 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {as bolometer 1} 2210 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 250 0 0 {name=MSI4N
L=0.5
W=1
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
N 2120 220 2120 200 {lab=selb4}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l61 sig_type=std_logic lab=selb4}
N 2120 280 2120 300 {lab=vss}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l62 sig_type=std_logic lab=vss}
N 2080 250 2060 250 {lab=sel4}
C {devices/lab_pin.sym} 2060 250 0 0 {name=l63 sig_type=std_logic lab=sel4}
N 2120 250 2150 250 {lab=vss}
C {devices/lab_pin.sym} 2150 250 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as bolometer 1} 2210 230 0 0 0.25 0.25 {}
T {cascoded PMOS mirror, stacks of four} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MMI1
L=20
W=6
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
N 20 570 20 550 {lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l65 sig_type=std_logic lab=vdd}
N -20 600 -40 600 {lab=ndiode}
C {devices/lab_pin.sym} -40 600 0 0 {name=l66 sig_type=std_logic lab=ndiode}
N 20 600 50 600 {lab=vdd}
C {devices/lab_pin.sym} 50 600 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {input 4 x W=6 L=20, 480 um2, overdrive 0.4 V at 200 nA} 110 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MMI2
L=20
W=6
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
N -20 660 -40 660 {lab=ndiode}
C {devices/lab_pin.sym} -40 660 0 0 {name=l68 sig_type=std_logic lab=ndiode}
N 20 660 50 660 {lab=vdd}
C {devices/lab_pin.sym} 50 660 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 720 0 0 {name=MMI3
L=20
W=6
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
N -20 720 -40 720 {lab=ndiode}
C {devices/lab_pin.sym} -40 720 0 0 {name=l70 sig_type=std_logic lab=ndiode}
N 20 720 50 720 {lab=vdd}
C {devices/lab_pin.sym} 50 720 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 780 0 0 {name=MMI4
L=20
W=6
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
N 20 810 20 830 {lab=npci}
C {devices/lab_pin.sym} 20 830 0 1 {name=l72 sig_type=std_logic lab=npci}
N -20 780 -40 780 {lab=ndiode}
C {devices/lab_pin.sym} -40 780 0 0 {name=l73 sig_type=std_logic lab=ndiode}
N 20 780 50 780 {lab=vdd}
C {devices/lab_pin.sym} 50 780 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MCI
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
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 870 20 850 {lab=npci}
C {devices/lab_pin.sym} 20 850 0 1 {name=l75 sig_type=std_logic lab=npci}
N 20 930 20 950 {lab=ndiode}
C {devices/lab_pin.sym} 20 950 0 1 {name=l76 sig_type=std_logic lab=ndiode}
N -20 900 -40 900 {lab=vpc}
C {devices/lab_pin.sym} -40 900 0 0 {name=l77 sig_type=std_logic lab=vpc}
N 20 900 50 900 {lab=vdd}
C {devices/lab_pin.sym} 50 900 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {input cascode, same size, matches the mirror drain voltages} 110 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 600 0 0 {name=MMO1
L=20
W=6.25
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
N 1120 570 1120 550 {lab=vdd}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 1080 600 1060 600 {lab=ndiode}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l80 sig_type=std_logic lab=ndiode}
N 1120 600 1150 600 {lab=vdd}
C {devices/lab_pin.sym} 1150 600 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {output W=6.25, ratio 1.042 returns injection loss, the parasitics of nint and the follower gain} 1210 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 660 0 0 {name=MMO2
L=20
W=6.25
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
N 1080 660 1060 660 {lab=ndiode}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l82 sig_type=std_logic lab=ndiode}
N 1120 660 1150 660 {lab=vdd}
C {devices/lab_pin.sym} 1150 660 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 720 0 0 {name=MMO3
L=20
W=6.25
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
N 1080 720 1060 720 {lab=ndiode}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l84 sig_type=std_logic lab=ndiode}
N 1120 720 1150 720 {lab=vdd}
C {devices/lab_pin.sym} 1150 720 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 780 0 0 {name=MMO4
L=20
W=6.25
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
N 1120 810 1120 830 {lab=npco}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l86 sig_type=std_logic lab=npco}
N 1080 780 1060 780 {lab=ndiode}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l87 sig_type=std_logic lab=ndiode}
N 1120 780 1150 780 {lab=vdd}
C {devices/lab_pin.sym} 1150 780 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 900 0 0 {name=MCO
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
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1120 870 1120 850 {lab=npco}
C {devices/lab_pin.sym} 1120 850 0 1 {name=l89 sig_type=std_logic lab=npco}
N 1120 930 1120 950 {lab=nint}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l90 sig_type=std_logic lab=nint}
N 1080 900 1060 900 {lab=vpc}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l91 sig_type=std_logic lab=vpc}
N 1120 900 1150 900 {lab=vdd}
C {devices/lab_pin.sym} 1150 900 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {output cascode, L=8 avoids impact ionization at 3 V drop, Vdsat 0.2 V} 1210 880 0 0 0.25 0.25 {}
T {sink leg, sizes fixed for the channel} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MSC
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
N 20 1170 20 1150 {lab=nint}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l93 sig_type=std_logic lab=nint}
N 20 1230 20 1250 {lab=nsd}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l94 sig_type=std_logic lab=nsd}
N -20 1200 -40 1200 {lab=vnc}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l95 sig_type=std_logic lab=vnc}
N 20 1200 50 1200 {lab=vss}
C {devices/lab_pin.sym} 50 1200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {sink cascode W=2 L=4} 110 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1350 0 0 {name=MSM1
L=20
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
N 20 1320 20 1300 {lab=nsd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l97 sig_type=std_logic lab=nsd}
N -20 1350 -40 1350 {lab=vbn}
C {devices/lab_pin.sym} -40 1350 0 0 {name=l98 sig_type=std_logic lab=vbn}
N 20 1350 50 1350 {lab=vss}
C {devices/lab_pin.sym} 50 1350 0 1 {name=l99 sig_type=std_logic lab=vss}
T {sink mirror W=4 L=20, copies VBN; as much gate as before on the column VBN line} 110 1330 0 0 0.25 0.25 {}
N 20 1380 20 1460 {lab=nsrc}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l100 sig_type=std_logic lab=nsrc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1550 0 0 {name=MTR1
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
N 20 1520 20 1500 {lab=nsrc}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l103 sig_type=std_logic lab=nsrc}
N -20 1550 -40 1550 {lab=nhold}
C {devices/lab_pin.sym} -40 1550 0 0 {name=l104 sig_type=std_logic lab=nhold}
N 20 1550 50 1550 {lab=vss}
C {devices/lab_pin.sym} 50 1550 0 1 {name=l105 sig_type=std_logic lab=vss}
T {triode degeneration 6 x W=0.42 L=20, trimmed from nhold; about 0.45 V across it, so its incremental and DC resistance stay close over the code} 110 1530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1610 0 0 {name=MTR2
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
N -20 1610 -40 1610 {lab=nhold}
C {devices/lab_pin.sym} -40 1610 0 0 {name=l106 sig_type=std_logic lab=nhold}
N 20 1610 50 1610 {lab=vss}
C {devices/lab_pin.sym} 50 1610 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1670 0 0 {name=MTR3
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
N -20 1670 -40 1670 {lab=nhold}
C {devices/lab_pin.sym} -40 1670 0 0 {name=l108 sig_type=std_logic lab=nhold}
N 20 1670 50 1670 {lab=vss}
C {devices/lab_pin.sym} 50 1670 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1730 0 0 {name=MTR4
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
N -20 1730 -40 1730 {lab=nhold}
C {devices/lab_pin.sym} -40 1730 0 0 {name=l110 sig_type=std_logic lab=nhold}
N 20 1730 50 1730 {lab=vss}
C {devices/lab_pin.sym} 50 1730 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1790 0 0 {name=MTR5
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
N -20 1790 -40 1790 {lab=nhold}
C {devices/lab_pin.sym} -40 1790 0 0 {name=l112 sig_type=std_logic lab=nhold}
N 20 1790 50 1790 {lab=vss}
C {devices/lab_pin.sym} 50 1790 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1850 0 0 {name=MTR6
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
N -20 1850 -40 1850 {lab=nhold}
C {devices/lab_pin.sym} -40 1850 0 0 {name=l114 sig_type=std_logic lab=nhold}
N 20 1850 50 1850 {lab=vss}
C {devices/lab_pin.sym} 50 1850 0 1 {name=l115 sig_type=std_logic lab=vss}
N 20 1880 20 1900 {lab=vss}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l126 sig_type=std_logic lab=vss}
T {VSupp sample and hold} 1100 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1200 0 0 {name=MSPN
L=0.5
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
N 1120 1170 1120 1150 {lab=vsupp}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=l129 sig_type=std_logic lab=vsupp}
N 1120 1230 1120 1250 {lab=nhold}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l130 sig_type=std_logic lab=nhold}
N 1080 1200 1060 1200 {lab=supp}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l131 sig_type=std_logic lab=supp}
N 1120 1200 1150 1200 {lab=vss}
C {devices/lab_pin.sym} 1150 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {transmission gate, an NMOS alone passes only 2.8 V at 4.5 V} 1210 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1350 0 0 {name=MSPP
L=0.5
W=0.42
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
N 1120 1320 1120 1300 {lab=vsupp}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l133 sig_type=std_logic lab=vsupp}
N 1120 1380 1120 1400 {lab=nhold}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l134 sig_type=std_logic lab=nhold}
N 1080 1350 1060 1350 {lab=suppb}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l135 sig_type=std_logic lab=suppb}
N 1120 1350 1150 1350 {lab=vdd}
C {devices/lab_pin.sym} 1150 1350 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {W=0.42 on both sides, so the strobe feedthrough nearly cancels} 1210 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1550 0 0 {name=MSIP
L=0.5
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
N 1120 1520 1120 1500 {lab=vdd}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l137 sig_type=std_logic lab=vdd}
N 1120 1580 1120 1600 {lab=suppb}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l138 sig_type=std_logic lab=suppb}
N 1080 1550 1060 1550 {lab=supp}
C {devices/lab_pin.sym} 1060 1550 0 0 {name=l139 sig_type=std_logic lab=supp}
N 1120 1550 1150 1550 {lab=vdd}
C {devices/lab_pin.sym} 1150 1550 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {strobe inverter} 1210 1530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1700 0 0 {name=MSIN
L=0.5
W=1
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
N 1120 1670 1120 1650 {lab=suppb}
C {devices/lab_pin.sym} 1120 1650 0 1 {name=l141 sig_type=std_logic lab=suppb}
N 1120 1730 1120 1750 {lab=vss}
C {devices/lab_pin.sym} 1120 1750 0 1 {name=l142 sig_type=std_logic lab=vss}
N 1080 1700 1060 1700 {lab=supp}
C {devices/lab_pin.sym} 1060 1700 0 0 {name=l143 sig_type=std_logic lab=supp}
N 1120 1700 1150 1700 {lab=vss}
C {devices/lab_pin.sym} 1150 1700 0 1 {name=l144 sig_type=std_logic lab=vss}
T {inverter pull-down, minimum} 1210 1680 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1900 0 0 {name=CSUPP model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
N 1100 1870 1100 1850 {lab=nhold}
C {devices/lab_pin.sym} 1100 1850 0 1 {name=l145 sig_type=std_logic lab=nhold}
N 1100 1930 1100 1950 {lab=vss}
C {devices/lab_pin.sym} 1100 1950 0 1 {name=l146 sig_type=std_logic lab=vss}
T {C_SUPP 22.4x22.4 um, 1 pF, with the triode gates 1 pA moves it 1.5 mV in 2 ms} 1210 1880 0 0 0.25 0.25 {}
T {integration capacitor and reset} 2200 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1200 0 0 {name=CINT model=cap_mim_m3_1 W=40.6 L=40.6 MF=1 spiceprefix=X}
N 2200 1170 2200 1150 {lab=nint}
C {devices/lab_pin.sym} 2200 1150 0 1 {name=l147 sig_type=std_logic lab=nint}
N 2200 1230 2200 1250 {lab=vss}
C {devices/lab_pin.sym} 2200 1250 0 1 {name=l148 sig_type=std_logic lab=vss}
T {C_INT 40.6x40.6 um, about 3.3 pF, top plate c0 on nint} 2310 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1400 0 0 {name=MRST
L=0.5
W=1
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
N 2220 1370 2220 1350 {lab=nint}
C {devices/lab_pin.sym} 2220 1350 0 1 {name=l149 sig_type=std_logic lab=nint}
N 2220 1430 2220 1450 {lab=vrst}
C {devices/lab_pin.sym} 2220 1450 0 1 {name=l150 sig_type=std_logic lab=vrst}
N 2180 1400 2160 1400 {lab=rst}
C {devices/lab_pin.sym} 2160 1400 0 0 {name=l151 sig_type=std_logic lab=rst}
N 2220 1400 2250 1400 {lab=vss}
C {devices/lab_pin.sym} 2250 1400 0 1 {name=l152 sig_type=std_logic lab=vss}
T {reset switch, small to keep charge injection near 2 fC} 2310 1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1550 0 0 {name=MIDLE
L=0.5
W=1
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
N 2220 1520 2220 1500 {lab=nint}
C {devices/lab_pin.sym} 2220 1500 0 1 {name=l153 sig_type=std_logic lab=nint}
N 2220 1580 2220 1600 {lab=vrst}
C {devices/lab_pin.sym} 2220 1600 0 1 {name=l154 sig_type=std_logic lab=vrst}
N 2180 1550 2160 1550 {lab=idle}
C {devices/lab_pin.sym} 2160 1550 0 0 {name=l155 sig_type=std_logic lab=idle}
N 2220 1550 2250 1550 {lab=vss}
C {devices/lab_pin.sym} 2250 1550 0 1 {name=l156 sig_type=std_logic lab=vss}
T {idle switch, holds nint at vrst while no bolometer is selected} 2310 1530 0 0 0.25 0.25 {}
T {Without the idle switch nint falls to 0 V between frames, and at reset} 2200 1650 0 0 0.2 0.2 {}
T {the sink mirror releases about 270 fC of channel charge onto VBN.} 2200 1675 0 0 0.2 0.2 {}
T {idle = NOR of the four selects} 2200 1720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1800 0 0 {name=MNR1P
L=0.5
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
N 2220 1770 2220 1750 {lab=vdd}
C {devices/lab_pin.sym} 2220 1750 0 1 {name=l157 sig_type=std_logic lab=vdd}
N 2180 1800 2160 1800 {lab=sel1}
C {devices/lab_pin.sym} 2160 1800 0 0 {name=l158 sig_type=std_logic lab=sel1}
N 2220 1800 2250 1800 {lab=vdd}
C {devices/lab_pin.sym} 2250 1800 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {NOR gate, minimum 5 V logic} 2310 1780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1860 0 0 {name=MNR2P
L=0.5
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
N 2180 1860 2160 1860 {lab=sel2}
C {devices/lab_pin.sym} 2160 1860 0 0 {name=l160 sig_type=std_logic lab=sel2}
N 2220 1860 2250 1860 {lab=vdd}
C {devices/lab_pin.sym} 2250 1860 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1920 0 0 {name=MNR3P
L=0.5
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
N 2180 1920 2160 1920 {lab=sel3}
C {devices/lab_pin.sym} 2160 1920 0 0 {name=l162 sig_type=std_logic lab=sel3}
N 2220 1920 2250 1920 {lab=vdd}
C {devices/lab_pin.sym} 2250 1920 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1980 0 0 {name=MNR4P
L=0.5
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
N 2220 2010 2220 2030 {lab=idle}
C {devices/lab_pin.sym} 2220 2030 0 1 {name=l164 sig_type=std_logic lab=idle}
N 2180 1980 2160 1980 {lab=sel4}
C {devices/lab_pin.sym} 2160 1980 0 0 {name=l165 sig_type=std_logic lab=sel4}
N 2220 1980 2250 1980 {lab=vdd}
C {devices/lab_pin.sym} 2250 1980 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 2200 0 0 {name=MNR1N
L=0.5
W=1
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
N 2220 2170 2220 2150 {lab=idle}
C {devices/lab_pin.sym} 2220 2150 0 1 {name=l167 sig_type=std_logic lab=idle}
N 2220 2230 2220 2250 {lab=vss}
C {devices/lab_pin.sym} 2220 2250 0 1 {name=l168 sig_type=std_logic lab=vss}
N 2180 2200 2160 2200 {lab=sel1}
C {devices/lab_pin.sym} 2160 2200 0 0 {name=l169 sig_type=std_logic lab=sel1}
N 2220 2200 2250 2200 {lab=vss}
C {devices/lab_pin.sym} 2250 2200 0 1 {name=l170 sig_type=std_logic lab=vss}
T {NOR pull-down} 2310 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 2200 0 0 {name=MNR2N
L=0.5
W=1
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
N 2520 2170 2520 2150 {lab=idle}
C {devices/lab_pin.sym} 2520 2150 0 1 {name=l171 sig_type=std_logic lab=idle}
N 2520 2230 2520 2250 {lab=vss}
C {devices/lab_pin.sym} 2520 2250 0 1 {name=l172 sig_type=std_logic lab=vss}
N 2480 2200 2460 2200 {lab=sel2}
C {devices/lab_pin.sym} 2460 2200 0 0 {name=l173 sig_type=std_logic lab=sel2}
N 2520 2200 2550 2200 {lab=vss}
C {devices/lab_pin.sym} 2550 2200 0 1 {name=l174 sig_type=std_logic lab=vss}
T {NOR pull-down} 2610 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2200 0 0 {name=MNR3N
L=0.5
W=1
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
N 2820 2170 2820 2150 {lab=idle}
C {devices/lab_pin.sym} 2820 2150 0 1 {name=l175 sig_type=std_logic lab=idle}
N 2820 2230 2820 2250 {lab=vss}
C {devices/lab_pin.sym} 2820 2250 0 1 {name=l176 sig_type=std_logic lab=vss}
N 2780 2200 2760 2200 {lab=sel3}
C {devices/lab_pin.sym} 2760 2200 0 0 {name=l177 sig_type=std_logic lab=sel3}
N 2820 2200 2850 2200 {lab=vss}
C {devices/lab_pin.sym} 2850 2200 0 1 {name=l178 sig_type=std_logic lab=vss}
T {NOR pull-down} 2910 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 2200 0 0 {name=MNR4N
L=0.5
W=1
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
N 3120 2170 3120 2150 {lab=idle}
C {devices/lab_pin.sym} 3120 2150 0 1 {name=l179 sig_type=std_logic lab=idle}
N 3120 2230 3120 2250 {lab=vss}
C {devices/lab_pin.sym} 3120 2250 0 1 {name=l180 sig_type=std_logic lab=vss}
N 3080 2200 3060 2200 {lab=sel4}
C {devices/lab_pin.sym} 3060 2200 0 0 {name=l181 sig_type=std_logic lab=sel4}
N 3120 2200 3150 2200 {lab=vss}
C {devices/lab_pin.sym} 3150 2200 0 1 {name=l182 sig_type=std_logic lab=vss}
T {NOR pull-down} 3210 2180 0 0 0.25 0.25 {}
T {source follower and row select} 3300 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1200 0 0 {name=MFOL
L=1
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
N 3320 1170 3320 1150 {lab=vdd}
C {devices/lab_pin.sym} 3320 1150 0 1 {name=l183 sig_type=std_logic lab=vdd}
N 3320 1230 3320 1250 {lab=nfol}
C {devices/lab_pin.sym} 3320 1250 0 1 {name=l184 sig_type=std_logic lab=nfol}
N 3280 1200 3260 1200 {lab=nint}
C {devices/lab_pin.sym} 3260 1200 0 0 {name=l185 sig_type=std_logic lab=nint}
N 3320 1200 3350 1200 {lab=nfol}
C {devices/lab_pin.sym} 3350 1200 0 1 {name=l186 sig_type=std_logic lab=nfol}
T {own p-well over deep n-well, body on source, Vgs 0.9 V at 1 uA} 3410 1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1400 0 0 {name=MRSN
L=0.5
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
N 3320 1370 3320 1350 {lab=nfol}
C {devices/lab_pin.sym} 3320 1350 0 1 {name=l187 sig_type=std_logic lab=nfol}
N 3320 1430 3320 1450 {lab=col}
C {devices/lab_pin.sym} 3320 1450 0 1 {name=l188 sig_type=std_logic lab=col}
N 3280 1400 3260 1400 {lab=rsel}
C {devices/lab_pin.sym} 3260 1400 0 0 {name=l189 sig_type=std_logic lab=rsel}
N 3320 1400 3350 1400 {lab=vss}
C {devices/lab_pin.sym} 3350 1400 0 1 {name=l190 sig_type=std_logic lab=vss}
T {transmission gate, under 1 kOhm over 0.6 to 2.9 V, flat drop at 1 uA} 3410 1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 1550 0 0 {name=MRSP
L=0.5
W=8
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
N 3320 1520 3320 1500 {lab=nfol}
C {devices/lab_pin.sym} 3320 1500 0 1 {name=l191 sig_type=std_logic lab=nfol}
N 3320 1580 3320 1600 {lab=col}
C {devices/lab_pin.sym} 3320 1600 0 1 {name=l192 sig_type=std_logic lab=col}
N 3280 1550 3260 1550 {lab=rselb}
C {devices/lab_pin.sym} 3260 1550 0 0 {name=l193 sig_type=std_logic lab=rselb}
N 3320 1550 3350 1550 {lab=vdd}
C {devices/lab_pin.sym} 3350 1550 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {PMOS half at twice the width, for the top of the column span} 3410 1530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 1750 0 0 {name=MRIP
L=0.5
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
N 3320 1720 3320 1700 {lab=vdd}
C {devices/lab_pin.sym} 3320 1700 0 1 {name=l195 sig_type=std_logic lab=vdd}
N 3320 1780 3320 1800 {lab=rselb}
C {devices/lab_pin.sym} 3320 1800 0 1 {name=l196 sig_type=std_logic lab=rselb}
N 3280 1750 3260 1750 {lab=rsel}
C {devices/lab_pin.sym} 3260 1750 0 0 {name=l197 sig_type=std_logic lab=rsel}
N 3320 1750 3350 1750 {lab=vdd}
C {devices/lab_pin.sym} 3350 1750 0 1 {name=l198 sig_type=std_logic lab=vdd}
T {row select inverter} 3410 1730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1900 0 0 {name=MRIN
L=0.5
W=1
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
N 3320 1870 3320 1850 {lab=rselb}
C {devices/lab_pin.sym} 3320 1850 0 1 {name=l199 sig_type=std_logic lab=rselb}
N 3320 1930 3320 1950 {lab=vss}
C {devices/lab_pin.sym} 3320 1950 0 1 {name=l200 sig_type=std_logic lab=vss}
N 3280 1900 3260 1900 {lab=rsel}
C {devices/lab_pin.sym} 3260 1900 0 0 {name=l201 sig_type=std_logic lab=rsel}
N 3320 1900 3350 1900 {lab=vss}
C {devices/lab_pin.sym} 3350 1900 0 1 {name=l202 sig_type=std_logic lab=vss}
T {inverter pull-down, minimum} 3410 1880 0 0 0.25 0.25 {}
T {clamp} 3600 2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 2700 0 0 {name=MCL
L=1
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
N 3620 2670 3620 2650 {lab=vdd}
C {devices/lab_pin.sym} 3620 2650 0 1 {name=l901 sig_type=std_logic lab=vdd}
N 3620 2730 3620 2750 {lab=nint}
C {devices/lab_pin.sym} 3620 2750 0 1 {name=l902 sig_type=std_logic lab=nint}
N 3580 2700 3560 2700 {lab=vcl}
C {devices/lab_pin.sym} 3560 2700 0 0 {name=l903 sig_type=std_logic lab=vcl}
N 3620 2700 3650 2700 {lab=vss}
C {devices/lab_pin.sym} 3650 2700 0 1 {name=l904 sig_type=std_logic lab=vss}
T {clamp W=2 L=1, gate at vcl 1.88 V: 5 nA at 1.08 V, 0.15 nA at 1.24 V, 10 fA at 1.68 V on nint at ff and 70 C, so a cold node stays above the sink's knee} 3710 2680 0 0 0.25 0.25 {}
