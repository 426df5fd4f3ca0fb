v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp  latch-type bitline sense amplifier} -200 -300 0 0 0.4 0.4 {}
T {M1, M2 W 1.00 L 0.50: input pair, long for low offset} -200 300 0 0 0.25 0.25 {}
T {M3, M4 W 2.00 L 0.50: latch NMOS, large because their mismatch dominated the offset} -200 320 0 0 0.25 0.25 {}
T {M5, M6 W 1.00 L 0.50: latch PMOS, long for matching} -200 340 0 0 0.25 0.25 {}
T {M7, M8 W 1.00 L 0.26: reset outputs high, long because their mismatch shifts the release} -200 360 0 0 0.25 0.25 {}
T {M9 W 1.00: tail, weak enough to lengthen the input phase, 0.4 ns at ss} -200 380 0 0 0.25 0.25 {}
T {M10 to M13 W 0.30 and 0.50: first inverters, equal load on both latch nodes} -200 400 0 0 0.25 0.25 {}
T {M14 to M17 W 0.60 and 1.00: output inverters for the output latch and wire} -200 420 0 0 0.25 0.25 {}
T {drain_bl and drain_blb have no reset devices and float up through M3 and M4.} -200 450 0 0 0.25 0.25 {}
T {A full reset to VDD added kick-back on the bitlines and did not lower the offset.} -200 470 0 0 0.25 0.25 {}
C {ipin.sym} -180 -240 0 0 {name=p1 lab=bl}
C {ipin.sym} -180 -210 0 0 {name=p2 lab=blb}
C {ipin.sym} -180 -180 0 0 {name=p3 lab=sae}
C {opin.sym} -180 -150 0 0 {name=p4 lab=out}
C {opin.sym} -180 -120 0 0 {name=p5 lab=outb}
C {iopin.sym} -180 -90 0 0 {name=p6 lab=vdd}
C {iopin.sym} -180 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=0.50u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l1 lab=drain_bl}
C {lab_pin.sym} -20 160 0 0 {name=l2 lab=bl}
C {lab_pin.sym} 20 190 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 160 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=M2 l=0.50u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l5 lab=drain_blb}
C {lab_pin.sym} 180 160 0 0 {name=l6 lab=blb}
C {lab_pin.sym} 220 190 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.50u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=latch_outb}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=latch_out}
C {lab_pin.sym} 20 90 0 1 {name=l11 lab=drain_bl}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M4 l=0.50u w=2.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=latch_out}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=latch_outb}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=drain_blb}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M5 l=0.50u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l18 lab=latch_out}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=latch_outb}
C {lab_pin.sym} 20 -60 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M6 l=0.50u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l22 lab=latch_outb}
C {lab_pin.sym} 220 -30 0 1 {name=l23 lab=latch_out}
C {lab_pin.sym} 220 -60 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M7 l=0.26u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l26 lab=sae}
C {lab_pin.sym} 620 -30 0 1 {name=l27 lab=latch_outb}
C {lab_pin.sym} 620 -60 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M8 l=0.26u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l30 lab=sae}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=latch_out}
C {lab_pin.sym} 420 -60 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M9 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 80 260 0 0 {name=l34 lab=sae}
C {lab_pin.sym} 120 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l36 lab=vss}
T {The output latch loads its inputs differently in its two states. Two inverters} -200 500 0 0 0.25 0.25 {}
T {keep that load off the latch nodes, where it gave 6 mV of offset toward the last read.} -200 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=M11 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -20 -460 0 0 {name=l41 lab=latch_out}
C {lab_pin.sym} 20 -430 0 1 {name=l42 lab=stage_out}
C {lab_pin.sym} 20 -460 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=M10 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l44 lab=stage_out}
C {lab_pin.sym} -20 -360 0 0 {name=l45 lab=latch_out}
C {lab_pin.sym} 20 -330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 20 -360 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 0 0 {name=M13 l=0.13u w=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -490 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 180 -460 0 0 {name=l49 lab=latch_outb}
C {lab_pin.sym} 220 -430 0 1 {name=l50 lab=stage_outb}
C {lab_pin.sym} 220 -460 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -360 0 0 {name=M12 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=l52 lab=stage_outb}
C {lab_pin.sym} 180 -360 0 0 {name=l53 lab=latch_outb}
C {lab_pin.sym} 220 -330 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 220 -360 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -460 0 0 {name=M15 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -490 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 380 -460 0 0 {name=l57 lab=stage_out}
C {lab_pin.sym} 420 -430 0 1 {name=l58 lab=out}
C {lab_pin.sym} 420 -460 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=M14 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -390 0 1 {name=l60 lab=out}
C {lab_pin.sym} 380 -360 0 0 {name=l61 lab=stage_out}
C {lab_pin.sym} 420 -330 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 420 -360 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -460 0 0 {name=M17 l=0.13u w=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -490 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 580 -460 0 0 {name=l65 lab=stage_outb}
C {lab_pin.sym} 620 -430 0 1 {name=l66 lab=outb}
C {lab_pin.sym} 620 -460 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -360 0 0 {name=M16 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -390 0 1 {name=l68 lab=outb}
C {lab_pin.sym} 580 -360 0 0 {name=l69 lab=stage_outb}
C {lab_pin.sym} 620 -330 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 620 -360 0 1 {name=l71 lab=vss}
