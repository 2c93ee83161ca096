v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=out}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vlr}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vcmfb}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=vbpc}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=en}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=enb}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=byp}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=trim0}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=trim0b}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=trim1}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=trim1b}
C {ipin.sym} -200 -180 0 0 {name=p12 lab=trim2}
C {ipin.sym} -200 -160 0 0 {name=p13 lab=trim2b}
C {ipin.sym} -200 -140 0 0 {name=p14 lab=trim3}
C {ipin.sym} -200 -120 0 0 {name=p15 lab=trim3b}
C {ipin.sym} -200 -100 0 0 {name=p16 lab=trim4}
C {ipin.sym} -200 -80 0 0 {name=p17 lab=trim4b}
C {ipin.sym} -200 -60 0 0 {name=p18 lab=trim5}
C {ipin.sym} -200 -40 0 0 {name=p19 lab=trim5b}
C {ipin.sym} -200 -20 0 0 {name=p20 lab=half}
C {ipin.sym} -200 0 0 0 {name=p21 lab=halfb}
C {iopin.sym} -200 20 0 0 {name=p22 lab=vdda}
C {iopin.sym} -200 40 0 0 {name=p23 lab=vss}
T {fixed part} 0 -110 0 0 0.3 0.3 {}
T {unit: rhigh 1.64u x 11.83u and rppd 0.5u x 11.83u in series, 16.6 kohm at tt, 37% of it rppd: rppd's +170 ppm/k against rhigh's -2300 holds gm rl over temperature; that share centres the drift of slow_cold and fast_hot} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RF_0 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=f1}
C {sg13g2_pr/rhigh.sym} 340 0 0 0 {name=RF_1 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l3 sig_type=std_logic lab=f1}
C {lab_pin.sym} 340 30 0 0 {name=l4 sig_type=std_logic lab=f2}
C {sg13g2_pr/rhigh.sym} 680 0 0 0 {name=RF_2 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=f2}
C {lab_pin.sym} 680 30 0 0 {name=l6 sig_type=std_logic lab=f3}
C {sg13g2_pr/rhigh.sym} 1020 0 0 0 {name=RF_3 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1020 30 0 0 {name=l8 sig_type=std_logic lab=f4}
C {sg13g2_pr/rhigh.sym} 1360 0 0 0 {name=RF_4 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l9 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1360 30 0 0 {name=l10 sig_type=std_logic lab=f5}
C {sg13g2_pr/rhigh.sym} 1700 0 0 0 {name=RF_5 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l11 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1700 30 0 0 {name=l12 sig_type=std_logic lab=f6}
C {sg13g2_pr/rhigh.sym} 2040 0 0 0 {name=RF_6 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -30 0 0 {name=l13 sig_type=std_logic lab=f6}
C {lab_pin.sym} 2040 30 0 0 {name=l14 sig_type=std_logic lab=f7}
C {sg13g2_pr/rhigh.sym} 2380 0 0 0 {name=RF_7 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 -30 0 0 {name=l15 sig_type=std_logic lab=f7}
C {lab_pin.sym} 2380 30 0 0 {name=l16 sig_type=std_logic lab=f8}
C {sg13g2_pr/rhigh.sym} 2720 0 0 0 {name=RF_8 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l17 sig_type=std_logic lab=f8}
C {lab_pin.sym} 2720 30 0 0 {name=l18 sig_type=std_logic lab=f9}
C {sg13g2_pr/rhigh.sym} 3060 0 0 0 {name=RF_9 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3060 -30 0 0 {name=l19 sig_type=std_logic lab=f9}
C {lab_pin.sym} 3060 30 0 0 {name=l20 sig_type=std_logic lab=f10}
C {sg13g2_pr/rhigh.sym} 3400 0 0 0 {name=RF_10 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 0 {name=l21 sig_type=std_logic lab=f10}
C {lab_pin.sym} 3400 30 0 0 {name=l22 sig_type=std_logic lab=p0}
C {sg13g2_pr/rppd.sym} 3740 0 0 0 {name=RFP_0 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3740 -30 0 0 {name=l23 sig_type=std_logic lab=p0}
C {lab_pin.sym} 3740 30 0 0 {name=l24 sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} 4080 0 0 0 {name=RFP_1 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4080 -30 0 0 {name=l25 sig_type=std_logic lab=g1}
C {lab_pin.sym} 4080 30 0 0 {name=l26 sig_type=std_logic lab=g2}
C {sg13g2_pr/rppd.sym} 4420 0 0 0 {name=RFP_2 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4420 -30 0 0 {name=l27 sig_type=std_logic lab=g2}
C {lab_pin.sym} 4420 30 0 0 {name=l28 sig_type=std_logic lab=g3}
C {sg13g2_pr/rppd.sym} 4760 0 0 0 {name=RFP_3 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4760 -30 0 0 {name=l29 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4760 30 0 0 {name=l30 sig_type=std_logic lab=g4}
C {sg13g2_pr/rppd.sym} 5100 0 0 0 {name=RFP_4 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 -30 0 0 {name=l31 sig_type=std_logic lab=g4}
C {lab_pin.sym} 5100 30 0 0 {name=l32 sig_type=std_logic lab=g5}
C {sg13g2_pr/rppd.sym} 5440 0 0 0 {name=RFP_5 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5440 -30 0 0 {name=l33 sig_type=std_logic lab=g5}
C {lab_pin.sym} 5440 30 0 0 {name=l34 sig_type=std_logic lab=g6}
C {sg13g2_pr/rppd.sym} 5780 0 0 0 {name=RFP_6 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5780 -30 0 0 {name=l35 sig_type=std_logic lab=g6}
C {lab_pin.sym} 5780 30 0 0 {name=l36 sig_type=std_logic lab=g7}
C {sg13g2_pr/rppd.sym} 6120 0 0 0 {name=RFP_7 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6120 -30 0 0 {name=l37 sig_type=std_logic lab=g7}
C {lab_pin.sym} 6120 30 0 0 {name=l38 sig_type=std_logic lab=g8}
C {sg13g2_pr/rppd.sym} 6460 0 0 0 {name=RFP_8 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6460 -30 0 0 {name=l39 sig_type=std_logic lab=g8}
C {lab_pin.sym} 6460 30 0 0 {name=l40 sig_type=std_logic lab=g9}
C {sg13g2_pr/rppd.sym} 6800 0 0 0 {name=RFP_9 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6800 -30 0 0 {name=l41 sig_type=std_logic lab=g9}
C {lab_pin.sym} 6800 30 0 0 {name=l42 sig_type=std_logic lab=g10}
C {sg13g2_pr/rppd.sym} 7140 0 0 0 {name=RFP_10 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7140 -30 0 0 {name=l43 sig_type=std_logic lab=g10}
C {lab_pin.sym} 7140 30 0 0 {name=l44 sig_type=std_logic lab=t5a}
T {eleven units and the trim at code 32 set 292 kohm at tt} 0 50 0 0 0.2 0.2 {}
T {trim, 6 bits and the half step: 7.9 units, 44% of code 32 at every corner} 0 110 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R5P_0 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l45 sig_type=std_logic lab=t5a}
C {lab_pin.sym} 0 230 0 0 {name=l46 sig_type=std_logic lab=t5b}
C {sg13g2_pr/rppd.sym} 340 200 0 0 {name=R5P_1 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 170 0 0 {name=l47 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 340 230 0 0 {name=l48 sig_type=std_logic lab=t5c}
C {sg13g2_pr/rppd.sym} 680 200 0 0 {name=R5P_2 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 170 0 0 {name=l49 sig_type=std_logic lab=t5c}
C {lab_pin.sym} 680 230 0 0 {name=l50 sig_type=std_logic lab=t5d}
C {sg13g2_pr/rppd.sym} 1020 200 0 0 {name=R5P_3 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l51 sig_type=std_logic lab=t5d}
C {lab_pin.sym} 1020 230 0 0 {name=l52 sig_type=std_logic lab=t5e}
C {sg13g2_pr/rhigh.sym} 1360 200 0 0 {name=R5_0 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 170 0 0 {name=l53 sig_type=std_logic lab=t5e}
C {lab_pin.sym} 1360 230 0 0 {name=l54 sig_type=std_logic lab=t5f}
C {sg13g2_pr/rhigh.sym} 1700 200 0 0 {name=R5_1 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 170 0 0 {name=l55 sig_type=std_logic lab=t5f}
C {lab_pin.sym} 1700 230 0 0 {name=l56 sig_type=std_logic lab=t5g}
C {sg13g2_pr/rhigh.sym} 2040 200 0 0 {name=R5_2 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 170 0 0 {name=l57 sig_type=std_logic lab=t5g}
C {lab_pin.sym} 2040 230 0 0 {name=l58 sig_type=std_logic lab=t5h}
C {sg13g2_pr/rhigh.sym} 2380 200 0 0 {name=R5_3 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 170 0 0 {name=l59 sig_type=std_logic lab=t5h}
C {lab_pin.sym} 2380 230 0 0 {name=l60 sig_type=std_logic lab=t4a}
T {bit 5: 32 steps} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R4_0 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l61 sig_type=std_logic lab=t4a}
C {lab_pin.sym} 0 430 0 0 {name=l62 sig_type=std_logic lab=t4b}
C {sg13g2_pr/rhigh.sym} 340 400 0 0 {name=R4_1 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 370 0 0 {name=l63 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 340 430 0 0 {name=l64 sig_type=std_logic lab=t4c}
C {sg13g2_pr/rppd.sym} 680 400 0 0 {name=R4P_0 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 370 0 0 {name=l65 sig_type=std_logic lab=t4c}
C {lab_pin.sym} 680 430 0 0 {name=l66 sig_type=std_logic lab=t4d}
C {sg13g2_pr/rppd.sym} 1020 400 0 0 {name=R4P_1 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 370 0 0 {name=l67 sig_type=std_logic lab=t4d}
C {lab_pin.sym} 1020 430 0 0 {name=l68 sig_type=std_logic lab=t3a}
T {bit 4: 16 steps} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 400 0 0 {name=R3P w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 370 0 0 {name=l69 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 1360 430 0 0 {name=l70 sig_type=std_logic lab=t3b}
C {sg13g2_pr/rhigh.sym} 1700 400 0 0 {name=R3 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 370 0 0 {name=l71 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 1700 430 0 0 {name=l72 sig_type=std_logic lab=t2a}
T {bit 3: 8 steps} 1420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2040 400 0 0 {name=R2_0 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 370 0 0 {name=l73 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 2040 430 0 0 {name=l74 sig_type=std_logic lab=t2b}
C {sg13g2_pr/rhigh.sym} 2380 400 0 0 {name=R2_1 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 370 0 0 {name=l75 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 2380 430 0 0 {name=l76 sig_type=std_logic lab=t2b}
C {sg13g2_pr/rppd.sym} 2720 400 0 0 {name=R2P_0 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 370 0 0 {name=l77 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 2720 430 0 0 {name=l78 sig_type=std_logic lab=t1a}
C {sg13g2_pr/rppd.sym} 3060 400 0 0 {name=R2P_1 w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3060 370 0 0 {name=l79 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 3060 430 0 0 {name=l80 sig_type=std_logic lab=t1a}
T {bit 2: two units in parallel, rhigh and rppd parts each side by side} 2100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MS5N w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l81 sig_type=std_logic lab=t5a}
C {lab_pin.sym} -20 600 0 0 {name=l82 sig_type=std_logic lab=trim5b}
C {lab_pin.sym} 20 630 0 1 {name=l83 sig_type=std_logic lab=t4a}
C {lab_pin.sym} 20 600 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 600 0 0 {name=MS5P w=20u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 1 {name=l85 sig_type=std_logic lab=t4a}
C {lab_pin.sym} 320 600 0 0 {name=l86 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 360 630 0 1 {name=l87 sig_type=std_logic lab=t5a}
C {lab_pin.sym} 360 600 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 600 0 0 {name=MS4N w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l89 sig_type=std_logic lab=t4a}
C {lab_pin.sym} 660 600 0 0 {name=l90 sig_type=std_logic lab=trim4b}
C {lab_pin.sym} 700 630 0 1 {name=l91 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 700 600 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 600 0 0 {name=MS4P w=20u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l93 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 1000 600 0 0 {name=l94 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1040 630 0 1 {name=l95 sig_type=std_logic lab=t4a}
C {lab_pin.sym} 1040 600 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 600 0 0 {name=MS3N w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 570 0 1 {name=l97 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 1340 600 0 0 {name=l98 sig_type=std_logic lab=trim3b}
C {lab_pin.sym} 1380 630 0 1 {name=l99 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 1380 600 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 600 0 0 {name=MS3P w=20u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l101 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 1680 600 0 0 {name=l102 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1720 630 0 1 {name=l103 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 1720 600 0 1 {name=l104 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 600 0 0 {name=MS2N w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 570 0 1 {name=l105 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 2020 600 0 0 {name=l106 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 2060 630 0 1 {name=l107 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 2060 600 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 600 0 0 {name=MS2P w=20u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l109 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 2360 600 0 0 {name=l110 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2400 630 0 1 {name=l111 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 2400 600 0 1 {name=l112 sig_type=std_logic lab=vdda}
T {shorting switches: 260 ohm at tt and 340 ohm at slow_cold, 3% of bit 2's half unit} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RB1P w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l113 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 0 830 0 0 {name=l114 sig_type=std_logic lab=t1b}
C {sg13g2_pr/rhigh.sym} 340 800 0 0 {name=RB1 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 770 0 0 {name=l115 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 340 830 0 0 {name=l116 sig_type=std_logic lab=t0a}
C {sg13g2_pr/rhigh.sym} 680 800 0 0 {name=RP1 w=1.64u l=35.49u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 770 0 0 {name=l117 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 680 830 0 0 {name=l118 sig_type=std_logic lab=p1m}
C {sg13g2_pr/rppd.sym} 1020 800 0 0 {name=RP1P w=0.5u l=35.49u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 770 0 0 {name=l119 sig_type=std_logic lab=p1m}
C {lab_pin.sym} 1020 830 0 0 {name=l120 sig_type=std_logic lab=p1s}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 800 0 0 {name=MP1N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 770 0 1 {name=l121 sig_type=std_logic lab=p1s}
C {lab_pin.sym} 1340 800 0 0 {name=l122 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 1380 830 0 1 {name=l123 sig_type=std_logic lab=t0a}
C {lab_pin.sym} 1380 800 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 800 0 0 {name=MP1P w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l125 sig_type=std_logic lab=t0a}
C {lab_pin.sym} 1680 800 0 0 {name=l126 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1720 830 0 1 {name=l127 sig_type=std_logic lab=p1s}
C {lab_pin.sym} 1720 800 0 1 {name=l128 sig_type=std_logic lab=vdda}
T {bit 1: shunt of 3 units takes 2 steps} 60 840 0 0 0.2 0.2 {}
T {one device each of 3 units' length} 740 840 0 0 0.2 0.2 {}
T {carries a quarter of the bit's current} 1420 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RB0P w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l129 sig_type=std_logic lab=t0a}
C {lab_pin.sym} 0 1030 0 0 {name=l130 sig_type=std_logic lab=t0b}
C {sg13g2_pr/rhigh.sym} 340 1000 0 0 {name=RB0 w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 970 0 0 {name=l131 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 340 1030 0 0 {name=l132 sig_type=std_logic lab=tha}
C {sg13g2_pr/rhigh.sym} 680 1000 0 0 {name=RP0 w=1.64u l=82.81u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 970 0 0 {name=l133 sig_type=std_logic lab=t0a}
C {lab_pin.sym} 680 1030 0 0 {name=l134 sig_type=std_logic lab=p0m}
C {sg13g2_pr/rppd.sym} 1020 1000 0 0 {name=RP0P w=0.5u l=82.81u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 970 0 0 {name=l135 sig_type=std_logic lab=p0m}
C {lab_pin.sym} 1020 1030 0 0 {name=l136 sig_type=std_logic lab=p0s}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1000 0 0 {name=MP0N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 970 0 1 {name=l137 sig_type=std_logic lab=p0s}
C {lab_pin.sym} 1340 1000 0 0 {name=l138 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 1380 1030 0 1 {name=l139 sig_type=std_logic lab=tha}
C {lab_pin.sym} 1380 1000 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1000 0 0 {name=MP0P w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l141 sig_type=std_logic lab=tha}
C {lab_pin.sym} 1680 1000 0 0 {name=l142 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1720 1030 0 1 {name=l143 sig_type=std_logic lab=p0s}
C {lab_pin.sym} 1720 1000 0 1 {name=l144 sig_type=std_logic lab=vdda}
T {bit 0: shunt of 7 units takes 1 step} 60 1040 0 0 0.2 0.2 {}
T {one device each of 7 units' length} 740 1040 0 0 0.2 0.2 {}
T {carries an eighth of the bit's current} 1420 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RBhP w=0.5u l=11.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l145 sig_type=std_logic lab=tha}
C {lab_pin.sym} 0 1230 0 0 {name=l146 sig_type=std_logic lab=thb}
C {sg13g2_pr/rhigh.sym} 340 1200 0 0 {name=RBh w=1.64u l=11.83u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1170 0 0 {name=l147 sig_type=std_logic lab=thb}
C {lab_pin.sym} 340 1230 0 0 {name=l148 sig_type=std_logic lab=vlr}
C {sg13g2_pr/rhigh.sym} 680 1200 0 0 {name=RPh w=1.64u l=177.45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1170 0 0 {name=l149 sig_type=std_logic lab=tha}
C {lab_pin.sym} 680 1230 0 0 {name=l150 sig_type=std_logic lab=phm}
C {sg13g2_pr/rppd.sym} 1020 1200 0 0 {name=RPhP w=0.5u l=177.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l151 sig_type=std_logic lab=phm}
C {lab_pin.sym} 1020 1230 0 0 {name=l152 sig_type=std_logic lab=phs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1200 0 0 {name=MPhN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1170 0 1 {name=l153 sig_type=std_logic lab=phs}
C {lab_pin.sym} 1340 1200 0 0 {name=l154 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 1380 1230 0 1 {name=l155 sig_type=std_logic lab=vlr}
C {lab_pin.sym} 1380 1200 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1200 0 0 {name=MPhP w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l157 sig_type=std_logic lab=vlr}
C {lab_pin.sym} 1680 1200 0 0 {name=l158 sig_type=std_logic lab=half}
C {lab_pin.sym} 1720 1230 0 1 {name=l159 sig_type=std_logic lab=phs}
C {lab_pin.sym} 1720 1200 0 1 {name=l160 sig_type=std_logic lab=vdda}
T {half step: shunt of 15 units} 60 1240 0 0 0.2 0.2 {}
T {one device each of 15 units' length} 740 1240 0 0 0.2 0.2 {}
T {carries a sixteenth of the bit's current} 1420 1240 0 0 0.2 0.2 {}
T {disconnect, source and bypass} 340 1410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1500 0 0 {name=MDN w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1470 0 1 {name=l161 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 1500 0 0 {name=l162 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 1530 0 1 {name=l163 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 1500 0 1 {name=l164 sig_type=std_logic lab=vss}
T {disconnect at the drain end, so vlr carries no switch junctions} 400 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1500 0 0 {name=MDP w=20u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1470 0 1 {name=l165 sig_type=std_logic lab=top}
C {lab_pin.sym} 660 1500 0 0 {name=l166 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 1530 0 1 {name=l167 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 1500 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1500 0 0 {name=MSRC w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1470 0 1 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 1500 0 0 {name=l170 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1040 1530 0 1 {name=l171 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1040 1500 0 1 {name=l172 sig_type=std_logic lab=vdda}
T {4 units of the cm diode, half the tail} 1080 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1500 0 0 {name=MCAS w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1470 0 1 {name=l173 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1340 1500 0 0 {name=l174 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 1530 0 1 {name=l175 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 1500 0 1 {name=l176 sig_type=std_logic lab=vdda}
T {cascode keeps the source out of the gain} 1420 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1500 0 0 {name=MBYP w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 1 {name=l177 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 1500 0 0 {name=l178 sig_type=std_logic lab=byp}
C {lab_pin.sym} 1720 1530 0 1 {name=l179 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 1500 0 1 {name=l180 sig_type=std_logic lab=vdda}
T {1x: ties the drain line to vdda} 1760 1540 0 0 0.2 0.2 {}
