v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/readout_tile.py, edit that script instead} -600 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -620 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -600 0 0 {name=p3 lab=bol1_row0_column0}
C {devices/iopin.sym} -600 -580 0 0 {name=p4 lab=bol2_row0_column0}
C {devices/iopin.sym} -600 -560 0 0 {name=p5 lab=bol3_row0_column0}
C {devices/iopin.sym} -600 -540 0 0 {name=p6 lab=bol4_row0_column0}
C {devices/iopin.sym} -600 -520 0 0 {name=p7 lab=bol1_row0_column1}
C {devices/iopin.sym} -600 -500 0 0 {name=p8 lab=bol2_row0_column1}
C {devices/iopin.sym} -600 -480 0 0 {name=p9 lab=bol3_row0_column1}
C {devices/iopin.sym} -600 -460 0 0 {name=p10 lab=bol4_row0_column1}
C {devices/iopin.sym} -600 -440 0 0 {name=p11 lab=bol1_row1_column0}
C {devices/iopin.sym} -600 -420 0 0 {name=p12 lab=bol2_row1_column0}
C {devices/iopin.sym} -600 -400 0 0 {name=p13 lab=bol3_row1_column0}
C {devices/iopin.sym} -600 -380 0 0 {name=p14 lab=bol4_row1_column0}
C {devices/iopin.sym} -600 -360 0 0 {name=p15 lab=bol1_row1_column1}
C {devices/iopin.sym} -600 -340 0 0 {name=p16 lab=bol2_row1_column1}
C {devices/iopin.sym} -600 -320 0 0 {name=p17 lab=bol3_row1_column1}
C {devices/iopin.sym} -600 -300 0 0 {name=p18 lab=bol4_row1_column1}
C {devices/iopin.sym} -600 -280 0 0 {name=p19 lab=sel1_row0}
C {devices/iopin.sym} -600 -260 0 0 {name=p20 lab=sel2_row0}
C {devices/iopin.sym} -600 -240 0 0 {name=p21 lab=sel3_row0}
C {devices/iopin.sym} -600 -220 0 0 {name=p22 lab=sel4_row0}
C {devices/iopin.sym} -600 -200 0 0 {name=p23 lab=vinj_row0}
C {devices/iopin.sym} -600 -180 0 0 {name=p24 lab=vpc_row0}
C {devices/iopin.sym} -600 -160 0 0 {name=p25 lab=vnc_row0}
C {devices/iopin.sym} -600 -140 0 0 {name=p26 lab=vcl_row0}
C {devices/iopin.sym} -600 -120 0 0 {name=p27 lab=supp_row0}
C {devices/iopin.sym} -600 -100 0 0 {name=p28 lab=vrst_row0}
C {devices/iopin.sym} -600 -80 0 0 {name=p29 lab=rst_row0}
C {devices/iopin.sym} -600 -60 0 0 {name=p30 lab=rsel_row0}
C {devices/iopin.sym} -600 -40 0 0 {name=p31 lab=sel1_row1}
C {devices/iopin.sym} -600 -20 0 0 {name=p32 lab=sel2_row1}
C {devices/iopin.sym} -600 0 0 0 {name=p33 lab=sel3_row1}
C {devices/iopin.sym} -600 20 0 0 {name=p34 lab=sel4_row1}
C {devices/iopin.sym} -600 40 0 0 {name=p35 lab=vinj_row1}
C {devices/iopin.sym} -600 60 0 0 {name=p36 lab=vpc_row1}
C {devices/iopin.sym} -600 80 0 0 {name=p37 lab=vnc_row1}
C {devices/iopin.sym} -600 100 0 0 {name=p38 lab=vcl_row1}
C {devices/iopin.sym} -600 120 0 0 {name=p39 lab=supp_row1}
C {devices/iopin.sym} -600 140 0 0 {name=p40 lab=vrst_row1}
C {devices/iopin.sym} -600 160 0 0 {name=p41 lab=rst_row1}
C {devices/iopin.sym} -600 180 0 0 {name=p42 lab=rsel_row1}
C {devices/iopin.sym} -600 200 0 0 {name=p43 lab=vbn_column0}
C {devices/iopin.sym} -600 220 0 0 {name=p44 lab=vsupp_column0}
C {devices/iopin.sym} -600 240 0 0 {name=p45 lab=col_column0}
C {devices/iopin.sym} -600 260 0 0 {name=p46 lab=vbn_column1}
C {devices/iopin.sym} -600 280 0 0 {name=p47 lab=vsupp_column1}
C {devices/iopin.sym} -600 300 0 0 {name=p48 lab=col_column1}
C {readout_unit.sym} 0 0 0 0 {name=x00}
C {devices/lab_pin.sym} -120 10 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 50 0 0 {name=l3 sig_type=std_logic lab=bol1_row0_column0}
C {devices/lab_pin.sym} -120 70 0 0 {name=l4 sig_type=std_logic lab=bol2_row0_column0}
C {devices/lab_pin.sym} -120 90 0 0 {name=l5 sig_type=std_logic lab=bol3_row0_column0}
C {devices/lab_pin.sym} -120 110 0 0 {name=l6 sig_type=std_logic lab=bol4_row0_column0}
C {devices/lab_pin.sym} -120 130 0 0 {name=l7 sig_type=std_logic lab=sel1_row0}
C {devices/lab_pin.sym} -120 150 0 0 {name=l8 sig_type=std_logic lab=sel2_row0}
C {devices/lab_pin.sym} -120 170 0 0 {name=l9 sig_type=std_logic lab=sel3_row0}
C {devices/lab_pin.sym} -120 190 0 0 {name=l10 sig_type=std_logic lab=sel4_row0}
C {devices/lab_pin.sym} 120 10 0 1 {name=l11 sig_type=std_logic lab=vinj_row0}
C {devices/lab_pin.sym} 120 30 0 1 {name=l12 sig_type=std_logic lab=vpc_row0}
C {devices/lab_pin.sym} 120 50 0 1 {name=l13 sig_type=std_logic lab=vnc_row0}
C {devices/lab_pin.sym} 120 70 0 1 {name=l14 sig_type=std_logic lab=vcl_row0}
C {devices/lab_pin.sym} 120 90 0 1 {name=l15 sig_type=std_logic lab=vbn_column0}
C {devices/lab_pin.sym} 120 110 0 1 {name=l16 sig_type=std_logic lab=vsupp_column0}
C {devices/lab_pin.sym} 120 130 0 1 {name=l17 sig_type=std_logic lab=supp_row0}
C {devices/lab_pin.sym} 120 150 0 1 {name=l18 sig_type=std_logic lab=vrst_row0}
C {devices/lab_pin.sym} 120 170 0 1 {name=l19 sig_type=std_logic lab=rst_row0}
C {devices/lab_pin.sym} 120 190 0 1 {name=l20 sig_type=std_logic lab=rsel_row0}
C {devices/lab_pin.sym} 120 210 0 1 {name=l21 sig_type=std_logic lab=col_column0}
C {readout_unit.sym} 400 0 0 0 {name=x01}
C {devices/lab_pin.sym} 280 10 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 50 0 0 {name=l24 sig_type=std_logic lab=bol1_row0_column1}
C {devices/lab_pin.sym} 280 70 0 0 {name=l25 sig_type=std_logic lab=bol2_row0_column1}
C {devices/lab_pin.sym} 280 90 0 0 {name=l26 sig_type=std_logic lab=bol3_row0_column1}
C {devices/lab_pin.sym} 280 110 0 0 {name=l27 sig_type=std_logic lab=bol4_row0_column1}
C {devices/lab_pin.sym} 280 130 0 0 {name=l28 sig_type=std_logic lab=sel1_row0}
C {devices/lab_pin.sym} 280 150 0 0 {name=l29 sig_type=std_logic lab=sel2_row0}
C {devices/lab_pin.sym} 280 170 0 0 {name=l30 sig_type=std_logic lab=sel3_row0}
C {devices/lab_pin.sym} 280 190 0 0 {name=l31 sig_type=std_logic lab=sel4_row0}
C {devices/lab_pin.sym} 520 10 0 1 {name=l32 sig_type=std_logic lab=vinj_row0}
C {devices/lab_pin.sym} 520 30 0 1 {name=l33 sig_type=std_logic lab=vpc_row0}
C {devices/lab_pin.sym} 520 50 0 1 {name=l34 sig_type=std_logic lab=vnc_row0}
C {devices/lab_pin.sym} 520 70 0 1 {name=l35 sig_type=std_logic lab=vcl_row0}
C {devices/lab_pin.sym} 520 90 0 1 {name=l36 sig_type=std_logic lab=vbn_column1}
C {devices/lab_pin.sym} 520 110 0 1 {name=l37 sig_type=std_logic lab=vsupp_column1}
C {devices/lab_pin.sym} 520 130 0 1 {name=l38 sig_type=std_logic lab=supp_row0}
C {devices/lab_pin.sym} 520 150 0 1 {name=l39 sig_type=std_logic lab=vrst_row0}
C {devices/lab_pin.sym} 520 170 0 1 {name=l40 sig_type=std_logic lab=rst_row0}
C {devices/lab_pin.sym} 520 190 0 1 {name=l41 sig_type=std_logic lab=rsel_row0}
C {devices/lab_pin.sym} 520 210 0 1 {name=l42 sig_type=std_logic lab=col_column1}
C {readout_unit.sym} 0 -400 0 0 {name=x10}
C {devices/lab_pin.sym} -120 -390 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -370 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 -350 0 0 {name=l45 sig_type=std_logic lab=bol1_row1_column0}
C {devices/lab_pin.sym} -120 -330 0 0 {name=l46 sig_type=std_logic lab=bol2_row1_column0}
C {devices/lab_pin.sym} -120 -310 0 0 {name=l47 sig_type=std_logic lab=bol3_row1_column0}
C {devices/lab_pin.sym} -120 -290 0 0 {name=l48 sig_type=std_logic lab=bol4_row1_column0}
C {devices/lab_pin.sym} -120 -270 0 0 {name=l49 sig_type=std_logic lab=sel1_row1}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l50 sig_type=std_logic lab=sel2_row1}
C {devices/lab_pin.sym} -120 -230 0 0 {name=l51 sig_type=std_logic lab=sel3_row1}
C {devices/lab_pin.sym} -120 -210 0 0 {name=l52 sig_type=std_logic lab=sel4_row1}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l53 sig_type=std_logic lab=vinj_row1}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l54 sig_type=std_logic lab=vpc_row1}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l55 sig_type=std_logic lab=vnc_row1}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l56 sig_type=std_logic lab=vcl_row1}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l57 sig_type=std_logic lab=vbn_column0}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l58 sig_type=std_logic lab=vsupp_column0}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l59 sig_type=std_logic lab=supp_row1}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l60 sig_type=std_logic lab=vrst_row1}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l61 sig_type=std_logic lab=rst_row1}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l62 sig_type=std_logic lab=rsel_row1}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l63 sig_type=std_logic lab=col_column0}
C {readout_unit.sym} 400 -400 0 0 {name=x11}
C {devices/lab_pin.sym} 280 -390 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l66 sig_type=std_logic lab=bol1_row1_column1}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l67 sig_type=std_logic lab=bol2_row1_column1}
C {devices/lab_pin.sym} 280 -310 0 0 {name=l68 sig_type=std_logic lab=bol3_row1_column1}
C {devices/lab_pin.sym} 280 -290 0 0 {name=l69 sig_type=std_logic lab=bol4_row1_column1}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l70 sig_type=std_logic lab=sel1_row1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l71 sig_type=std_logic lab=sel2_row1}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l72 sig_type=std_logic lab=sel3_row1}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l73 sig_type=std_logic lab=sel4_row1}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l74 sig_type=std_logic lab=vinj_row1}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l75 sig_type=std_logic lab=vpc_row1}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l76 sig_type=std_logic lab=vnc_row1}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l77 sig_type=std_logic lab=vcl_row1}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l78 sig_type=std_logic lab=vbn_column1}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l79 sig_type=std_logic lab=vsupp_column1}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l80 sig_type=std_logic lab=supp_row1}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l81 sig_type=std_logic lab=vrst_row1}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l82 sig_type=std_logic lab=rst_row1}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l83 sig_type=std_logic lab=rsel_row1}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l84 sig_type=std_logic lab=col_column1}
