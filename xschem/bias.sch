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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR0 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {11 in series of 4u/1u: w/l 0.36 at mcs's density, 44 um2; deeper stacks stall the operating point} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MR1 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=a2}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MR2 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=a2}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=g1}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=a3}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=MR3 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1040 30 0 1 {name=l15 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MR4 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1380 30 0 1 {name=l19 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1380 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MR5 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1720 30 0 1 {name=l23 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 0 0 0 {name=MR6 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l25 sig_type=std_logic lab=a6}
C {lab_pin.sym} 2020 0 0 0 {name=l26 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2060 30 0 1 {name=l27 sig_type=std_logic lab=a7}
C {lab_pin.sym} 2060 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 0 0 0 {name=MR7 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l29 sig_type=std_logic lab=a7}
C {lab_pin.sym} 2360 0 0 0 {name=l30 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2400 30 0 1 {name=l31 sig_type=std_logic lab=a8}
C {lab_pin.sym} 2400 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MR8 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=a8}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=a9}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 200 0 0 {name=MR9 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l37 sig_type=std_logic lab=a9}
C {lab_pin.sym} 320 200 0 0 {name=l38 sig_type=std_logic lab=g1}
C {lab_pin.sym} 360 230 0 1 {name=l39 sig_type=std_logic lab=a10}
C {lab_pin.sym} 360 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 200 0 0 {name=MR10 w=4u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l41 sig_type=std_logic lab=a10}
C {lab_pin.sym} 660 200 0 0 {name=l42 sig_type=std_logic lab=g1}
C {lab_pin.sym} 700 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 200 0 0 {name=MK0 w=16u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l45 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 200 0 0 {name=l46 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1040 230 0 1 {name=l47 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1040 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {k = 4, same units} 1080 240 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rhigh.sym} 2040 400 0 0 {name=RB00 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 370 0 0 {name=l89 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2040 430 0 0 {name=l90 sig_type=std_logic lab=rb0_1}
T {rb: 16 load units, 8 in series twice, 4 units} 2100 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2380 400 0 0 {name=RB01 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 370 0 0 {name=l91 sig_type=std_logic lab=rb0_1}
C {lab_pin.sym} 2380 430 0 0 {name=l92 sig_type=std_logic lab=rb0_2}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RB02 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l93 sig_type=std_logic lab=rb0_2}
C {lab_pin.sym} 0 630 0 0 {name=l94 sig_type=std_logic lab=rb0_3}
C {sg13g2_pr/rhigh.sym} 340 600 0 0 {name=RB03 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 570 0 0 {name=l95 sig_type=std_logic lab=rb0_3}
C {lab_pin.sym} 340 630 0 0 {name=l96 sig_type=std_logic lab=rb0_4}
C {sg13g2_pr/rhigh.sym} 680 600 0 0 {name=RB04 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 570 0 0 {name=l97 sig_type=std_logic lab=rb0_4}
C {lab_pin.sym} 680 630 0 0 {name=l98 sig_type=std_logic lab=rb0_5}
C {sg13g2_pr/rhigh.sym} 1020 600 0 0 {name=RB05 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 570 0 0 {name=l99 sig_type=std_logic lab=rb0_5}
C {lab_pin.sym} 1020 630 0 0 {name=l100 sig_type=std_logic lab=rb0_6}
C {sg13g2_pr/rhigh.sym} 1360 600 0 0 {name=RB06 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 570 0 0 {name=l101 sig_type=std_logic lab=rb0_6}
C {lab_pin.sym} 1360 630 0 0 {name=l102 sig_type=std_logic lab=rb0_7}
C {sg13g2_pr/rhigh.sym} 1700 600 0 0 {name=RB07 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 570 0 0 {name=l103 sig_type=std_logic lab=rb0_7}
C {lab_pin.sym} 1700 630 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2040 600 0 0 {name=RB10 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 570 0 0 {name=l105 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2040 630 0 0 {name=l106 sig_type=std_logic lab=rb1_1}
C {sg13g2_pr/rhigh.sym} 2380 600 0 0 {name=RB11 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 570 0 0 {name=l107 sig_type=std_logic lab=rb1_1}
C {lab_pin.sym} 2380 630 0 0 {name=l108 sig_type=std_logic lab=rb1_2}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RB12 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l109 sig_type=std_logic lab=rb1_2}
C {lab_pin.sym} 0 830 0 0 {name=l110 sig_type=std_logic lab=rb1_3}
C {sg13g2_pr/rhigh.sym} 340 800 0 0 {name=RB13 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 770 0 0 {name=l111 sig_type=std_logic lab=rb1_3}
C {lab_pin.sym} 340 830 0 0 {name=l112 sig_type=std_logic lab=rb1_4}
C {sg13g2_pr/rhigh.sym} 680 800 0 0 {name=RB14 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 770 0 0 {name=l113 sig_type=std_logic lab=rb1_4}
C {lab_pin.sym} 680 830 0 0 {name=l114 sig_type=std_logic lab=rb1_5}
C {sg13g2_pr/rhigh.sym} 1020 800 0 0 {name=RB15 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 770 0 0 {name=l115 sig_type=std_logic lab=rb1_5}
C {lab_pin.sym} 1020 830 0 0 {name=l116 sig_type=std_logic lab=rb1_6}
C {sg13g2_pr/rhigh.sym} 1360 800 0 0 {name=RB16 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 770 0 0 {name=l117 sig_type=std_logic lab=rb1_6}
C {lab_pin.sym} 1360 830 0 0 {name=l118 sig_type=std_logic lab=rb1_7}
C {sg13g2_pr/rhigh.sym} 1700 800 0 0 {name=RB17 w=1u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 770 0 0 {name=l119 sig_type=std_logic lab=rb1_7}
C {lab_pin.sym} 1700 830 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 800 0 0 {name=MP2 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 770 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 800 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2060 830 0 1 {name=l123 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2060 800 0 1 {name=l124 sig_type=std_logic lab=vdda}
T {64 um2 each, mirror within 0.4%} 2100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 800 0 0 {name=MC2 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 770 0 1 {name=l125 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2360 800 0 0 {name=l126 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2400 830 0 1 {name=l127 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2400 800 0 1 {name=l128 sig_type=std_logic lab=vdda}
T {cascode, diode taken at its drain} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MP1 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l129 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l130 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1030 0 1 {name=l131 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 1000 0 1 {name=l132 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1000 0 0 {name=MC1 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 970 0 1 {name=l133 sig_type=std_logic lab=p1}
C {lab_pin.sym} 320 1000 0 0 {name=l134 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 360 1030 0 1 {name=l135 sig_type=std_logic lab=g1}
C {lab_pin.sym} 360 1000 0 1 {name=l136 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 680 1000 0 0 {name=CP w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 680 970 0 0 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 1030 0 0 {name=l138 sig_type=std_logic lab=vbp}
T {holds vsg of the pmos units} 740 1040 0 0 0.2 0.2 {}
T {copies} 1020 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1000 0 0 {name=MPT w=11.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l139 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 1000 0 0 {name=l140 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1040 1030 0 1 {name=l141 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1040 1000 0 1 {name=l142 sig_type=std_logic lab=vdda}
T {0.72 of the core: tail unit at an eighth of 2 ics} 1080 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1000 0 0 {name=MCT w=11.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 970 0 1 {name=l143 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1340 1000 0 0 {name=l144 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 1030 0 1 {name=l145 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1380 1000 0 1 {name=l146 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1000 0 0 {name=MNT w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l147 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1680 1000 0 0 {name=l148 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1720 1030 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1000 0 1 {name=l150 sig_type=std_logic lab=vss}
T {tail unit, a sixteenth of mcs's density} 1760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2040 1000 0 0 {name=CT w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2040 970 0 0 {name=l151 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2040 1030 0 0 {name=l152 sig_type=std_logic lab=vss}
T {keeps column edges off vbt} 2100 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 1000 0 0 {name=MPN w=5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 970 0 1 {name=l153 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2360 1000 0 0 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2400 1030 0 1 {name=l155 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2400 1000 0 1 {name=l156 sig_type=std_logic lab=vdda}
T {1 ua at tt} 2440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MCN w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l157 sig_type=std_logic lab=pn}
C {lab_pin.sym} -20 1200 0 0 {name=l158 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 1230 0 1 {name=l159 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1200 0 1 {name=l160 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1200 0 0 {name=MNN w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1170 0 1 {name=l161 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 1200 0 0 {name=l162 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 1230 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1200 0 1 {name=l164 sig_type=std_logic lab=vss}
T {vbn reference for the comparator and 1x} 400 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 1200 0 0 {name=CN w=12u l=12u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 680 1170 0 0 {name=l165 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 1230 0 0 {name=l166 sig_type=std_logic lab=vss}
T {keeps column edges off vbn} 740 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1200 0 0 {name=MNC w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l167 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1000 1200 0 0 {name=l168 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 1230 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1200 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1200 0 0 {name=MPC w=1u l=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1170 0 1 {name=l171 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 1200 0 0 {name=l172 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 1230 0 1 {name=l173 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1380 1200 0 1 {name=l174 sig_type=std_logic lab=vdda}
T {weak diode, room for the cascodes} 1420 1240 0 0 0.2 0.2 {}
T {start-up} 1700 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1200 0 0 {name=MS1 w=0.3u l=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l175 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 1200 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1230 0 1 {name=l177 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1720 1200 0 1 {name=l178 sig_type=std_logic lab=vdda}
T {weak pull-up, tens of na} 1760 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1200 0 0 {name=MS2 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1170 0 1 {name=l179 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2020 1200 0 0 {name=l180 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2060 1230 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 1200 0 1 {name=l182 sig_type=std_logic lab=vss}
T {beats MS1 at 3.6 v and -40 c} 2100 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1200 0 0 {name=MS3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 1 {name=l183 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2360 1200 0 0 {name=l184 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2400 1230 0 1 {name=l185 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2400 1200 0 1 {name=l186 sig_type=std_logic lab=vss}
T {vbp into vbn until kick falls, which also opens the cascodes} 2440 1240 0 0 0.2 0.2 {}
T {supply sense} 0 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1400 0 0 {name=RH w=0.5u l=12u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l187 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 1430 0 0 {name=l188 sig_type=std_logic lab=sense_top}
T {hysteresis, shorted while ok} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1400 0 0 {name=MH w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1370 0 1 {name=l189 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 1400 0 0 {name=l190 sig_type=std_logic lab=okb}
C {lab_pin.sym} 360 1430 0 1 {name=l191 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 360 1400 0 1 {name=l192 sig_type=std_logic lab=vdda}
T {ron well below RH} 400 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 680 1400 0 0 {name=RA1 w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1370 0 0 {name=l193 sig_type=std_logic lab=sense_top}
C {lab_pin.sym} 680 1430 0 0 {name=l194 sig_type=std_logic lab=sense_a}
T {ratio 3/5 against vtap at 1.74 v} 740 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1020 1400 0 0 {name=RA2 w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1370 0 0 {name=l195 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 1020 1430 0 0 {name=l196 sig_type=std_logic lab=sense}
C {sg13g2_pr/rhigh.sym} 1360 1400 0 0 {name=RS1 w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1370 0 0 {name=l197 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1360 1430 0 0 {name=l198 sig_type=std_logic lab=sense_b}
C {sg13g2_pr/rhigh.sym} 1700 1400 0 0 {name=RS2 w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1370 0 0 {name=l199 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1700 1430 0 0 {name=l200 sig_type=std_logic lab=sense_c}
C {sg13g2_pr/rhigh.sym} 2040 1400 0 0 {name=RS3 w=0.5u l=318.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1370 0 0 {name=l201 sig_type=std_logic lab=sense_c}
C {lab_pin.sym} 2040 1430 0 0 {name=l202 sig_type=std_logic lab=vss}
T {3% long, centres the threshold} 2100 1440 0 0 0.2 0.2 {}
T {comparator, ok rises at 2.91 v and falls at 2.89 v} 2380 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1400 0 0 {name=MT w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 1 {name=l203 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2360 1400 0 0 {name=l204 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2400 1430 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1400 0 1 {name=l206 sig_type=std_logic lab=vss}
T {half of the vbn unit} 2440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MA w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l207 sig_type=std_logic lab=fold}
C {lab_pin.sym} -20 1600 0 0 {name=l208 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 1630 0 1 {name=l209 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1600 0 1 {name=l210 sig_type=std_logic lab=vss}
T {matched pair, 8 um2 each for offset} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1600 0 0 {name=MB w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1570 0 1 {name=l211 sig_type=std_logic lab=stage}
C {lab_pin.sym} 320 1600 0 0 {name=l212 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 360 1630 0 1 {name=l213 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 1600 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1600 0 0 {name=ML1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1570 0 1 {name=l215 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 1600 0 0 {name=l216 sig_type=std_logic lab=fold}
C {lab_pin.sym} 700 1630 0 1 {name=l217 sig_type=std_logic lab=fold}
C {lab_pin.sym} 700 1600 0 1 {name=l218 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1600 0 0 {name=ML2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 1 {name=l219 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 1600 0 0 {name=l220 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1040 1630 0 1 {name=l221 sig_type=std_logic lab=stage}
C {lab_pin.sym} 1040 1600 0 1 {name=l222 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1600 0 0 {name=MO w=8u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1570 0 1 {name=l223 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 1600 0 0 {name=l224 sig_type=std_logic lab=stage}
C {lab_pin.sym} 1380 1630 0 1 {name=l225 sig_type=std_logic lab=under}
C {lab_pin.sym} 1380 1600 0 1 {name=l226 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rhigh.sym} 1700 1600 0 0 {name=RK w=0.5u l=308.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1570 0 0 {name=l227 sig_type=std_logic lab=under}
C {lab_pin.sym} 1700 1630 0 0 {name=l228 sig_type=std_logic lab=vss}
T {load off the bias lines, no current while ok} 1760 1640 0 0 0.2 0.2 {}
T {ok gate} 2040 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1600 0 0 {name=MQ1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1570 0 1 {name=l229 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 1600 0 0 {name=l230 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2060 1630 0 1 {name=l231 sig_type=std_logic lab=nor}
C {lab_pin.sym} 2060 1600 0 1 {name=l232 sig_type=std_logic lab=vdda}
T {small, drives one gate} 2100 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 1600 0 0 {name=MQ2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l233 sig_type=std_logic lab=nor}
C {lab_pin.sym} 2360 1600 0 0 {name=l234 sig_type=std_logic lab=under}
C {lab_pin.sym} 2400 1630 0 1 {name=l235 sig_type=std_logic lab=ok}
C {lab_pin.sym} 2400 1600 0 1 {name=l236 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MQ3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l237 sig_type=std_logic lab=ok}
C {lab_pin.sym} -20 1800 0 0 {name=l238 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 1830 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1800 0 0 {name=MQ4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1770 0 1 {name=l241 sig_type=std_logic lab=ok}
C {lab_pin.sym} 320 1800 0 0 {name=l242 sig_type=std_logic lab=under}
C {lab_pin.sym} 360 1830 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1800 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1800 0 0 {name=MI1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1770 0 1 {name=l245 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 1800 0 0 {name=l246 sig_type=std_logic lab=ok}
C {lab_pin.sym} 700 1830 0 1 {name=l247 sig_type=std_logic lab=okb}
C {lab_pin.sym} 700 1800 0 1 {name=l248 sig_type=std_logic lab=vdda}
T {drives MH only} 740 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1800 0 0 {name=MI2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 1 {name=l249 sig_type=std_logic lab=okb}
C {lab_pin.sym} 1000 1800 0 0 {name=l250 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1040 1830 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1800 0 1 {name=l252 sig_type=std_logic lab=vss}
