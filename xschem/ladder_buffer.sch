v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=rd_tap}
C {opin.sym} -300 -220 0 0 {name=p2 lab=rd}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=ref_tap}
C {opin.sym} -300 -180 0 0 {name=p4 lab=ref}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=vref}
C {iopin.sym} -300 -140 0 0 {name=p6 lab=vdda}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vss}
T {reference current} -60 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RREF w=0.5e-6 l=2780e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=nb}
T {9 mohm, 0.25 ua at tt from the 3.0 v reference} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 200 0 0 {name=l4 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l6 sig_type=std_logic lab=vss}
T {nmos unit, long for ro} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNP l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l10 sig_type=std_logic lab=vss}
T {one unit into the pmos diode} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNQ l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l11 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 600 0 0 {name=l12 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l14 sig_type=std_logic lab=vss}
T {half unit into the cascode bias} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 800 0 0 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 830 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 800 0 1 {name=l18 sig_type=std_logic lab=vdda}
T {pmos unit} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPC l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l20 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 1030 0 1 {name=l21 sig_type=std_logic lab=cp}
C {lab_pin.sym} 20 1000 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {dense diode: 0.3 v left across the sources} 60 1040 0 0 0.2 0.2 {}
T {rd buffer, input pair} 420 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MTrd l=4u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l23 sig_type=std_logic lab=trd}
C {lab_pin.sym} 460 0 0 0 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {six units, 1.5 ua: 1 us settling at slow_cold} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MIrd l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l27 sig_type=std_logic lab=frd}
C {lab_pin.sym} 460 200 0 0 {name=l28 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 500 230 0 1 {name=l29 sig_type=std_logic lab=trd}
C {lab_pin.sym} 500 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {weak inversion for gm per ua} 540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=MFrd l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l31 sig_type=std_logic lab=grd}
C {lab_pin.sym} 460 400 0 0 {name=l32 sig_type=std_logic lab=rd}
C {lab_pin.sym} 500 430 0 1 {name=l33 sig_type=std_logic lab=trd}
C {lab_pin.sym} 500 400 0 1 {name=l34 sig_type=std_logic lab=vss}
T {matches the input device} 540 440 0 0 0.2 0.2 {}
T {rd buffer, folded cascode} 900 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPrd l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 940 0 0 0 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 30 0 1 {name=l37 sig_type=std_logic lab=frd}
C {lab_pin.sym} 980 0 0 1 {name=l38 sig_type=std_logic lab=vdda}
T {four units, 1 ua: 0.25 ua folded} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MQrd l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 940 200 0 0 {name=l40 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 230 0 1 {name=l41 sig_type=std_logic lab=grd}
C {lab_pin.sym} 980 200 0 1 {name=l42 sig_type=std_logic lab=vdda}
T {matches the other source} 1020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=MCrd l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l43 sig_type=std_logic lab=frd}
C {lab_pin.sym} 940 400 0 0 {name=l44 sig_type=std_logic lab=cp}
C {lab_pin.sym} 980 430 0 1 {name=l45 sig_type=std_logic lab=drd}
C {lab_pin.sym} 980 400 0 1 {name=l46 sig_type=std_logic lab=vdda}
T {cascode at the unit density} 1020 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MDrd l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l47 sig_type=std_logic lab=grd}
C {lab_pin.sym} 940 600 0 0 {name=l48 sig_type=std_logic lab=cp}
C {lab_pin.sym} 980 630 0 1 {name=l49 sig_type=std_logic lab=rd}
C {lab_pin.sym} 980 600 0 1 {name=l50 sig_type=std_logic lab=vdda}
T {matches the other cascode} 1020 640 0 0 0.2 0.2 {}
T {rd buffer, cascoded mirror} 1380 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MKrd l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l51 sig_type=std_logic lab=drd}
C {lab_pin.sym} 1420 0 0 0 {name=l52 sig_type=std_logic lab=drd}
C {lab_pin.sym} 1460 30 0 1 {name=l53 sig_type=std_logic lab=krd}
C {lab_pin.sym} 1460 0 0 1 {name=l54 sig_type=std_logic lab=vss}
T {stacked diodes, output down to 1.1 v} 1500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MMrd l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l55 sig_type=std_logic lab=krd}
C {lab_pin.sym} 1420 200 0 0 {name=l56 sig_type=std_logic lab=krd}
C {lab_pin.sym} 1460 230 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 200 0 1 {name=l58 sig_type=std_logic lab=vss}
T {long for ro} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 400 0 0 {name=MLrd l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l59 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1420 400 0 0 {name=l60 sig_type=std_logic lab=drd}
C {lab_pin.sym} 1460 430 0 1 {name=l61 sig_type=std_logic lab=lrd}
C {lab_pin.sym} 1460 400 0 1 {name=l62 sig_type=std_logic lab=vss}
T {matches the stacked diode} 1500 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 600 0 0 {name=MNrd l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l63 sig_type=std_logic lab=lrd}
C {lab_pin.sym} 1420 600 0 0 {name=l64 sig_type=std_logic lab=krd}
C {lab_pin.sym} 1460 630 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 600 0 1 {name=l66 sig_type=std_logic lab=vss}
T {matches the mirror diode} 1500 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 800 0 0 {name=CRD model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l113 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1440 830 0 1 {name=l114 sig_type=std_logic lab=vss}
T {0.5 pf: stable with the wiring alone, a short array} 1470 780 0 0 0.2 0.2 {}
T {ref buffer, input pair} 1860 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MTref l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l67 sig_type=std_logic lab=tref}
C {lab_pin.sym} 1900 0 0 0 {name=l68 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1940 30 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l70 sig_type=std_logic lab=vss}
T {two units, 0.5 ua} 1980 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 200 0 0 {name=MIref l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l71 sig_type=std_logic lab=fref}
C {lab_pin.sym} 1900 200 0 0 {name=l72 sig_type=std_logic lab=ref_tap}
C {lab_pin.sym} 1940 230 0 1 {name=l73 sig_type=std_logic lab=tref}
C {lab_pin.sym} 1940 200 0 1 {name=l74 sig_type=std_logic lab=vss}
T {weak inversion for gm per ua} 1980 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 400 0 0 {name=MFref l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l75 sig_type=std_logic lab=gref}
C {lab_pin.sym} 1900 400 0 0 {name=l76 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1940 430 0 1 {name=l77 sig_type=std_logic lab=tref}
C {lab_pin.sym} 1940 400 0 1 {name=l78 sig_type=std_logic lab=vss}
T {matches the input device} 1980 440 0 0 0.2 0.2 {}
T {ref buffer, folded cascode} 2340 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPref l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 0 0 0 {name=l80 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2420 30 0 1 {name=l81 sig_type=std_logic lab=fref}
C {lab_pin.sym} 2420 0 0 1 {name=l82 sig_type=std_logic lab=vdda}
T {two units: 0.25 ua folded, slews the 300 mv step} 2460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MQref l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 200 0 0 {name=l84 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2420 230 0 1 {name=l85 sig_type=std_logic lab=gref}
C {lab_pin.sym} 2420 200 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {matches the other source} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=MCref l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l87 sig_type=std_logic lab=fref}
C {lab_pin.sym} 2380 400 0 0 {name=l88 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2420 430 0 1 {name=l89 sig_type=std_logic lab=dref}
C {lab_pin.sym} 2420 400 0 1 {name=l90 sig_type=std_logic lab=vdda}
T {cascode at the unit density} 2460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MDref l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l91 sig_type=std_logic lab=gref}
C {lab_pin.sym} 2380 600 0 0 {name=l92 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2420 630 0 1 {name=l93 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2420 600 0 1 {name=l94 sig_type=std_logic lab=vdda}
T {matches the other cascode} 2460 640 0 0 0.2 0.2 {}
T {ref buffer, cascoded mirror} 2820 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 0 0 0 {name=MKref l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l95 sig_type=std_logic lab=dref}
C {lab_pin.sym} 2860 0 0 0 {name=l96 sig_type=std_logic lab=dref}
C {lab_pin.sym} 2900 30 0 1 {name=l97 sig_type=std_logic lab=kref}
C {lab_pin.sym} 2900 0 0 1 {name=l98 sig_type=std_logic lab=vss}
T {stacked diodes, output down to 1.1 v} 2940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 200 0 0 {name=MMref l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 170 0 1 {name=l99 sig_type=std_logic lab=kref}
C {lab_pin.sym} 2860 200 0 0 {name=l100 sig_type=std_logic lab=kref}
C {lab_pin.sym} 2900 230 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 200 0 1 {name=l102 sig_type=std_logic lab=vss}
T {long for ro} 2940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 400 0 0 {name=MLref l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 370 0 1 {name=l103 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2860 400 0 0 {name=l104 sig_type=std_logic lab=dref}
C {lab_pin.sym} 2900 430 0 1 {name=l105 sig_type=std_logic lab=lref}
C {lab_pin.sym} 2900 400 0 1 {name=l106 sig_type=std_logic lab=vss}
T {matches the stacked diode} 2940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 600 0 0 {name=MNref l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 570 0 1 {name=l107 sig_type=std_logic lab=lref}
C {lab_pin.sym} 2860 600 0 0 {name=l108 sig_type=std_logic lab=kref}
C {lab_pin.sym} 2900 630 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 600 0 1 {name=l110 sig_type=std_logic lab=vss}
T {matches the mirror diode} 2940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2880 800 0 0 {name=CREF model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2880 770 0 0 {name=l111 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2880 830 0 1 {name=l112 sig_type=std_logic lab=vss}
T {0.5 pf: sample_sub alone leaves too little phase margin} 2910 780 0 0 0.2 0.2 {}
