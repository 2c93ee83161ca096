v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=out_cg}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=out_cs}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=line_s}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=vlr}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vlr_ref}
C {opin.sym} -200 -300 0 0 {name=p6 lab=vcmfb}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=vbt}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=vbp}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=bal}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=balb}
C {ipin.sym} -200 -180 0 0 {name=p12 lab=gain_hi}
C {ipin.sym} -200 -160 0 0 {name=p13 lab=gain_hib}
C {iopin.sym} -200 -140 0 0 {name=p14 lab=vdda}
C {iopin.sym} -200 -120 0 0 {name=p15 lab=vss}
T {mcg, 6 in series of 6u/1u: mcs's w/l and current in 36 times its area} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MCG0 w=6u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=cg_mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1 um units keep mcs's short-channel gm} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MCG1 w=6u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=c1}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vg}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=c2}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MCG2 w=6u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=c2}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=vg}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=c3}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=MCG3 w=6u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1040 30 0 1 {name=l15 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MCG4 w=6u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1380 30 0 1 {name=l19 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1380 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MCG5 w=6u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 sig_type=std_logic lab=c5}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1720 30 0 1 {name=l23 sig_type=std_logic lab=line_s}
C {lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 0 0 0 {name=MDUM0 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {end dummy} 2100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 0 0 0 {name=MDUM1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {end dummy} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MCAS w=12u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=casc_g}
C {lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=cg_mid}
C {lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {drain cascode, mcg's vds independent of the fd level} 60 240 0 0 0.2 0.2 {}
T {cascode gate follows line_s} 340 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 200 0 0 {name=MSI w=11.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 200 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 230 0 1 {name=l39 sig_type=std_logic lab=casc_g}
C {lab_pin.sym} 360 200 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {a tail unit's current} 400 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 200 0 0 {name=MREP w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l41 sig_type=std_logic lab=casc_g}
C {lab_pin.sym} 660 200 0 0 {name=l42 sig_type=std_logic lab=casc_g}
C {lab_pin.sym} 700 230 0 1 {name=l43 sig_type=std_logic lab=shift}
C {lab_pin.sym} 700 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {replica of the cascode's vgs} 740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1020 200 0 0 {name=RSH w=1u l=150u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1020 230 0 0 {name=l46 sig_type=std_logic lab=line_s}
T {i r tracks mcg's vdsat: 0.38 v at tt, 0.21 v at slow_cold} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 200 0 0 {name=MSS w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 170 0 1 {name=l47 sig_type=std_logic lab=line_s}
C {lab_pin.sym} 1340 200 0 0 {name=l48 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1380 230 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 200 0 1 {name=l50 sig_type=std_logic lab=vss}
T {takes the shift current back out of line_s} 1420 240 0 0 0.2 0.2 {}
T {balance and hold} 1700 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 0 {name=MBALN w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l51 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} 1680 200 0 0 {name=l52 sig_type=std_logic lab=bal}
C {lab_pin.sym} 1720 230 0 1 {name=l53 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1720 200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {balance: small, little charge on vg} 1760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 200 0 0 {name=MBALP w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 170 0 1 {name=l55 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2020 200 0 0 {name=l56 sig_type=std_logic lab=balb}
C {lab_pin.sym} 2060 230 0 1 {name=l57 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} 2060 200 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 2380 200 0 0 {name=CH w=32u l=32u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2380 170 0 0 {name=l59 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2380 230 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1.5 pF hold, 14 times mcg's cgs} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MOFF w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l61 sig_type=std_logic lab=vg}
C {lab_pin.sym} -20 400 0 0 {name=l62 sig_type=std_logic lab=gain_hib}
C {lab_pin.sym} 20 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1x: mcg off} 60 440 0 0 0.2 0.2 {}
T {tail, 8 units at a sixteenth of mcs's density, 320 um2} 340 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 400 0 0 {name=MT0 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 400 0 0 {name=l66 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 360 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {vdsat near 0.12 v, in saturation at fast_hot} 400 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 400 0 0 {name=MT1 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 400 0 0 {name=l70 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 700 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 400 0 0 {name=MT2 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 400 0 0 {name=l74 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1040 430 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 400 0 0 {name=MT3 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1340 400 0 0 {name=l78 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1380 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 400 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=MT4 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1680 400 0 0 {name=l82 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1720 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 400 0 0 {name=MT5 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 370 0 1 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 400 0 0 {name=l86 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2060 430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 400 0 0 {name=MT6 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l89 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2360 400 0 0 {name=l90 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2400 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MT7 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l94 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 20 630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 600 0 0 {name=MTON w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 1 {name=l97 sig_type=std_logic lab=line_s}
C {lab_pin.sym} 320 600 0 0 {name=l98 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 360 630 0 1 {name=l99 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {10x: tail into line_s, 10 mv drop} 400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 600 0 0 {name=MTOFF w=10u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 600 0 0 {name=l102 sig_type=std_logic lab=gain_hib}
C {lab_pin.sym} 700 630 0 1 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 700 600 0 1 {name=l104 sig_type=std_logic lab=vss}
T {1x: tail current steered to vdda, vbt never moves} 740 640 0 0 0.2 0.2 {}
T {common-mode loop, proportional path on both loads} 1020 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 600 0 0 {name=MI1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l105 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1000 600 0 0 {name=l106 sig_type=std_logic lab=vlr_ref}
C {lab_pin.sym} 1040 630 0 1 {name=l107 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1040 600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {cm pair} 1080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 600 0 0 {name=MI2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 570 0 1 {name=l109 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 1340 600 0 0 {name=l110 sig_type=std_logic lab=vlr}
C {lab_pin.sym} 1380 630 0 1 {name=l111 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 1380 600 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1700 600 0 0 {name=RDEG w=1u l=700u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 570 0 0 {name=l113 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1700 630 0 0 {name=l114 sig_type=std_logic lab=cs2}
T {1 mohm: low proportional gain keeps 70 deg with mcg diode-connected; the trim removes the static error} 1760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 600 0 0 {name=MIT1 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 570 0 1 {name=l115 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 2020 600 0 0 {name=l116 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2060 630 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 600 0 1 {name=l118 sig_type=std_logic lab=vss}
T {a tail unit each side, so the loads start at half the tail} 2100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 600 0 0 {name=MIT2 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l119 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 2360 600 0 0 {name=l120 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2400 630 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 600 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MD1 w=5.7u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l123 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 800 0 0 {name=l124 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 830 0 1 {name=l125 sig_type=std_logic lab=cm1c}
C {lab_pin.sym} 20 800 0 1 {name=l126 sig_type=std_logic lab=vdda}
T {diode: each load mirrors it 2.8:1, 30% short of half the tail, so the trim always sources} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 800 0 0 {name=MD1C w=5.7u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=l127 sig_type=std_logic lab=cm1c}
C {lab_pin.sym} 320 800 0 0 {name=l128 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 360 830 0 1 {name=l129 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 360 800 0 1 {name=l130 sig_type=std_logic lab=vdda}
T {cascode: same vds as the load sources} 400 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 800 0 0 {name=MD2 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l131 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 800 0 0 {name=l132 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 700 830 0 1 {name=l133 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 700 800 0 1 {name=l134 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 800 0 0 {name=MCMOFF w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 770 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 800 0 0 {name=l136 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 1040 830 0 1 {name=l137 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1040 800 0 1 {name=l138 sig_type=std_logic lab=vdda}
T {1x: loads off} 1080 840 0 0 0.2 0.2 {}
T {slow trim: integrates vlr against its tap onto both drain lines, so the loop has no static error} 1360 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 800 0 0 {name=MJ1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 770 0 1 {name=l139 sig_type=std_logic lab=jd}
C {lab_pin.sym} 1340 800 0 0 {name=l140 sig_type=std_logic lab=vlr}
C {lab_pin.sym} 1380 830 0 1 {name=l141 sig_type=std_logic lab=js}
C {lab_pin.sym} 1380 800 0 1 {name=l142 sig_type=std_logic lab=vss}
T {trim pair} 1420 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 800 0 0 {name=MJ2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l143 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1680 800 0 0 {name=l144 sig_type=std_logic lab=vlr_ref}
C {lab_pin.sym} 1720 830 0 1 {name=l145 sig_type=std_logic lab=js}
C {lab_pin.sym} 1720 800 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 800 0 0 {name=MJT w=0.3u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 770 0 1 {name=l147 sig_type=std_logic lab=js}
C {lab_pin.sym} 2020 800 0 0 {name=l148 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2060 830 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 800 0 1 {name=l150 sig_type=std_logic lab=vss}
T {1.5 na: integrator zero far below the loop's crossover} 2100 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 800 0 0 {name=MJ3 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 770 0 1 {name=l151 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2360 800 0 0 {name=l152 sig_type=std_logic lab=jd}
C {lab_pin.sym} 2400 830 0 1 {name=l153 sig_type=std_logic lab=jd}
C {lab_pin.sym} 2400 800 0 1 {name=l154 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MJ4 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l155 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l156 sig_type=std_logic lab=jd}
C {lab_pin.sym} 20 1030 0 1 {name=l157 sig_type=std_logic lab=integ}
C {lab_pin.sym} 20 1000 0 1 {name=l158 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 340 1000 0 0 {name=CY w=32u l=32u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 340 970 0 0 {name=l159 sig_type=std_logic lab=trim}
C {lab_pin.sym} 340 1030 0 0 {name=l160 sig_type=std_logic lab=vdda}
T {1.5 pF integrator} 400 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1000 0 0 {name=MXS w=3u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l161 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 660 1000 0 0 {name=l162 sig_type=std_logic lab=trim}
C {lab_pin.sym} 700 1030 0 1 {name=l163 sig_type=std_logic lab=out_cs}
C {lab_pin.sym} 700 1000 0 1 {name=l164 sig_type=std_logic lab=vdda}
T {trim current into each drain line, up to 60% of its load} 740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1000 0 0 {name=MXG w=3u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l165 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 1000 0 0 {name=l166 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1040 1030 0 1 {name=l167 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} 1040 1000 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1000 0 0 {name=MHN w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 970 0 1 {name=l169 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1340 1000 0 0 {name=l170 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 1380 1030 0 1 {name=l171 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1380 1000 0 1 {name=l172 sig_type=std_logic lab=vss}
T {1x: the trim holds its 10x level} 1420 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1000 0 0 {name=MHP w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l173 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1680 1000 0 0 {name=l174 sig_type=std_logic lab=gain_hib}
C {lab_pin.sym} 1720 1030 0 1 {name=l175 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1720 1000 0 1 {name=l176 sig_type=std_logic lab=vdda}
T {trim rests on a replica through a pseudo-resistor: fast from power-up, gigaohms near the residual} 2040 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1000 0 0 {name=MXR w=3u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 970 0 1 {name=l177 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 1000 0 0 {name=l178 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2060 1030 0 1 {name=l179 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2060 1000 0 1 {name=l180 sig_type=std_logic lab=vdda}
T {replica of the trim devices} 2100 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1000 0 0 {name=MRT w=15u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 970 0 1 {name=l181 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2360 1000 0 0 {name=l182 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2400 1030 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1000 0 1 {name=l184 sig_type=std_logic lab=vss}
T {1.2 tail units: the trim's share of one load} 2440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MRA w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l185 sig_type=std_logic lab=trim}
C {lab_pin.sym} -20 1200 0 0 {name=l186 sig_type=std_logic lab=pr}
C {lab_pin.sym} 20 1230 0 1 {name=l187 sig_type=std_logic lab=pr}
C {lab_pin.sym} 20 1200 0 1 {name=l188 sig_type=std_logic lab=trim}
T {pseudo-resistor} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1200 0 0 {name=MRB w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1170 0 1 {name=l189 sig_type=std_logic lab=preset}
C {lab_pin.sym} 320 1200 0 0 {name=l190 sig_type=std_logic lab=pr}
C {lab_pin.sym} 360 1230 0 1 {name=l191 sig_type=std_logic lab=pr}
C {lab_pin.sym} 360 1200 0 1 {name=l192 sig_type=std_logic lab=preset}
