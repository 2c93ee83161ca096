v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=out_cg}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=line_s}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vbt}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=vbp}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=bal}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=balb}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=gain_hi}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=gain_hib}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=vdda}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=vss}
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
C {lab_pin.sym} 2060 -30 0 1 {name=l25 sig_type=std_logic lab=line_s}
C {lab_pin.sym} 2020 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 30 0 1 {name=l27 sig_type=std_logic lab=line_s}
C {lab_pin.sym} 2060 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {end dummy} 2100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 0 0 0 {name=MDUM1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l29 sig_type=std_logic lab=cg_mid}
C {lab_pin.sym} 2360 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 30 0 1 {name=l31 sig_type=std_logic lab=cg_mid}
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
