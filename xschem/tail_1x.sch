v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=line_s}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=vbn}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=gain_hi}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=gain_hib}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vdda}
C {iopin.sym} -300 -120 0 0 {name=p6 lab=vss}
T {copy of the bias current} -60 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {quarter of the 4u/4u bias diode} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=gain_hib}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {branch on in 1x only} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {long for matching with mpm} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPM l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=vt}
C {lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {matches mpd} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPOFF l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=gain_hib}
C {lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {10x: mirror off} 60 840 0 0 0.2 0.2 {}
T {low-density tail} 420 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=MW l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l21 sig_type=std_logic lab=vt}
C {lab_pin.sym} 460 0 0 0 {name=l22 sig_type=std_logic lab=vt}
C {lab_pin.sym} 500 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {w/l 8: weak inversion, gate below vbn} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MT l=2u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l25 sig_type=std_logic lab=line_s}
C {lab_pin.sym} 460 200 0 0 {name=l26 sig_type=std_logic lab=vt}
C {lab_pin.sym} 500 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {eight times mw, 2 ua at tt: line_s slew with the other rows} 540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=MOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l29 sig_type=std_logic lab=vt}
C {lab_pin.sym} 460 400 0 0 {name=l30 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 500 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {10x: tail off} 540 440 0 0 0.2 0.2 {}
