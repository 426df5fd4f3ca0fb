v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge  bitline precharge and equalizer} -200 -260 0 0 0.4 0.4 {}
T {M1, M2 W 0.50: restore 30 fF from 0 V in 0.5 ns at ss, -40 C} -200 120 0 0 0.25 0.25 {}
T {M3 W 0.30: equalizer, only settles the residue after M1 and M2} -200 140 0 0 0.25 0.25 {}
C {iopin.sym} -180 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -180 -170 0 0 {name=p2 lab=blb}
C {ipin.sym} -180 -140 0 0 {name=p3 lab=pre_n}
C {iopin.sym} -180 -110 0 0 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pre_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=bl}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pre_n}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=blb}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=bl}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pre_n}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=blb}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
