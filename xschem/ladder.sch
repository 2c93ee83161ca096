v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=rd_sel0}
C {ipin.sym} -300 -300 0 0 {name=p4 lab=rd_sel0b}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=rd_sel1}
C {ipin.sym} -300 -260 0 0 {name=p6 lab=rd_sel1b}
C {ipin.sym} -300 -240 0 0 {name=p7 lab=rd_sel2}
C {ipin.sym} -300 -220 0 0 {name=p8 lab=rd_sel2b}
C {ipin.sym} -300 -200 0 0 {name=p9 lab=ref_step}
C {ipin.sym} -300 -180 0 0 {name=p10 lab=ref_stepb}
C {opin.sym} -300 -160 0 0 {name=p11 lab=rd_tap}
C {opin.sym} -300 -140 0 0 {name=p12 lab=ref_tap}
C {opin.sym} -300 -120 0 0 {name=p13 lab=vlr_ref}
C {opin.sym} -300 -100 0 0 {name=p14 lab=vtap}
T {upper string} -60 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RA1 w=1e-6 l=50.63e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=a1}
T {5 units, 30 mv each at 2 ua} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RA2 w=1e-6 l=50.63e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 230 0 1 {name=l4 sig_type=std_logic lab=a2}
T {5 units} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RA3 w=1e-6 l=50.63e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l5 sig_type=std_logic lab=a2}
C {lab_pin.sym} 0 430 0 1 {name=l6 sig_type=std_logic lab=rd_top}
T {5 units} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RA4 w=1e-6 l=50.63e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l7 sig_type=std_logic lab=rd_top}
C {lab_pin.sym} 0 630 0 1 {name=l8 sig_type=std_logic lab=ref_hi}
T {rd_top at 85 units, 2.55 v} 30 580 0 0 0.2 0.2 {}
T {reference, ten matched units} 420 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=RU1 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l9 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 480 30 0 1 {name=l10 sig_type=std_logic lab=u1}
T {matched unit, 30 mv, 630 um2} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 480 200 0 0 {name=RU2 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l11 sig_type=std_logic lab=u1}
C {lab_pin.sym} 480 230 0 1 {name=l12 sig_type=std_logic lab=u2}
T {one interleaved array with the four step units} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 480 400 0 0 {name=RU3 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 370 0 0 {name=l13 sig_type=std_logic lab=u2}
C {lab_pin.sym} 480 430 0 1 {name=l14 sig_type=std_logic lab=u3}
C {sg13g2_pr/rhigh.sym} 480 600 0 0 {name=RU4 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 570 0 0 {name=l15 sig_type=std_logic lab=u3}
C {lab_pin.sym} 480 630 0 1 {name=l16 sig_type=std_logic lab=u4}
C {sg13g2_pr/rhigh.sym} 480 800 0 0 {name=RU5 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 770 0 0 {name=l17 sig_type=std_logic lab=u4}
C {lab_pin.sym} 480 830 0 1 {name=l18 sig_type=std_logic lab=u5}
C {sg13g2_pr/rhigh.sym} 480 1000 0 0 {name=RU6 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 970 0 0 {name=l19 sig_type=std_logic lab=u5}
C {lab_pin.sym} 480 1030 0 1 {name=l20 sig_type=std_logic lab=u6}
C {sg13g2_pr/rhigh.sym} 480 1200 0 0 {name=RU7 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1170 0 0 {name=l21 sig_type=std_logic lab=u6}
C {lab_pin.sym} 480 1230 0 1 {name=l22 sig_type=std_logic lab=u7}
C {sg13g2_pr/rhigh.sym} 480 1400 0 0 {name=RU8 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1370 0 0 {name=l23 sig_type=std_logic lab=u7}
C {lab_pin.sym} 480 1430 0 1 {name=l24 sig_type=std_logic lab=u8}
C {sg13g2_pr/rhigh.sym} 480 1600 0 0 {name=RU9 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1570 0 0 {name=l25 sig_type=std_logic lab=u8}
C {lab_pin.sym} 480 1630 0 1 {name=l26 sig_type=std_logic lab=u9}
C {sg13g2_pr/rhigh.sym} 480 1800 0 0 {name=RU10 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1770 0 0 {name=l27 sig_type=std_logic lab=u9}
C {lab_pin.sym} 480 1830 0 1 {name=l28 sig_type=std_logic lab=ref_lo}
T {middle string} 900 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 960 0 0 0 {name=RV1 w=1e-6 l=60.77e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l29 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 960 30 0 1 {name=l30 sig_type=std_logic lab=v1}
T {6 units} 990 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 200 0 0 {name=RV2 w=1e-6 l=60.77e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l31 sig_type=std_logic lab=v1}
C {lab_pin.sym} 960 230 0 1 {name=l32 sig_type=std_logic lab=vtap}
T {6 units} 990 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 400 0 0 {name=RT w=1e-6 l=10.04e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 370 0 0 {name=l33 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 960 430 0 1 {name=l34 sig_type=std_logic lab=vb}
T {1 unit, vb at 57 units} 990 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 600 0 0 {name=RP w=1e-6 l=21.87e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 570 0 0 {name=l35 sig_type=std_logic lab=vb}
C {lab_pin.sym} 960 630 0 1 {name=l36 sig_type=std_logic lab=vb_cal}
T {65 mv, the reset pedestal: vb_cal is where the reads balance} 990 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 960 800 0 0 {name=RO w=1e-6 l=2.60e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 770 0 0 {name=l37 sig_type=std_logic lab=vb_cal}
C {lab_pin.sym} 960 830 0 1 {name=l38 sig_type=std_logic lab=vb_reset}
T {8 mv: the chord's centre on the reads' midpoint, 23 mv below the balance} 990 780 0 0 0.2 0.2 {}
T {0.51 um of length moves vb_reset by 1.5 mv; the other taps move by under 0.7 mv a step} 990 840 0 0 0.2 0.2 {}
T {rd step, 2 x 2 matched units} 1380 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1440 0 0 0 {name=RU11 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l39 sig_type=std_logic lab=vb_reset}
C {lab_pin.sym} 1440 30 0 1 {name=l40 sig_type=std_logic lab=sa}
T {series pairs in parallel: one unit of resistance} 1470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 200 0 0 {name=RU12 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 170 0 0 {name=l41 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1440 230 0 1 {name=l42 sig_type=std_logic lab=vb_step}
T {four units halve the step's sigma} 1470 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1440 400 0 0 {name=RU13 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 370 0 0 {name=l43 sig_type=std_logic lab=vb_reset}
C {lab_pin.sym} 1440 430 0 1 {name=l44 sig_type=std_logic lab=sb}
C {sg13g2_pr/rhigh.sym} 1440 600 0 0 {name=RU14 w=7.6e-6 l=82.82e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 570 0 0 {name=l45 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1440 630 0 1 {name=l46 sig_type=std_logic lab=vb_step}
T {lower string} 1860 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1920 0 0 0 {name=RN w=1e-6 l=56.38e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l47 sig_type=std_logic lab=vb_step}
C {lab_pin.sym} 1920 30 0 1 {name=l48 sig_type=std_logic lab=vlr_ref}
T {5.57 units} 1950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 200 0 0 {name=RL1 w=1e-6 l=81.07e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 170 0 0 {name=l49 sig_type=std_logic lab=vlr_ref}
C {lab_pin.sym} 1920 230 0 1 {name=l50 sig_type=std_logic lab=l5}
T {8 units, vlr_ref at 1.44 v} 1950 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1920 400 0 0 {name=RL2 w=1e-6 l=81.07e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 370 0 0 {name=l51 sig_type=std_logic lab=l5}
C {lab_pin.sym} 1920 430 0 1 {name=l52 sig_type=std_logic lab=l4}
C {sg13g2_pr/rhigh.sym} 1920 600 0 0 {name=RL3 w=1e-6 l=81.07e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 570 0 0 {name=l53 sig_type=std_logic lab=l4}
C {lab_pin.sym} 1920 630 0 1 {name=l54 sig_type=std_logic lab=l3}
C {sg13g2_pr/rhigh.sym} 1920 800 0 0 {name=RL4 w=1e-6 l=81.07e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 770 0 0 {name=l55 sig_type=std_logic lab=l3}
C {lab_pin.sym} 1920 830 0 1 {name=l56 sig_type=std_logic lab=l2}
C {sg13g2_pr/rhigh.sym} 1920 1000 0 0 {name=RL5 w=1e-6 l=81.07e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 970 0 0 {name=l57 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1920 1030 0 1 {name=l58 sig_type=std_logic lab=l1}
C {sg13g2_pr/rhigh.sym} 1920 1200 0 0 {name=RL6 w=1e-6 l=81.07e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1170 0 0 {name=l59 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1920 1230 0 1 {name=l60 sig_type=std_logic lab=vss}
T {code 0 decode} 2340 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPA0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l61 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2380 0 0 0 {name=l62 sig_type=std_logic lab=rd_sel2}
C {lab_pin.sym} 2420 30 0 1 {name=l63 sig_type=std_logic lab=x0}
C {lab_pin.sym} 2420 0 0 1 {name=l64 sig_type=std_logic lab=vref}
T {nor on vref, inputs at the vdda level} 2460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MPB0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l65 sig_type=std_logic lab=x0}
C {lab_pin.sym} 2380 200 0 0 {name=l66 sig_type=std_logic lab=rd_sel1}
C {lab_pin.sym} 2420 230 0 1 {name=l67 sig_type=std_logic lab=y0}
C {lab_pin.sym} 2420 200 0 1 {name=l68 sig_type=std_logic lab=vref}
T {series stack, 1u each} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=MPC0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l69 sig_type=std_logic lab=y0}
C {lab_pin.sym} 2380 400 0 0 {name=l70 sig_type=std_logic lab=rd_sel0}
C {lab_pin.sym} 2420 430 0 1 {name=l71 sig_type=std_logic lab=e0}
C {lab_pin.sym} 2420 400 0 1 {name=l72 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MNA0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l73 sig_type=std_logic lab=e0}
C {lab_pin.sym} 2380 600 0 0 {name=l74 sig_type=std_logic lab=rd_sel2}
C {lab_pin.sym} 2420 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum nmos} 2460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=MNB0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l77 sig_type=std_logic lab=e0}
C {lab_pin.sym} 2380 800 0 0 {name=l78 sig_type=std_logic lab=rd_sel1}
C {lab_pin.sym} 2420 830 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=MNC0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l81 sig_type=std_logic lab=e0}
C {lab_pin.sym} 2380 1000 0 0 {name=l82 sig_type=std_logic lab=rd_sel0}
C {lab_pin.sym} 2420 1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=MPI0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l85 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2380 1200 0 0 {name=l86 sig_type=std_logic lab=e0}
C {lab_pin.sym} 2420 1230 0 1 {name=l87 sig_type=std_logic lab=e0b}
C {lab_pin.sym} 2420 1200 0 1 {name=l88 sig_type=std_logic lab=vref}
T {inverter for the pmos gate} 2460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1400 0 0 {name=MNI0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l89 sig_type=std_logic lab=e0b}
C {lab_pin.sym} 2380 1400 0 0 {name=l90 sig_type=std_logic lab=e0}
C {lab_pin.sym} 2420 1430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {code 1 decode} 2820 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 0 0 0 {name=MPA1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l93 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2860 0 0 0 {name=l94 sig_type=std_logic lab=rd_sel2}
C {lab_pin.sym} 2900 30 0 1 {name=l95 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2900 0 0 1 {name=l96 sig_type=std_logic lab=vref}
T {nor on vref, inputs at the vdda level} 2940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 200 0 0 {name=MPB1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 170 0 1 {name=l97 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2860 200 0 0 {name=l98 sig_type=std_logic lab=rd_sel1}
C {lab_pin.sym} 2900 230 0 1 {name=l99 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2900 200 0 1 {name=l100 sig_type=std_logic lab=vref}
T {series stack, 1u each} 2940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 400 0 0 {name=MPC1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 370 0 1 {name=l101 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2860 400 0 0 {name=l102 sig_type=std_logic lab=rd_sel0b}
C {lab_pin.sym} 2900 430 0 1 {name=l103 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2900 400 0 1 {name=l104 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 600 0 0 {name=MNA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 570 0 1 {name=l105 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2860 600 0 0 {name=l106 sig_type=std_logic lab=rd_sel2}
C {lab_pin.sym} 2900 630 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {minimum nmos} 2940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 800 0 0 {name=MNB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 770 0 1 {name=l109 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2860 800 0 0 {name=l110 sig_type=std_logic lab=rd_sel1}
C {lab_pin.sym} 2900 830 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 800 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 1000 0 0 {name=MNC1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 970 0 1 {name=l113 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2860 1000 0 0 {name=l114 sig_type=std_logic lab=rd_sel0b}
C {lab_pin.sym} 2900 1030 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 1200 0 0 {name=MPI1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 1170 0 1 {name=l117 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2860 1200 0 0 {name=l118 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2900 1230 0 1 {name=l119 sig_type=std_logic lab=e1b}
C {lab_pin.sym} 2900 1200 0 1 {name=l120 sig_type=std_logic lab=vref}
T {inverter for the pmos gate} 2940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 1400 0 0 {name=MNI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1370 0 1 {name=l121 sig_type=std_logic lab=e1b}
C {lab_pin.sym} 2860 1400 0 0 {name=l122 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2900 1430 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1400 0 1 {name=l124 sig_type=std_logic lab=vss}
T {code 2 decode} 3300 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 0 0 0 {name=MPA2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 1 {name=l125 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3340 0 0 0 {name=l126 sig_type=std_logic lab=rd_sel2}
C {lab_pin.sym} 3380 30 0 1 {name=l127 sig_type=std_logic lab=x2}
C {lab_pin.sym} 3380 0 0 1 {name=l128 sig_type=std_logic lab=vref}
T {nor on vref, inputs at the vdda level} 3420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 200 0 0 {name=MPB2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 170 0 1 {name=l129 sig_type=std_logic lab=x2}
C {lab_pin.sym} 3340 200 0 0 {name=l130 sig_type=std_logic lab=rd_sel1b}
C {lab_pin.sym} 3380 230 0 1 {name=l131 sig_type=std_logic lab=y2}
C {lab_pin.sym} 3380 200 0 1 {name=l132 sig_type=std_logic lab=vref}
T {series stack, 1u each} 3420 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 400 0 0 {name=MPC2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 370 0 1 {name=l133 sig_type=std_logic lab=y2}
C {lab_pin.sym} 3340 400 0 0 {name=l134 sig_type=std_logic lab=rd_sel0}
C {lab_pin.sym} 3380 430 0 1 {name=l135 sig_type=std_logic lab=e2}
C {lab_pin.sym} 3380 400 0 1 {name=l136 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 600 0 0 {name=MNA2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 570 0 1 {name=l137 sig_type=std_logic lab=e2}
C {lab_pin.sym} 3340 600 0 0 {name=l138 sig_type=std_logic lab=rd_sel2}
C {lab_pin.sym} 3380 630 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 600 0 1 {name=l140 sig_type=std_logic lab=vss}
T {minimum nmos} 3420 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 800 0 0 {name=MNB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 770 0 1 {name=l141 sig_type=std_logic lab=e2}
C {lab_pin.sym} 3340 800 0 0 {name=l142 sig_type=std_logic lab=rd_sel1b}
C {lab_pin.sym} 3380 830 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 800 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1000 0 0 {name=MNC2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 970 0 1 {name=l145 sig_type=std_logic lab=e2}
C {lab_pin.sym} 3340 1000 0 0 {name=l146 sig_type=std_logic lab=rd_sel0}
C {lab_pin.sym} 3380 1030 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 1000 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 1200 0 0 {name=MPI2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1170 0 1 {name=l149 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3340 1200 0 0 {name=l150 sig_type=std_logic lab=e2}
C {lab_pin.sym} 3380 1230 0 1 {name=l151 sig_type=std_logic lab=e2b}
C {lab_pin.sym} 3380 1200 0 1 {name=l152 sig_type=std_logic lab=vref}
T {inverter for the pmos gate} 3420 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1400 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1370 0 1 {name=l153 sig_type=std_logic lab=e2b}
C {lab_pin.sym} 3340 1400 0 0 {name=l154 sig_type=std_logic lab=e2}
C {lab_pin.sym} 3380 1430 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 1400 0 1 {name=l156 sig_type=std_logic lab=vss}
T {code 3 decode} 3780 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 0 0 0 {name=MPA3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -30 0 1 {name=l157 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3820 0 0 0 {name=l158 sig_type=std_logic lab=rd_sel2}
C {lab_pin.sym} 3860 30 0 1 {name=l159 sig_type=std_logic lab=x3}
C {lab_pin.sym} 3860 0 0 1 {name=l160 sig_type=std_logic lab=vref}
T {nor on vref, inputs at the vdda level} 3900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 200 0 0 {name=MPB3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 170 0 1 {name=l161 sig_type=std_logic lab=x3}
C {lab_pin.sym} 3820 200 0 0 {name=l162 sig_type=std_logic lab=rd_sel1b}
C {lab_pin.sym} 3860 230 0 1 {name=l163 sig_type=std_logic lab=y3}
C {lab_pin.sym} 3860 200 0 1 {name=l164 sig_type=std_logic lab=vref}
T {series stack, 1u each} 3900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 400 0 0 {name=MPC3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 370 0 1 {name=l165 sig_type=std_logic lab=y3}
C {lab_pin.sym} 3820 400 0 0 {name=l166 sig_type=std_logic lab=rd_sel0b}
C {lab_pin.sym} 3860 430 0 1 {name=l167 sig_type=std_logic lab=e3}
C {lab_pin.sym} 3860 400 0 1 {name=l168 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 600 0 0 {name=MNA3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 570 0 1 {name=l169 sig_type=std_logic lab=e3}
C {lab_pin.sym} 3820 600 0 0 {name=l170 sig_type=std_logic lab=rd_sel2}
C {lab_pin.sym} 3860 630 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 600 0 1 {name=l172 sig_type=std_logic lab=vss}
T {minimum nmos} 3900 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 800 0 0 {name=MNB3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 770 0 1 {name=l173 sig_type=std_logic lab=e3}
C {lab_pin.sym} 3820 800 0 0 {name=l174 sig_type=std_logic lab=rd_sel1b}
C {lab_pin.sym} 3860 830 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 800 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 1000 0 0 {name=MNC3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 970 0 1 {name=l177 sig_type=std_logic lab=e3}
C {lab_pin.sym} 3820 1000 0 0 {name=l178 sig_type=std_logic lab=rd_sel0b}
C {lab_pin.sym} 3860 1030 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 1000 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 1200 0 0 {name=MPI3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 1170 0 1 {name=l181 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3820 1200 0 0 {name=l182 sig_type=std_logic lab=e3}
C {lab_pin.sym} 3860 1230 0 1 {name=l183 sig_type=std_logic lab=e3b}
C {lab_pin.sym} 3860 1200 0 1 {name=l184 sig_type=std_logic lab=vref}
T {inverter for the pmos gate} 3900 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 1400 0 0 {name=MNI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 1370 0 1 {name=l185 sig_type=std_logic lab=e3b}
C {lab_pin.sym} 3820 1400 0 0 {name=l186 sig_type=std_logic lab=e3}
C {lab_pin.sym} 3860 1430 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 1400 0 1 {name=l188 sig_type=std_logic lab=vss}
T {rd select} 4260 -140 0 0 0.4 0.4 {}
T {rd_sel2 alone selects the 1x top, so codes 5 to 7 give code 4's 2.55 v} 4260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 -30 0 1 {name=l189 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 4300 0 0 0 {name=l190 sig_type=std_logic lab=e0}
C {lab_pin.sym} 4340 30 0 1 {name=l191 sig_type=std_logic lab=vb}
C {lab_pin.sym} 4340 0 0 1 {name=l192 sig_type=std_logic lab=vss}
T {small: little charge shared at a code change} 4380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 200 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 170 0 1 {name=l193 sig_type=std_logic lab=vb}
C {lab_pin.sym} 4300 200 0 0 {name=l194 sig_type=std_logic lab=e0b}
C {lab_pin.sym} 4340 230 0 1 {name=l195 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 4340 200 0 1 {name=l196 sig_type=std_logic lab=vref}
T {n-well on vref, the highest rail here} 4380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 400 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 370 0 1 {name=l197 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 4300 400 0 0 {name=l198 sig_type=std_logic lab=e1}
C {lab_pin.sym} 4340 430 0 1 {name=l199 sig_type=std_logic lab=vb_cal}
C {lab_pin.sym} 4340 400 0 1 {name=l200 sig_type=std_logic lab=vss}
T {as the first nmos} 4380 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 600 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 570 0 1 {name=l201 sig_type=std_logic lab=vb_cal}
C {lab_pin.sym} 4300 600 0 0 {name=l202 sig_type=std_logic lab=e1b}
C {lab_pin.sym} 4340 630 0 1 {name=l203 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 4340 600 0 1 {name=l204 sig_type=std_logic lab=vref}
T {as the first pmos} 4380 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 800 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 770 0 1 {name=l205 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 4300 800 0 0 {name=l206 sig_type=std_logic lab=e2}
C {lab_pin.sym} 4340 830 0 1 {name=l207 sig_type=std_logic lab=vb_reset}
C {lab_pin.sym} 4340 800 0 1 {name=l208 sig_type=std_logic lab=vss}
T {as the first nmos} 4380 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 1000 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 970 0 1 {name=l209 sig_type=std_logic lab=vb_reset}
C {lab_pin.sym} 4300 1000 0 0 {name=l210 sig_type=std_logic lab=e2b}
C {lab_pin.sym} 4340 1030 0 1 {name=l211 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 4340 1000 0 1 {name=l212 sig_type=std_logic lab=vref}
T {as the first pmos} 4380 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 1200 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 1170 0 1 {name=l213 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 4300 1200 0 0 {name=l214 sig_type=std_logic lab=e3}
C {lab_pin.sym} 4340 1230 0 1 {name=l215 sig_type=std_logic lab=vb_step}
C {lab_pin.sym} 4340 1200 0 1 {name=l216 sig_type=std_logic lab=vss}
T {as the first nmos} 4380 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 1400 0 0 {name=MP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 1370 0 1 {name=l217 sig_type=std_logic lab=vb_step}
C {lab_pin.sym} 4300 1400 0 0 {name=l218 sig_type=std_logic lab=e3b}
C {lab_pin.sym} 4340 1430 0 1 {name=l219 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 4340 1400 0 1 {name=l220 sig_type=std_logic lab=vref}
T {as the first pmos} 4380 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 1600 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 1570 0 1 {name=l221 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 4300 1600 0 0 {name=l222 sig_type=std_logic lab=rd_sel2}
C {lab_pin.sym} 4340 1630 0 1 {name=l223 sig_type=std_logic lab=rd_top}
C {lab_pin.sym} 4340 1600 0 1 {name=l224 sig_type=std_logic lab=vss}
T {as the first nmos} 4380 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 1800 0 0 {name=MP5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 1770 0 1 {name=l225 sig_type=std_logic lab=rd_top}
C {lab_pin.sym} 4300 1800 0 0 {name=l226 sig_type=std_logic lab=rd_sel2b}
C {lab_pin.sym} 4340 1830 0 1 {name=l227 sig_type=std_logic lab=rd_tap}
C {lab_pin.sym} 4340 1800 0 1 {name=l228 sig_type=std_logic lab=vref}
T {as the first pmos} 4380 1840 0 0 0.2 0.2 {}
T {ref select} 4740 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 0 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l229 sig_type=std_logic lab=ref_tap}
C {lab_pin.sym} 4780 0 0 0 {name=l230 sig_type=std_logic lab=ref_stepb}
C {lab_pin.sym} 4820 30 0 1 {name=l231 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 4820 0 0 1 {name=l232 sig_type=std_logic lab=vss}
T {small: little charge shared at a code change} 4860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 200 0 0 {name=MP6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 170 0 1 {name=l233 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 4780 200 0 0 {name=l234 sig_type=std_logic lab=ref_step}
C {lab_pin.sym} 4820 230 0 1 {name=l235 sig_type=std_logic lab=ref_tap}
C {lab_pin.sym} 4820 200 0 1 {name=l236 sig_type=std_logic lab=vref}
T {n-well on vref, the highest rail here} 4860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 400 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=l237 sig_type=std_logic lab=ref_tap}
C {lab_pin.sym} 4780 400 0 0 {name=l238 sig_type=std_logic lab=ref_step}
C {lab_pin.sym} 4820 430 0 1 {name=l239 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 4820 400 0 1 {name=l240 sig_type=std_logic lab=vss}
T {as the first nmos} 4860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 600 0 0 {name=MP7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 570 0 1 {name=l241 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 4780 600 0 0 {name=l242 sig_type=std_logic lab=ref_stepb}
C {lab_pin.sym} 4820 630 0 1 {name=l243 sig_type=std_logic lab=ref_tap}
C {lab_pin.sym} 4820 600 0 1 {name=l244 sig_type=std_logic lab=vref}
T {as the first pmos} 4860 640 0 0 0.2 0.2 {}
