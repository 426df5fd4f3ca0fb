v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sae_driver  replica detector and sense enable driver} -200 -300 0 0 0.4 0.4 {}
T {M7 Wp 4.00, two fingers, M8 Wn 0.50: detector skewed high, trips early on the falling rbl and rises fast} -200 280 0 0 0.2 0.2 {}
T {M1, M2 Wn 8.00 in series, four fingers: fast fall of sae_n, the edge that fires sae} -200 300 0 0 0.2 0.2 {}
T {rbl_done on the top NMOS: it arrives last, read_window is settled before the word line} -200 320 0 0 0.2 0.2 {}
T {M3, M4 Wp 2.00: only release sae, at the end of the word-line phase} -200 340 0 0 0.2 0.2 {}
T {M5 Wp 28.00 L 0.14, fourteen fingers: 242 fF of sense amplifiers and sae wire within 0.15 ns at ss, 125 C. L 0.14 leaks 0.17 uA less at ff, 125 C than 32/0.13} -200 360 0 0 0.2 0.2 {}
T {M6 Wn 4.00: pulls sae low before precharge, which starts 0.57 ns or more after the window closes} -200 380 0 0 0.2 0.2 {}
C {ipin.sym} -380 -270 0 0 {name=p1 lab=rbl}
C {ipin.sym} -380 -240 0 0 {name=p2 lab=read_window}
C {opin.sym} -300 -210 0 0 {name=p3 lab=rbl_done}
C {opin.sym} -300 -180 0 0 {name=p4 lab=sae}
C {iopin.sym} -380 -150 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -120 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M3 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=rbl_done}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=sae_n}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M4 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=read_window}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=sae_n}
C {lab_pin.sym} 220 -120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8.00u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=sae_n}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=rbl_done}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.13u w=8.00u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=stack}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=read_window}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M5 l=0.14u w=28.00u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l18 lab=sae_n}
C {lab_pin.sym} 420 -90 0 1 {name=l19 lab=sae}
C {lab_pin.sym} 420 -120 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M6 l=0.13u w=4.00u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=sae}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=sae_n}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -120 0 0 {name=M7 l=0.13u w=4.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -220 -120 0 0 {name=l26 lab=rbl}
C {lab_pin.sym} -180 -90 0 1 {name=l27 lab=rbl_done}
C {lab_pin.sym} -180 -120 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M8 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l29 lab=rbl_done}
C {lab_pin.sym} -220 0 0 0 {name=l30 lab=rbl}
C {lab_pin.sym} -180 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -180 0 0 1 {name=l32 lab=vss}
