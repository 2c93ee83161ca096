v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vtap}
C {opin.sym} -200 -340 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 -320 0 0 {name=p5 lab=vbt}
C {opin.sym} -200 -300 0 0 {name=p6 lab=vbp}
C {opin.sym} -200 -280 0 0 {name=p7 lab=vbpc}
C {opin.sym} -200 -260 0 0 {name=p8 lab=ok}
T {beta multiplier, both stacks of 1 um units as in mcs} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR0 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {11 in series of 8u/1u: w/l 0.73 at mcs's density, 88 um2, on twice mk's current; deeper stacks stall the operating point} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MR1 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=a2}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MR2 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=a2}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=g1}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=a3}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=MR3 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1040 30 0 1 {name=l15 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MR4 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1380 30 0 1 {name=l19 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1380 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MR5 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1720 30 0 1 {name=l23 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 0 0 0 {name=MR6 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l25 sig_type=std_logic lab=a6}
C {lab_pin.sym} 2020 0 0 0 {name=l26 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2060 30 0 1 {name=l27 sig_type=std_logic lab=a7}
C {lab_pin.sym} 2060 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 0 0 0 {name=MR7 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l29 sig_type=std_logic lab=a7}
C {lab_pin.sym} 2360 0 0 0 {name=l30 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2400 30 0 1 {name=l31 sig_type=std_logic lab=a8}
C {lab_pin.sym} 2400 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MR8 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=a8}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=a9}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 200 0 0 {name=MR9 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l37 sig_type=std_logic lab=a9}
C {lab_pin.sym} 320 200 0 0 {name=l38 sig_type=std_logic lab=g1}
C {lab_pin.sym} 360 230 0 1 {name=l39 sig_type=std_logic lab=a10}
C {lab_pin.sym} 360 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 200 0 0 {name=MR10 w=8u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l41 sig_type=std_logic lab=a10}
C {lab_pin.sym} 660 200 0 0 {name=l42 sig_type=std_logic lab=g1}
C {lab_pin.sym} 700 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 200 0 0 {name=MK0 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l45 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 200 0 0 {name=l46 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1040 230 0 1 {name=l47 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1040 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {k = 4 in density, same 1u/1u fingers} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 200 0 0 {name=MK1 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 170 0 1 {name=l49 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1340 200 0 0 {name=l50 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1380 230 0 1 {name=l51 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1380 200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 0 {name=MK2 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l53 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1680 200 0 0 {name=l54 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1720 230 0 1 {name=l55 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1720 200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 200 0 0 {name=MK3 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 170 0 1 {name=l57 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2020 200 0 0 {name=l58 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2060 230 0 1 {name=l59 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2060 200 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 200 0 0 {name=MK4 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l61 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2360 200 0 0 {name=l62 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2400 230 0 1 {name=l63 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2400 200 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MK5 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 sig_type=std_logic lab=b5}
C {lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 430 0 1 {name=l67 sig_type=std_logic lab=b6}
C {lab_pin.sym} 20 400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 400 0 0 {name=MK6 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l69 sig_type=std_logic lab=b6}
C {lab_pin.sym} 320 400 0 0 {name=l70 sig_type=std_logic lab=g1}
C {lab_pin.sym} 360 430 0 1 {name=l71 sig_type=std_logic lab=b7}
C {lab_pin.sym} 360 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 400 0 0 {name=MK7 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l73 sig_type=std_logic lab=b7}
C {lab_pin.sym} 660 400 0 0 {name=l74 sig_type=std_logic lab=g1}
C {lab_pin.sym} 700 430 0 1 {name=l75 sig_type=std_logic lab=b8}
C {lab_pin.sym} 700 400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 400 0 0 {name=MK8 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l77 sig_type=std_logic lab=b8}
C {lab_pin.sym} 1000 400 0 0 {name=l78 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1040 430 0 1 {name=l79 sig_type=std_logic lab=b9}
C {lab_pin.sym} 1040 400 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 400 0 0 {name=MK9 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l81 sig_type=std_logic lab=b9}
C {lab_pin.sym} 1340 400 0 0 {name=l82 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1380 430 0 1 {name=l83 sig_type=std_logic lab=b10}
C {lab_pin.sym} 1380 400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=MK10 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l85 sig_type=std_logic lab=b10}
C {lab_pin.sym} 1680 400 0 0 {name=l86 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1720 430 0 1 {name=l87 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1720 400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2040 400 0 0 {name=RB0_0 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 370 0 0 {name=l89 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2040 430 0 0 {name=l90 sig_type=std_logic lab=rb0_1}
T {rb: 60 rhigh units of 10 um, 4 strings of 15, 3.75 units: centres the trim at the column's mid-code gain} 2100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2380 400 0 0 {name=RB0_1 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 370 0 0 {name=l91 sig_type=std_logic lab=rb0_1}
C {lab_pin.sym} 2380 430 0 0 {name=l92 sig_type=std_logic lab=rb0_2}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RB0_2 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l93 sig_type=std_logic lab=rb0_2}
C {lab_pin.sym} 0 630 0 0 {name=l94 sig_type=std_logic lab=rb0_3}
C {sg13g2_pr/rhigh.sym} 340 600 0 0 {name=RB0_3 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 570 0 0 {name=l95 sig_type=std_logic lab=rb0_3}
C {lab_pin.sym} 340 630 0 0 {name=l96 sig_type=std_logic lab=rb0_4}
C {sg13g2_pr/rhigh.sym} 680 600 0 0 {name=RB0_4 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 570 0 0 {name=l97 sig_type=std_logic lab=rb0_4}
C {lab_pin.sym} 680 630 0 0 {name=l98 sig_type=std_logic lab=rb0_5}
C {sg13g2_pr/rhigh.sym} 1020 600 0 0 {name=RB0_5 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 570 0 0 {name=l99 sig_type=std_logic lab=rb0_5}
C {lab_pin.sym} 1020 630 0 0 {name=l100 sig_type=std_logic lab=rb0_6}
C {sg13g2_pr/rhigh.sym} 1360 600 0 0 {name=RB0_6 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 570 0 0 {name=l101 sig_type=std_logic lab=rb0_6}
C {lab_pin.sym} 1360 630 0 0 {name=l102 sig_type=std_logic lab=rb0_7}
C {sg13g2_pr/rhigh.sym} 1700 600 0 0 {name=RB0_7 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 570 0 0 {name=l103 sig_type=std_logic lab=rb0_7}
C {lab_pin.sym} 1700 630 0 0 {name=l104 sig_type=std_logic lab=rb0_8}
C {sg13g2_pr/rhigh.sym} 2040 600 0 0 {name=RB0_8 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 570 0 0 {name=l105 sig_type=std_logic lab=rb0_8}
C {lab_pin.sym} 2040 630 0 0 {name=l106 sig_type=std_logic lab=rb0_9}
C {sg13g2_pr/rhigh.sym} 2380 600 0 0 {name=RB0_9 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 570 0 0 {name=l107 sig_type=std_logic lab=rb0_9}
C {lab_pin.sym} 2380 630 0 0 {name=l108 sig_type=std_logic lab=rb0_10}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RB0_10 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l109 sig_type=std_logic lab=rb0_10}
C {lab_pin.sym} 0 830 0 0 {name=l110 sig_type=std_logic lab=rb0_11}
C {sg13g2_pr/rhigh.sym} 340 800 0 0 {name=RB0_11 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 770 0 0 {name=l111 sig_type=std_logic lab=rb0_11}
C {lab_pin.sym} 340 830 0 0 {name=l112 sig_type=std_logic lab=rb0_12}
C {sg13g2_pr/rhigh.sym} 680 800 0 0 {name=RB0_12 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 770 0 0 {name=l113 sig_type=std_logic lab=rb0_12}
C {lab_pin.sym} 680 830 0 0 {name=l114 sig_type=std_logic lab=rb0_13}
C {sg13g2_pr/rhigh.sym} 1020 800 0 0 {name=RB0_13 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 770 0 0 {name=l115 sig_type=std_logic lab=rb0_13}
C {lab_pin.sym} 1020 830 0 0 {name=l116 sig_type=std_logic lab=rb0_14}
C {sg13g2_pr/rhigh.sym} 1360 800 0 0 {name=RB0_14 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 770 0 0 {name=l117 sig_type=std_logic lab=rb0_14}
C {lab_pin.sym} 1360 830 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1700 800 0 0 {name=RB1_0 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 770 0 0 {name=l119 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1700 830 0 0 {name=l120 sig_type=std_logic lab=rb1_1}
C {sg13g2_pr/rhigh.sym} 2040 800 0 0 {name=RB1_1 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 770 0 0 {name=l121 sig_type=std_logic lab=rb1_1}
C {lab_pin.sym} 2040 830 0 0 {name=l122 sig_type=std_logic lab=rb1_2}
C {sg13g2_pr/rhigh.sym} 2380 800 0 0 {name=RB1_2 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 770 0 0 {name=l123 sig_type=std_logic lab=rb1_2}
C {lab_pin.sym} 2380 830 0 0 {name=l124 sig_type=std_logic lab=rb1_3}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=RB1_3 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l125 sig_type=std_logic lab=rb1_3}
C {lab_pin.sym} 0 1030 0 0 {name=l126 sig_type=std_logic lab=rb1_4}
C {sg13g2_pr/rhigh.sym} 340 1000 0 0 {name=RB1_4 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 970 0 0 {name=l127 sig_type=std_logic lab=rb1_4}
C {lab_pin.sym} 340 1030 0 0 {name=l128 sig_type=std_logic lab=rb1_5}
C {sg13g2_pr/rhigh.sym} 680 1000 0 0 {name=RB1_5 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 970 0 0 {name=l129 sig_type=std_logic lab=rb1_5}
C {lab_pin.sym} 680 1030 0 0 {name=l130 sig_type=std_logic lab=rb1_6}
C {sg13g2_pr/rhigh.sym} 1020 1000 0 0 {name=RB1_6 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 970 0 0 {name=l131 sig_type=std_logic lab=rb1_6}
C {lab_pin.sym} 1020 1030 0 0 {name=l132 sig_type=std_logic lab=rb1_7}
C {sg13g2_pr/rhigh.sym} 1360 1000 0 0 {name=RB1_7 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 970 0 0 {name=l133 sig_type=std_logic lab=rb1_7}
C {lab_pin.sym} 1360 1030 0 0 {name=l134 sig_type=std_logic lab=rb1_8}
C {sg13g2_pr/rhigh.sym} 1700 1000 0 0 {name=RB1_8 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 970 0 0 {name=l135 sig_type=std_logic lab=rb1_8}
C {lab_pin.sym} 1700 1030 0 0 {name=l136 sig_type=std_logic lab=rb1_9}
C {sg13g2_pr/rhigh.sym} 2040 1000 0 0 {name=RB1_9 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 970 0 0 {name=l137 sig_type=std_logic lab=rb1_9}
C {lab_pin.sym} 2040 1030 0 0 {name=l138 sig_type=std_logic lab=rb1_10}
C {sg13g2_pr/rhigh.sym} 2380 1000 0 0 {name=RB1_10 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 970 0 0 {name=l139 sig_type=std_logic lab=rb1_10}
C {lab_pin.sym} 2380 1030 0 0 {name=l140 sig_type=std_logic lab=rb1_11}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RB1_11 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l141 sig_type=std_logic lab=rb1_11}
C {lab_pin.sym} 0 1230 0 0 {name=l142 sig_type=std_logic lab=rb1_12}
C {sg13g2_pr/rhigh.sym} 340 1200 0 0 {name=RB1_12 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1170 0 0 {name=l143 sig_type=std_logic lab=rb1_12}
C {lab_pin.sym} 340 1230 0 0 {name=l144 sig_type=std_logic lab=rb1_13}
C {sg13g2_pr/rhigh.sym} 680 1200 0 0 {name=RB1_13 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1170 0 0 {name=l145 sig_type=std_logic lab=rb1_13}
C {lab_pin.sym} 680 1230 0 0 {name=l146 sig_type=std_logic lab=rb1_14}
C {sg13g2_pr/rhigh.sym} 1020 1200 0 0 {name=RB1_14 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l147 sig_type=std_logic lab=rb1_14}
C {lab_pin.sym} 1020 1230 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1360 1200 0 0 {name=RB2_0 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1170 0 0 {name=l149 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1360 1230 0 0 {name=l150 sig_type=std_logic lab=rb2_1}
C {sg13g2_pr/rhigh.sym} 1700 1200 0 0 {name=RB2_1 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1170 0 0 {name=l151 sig_type=std_logic lab=rb2_1}
C {lab_pin.sym} 1700 1230 0 0 {name=l152 sig_type=std_logic lab=rb2_2}
C {sg13g2_pr/rhigh.sym} 2040 1200 0 0 {name=RB2_2 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1170 0 0 {name=l153 sig_type=std_logic lab=rb2_2}
C {lab_pin.sym} 2040 1230 0 0 {name=l154 sig_type=std_logic lab=rb2_3}
C {sg13g2_pr/rhigh.sym} 2380 1200 0 0 {name=RB2_3 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 1170 0 0 {name=l155 sig_type=std_logic lab=rb2_3}
C {lab_pin.sym} 2380 1230 0 0 {name=l156 sig_type=std_logic lab=rb2_4}
C {sg13g2_pr/rhigh.sym} 0 1400 0 0 {name=RB2_4 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l157 sig_type=std_logic lab=rb2_4}
C {lab_pin.sym} 0 1430 0 0 {name=l158 sig_type=std_logic lab=rb2_5}
C {sg13g2_pr/rhigh.sym} 340 1400 0 0 {name=RB2_5 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1370 0 0 {name=l159 sig_type=std_logic lab=rb2_5}
C {lab_pin.sym} 340 1430 0 0 {name=l160 sig_type=std_logic lab=rb2_6}
C {sg13g2_pr/rhigh.sym} 680 1400 0 0 {name=RB2_6 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1370 0 0 {name=l161 sig_type=std_logic lab=rb2_6}
C {lab_pin.sym} 680 1430 0 0 {name=l162 sig_type=std_logic lab=rb2_7}
C {sg13g2_pr/rhigh.sym} 1020 1400 0 0 {name=RB2_7 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1370 0 0 {name=l163 sig_type=std_logic lab=rb2_7}
C {lab_pin.sym} 1020 1430 0 0 {name=l164 sig_type=std_logic lab=rb2_8}
C {sg13g2_pr/rhigh.sym} 1360 1400 0 0 {name=RB2_8 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1370 0 0 {name=l165 sig_type=std_logic lab=rb2_8}
C {lab_pin.sym} 1360 1430 0 0 {name=l166 sig_type=std_logic lab=rb2_9}
C {sg13g2_pr/rhigh.sym} 1700 1400 0 0 {name=RB2_9 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1370 0 0 {name=l167 sig_type=std_logic lab=rb2_9}
C {lab_pin.sym} 1700 1430 0 0 {name=l168 sig_type=std_logic lab=rb2_10}
C {sg13g2_pr/rhigh.sym} 2040 1400 0 0 {name=RB2_10 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1370 0 0 {name=l169 sig_type=std_logic lab=rb2_10}
C {lab_pin.sym} 2040 1430 0 0 {name=l170 sig_type=std_logic lab=rb2_11}
C {sg13g2_pr/rhigh.sym} 2380 1400 0 0 {name=RB2_11 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 1370 0 0 {name=l171 sig_type=std_logic lab=rb2_11}
C {lab_pin.sym} 2380 1430 0 0 {name=l172 sig_type=std_logic lab=rb2_12}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=RB2_12 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l173 sig_type=std_logic lab=rb2_12}
C {lab_pin.sym} 0 1630 0 0 {name=l174 sig_type=std_logic lab=rb2_13}
C {sg13g2_pr/rhigh.sym} 340 1600 0 0 {name=RB2_13 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1570 0 0 {name=l175 sig_type=std_logic lab=rb2_13}
C {lab_pin.sym} 340 1630 0 0 {name=l176 sig_type=std_logic lab=rb2_14}
C {sg13g2_pr/rhigh.sym} 680 1600 0 0 {name=RB2_14 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1570 0 0 {name=l177 sig_type=std_logic lab=rb2_14}
C {lab_pin.sym} 680 1630 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1020 1600 0 0 {name=RB3_0 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1570 0 0 {name=l179 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1020 1630 0 0 {name=l180 sig_type=std_logic lab=rb3_1}
C {sg13g2_pr/rhigh.sym} 1360 1600 0 0 {name=RB3_1 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1570 0 0 {name=l181 sig_type=std_logic lab=rb3_1}
C {lab_pin.sym} 1360 1630 0 0 {name=l182 sig_type=std_logic lab=rb3_2}
C {sg13g2_pr/rhigh.sym} 1700 1600 0 0 {name=RB3_2 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1570 0 0 {name=l183 sig_type=std_logic lab=rb3_2}
C {lab_pin.sym} 1700 1630 0 0 {name=l184 sig_type=std_logic lab=rb3_3}
C {sg13g2_pr/rhigh.sym} 2040 1600 0 0 {name=RB3_3 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1570 0 0 {name=l185 sig_type=std_logic lab=rb3_3}
C {lab_pin.sym} 2040 1630 0 0 {name=l186 sig_type=std_logic lab=rb3_4}
C {sg13g2_pr/rhigh.sym} 2380 1600 0 0 {name=RB3_4 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 1570 0 0 {name=l187 sig_type=std_logic lab=rb3_4}
C {lab_pin.sym} 2380 1630 0 0 {name=l188 sig_type=std_logic lab=rb3_5}
C {sg13g2_pr/rhigh.sym} 0 1800 0 0 {name=RB3_5 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l189 sig_type=std_logic lab=rb3_5}
C {lab_pin.sym} 0 1830 0 0 {name=l190 sig_type=std_logic lab=rb3_6}
C {sg13g2_pr/rhigh.sym} 340 1800 0 0 {name=RB3_6 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1770 0 0 {name=l191 sig_type=std_logic lab=rb3_6}
C {lab_pin.sym} 340 1830 0 0 {name=l192 sig_type=std_logic lab=rb3_7}
C {sg13g2_pr/rhigh.sym} 680 1800 0 0 {name=RB3_7 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1770 0 0 {name=l193 sig_type=std_logic lab=rb3_7}
C {lab_pin.sym} 680 1830 0 0 {name=l194 sig_type=std_logic lab=rb3_8}
C {sg13g2_pr/rhigh.sym} 1020 1800 0 0 {name=RB3_8 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1770 0 0 {name=l195 sig_type=std_logic lab=rb3_8}
C {lab_pin.sym} 1020 1830 0 0 {name=l196 sig_type=std_logic lab=rb3_9}
C {sg13g2_pr/rhigh.sym} 1360 1800 0 0 {name=RB3_9 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1770 0 0 {name=l197 sig_type=std_logic lab=rb3_9}
C {lab_pin.sym} 1360 1830 0 0 {name=l198 sig_type=std_logic lab=rb3_10}
C {sg13g2_pr/rhigh.sym} 1700 1800 0 0 {name=RB3_10 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1770 0 0 {name=l199 sig_type=std_logic lab=rb3_10}
C {lab_pin.sym} 1700 1830 0 0 {name=l200 sig_type=std_logic lab=rb3_11}
C {sg13g2_pr/rhigh.sym} 2040 1800 0 0 {name=RB3_11 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1770 0 0 {name=l201 sig_type=std_logic lab=rb3_11}
C {lab_pin.sym} 2040 1830 0 0 {name=l202 sig_type=std_logic lab=rb3_12}
C {sg13g2_pr/rhigh.sym} 2380 1800 0 0 {name=RB3_12 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 1770 0 0 {name=l203 sig_type=std_logic lab=rb3_12}
C {lab_pin.sym} 2380 1830 0 0 {name=l204 sig_type=std_logic lab=rb3_13}
C {sg13g2_pr/rhigh.sym} 0 2000 0 0 {name=RB3_13 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l205 sig_type=std_logic lab=rb3_13}
C {lab_pin.sym} 0 2030 0 0 {name=l206 sig_type=std_logic lab=rb3_14}
C {sg13g2_pr/rhigh.sym} 340 2000 0 0 {name=RB3_14 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1970 0 0 {name=l207 sig_type=std_logic lab=rb3_14}
C {lab_pin.sym} 340 2030 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 2000 0 0 {name=MP2A w=32u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1970 0 1 {name=l209 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 2000 0 0 {name=l210 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 2030 0 1 {name=l211 sig_type=std_logic lab=p2m}
C {lab_pin.sym} 700 2000 0 1 {name=l212 sig_type=std_logic lab=vdda}
T {two in series of 32u/4u: the w/l of 16u/4u in 256 um2, so that vbp's offset stays under 0.3 mV} 740 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 2000 0 0 {name=MP2B w=32u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1970 0 1 {name=l213 sig_type=std_logic lab=p2m}
C {lab_pin.sym} 1000 2000 0 0 {name=l214 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 2030 0 1 {name=l215 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1040 2000 0 1 {name=l216 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 2000 0 0 {name=MC2 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1970 0 1 {name=l217 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1340 2000 0 0 {name=l218 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 2030 0 1 {name=l219 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 2000 0 1 {name=l220 sig_type=std_logic lab=vdda}
T {cascode, diode taken at its drain} 1420 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2000 0 0 {name=MP1A w=64u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1970 0 1 {name=l221 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 2000 0 0 {name=l222 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 2030 0 1 {name=l223 sig_type=std_logic lab=p1m}
C {lab_pin.sym} 1720 2000 0 1 {name=l224 sig_type=std_logic lab=vdda}
T {twice mp2, for mr's branch} 1760 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 2000 0 0 {name=MP1B w=64u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1970 0 1 {name=l225 sig_type=std_logic lab=p1m}
C {lab_pin.sym} 2020 2000 0 0 {name=l226 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2060 2030 0 1 {name=l227 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2060 2000 0 1 {name=l228 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 2000 0 0 {name=MC1 w=32u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 1 {name=l229 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2360 2000 0 0 {name=l230 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2400 2030 0 1 {name=l231 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2400 2000 0 1 {name=l232 sig_type=std_logic lab=vdda}
T {twice mc2} 2440 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CP w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l233 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 2230 0 0 {name=l234 sig_type=std_logic lab=vbp}
T {holds vsg of the pmos units} 60 2240 0 0 0.2 0.2 {}
T {copies} 340 2110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 2200 0 0 {name=MPTA w=23u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 2170 0 1 {name=l235 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 2200 0 0 {name=l236 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 2230 0 1 {name=l237 sig_type=std_logic lab=ptm}
C {lab_pin.sym} 360 2200 0 1 {name=l238 sig_type=std_logic lab=vdda}
T {0.72 of mp2: tail unit at an eighth of 2 ics; two in series of 23u/4u, 184 um2} 400 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 2200 0 0 {name=MPTB w=23u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2170 0 1 {name=l239 sig_type=std_logic lab=ptm}
C {lab_pin.sym} 660 2200 0 0 {name=l240 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 2230 0 1 {name=l241 sig_type=std_logic lab=pt}
C {lab_pin.sym} 700 2200 0 1 {name=l242 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 2200 0 0 {name=MCT w=11.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 1 {name=l243 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1000 2200 0 0 {name=l244 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1040 2230 0 1 {name=l245 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1040 2200 0 1 {name=l246 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 2200 0 0 {name=MNT0 w=25u l=3.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2170 0 1 {name=l247 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1340 2200 0 0 {name=l248 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1380 2230 0 1 {name=l249 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 1380 2200 0 1 {name=l250 sig_type=std_logic lab=vss}
T {two in series of two tail units in parallel: a unit's w/l and density in four times its area, offset 0.55 mV} 1420 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2200 0 0 {name=MNT1 w=25u l=3.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2170 0 1 {name=l251 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 1680 2200 0 0 {name=l252 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1720 2230 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2200 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 2200 0 0 {name=CT w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2040 2170 0 0 {name=l255 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2040 2230 0 0 {name=l256 sig_type=std_logic lab=vss}
T {keeps column edges off vbt} 2100 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 2200 0 0 {name=MPN w=5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2170 0 1 {name=l257 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2360 2200 0 0 {name=l258 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2400 2230 0 1 {name=l259 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2400 2200 0 1 {name=l260 sig_type=std_logic lab=vdda}
T {1 ua at tt} 2440 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MCN w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l261 sig_type=std_logic lab=pn}
C {lab_pin.sym} -20 2400 0 0 {name=l262 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 2430 0 1 {name=l263 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2400 0 1 {name=l264 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 2400 0 0 {name=MNN w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2370 0 1 {name=l265 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 2400 0 0 {name=l266 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 2430 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2400 0 1 {name=l268 sig_type=std_logic lab=vss}
T {vbn reference for the comparator and 1x} 400 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 2400 0 0 {name=CN w=12u l=12u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 680 2370 0 0 {name=l269 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 2430 0 0 {name=l270 sig_type=std_logic lab=vss}
T {keeps column edges off vbn} 740 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 2400 0 0 {name=MNC w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 1 {name=l271 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1000 2400 0 0 {name=l272 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 2430 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 2400 0 1 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 2400 0 0 {name=MPC w=1u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2370 0 1 {name=l275 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 2400 0 0 {name=l276 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 2430 0 1 {name=l277 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 2400 0 1 {name=l278 sig_type=std_logic lab=vdda}
T {weak diode, room for the cascodes} 1420 2440 0 0 0.2 0.2 {}
T {start-up} 1700 2310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2400 0 0 {name=MS1 w=0.3u l=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2370 0 1 {name=l279 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 2400 0 0 {name=l280 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 2430 0 1 {name=l281 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1720 2400 0 1 {name=l282 sig_type=std_logic lab=vdda}
T {weak pull-up, tens of na} 1760 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 2400 0 0 {name=MS2 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2370 0 1 {name=l283 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2020 2400 0 0 {name=l284 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2060 2430 0 1 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 2400 0 1 {name=l286 sig_type=std_logic lab=vss}
T {beats MS1 at 3.6 v and -40 c} 2100 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 2400 0 0 {name=MS3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 1 {name=l287 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2360 2400 0 0 {name=l288 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2400 2430 0 1 {name=l289 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2400 2400 0 1 {name=l290 sig_type=std_logic lab=vss}
T {vbp into the core until its own copy on vbn pulls kick down} 2440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MS4 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l291 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 2600 0 0 {name=l292 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 2630 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l294 sig_type=std_logic lab=vss}
T {opens the cascodes, which vbn alone holds shut at zero current} 60 2640 0 0 0.2 0.2 {}
T {supply sense} 340 2510 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 340 2600 0 0 {name=RH w=0.5u l=12u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 2570 0 0 {name=l295 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 340 2630 0 0 {name=l296 sig_type=std_logic lab=sense_top}
T {hysteresis, shorted while ok} 400 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 2600 0 0 {name=MH w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2570 0 1 {name=l297 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 2600 0 0 {name=l298 sig_type=std_logic lab=okb}
C {lab_pin.sym} 700 2630 0 1 {name=l299 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 700 2600 0 1 {name=l300 sig_type=std_logic lab=vdda}
T {ron well below RH} 740 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1020 2600 0 0 {name=RA1 w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 2570 0 0 {name=l301 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 1020 2630 0 0 {name=l302 sig_type=std_logic lab=sense_a}
T {ratio 3/5 against vtap at 1.74 v} 1080 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1360 2600 0 0 {name=RA2 w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 2570 0 0 {name=l303 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 1360 2630 0 0 {name=l304 sig_type=std_logic lab=sense}
C {sg13g2_pr/rhigh.sym} 1700 2600 0 0 {name=RS1 w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 2570 0 0 {name=l305 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1700 2630 0 0 {name=l306 sig_type=std_logic lab=sense_b}
C {sg13g2_pr/rhigh.sym} 2040 2600 0 0 {name=RS2 w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 2570 0 0 {name=l307 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 2040 2630 0 0 {name=l308 sig_type=std_logic lab=sense_c}
C {sg13g2_pr/rhigh.sym} 2380 2600 0 0 {name=RS3 w=0.5u l=318.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 2570 0 0 {name=l309 sig_type=std_logic lab=sense_c}
C {lab_pin.sym} 2380 2630 0 0 {name=l310 sig_type=std_logic lab=vss}
T {3% long, centres the threshold} 2440 2640 0 0 0.2 0.2 {}
T {comparator, ok rises at 2.91 v and falls at 2.89 v} 0 2710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 0 0 {name=MT w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l311 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 2800 0 0 {name=l312 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2830 0 1 {name=l313 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l314 sig_type=std_logic lab=vss}
T {half of the vbn unit} 60 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 2800 0 0 {name=MA w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2770 0 1 {name=l315 sig_type=std_logic lab=fold}
C {lab_pin.sym} 320 2800 0 0 {name=l316 sig_type=std_logic lab=sense}
C {lab_pin.sym} 360 2830 0 1 {name=l317 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 2800 0 1 {name=l318 sig_type=std_logic lab=vss}
T {matched pair, 8 um2 each for offset} 400 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 2800 0 0 {name=MB w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2770 0 1 {name=l319 sig_type=std_logic lab=stage}
C {lab_pin.sym} 660 2800 0 0 {name=l320 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 700 2830 0 1 {name=l321 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 2800 0 1 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 2800 0 0 {name=ML1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2770 0 1 {name=l323 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 2800 0 0 {name=l324 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1040 2830 0 1 {name=l325 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1040 2800 0 1 {name=l326 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 2800 0 0 {name=ML2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2770 0 1 {name=l327 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 2800 0 0 {name=l328 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1380 2830 0 1 {name=l329 sig_type=std_logic lab=stage}
C {lab_pin.sym} 1380 2800 0 1 {name=l330 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2800 0 0 {name=MO w=8u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2770 0 1 {name=l331 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 2800 0 0 {name=l332 sig_type=std_logic lab=stage}
C {lab_pin.sym} 1720 2830 0 1 {name=l333 sig_type=std_logic lab=under}
C {lab_pin.sym} 1720 2800 0 1 {name=l334 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 2040 2800 0 0 {name=RK w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 2770 0 0 {name=l335 sig_type=std_logic lab=under}
C {lab_pin.sym} 2040 2830 0 0 {name=l336 sig_type=std_logic lab=vss}
T {load off the bias lines, no current while ok} 2100 2840 0 0 0.2 0.2 {}
T {ok gate} 2380 2710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 2800 0 0 {name=MQ1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2770 0 1 {name=l337 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2360 2800 0 0 {name=l338 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2400 2830 0 1 {name=l339 sig_type=std_logic lab=nor}
C {lab_pin.sym} 2400 2800 0 1 {name=l340 sig_type=std_logic lab=vdda}
T {small, drives one gate} 2440 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MQ2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l341 sig_type=std_logic lab=nor}
C {lab_pin.sym} -20 3000 0 0 {name=l342 sig_type=std_logic lab=under}
C {lab_pin.sym} 20 3030 0 1 {name=l343 sig_type=std_logic lab=nor2}
C {lab_pin.sym} 20 3000 0 1 {name=l344 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 3000 0 0 {name=MQ3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2970 0 1 {name=l345 sig_type=std_logic lab=ok}
C {lab_pin.sym} 320 3000 0 0 {name=l346 sig_type=std_logic lab=kick}
C {lab_pin.sym} 360 3030 0 1 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 3000 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 3000 0 0 {name=MQ4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2970 0 1 {name=l349 sig_type=std_logic lab=ok}
C {lab_pin.sym} 660 3000 0 0 {name=l350 sig_type=std_logic lab=under}
C {lab_pin.sym} 700 3030 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 3000 0 1 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 3000 0 0 {name=MI1 w=1u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2970 0 1 {name=l353 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 3000 0 0 {name=l354 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1040 3030 0 1 {name=l355 sig_type=std_logic lab=okb}
C {lab_pin.sym} 1040 3000 0 1 {name=l356 sig_type=std_logic lab=vdda}
T {drives MH only; long, so that its crowbar current on vdda stays small} 1080 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 3000 0 0 {name=MI2 w=0.5u l=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2970 0 1 {name=l357 sig_type=std_logic lab=okb}
C {lab_pin.sym} 1340 3000 0 0 {name=l358 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1380 3030 0 1 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 3000 0 1 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 3000 0 0 {name=MQ5 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2970 0 1 {name=l361 sig_type=std_logic lab=nor2}
C {lab_pin.sym} 1680 3000 0 0 {name=l362 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 1720 3030 0 1 {name=l363 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1720 3000 0 1 {name=l364 sig_type=std_logic lab=vdda}
T {third input: vref below its range} 1760 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 3000 0 0 {name=MQ6 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2970 0 1 {name=l365 sig_type=std_logic lab=ok}
C {lab_pin.sym} 2020 3000 0 0 {name=l366 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 2060 3030 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 3000 0 1 {name=l368 sig_type=std_logic lab=vss}
T {vref sense: vtap against two stacked vgs of the core current, loose but independent of both supplies} 2380 2910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 3000 0 0 {name=MPL w=5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2970 0 1 {name=l369 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2360 3000 0 0 {name=l370 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2400 3030 0 1 {name=l371 sig_type=std_logic lab=pl}
C {lab_pin.sym} 2400 3000 0 1 {name=l372 sig_type=std_logic lab=vdda}
T {as MPN, 0.8 ua at tt} 2440 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MCL w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l373 sig_type=std_logic lab=pl}
C {lab_pin.sym} -20 3200 0 0 {name=l374 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 3230 0 1 {name=l375 sig_type=std_logic lab=level}
C {lab_pin.sym} 20 3200 0 1 {name=l376 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 3200 0 0 {name=MDL w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 3170 0 1 {name=l377 sig_type=std_logic lab=level}
C {lab_pin.sym} 320 3200 0 0 {name=l378 sig_type=std_logic lab=level}
C {lab_pin.sym} 360 3230 0 1 {name=l379 sig_type=std_logic lab=qn}
C {lab_pin.sym} 360 3200 0 1 {name=l380 sig_type=std_logic lab=vss}
T {as MNN} 400 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 3200 0 0 {name=MDM w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 3170 0 1 {name=l381 sig_type=std_logic lab=qn}
C {lab_pin.sym} 660 3200 0 0 {name=l382 sig_type=std_logic lab=qn}
C {lab_pin.sym} 700 3230 0 1 {name=l383 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 3200 0 1 {name=l384 sig_type=std_logic lab=vss}
T {weak inversion; level at 1.45 v at tt and 1.23 to 1.66 v over the corners} 740 3240 0 0 0.2 0.2 {}
T {comparator, vref_low high while vtap lies below level, that is vref under 2.1 to 2.9 v} 1020 3110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 3200 0 0 {name=MTR w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 3170 0 1 {name=l385 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1000 3200 0 0 {name=l386 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 3230 0 1 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 3200 0 1 {name=l388 sig_type=std_logic lab=vss}
T {as MT} 1080 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 3200 0 0 {name=MAR w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3170 0 1 {name=l389 sig_type=std_logic lab=rfold}
C {lab_pin.sym} 1340 3200 0 0 {name=l390 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 1380 3230 0 1 {name=l391 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1380 3200 0 1 {name=l392 sig_type=std_logic lab=vss}
T {matched pair, as MA and MB} 1420 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 3200 0 0 {name=MBR w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 3170 0 1 {name=l393 sig_type=std_logic lab=rstage}
C {lab_pin.sym} 1680 3200 0 0 {name=l394 sig_type=std_logic lab=level}
C {lab_pin.sym} 1720 3230 0 1 {name=l395 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1720 3200 0 1 {name=l396 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 3200 0 0 {name=MLR1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 3170 0 1 {name=l397 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 3200 0 0 {name=l398 sig_type=std_logic lab=rfold}
C {lab_pin.sym} 2060 3230 0 1 {name=l399 sig_type=std_logic lab=rfold}
C {lab_pin.sym} 2060 3200 0 1 {name=l400 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 3200 0 0 {name=MLR2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 3170 0 1 {name=l401 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2360 3200 0 0 {name=l402 sig_type=std_logic lab=rfold}
C {lab_pin.sym} 2400 3230 0 1 {name=l403 sig_type=std_logic lab=rstage}
C {lab_pin.sym} 2400 3200 0 1 {name=l404 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3400 0 0 {name=MOR w=8u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l405 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 3400 0 0 {name=l406 sig_type=std_logic lab=rstage}
C {lab_pin.sym} 20 3430 0 1 {name=l407 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 20 3400 0 1 {name=l408 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 340 3400 0 0 {name=RKR w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 3370 0 0 {name=l409 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 340 3430 0 0 {name=l410 sig_type=std_logic lab=vss}
T {as RK: no current while vref is up} 400 3440 0 0 0.2 0.2 {}
