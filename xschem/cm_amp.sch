v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=vlr}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=vlr_ref}
C {opin.sym} -200 -360 0 0 {name=p3 lab=vcmfb}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=out_cs}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=out_cg}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=vbt}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=gain_hi}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=gain_hib}
C {iopin.sym} -200 -220 0 0 {name=p10 lab=vdda}
C {iopin.sym} -200 -200 0 0 {name=p11 lab=vss}
T {common-mode loop, proportional path on both loads} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MI1 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vlr_ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {cm pair} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MI2 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vlr}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 680 0 0 0 {name=RDEG w=1u l=700u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -30 0 0 {name=l9 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 680 30 0 0 {name=l10 sig_type=std_logic lab=cs2}
T {1 mohm: low proportional gain keeps 70 deg with mcg diode-connected; the trim removes the static error} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=MIT1 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l11 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1000 0 0 0 {name=l12 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1040 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {a tail unit each side, so the loads start at half the tail} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MIT2 w=12.5u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l15 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 1340 0 0 0 {name=l16 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1380 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MD1 w=5.7u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 0 0 0 {name=l20 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1720 30 0 1 {name=l21 sig_type=std_logic lab=cm1c}
C {lab_pin.sym} 1720 0 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {diode: each load mirrors it 2.8:1, 30% short of half the tail, so the trim always sources} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 0 0 0 {name=MD1C w=5.7u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l23 sig_type=std_logic lab=cm1c}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2060 30 0 1 {name=l25 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2060 0 0 1 {name=l26 sig_type=std_logic lab=vdda}
T {cascode: same vds as the load sources} 2100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 0 0 0 {name=MD2 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2360 0 0 0 {name=l28 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 2400 30 0 1 {name=l29 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 2400 0 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MCMOFF w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=l32 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 20 200 0 1 {name=l34 sig_type=std_logic lab=vdda}
T {1x: loads off} 60 240 0 0 0.2 0.2 {}
T {slow trim: integrates vlr against its tap onto both drain lines, so the loop has no static error} 340 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 200 0 0 {name=MJ1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l35 sig_type=std_logic lab=jd}
C {lab_pin.sym} 320 200 0 0 {name=l36 sig_type=std_logic lab=vlr}
C {lab_pin.sym} 360 230 0 1 {name=l37 sig_type=std_logic lab=js}
C {lab_pin.sym} 360 200 0 1 {name=l38 sig_type=std_logic lab=vss}
T {trim pair} 400 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 200 0 0 {name=MJ2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l39 sig_type=std_logic lab=integ}
C {lab_pin.sym} 660 200 0 0 {name=l40 sig_type=std_logic lab=vlr_ref}
C {lab_pin.sym} 700 230 0 1 {name=l41 sig_type=std_logic lab=js}
C {lab_pin.sym} 700 200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 200 0 0 {name=MJT w=0.3u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l43 sig_type=std_logic lab=js}
C {lab_pin.sym} 1000 200 0 0 {name=l44 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1040 230 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {1.5 na: integrator zero far below the loop's crossover} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 200 0 0 {name=MJ3 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 170 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 200 0 0 {name=l48 sig_type=std_logic lab=jd}
C {lab_pin.sym} 1380 230 0 1 {name=l49 sig_type=std_logic lab=jd}
C {lab_pin.sym} 1380 200 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 200 0 0 {name=MJ4 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 200 0 0 {name=l52 sig_type=std_logic lab=jd}
C {lab_pin.sym} 1720 230 0 1 {name=l53 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1720 200 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 2040 200 0 0 {name=CY w=32u l=32u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2040 170 0 0 {name=l55 sig_type=std_logic lab=trim}
C {lab_pin.sym} 2040 230 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {1.5 pF integrator} 2100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 200 0 0 {name=MXS w=3u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2360 200 0 0 {name=l58 sig_type=std_logic lab=trim}
C {lab_pin.sym} 2400 230 0 1 {name=l59 sig_type=std_logic lab=out_cs}
C {lab_pin.sym} 2400 200 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {trim current into each drain line, up to 60% of its load} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MXG w=3u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l62 sig_type=std_logic lab=trim}
C {lab_pin.sym} 20 430 0 1 {name=l63 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} 20 400 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 400 0 0 {name=MHN w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l65 sig_type=std_logic lab=integ}
C {lab_pin.sym} 320 400 0 0 {name=l66 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 360 430 0 1 {name=l67 sig_type=std_logic lab=trim}
C {lab_pin.sym} 360 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {1x: the trim holds its 10x level} 400 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 400 0 0 {name=MHP w=0.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l69 sig_type=std_logic lab=trim}
C {lab_pin.sym} 660 400 0 0 {name=l70 sig_type=std_logic lab=gain_hib}
C {lab_pin.sym} 700 430 0 1 {name=l71 sig_type=std_logic lab=integ}
C {lab_pin.sym} 700 400 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {trim rests on a replica through a pseudo-resistor: fast from power-up, gigaohms near the residual} 1020 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 400 0 0 {name=MXR w=3u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 400 0 0 {name=l74 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1040 430 0 1 {name=l75 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1040 400 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {replica of the trim devices} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 400 0 0 {name=MRT w=15u l=3.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l77 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1340 400 0 0 {name=l78 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1380 430 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {1.2 tail units: the trim's share of one load} 1420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 400 0 0 {name=MRA w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l81 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1680 400 0 0 {name=l82 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1720 430 0 1 {name=l83 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1720 400 0 1 {name=l84 sig_type=std_logic lab=trim}
T {pseudo-resistor} 1760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 400 0 0 {name=MRB w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 370 0 1 {name=l85 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2020 400 0 0 {name=l86 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2060 430 0 1 {name=l87 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2060 400 0 1 {name=l88 sig_type=std_logic lab=preset}
