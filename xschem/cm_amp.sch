v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=vlr}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=vlr_ref}
C {opin.sym} -200 -360 0 0 {name=p3 lab=vcmfb}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=vbt}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=vbpc}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=gain_hi}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=vdda}
C {iopin.sym} -200 -260 0 0 {name=p8 lab=vss}
T {common-mode loop on both loads} 0 -90 0 0 0.3 0.3 {}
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
T {1 mohm: 60 deg or more with mcg diode-connected, where line_s adds a pole near 1 mhz} 740 40 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MD1 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 0 0 0 {name=l20 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1720 30 0 1 {name=l21 sig_type=std_logic lab=cm1c}
C {lab_pin.sym} 1720 0 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {diode: each load mirrors it 4:1, half the tail with the pair balanced} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 0 0 0 {name=MD1C w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
