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
T {fixed part} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RF0 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=f1}
T {unit 11.5 um, 17.1 kohm: seven of them and the rppd fifth set 292 kohm at code 32} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 340 0 0 0 {name=RF1 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l3 sig_type=std_logic lab=f1}
C {lab_pin.sym} 340 30 0 0 {name=l4 sig_type=std_logic lab=f2}
C {sg13g2_pr/rhigh.sym} 680 0 0 0 {name=RF2 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=f2}
C {lab_pin.sym} 680 30 0 0 {name=l6 sig_type=std_logic lab=f3}
C {sg13g2_pr/rhigh.sym} 1020 0 0 0 {name=RF3 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1020 30 0 0 {name=l8 sig_type=std_logic lab=f4}
C {sg13g2_pr/rhigh.sym} 1360 0 0 0 {name=RF4 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l9 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1360 30 0 0 {name=l10 sig_type=std_logic lab=f5}
C {sg13g2_pr/rhigh.sym} 1700 0 0 0 {name=RF5 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l11 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1700 30 0 0 {name=l12 sig_type=std_logic lab=f6}
C {sg13g2_pr/rhigh.sym} 2040 0 0 0 {name=RF6 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -30 0 0 {name=l13 sig_type=std_logic lab=f6}
C {lab_pin.sym} 2040 30 0 0 {name=l14 sig_type=std_logic lab=p0}
C {sg13g2_pr/rppd.sym} 340 200 0 0 {name=RT0 w=1u l=75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 170 0 0 {name=l19 sig_type=std_logic lab=p0}
C {lab_pin.sym} 340 230 0 0 {name=l20 sig_type=std_logic lab=p1}
T {rppd, a fifth of rl: +170 ppm/k against rhigh's -2300 holds gm rl over temperature} 400 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 200 0 0 {name=RT1 w=1u l=75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 170 0 0 {name=l21 sig_type=std_logic lab=p1}
C {lab_pin.sym} 680 230 0 0 {name=l22 sig_type=std_logic lab=p2}
C {sg13g2_pr/rppd.sym} 1020 200 0 0 {name=RT2 w=1u l=75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l23 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1020 230 0 0 {name=l24 sig_type=std_logic lab=t5a}
T {trim, 6 bits and the half step: 7.9 units span 42 to 48% of code 32 over corners} 1360 110 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1360 200 0 0 {name=R5_0 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 170 0 0 {name=l25 sig_type=std_logic lab=t5a}
C {lab_pin.sym} 1360 230 0 0 {name=l26 sig_type=std_logic lab=t5b}
T {bit 5: 32 steps} 1420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 200 0 0 {name=R5_1 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 170 0 0 {name=l27 sig_type=std_logic lab=t5b}
C {lab_pin.sym} 1700 230 0 0 {name=l28 sig_type=std_logic lab=t5c}
C {sg13g2_pr/rhigh.sym} 2040 200 0 0 {name=R5_2 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 170 0 0 {name=l29 sig_type=std_logic lab=t5c}
C {lab_pin.sym} 2040 230 0 0 {name=l30 sig_type=std_logic lab=t5d}
C {sg13g2_pr/rhigh.sym} 2380 200 0 0 {name=R5_3 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 170 0 0 {name=l31 sig_type=std_logic lab=t5d}
C {lab_pin.sym} 2380 230 0 0 {name=l32 sig_type=std_logic lab=t4a}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS5N w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=t5a}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=trim5b}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=t4a}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {260 ohm, under a tenth of bit 3} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 400 0 0 {name=MS5P w=20u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l37 sig_type=std_logic lab=t4a}
C {lab_pin.sym} 320 400 0 0 {name=l38 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 360 430 0 1 {name=l39 sig_type=std_logic lab=t5a}
C {lab_pin.sym} 360 400 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 680 400 0 0 {name=R4_0 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 370 0 0 {name=l41 sig_type=std_logic lab=t4a}
C {lab_pin.sym} 680 430 0 0 {name=l42 sig_type=std_logic lab=t4b}
T {bit 4: 16 steps} 740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1020 400 0 0 {name=R4_1 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 370 0 0 {name=l43 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 1020 430 0 0 {name=l44 sig_type=std_logic lab=t3a}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 400 0 0 {name=MS4N w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l45 sig_type=std_logic lab=t4a}
C {lab_pin.sym} 1340 400 0 0 {name=l46 sig_type=std_logic lab=trim4b}
C {lab_pin.sym} 1380 430 0 1 {name=l47 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 1380 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 400 0 0 {name=MS4P w=20u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l49 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 1680 400 0 0 {name=l50 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1720 430 0 1 {name=l51 sig_type=std_logic lab=t4a}
C {lab_pin.sym} 1720 400 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 2040 400 0 0 {name=R3 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 370 0 0 {name=l53 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 2040 430 0 0 {name=l54 sig_type=std_logic lab=t2a}
T {bit 3: 8 steps} 2100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 400 0 0 {name=MS3N w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l55 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 2360 400 0 0 {name=l56 sig_type=std_logic lab=trim3b}
C {lab_pin.sym} 2400 430 0 1 {name=l57 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 2400 400 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MS3P w=20u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l59 sig_type=std_logic lab=t2a}
C {lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 630 0 1 {name=l61 sig_type=std_logic lab=t3a}
C {lab_pin.sym} 20 600 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 340 600 0 0 {name=R2_0 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 570 0 0 {name=l63 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 340 630 0 0 {name=l64 sig_type=std_logic lab=t1a}
T {bit 2: two units in parallel} 400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 680 600 0 0 {name=R2_1 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 570 0 0 {name=l65 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 680 630 0 0 {name=l66 sig_type=std_logic lab=t1a}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 600 0 0 {name=MS2N w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l67 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 1000 600 0 0 {name=l68 sig_type=std_logic lab=trim2b}
C {lab_pin.sym} 1040 630 0 1 {name=l69 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 1040 600 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 600 0 0 {name=MS2P w=20u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 570 0 1 {name=l71 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 1340 600 0 0 {name=l72 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1380 630 0 1 {name=l73 sig_type=std_logic lab=t2a}
C {lab_pin.sym} 1380 600 0 1 {name=l74 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 1700 600 0 0 {name=RB1 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 570 0 0 {name=l75 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 1700 630 0 0 {name=l76 sig_type=std_logic lab=t0a}
T {bit 1: shunt of 3 units takes 2 steps} 1760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2040 600 0 0 {name=RP1 w=1u l=34.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 570 0 0 {name=l77 sig_type=std_logic lab=t1a}
C {lab_pin.sym} 2040 630 0 0 {name=l78 sig_type=std_logic lab=p1s}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 600 0 0 {name=MP1N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l79 sig_type=std_logic lab=p1s}
C {lab_pin.sym} 2360 600 0 0 {name=l80 sig_type=std_logic lab=trim1b}
C {lab_pin.sym} 2400 630 0 1 {name=l81 sig_type=std_logic lab=t0a}
C {lab_pin.sym} 2400 600 0 1 {name=l82 sig_type=std_logic lab=vss}
T {carries a sixteenth of the signal or less} 2440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MP1P w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l83 sig_type=std_logic lab=t0a}
C {lab_pin.sym} -20 800 0 0 {name=l84 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 20 830 0 1 {name=l85 sig_type=std_logic lab=p1s}
C {lab_pin.sym} 20 800 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 340 800 0 0 {name=RB0 w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 770 0 0 {name=l87 sig_type=std_logic lab=t0a}
C {lab_pin.sym} 340 830 0 0 {name=l88 sig_type=std_logic lab=tha}
T {bit 0: shunt of 7 units takes 1 step} 400 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 680 800 0 0 {name=RP0 w=1u l=80.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 770 0 0 {name=l89 sig_type=std_logic lab=t0a}
C {lab_pin.sym} 680 830 0 0 {name=l90 sig_type=std_logic lab=p0s}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 800 0 0 {name=MP0N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 770 0 1 {name=l91 sig_type=std_logic lab=p0s}
C {lab_pin.sym} 1000 800 0 0 {name=l92 sig_type=std_logic lab=trim0b}
C {lab_pin.sym} 1040 830 0 1 {name=l93 sig_type=std_logic lab=tha}
C {lab_pin.sym} 1040 800 0 1 {name=l94 sig_type=std_logic lab=vss}
T {carries a sixteenth of the signal or less} 1080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 800 0 0 {name=MP0P w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 770 0 1 {name=l95 sig_type=std_logic lab=tha}
C {lab_pin.sym} 1340 800 0 0 {name=l96 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1380 830 0 1 {name=l97 sig_type=std_logic lab=p0s}
C {lab_pin.sym} 1380 800 0 1 {name=l98 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 1700 800 0 0 {name=RBh w=1u l=11.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 770 0 0 {name=l99 sig_type=std_logic lab=tha}
C {lab_pin.sym} 1700 830 0 0 {name=l100 sig_type=std_logic lab=vlr}
T {half step: shunt of 15 units} 1760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2040 800 0 0 {name=RPh w=1u l=172.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 770 0 0 {name=l101 sig_type=std_logic lab=tha}
C {lab_pin.sym} 2040 830 0 0 {name=l102 sig_type=std_logic lab=phs}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 800 0 0 {name=MPhN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 770 0 1 {name=l103 sig_type=std_logic lab=phs}
C {lab_pin.sym} 2360 800 0 0 {name=l104 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 2400 830 0 1 {name=l105 sig_type=std_logic lab=vlr}
C {lab_pin.sym} 2400 800 0 1 {name=l106 sig_type=std_logic lab=vss}
T {carries a sixteenth of the signal or less} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPhP w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l107 sig_type=std_logic lab=vlr}
C {lab_pin.sym} -20 1000 0 0 {name=l108 sig_type=std_logic lab=half}
C {lab_pin.sym} 20 1030 0 1 {name=l109 sig_type=std_logic lab=phs}
C {lab_pin.sym} 20 1000 0 1 {name=l110 sig_type=std_logic lab=vdda}
T {disconnect, source and bypass} 340 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1000 0 0 {name=MDN w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 970 0 1 {name=l111 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 1000 0 0 {name=l112 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 1030 0 1 {name=l113 sig_type=std_logic lab=top}
C {lab_pin.sym} 360 1000 0 1 {name=l114 sig_type=std_logic lab=vss}
T {disconnect at the drain end, so vlr carries no switch junctions} 400 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1000 0 0 {name=MDP w=20u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l115 sig_type=std_logic lab=top}
C {lab_pin.sym} 660 1000 0 0 {name=l116 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 1030 0 1 {name=l117 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 1000 0 1 {name=l118 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1000 0 0 {name=MSRC w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l119 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 1000 0 0 {name=l120 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1040 1030 0 1 {name=l121 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1040 1000 0 1 {name=l122 sig_type=std_logic lab=vdda}
T {4 units of the cm diode, half the tail} 1080 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1000 0 0 {name=MCAS w=16u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 970 0 1 {name=l123 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1340 1000 0 0 {name=l124 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 1030 0 1 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 1000 0 1 {name=l126 sig_type=std_logic lab=vdda}
T {cascode keeps the source out of the gain} 1420 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1000 0 0 {name=MBYP w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 1000 0 0 {name=l128 sig_type=std_logic lab=byp}
C {lab_pin.sym} 1720 1030 0 1 {name=l129 sig_type=std_logic lab=out}
C {lab_pin.sym} 1720 1000 0 1 {name=l130 sig_type=std_logic lab=vdda}
T {1x: ties the drain line to vdda} 1760 1040 0 0 0.2 0.2 {}
