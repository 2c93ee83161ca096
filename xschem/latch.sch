v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail, on while clk is high} -40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l5 sig_type=std_logic lab=dp}
C {lab_pin.sym} 240 200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 230 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8 um2, the pair's area sets the offset} 220 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=M3 l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l9 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 230 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {matches m2} 480 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l13 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 760 200 0 0 {name=l14 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 800 230 0 1 {name=l15 sig_type=std_logic lab=dp}
C {lab_pin.sym} 800 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {regenerative pair, twice the first cut} 740 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=M5 l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l17 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1020 200 0 0 {name=l18 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1060 230 0 1 {name=l19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matches m4} 1000 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 200 0 0 {name=l22 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1320 230 0 1 {name=l23 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1320 200 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {regenerative pair} 1260 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 460 0 0 {name=M7 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 460 0 0 {name=l26 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 490 0 1 {name=l27 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 460 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {matches m6} -40 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 460 0 0 {name=M8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 460 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 490 0 1 {name=l31 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 280 460 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {reset to vdda while clk is low} 220 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 460 0 0 {name=M9 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 460 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 540 490 0 1 {name=l35 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 540 460 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {as m8} 480 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 460 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 760 460 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 490 0 1 {name=l39 sig_type=std_logic lab=dp}
C {lab_pin.sym} 800 460 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {as m8} 740 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 460 0 0 {name=M11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 460 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 490 0 1 {name=l43 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 460 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {as m8} 1000 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 460 0 0 {name=M12 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 460 0 0 {name=l46 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1320 490 0 1 {name=l47 sig_type=std_logic lab=set}
C {lab_pin.sym} 1320 460 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {buffers keep the sr state off the regenerative nodes} 1260 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 sig_type=std_logic lab=set}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 750 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as m12} -40 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 720 0 0 {name=M14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 720 0 0 {name=l54 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 280 750 0 1 {name=l55 sig_type=std_logic lab=reset}
C {lab_pin.sym} 280 720 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {as m12} 220 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 720 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l57 sig_type=std_logic lab=reset}
C {lab_pin.sym} 500 720 0 0 {name=l58 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 540 750 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 720 0 1 {name=l60 sig_type=std_logic lab=vss}
T {as m12} 480 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 720 0 0 {name=M16 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 760 720 0 0 {name=l62 sig_type=std_logic lab=reset}
C {lab_pin.sym} 800 750 0 1 {name=l63 sig_type=std_logic lab=q_pull}
C {lab_pin.sym} 800 720 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {nor sr stage holds q while clk is low} 740 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 720 0 0 {name=M17 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l65 sig_type=std_logic lab=q_pull}
C {lab_pin.sym} 1020 720 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 750 0 1 {name=l67 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 720 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {as m16} 1000 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 720 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 720 0 0 {name=l70 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1320 750 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 720 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as m16} 1260 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 980 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 980 0 0 {name=l74 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1010 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 980 0 1 {name=l76 sig_type=std_logic lab=vss}
T {as m16} -40 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 980 0 0 {name=M20 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 950 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 980 0 0 {name=l78 sig_type=std_logic lab=set}
C {lab_pin.sym} 280 1010 0 1 {name=l79 sig_type=std_logic lab=qb_pull}
C {lab_pin.sym} 280 980 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {as m16} 220 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 980 0 0 {name=M21 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l81 sig_type=std_logic lab=qb_pull}
C {lab_pin.sym} 500 980 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 1010 0 1 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 980 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {as m16} 480 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 980 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 950 0 1 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 760 980 0 0 {name=l86 sig_type=std_logic lab=set}
C {lab_pin.sym} 800 1010 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 980 0 1 {name=l88 sig_type=std_logic lab=vss}
T {as m16} 740 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 980 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 980 0 0 {name=l90 sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 1010 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 980 0 1 {name=l92 sig_type=std_logic lab=vss}
T {as m16} 1000 1035 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 20 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 40 0 0 {name=p3 lab=clk}
C {opin.sym} -200 60 0 0 {name=p4 lab=q}
C {opin.sym} -200 80 0 0 {name=p5 lab=qb}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vdda}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vss}
