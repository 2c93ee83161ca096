v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R1 w=0.5u l=250u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l1 sig_type=std_logic lab=az}
C {lab_pin.sym} 0 230 0 0 {name=l2 sig_type=std_logic lab=slow}
T {810 kohm} -40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l3 sig_type=std_logic lab=slow}
C {lab_pin.sym} 260 230 0 0 {name=l4 sig_type=std_logic lab=vss}
T {0.29 pf, release 210 ns after az at tt, tracking the stages' rhigh loads} 220 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=slow}
C {lab_pin.sym} 540 230 0 1 {name=l7 sig_type=std_logic lab=slow_b}
C {lab_pin.sym} 540 200 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {long, little current on the slow edge} 480 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l9 sig_type=std_logic lab=slow_b}
C {lab_pin.sym} 760 200 0 0 {name=l10 sig_type=std_logic lab=slow}
C {lab_pin.sym} 800 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as m1} 740 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 200 0 0 {name=l14 sig_type=std_logic lab=slow_b}
C {lab_pin.sym} 1060 230 0 1 {name=l15 sig_type=std_logic lab=late}
C {lab_pin.sym} 1060 200 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {sharpens the edge} 1000 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l17 sig_type=std_logic lab=late}
C {lab_pin.sym} 1280 200 0 0 {name=l18 sig_type=std_logic lab=slow_b}
C {lab_pin.sym} 1320 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {as m3} 1260 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 460 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 460 0 0 {name=l22 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 490 0 1 {name=l23 sig_type=std_logic lab=lateb}
C {lab_pin.sym} 20 460 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {drives the reset gates} -40 515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 460 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 1 {name=l25 sig_type=std_logic lab=lateb}
C {lab_pin.sym} 240 460 0 0 {name=l26 sig_type=std_logic lab=late}
C {lab_pin.sym} 280 490 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 460 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as m5} 220 515 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=az}
C {opin.sym} -200 20 0 0 {name=p2 lab=lateb}
C {iopin.sym} -200 40 0 0 {name=p3 lab=vdda}
C {iopin.sym} -200 60 0 0 {name=p4 lab=vss}
