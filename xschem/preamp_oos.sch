v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MT1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {one bias unit, 1 ua, the diode's own 4u/4u} -40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MT2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 200 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {repeated unit, its own mismatch draw} 220 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MT3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 200 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {repeated unit, its own mismatch draw} 480 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MT4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 760 200 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {repeated unit, its own mismatch draw} 740 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l17 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1020 200 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1060 230 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as the first stage} 1000 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l21 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1280 200 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1320 230 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches m1} 1260 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 460 0 0 {name=R1 w=0.5u l=146u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 430 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 490 0 0 {name=l26 sig_type=std_logic lab=drain_n}
T {as the first stage} -40 515 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 460 0 0 {name=R2 w=0.5u l=146u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 430 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 260 490 0 0 {name=l28 sig_type=std_logic lab=drain_p}
T {matches r1} 220 515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 460 0 0 {name=C1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 490 0 0 {name=l30 sig_type=std_logic lab=drain_n}
T {0.1 pf, five times the latch gate; larger slows the stage while it is stored} 480 515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 460 0 0 {name=C2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 780 430 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 490 0 0 {name=l32 sig_type=std_logic lab=drain_p}
T {matches c1} 740 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 460 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l33 sig_type=std_logic lab=level}
C {lab_pin.sym} 1020 460 0 0 {name=l34 sig_type=std_logic lab=azb}
C {lab_pin.sym} 1060 490 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 460 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {small, its charge is divided by the first stage's gain} 1000 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 460 0 0 {name=M4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l37 sig_type=std_logic lab=level}
C {lab_pin.sym} 1280 460 0 0 {name=l38 sig_type=std_logic lab=azb}
C {lab_pin.sym} 1320 490 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1320 460 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {matches m3} 1260 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l41 sig_type=std_logic lab=level}
C {lab_pin.sym} -20 720 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 750 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l44 sig_type=std_logic lab=vss}
T {one unit carries half a side's current} -40 775 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 720 0 0 {name=R3 w=0.5u l=292.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 690 0 0 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 260 750 0 0 {name=l46 sig_type=std_logic lab=level}
T {twice r1: level is the outputs' common mode, so the latch inputs stay inside the rails} 220 775 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 20 0 0 {name=p2 lab=inn}
C {opin.sym} -200 40 0 0 {name=p3 lab=outp}
C {opin.sym} -200 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 80 0 0 {name=p5 lab=azb}
C {ipin.sym} -200 100 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vdda}
C {iopin.sym} -200 140 0 0 {name=p8 lab=vss}
