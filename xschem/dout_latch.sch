v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dout_latch  NAND set-reset output latch} -200 -300 0 0 0.4 0.4 {}
T {M1 to M8: NAND2 pairs, series NMOS W 0.60 against parallel PMOS W 0.50} -200 300 0 0 0.25 0.25 {}
T {set_n and reset_n drive the bottom NMOS, whose channel is on in both states,} -200 340 0 0 0.25 0.25 {}
T {so the sense amplifier sees the same load on out and outb.} -200 360 0 0 0.25 0.25 {}
T {M9, M10 W 2.00 and 1.00: output inverter for a kit inverter and 10 fF} -200 320 0 0 0.25 0.25 {}
C {ipin.sym} -180 -240 0 0 {name=p1 lab=set_n}
C {ipin.sym} -180 -210 0 0 {name=p2 lab=reset_n}
C {opin.sym} -180 -180 0 0 {name=p3 lab=q}
C {iopin.sym} -180 -150 0 0 {name=p4 lab=vdd}
C {iopin.sym} -180 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=set_n}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=state}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=M2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 80 -60 0 0 {name=l6 lab=state_n}
C {lab_pin.sym} 120 -30 0 1 {name=l7 lab=state}
C {lab_pin.sym} 120 -60 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=state}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=state_n}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=stack_set}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M4 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=stack_set}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=set_n}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M5 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=l18 lab=reset_n}
C {lab_pin.sym} 320 -30 0 1 {name=l19 lab=state_n}
C {lab_pin.sym} 320 -60 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M6 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l22 lab=state}
C {lab_pin.sym} 420 -30 0 1 {name=l23 lab=state_n}
C {lab_pin.sym} 420 -60 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M7 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l25 lab=state_n}
C {lab_pin.sym} 280 60 0 0 {name=l26 lab=state}
C {lab_pin.sym} 320 90 0 1 {name=l27 lab=stack_reset}
C {lab_pin.sym} 320 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M8 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l29 lab=stack_reset}
C {lab_pin.sym} 280 160 0 0 {name=l30 lab=reset_n}
C {lab_pin.sym} 320 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M9 l=0.13u w=2.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l34 lab=state_n}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=q}
C {lab_pin.sym} 620 -60 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M10 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l37 lab=q}
C {lab_pin.sym} 580 60 0 0 {name=l38 lab=state_n}
C {lab_pin.sym} 620 90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l40 lab=vss}
