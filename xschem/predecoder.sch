v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predecoder  static 2-to-4 decoder} -200 -360 0 0 0.4 0.4 {}
T {input inverters Wn 0.30 Wp 0.60: two NAND2 gates each} -200 -40 0 0 0.2 0.2 {}
T {NAND2 Wn 0.70 in series, Wp 0.50: drives one output inverter} 380 -210 0 0 0.2 0.2 {}
T {output inverter Wn 0.80 Wp 1.80: four NAND3 inputs and the predecode wire} 380 480 0 0 0.2 0.2 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=a1}
C {ipin.sym} -380 -270 0 0 {name=p2 lab=a0}
C {opin.sym} -300 -240 0 0 {name=p3 lab=y0}
C {opin.sym} -300 -210 0 0 {name=p4 lab=y1}
C {opin.sym} -300 -180 0 0 {name=p5 lab=y2}
C {opin.sym} -300 -150 0 0 {name=p6 lab=y3}
C {iopin.sym} -380 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 -90 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=a0}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=a0_n}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=a0_n}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=a0}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 220 -90 0 1 {name=l11 lab=a1_n}
C {lab_pin.sym} 220 -120 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=a1_n}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M5 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l18 lab=a1_n}
C {lab_pin.sym} 420 -90 0 1 {name=l19 lab=y0_n}
C {lab_pin.sym} 420 -120 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M6 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -120 0 0 {name=l22 lab=a0_n}
C {lab_pin.sym} 620 -90 0 1 {name=l23 lab=y0_n}
C {lab_pin.sym} 620 -120 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M7 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=y0_n}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=a1_n}
C {lab_pin.sym} 420 30 0 1 {name=l27 lab=stack0}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M8 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l29 lab=stack0}
C {lab_pin.sym} 380 120 0 0 {name=l30 lab=a0_n}
C {lab_pin.sym} 420 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=M9 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -120 0 0 {name=l34 lab=a1_n}
C {lab_pin.sym} 820 -90 0 1 {name=l35 lab=y1_n}
C {lab_pin.sym} 820 -120 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=M10 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 980 -120 0 0 {name=l38 lab=a0}
C {lab_pin.sym} 1020 -90 0 1 {name=l39 lab=y1_n}
C {lab_pin.sym} 1020 -120 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M11 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l41 lab=y1_n}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=a1_n}
C {lab_pin.sym} 820 30 0 1 {name=l43 lab=stack1}
C {lab_pin.sym} 820 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M12 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l45 lab=stack1}
C {lab_pin.sym} 780 120 0 0 {name=l46 lab=a0}
C {lab_pin.sym} 820 150 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 120 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=M13 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 -120 0 0 {name=l50 lab=a1}
C {lab_pin.sym} 1220 -90 0 1 {name=l51 lab=y2_n}
C {lab_pin.sym} 1220 -120 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=M14 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1380 -120 0 0 {name=l54 lab=a0_n}
C {lab_pin.sym} 1420 -90 0 1 {name=l55 lab=y2_n}
C {lab_pin.sym} 1420 -120 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M15 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=y2_n}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=a1}
C {lab_pin.sym} 1220 30 0 1 {name=l59 lab=stack2}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=M16 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l61 lab=stack2}
C {lab_pin.sym} 1180 120 0 0 {name=l62 lab=a0_n}
C {lab_pin.sym} 1220 150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -120 0 0 {name=M17 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 -120 0 0 {name=l66 lab=a1}
C {lab_pin.sym} 1620 -90 0 1 {name=l67 lab=y3_n}
C {lab_pin.sym} 1620 -120 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -120 0 0 {name=M18 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1780 -120 0 0 {name=l70 lab=a0}
C {lab_pin.sym} 1820 -90 0 1 {name=l71 lab=y3_n}
C {lab_pin.sym} 1820 -120 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M19 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l73 lab=y3_n}
C {lab_pin.sym} 1580 0 0 0 {name=l74 lab=a1}
C {lab_pin.sym} 1620 30 0 1 {name=l75 lab=stack3}
C {lab_pin.sym} 1620 0 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=M20 l=0.13u w=0.70u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l77 lab=stack3}
C {lab_pin.sym} 1580 120 0 0 {name=l78 lab=a0}
C {lab_pin.sym} 1620 150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 120 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M21 l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l82 lab=y0_n}
C {lab_pin.sym} 420 330 0 1 {name=l83 lab=y0}
C {lab_pin.sym} 420 300 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=M22 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l85 lab=y0}
C {lab_pin.sym} 380 420 0 0 {name=l86 lab=y0_n}
C {lab_pin.sym} 420 450 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M23 l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l90 lab=y1_n}
C {lab_pin.sym} 820 330 0 1 {name=l91 lab=y1}
C {lab_pin.sym} 820 300 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=M24 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l93 lab=y1}
C {lab_pin.sym} 780 420 0 0 {name=l94 lab=y1_n}
C {lab_pin.sym} 820 450 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 820 420 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M25 l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l98 lab=y2_n}
C {lab_pin.sym} 1220 330 0 1 {name=l99 lab=y2}
C {lab_pin.sym} 1220 300 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=M26 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l101 lab=y2}
C {lab_pin.sym} 1180 420 0 0 {name=l102 lab=y2_n}
C {lab_pin.sym} 1220 450 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 420 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M27 l=0.13u w=1.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l106 lab=y3_n}
C {lab_pin.sym} 1620 330 0 1 {name=l107 lab=y3}
C {lab_pin.sym} 1620 300 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 420 0 0 {name=M28 l=0.13u w=0.80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l109 lab=y3}
C {lab_pin.sym} 1580 420 0 0 {name=l110 lab=y3_n}
C {lab_pin.sym} 1620 450 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1620 420 0 1 {name=l112 lab=vss}
