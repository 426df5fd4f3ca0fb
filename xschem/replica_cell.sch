v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_cell  bitcell devices tied to read 0} -200 -260 0 0 0.4 0.4 {}
T {access, as bitcell: discharges rbl} 40 -20 0 0 0.2 0.2 {}
T {dummy access: keeps rwl load of a cell} 240 -20 0 0 0.2 0.2 {}
T {pull-down, as bitcell: gate held at vdda} 40 100 0 0 0.2 0.2 {}
T {pull-down, as bitcell: off} 240 100 0 0 0.2 0.2 {}
T {pull-up, as bitcell: off} 40 -140 0 0 0.2 0.2 {}
T {pull-up, as bitcell: shorted, kept for matching} 240 -140 0 0 0.2 0.2 {}
T {qb is tied to vdda, so q always reads 0 and the blb side sits at vdda} -200 200 0 0 0.25 0.25 {}
C {iopin.sym} -180 -200 0 0 {name=p1 lab=rbl}
C {ipin.sym} -180 -170 0 0 {name=p2 lab=rwl}
C {iopin.sym} -180 -140 0 0 {name=p3 lab=vdda}
C {iopin.sym} -180 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=rbl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rwl}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=q}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=rwl}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M3 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l9 lab=q}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=vdda}
C {lab_pin.sym} 20 150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M4 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 180 120 0 0 {name=l14 lab=q}
C {lab_pin.sym} 220 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M5 l=0.20u w=0.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} -20 -120 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 20 -90 0 1 {name=l19 lab=q}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M6 l=0.20u w=0.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 180 -120 0 0 {name=l22 lab=q}
C {lab_pin.sym} 220 -90 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 220 -120 0 1 {name=l24 lab=vdda}
