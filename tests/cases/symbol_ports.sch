v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=out}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=enable}
C {opin.sym} -200 -360 0 0 {name=p3 lab=flag}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
