v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row_driver  NAND3 and word-line inverter} -200 -300 0 0 0.4 0.4 {}
T {NAND3 Wn 1.00 in series of three, Wp 0.50: drives the WL inverter} -200 300 0 0 0.2 0.2 {}
T {wl_en on the top NMOS and its own PMOS: it arrives last} -200 320 0 0 0.2 0.2 {}
T {WL inverter Wp 2.00 Wn 1.00: 32 access gates and 40 um of wire} 560 100 0 0 0.2 0.2 {}
C {ipin.sym} -380 -240 0 0 {name=p1 lab=pa}
C {ipin.sym} -380 -210 0 0 {name=p2 lab=pb}
C {ipin.sym} -380 -180 0 0 {name=p3 lab=wl_en}
C {opin.sym} -300 -150 0 0 {name=p4 lab=wl}
C {iopin.sym} -380 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -90 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=pa}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=wl_n}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=wl_n}
C {lab_pin.sym} 220 -120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M3 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l10 lab=wl_en}
C {lab_pin.sym} 420 -90 0 1 {name=l11 lab=wl_n}
C {lab_pin.sym} 420 -120 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=wl_n}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=wl_en}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=stack1}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M5 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l17 lab=stack1}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 20 150 0 1 {name=l19 lab=stack2}
C {lab_pin.sym} 20 120 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M6 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l21 lab=stack2}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=pa}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M7 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -120 0 0 {name=l26 lab=wl_n}
C {lab_pin.sym} 620 -90 0 1 {name=l27 lab=wl}
C {lab_pin.sym} 620 -120 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M8 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=wl}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=wl_n}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=vss}
