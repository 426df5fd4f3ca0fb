v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver  cross-coupled bitline write driver} -200 -260 0 0 0.4 0.4 {}
T {M1, M2 W 0.60: data pull-downs, 30 fF below 0.1 V in 0.5 ns at ss} -200 240 0 0 0.25 0.25 {}
T {M3 W 1.20: shared tail, twice a data device to keep the stack fast} -200 260 0 0 0.25 0.25 {}
T {M4, M5 W 0.30: keepers of the high bitline, small to add little load} -200 280 0 0 0.25 0.25 {}
T {M6, M7 W 0.30 and 0.50: local inverter for the complement of d} -200 300 0 0 0.25 0.25 {}
C {iopin.sym} -180 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -180 -170 0 0 {name=p2 lab=blb}
C {ipin.sym} -180 -140 0 0 {name=p3 lab=d}
C {ipin.sym} -180 -110 0 0 {name=p4 lab=we_en}
C {iopin.sym} -180 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -180 -50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=bl}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=d_n}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=blb}
C {lab_pin.sym} 180 60 0 0 {name=l6 lab=d}
C {lab_pin.sym} 220 90 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=M3 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 80 180 0 0 {name=l10 lab=we_en}
C {lab_pin.sym} 120 210 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 180 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -80 0 0 {name=l14 lab=blb}
C {lab_pin.sym} 20 -50 0 1 {name=l15 lab=bl}
C {lab_pin.sym} 20 -80 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=M5 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -80 0 0 {name=l18 lab=bl}
C {lab_pin.sym} 220 -50 0 1 {name=l19 lab=blb}
C {lab_pin.sym} 220 -80 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M6 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=d_n}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=d}
C {lab_pin.sym} 420 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 0 {name=M7 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -80 0 0 {name=l26 lab=d}
C {lab_pin.sym} 420 -50 0 1 {name=l27 lab=d_n}
C {lab_pin.sym} 420 -80 0 1 {name=l28 lab=vdd}
