# =============================================================================
# column.tcl  One bit of the Forbit array with its periphery, drawn in Magic
# =============================================================================
# The cell column is the circuit of spice/column.spice: 16 bitcells, the
# precharge and equalizer, the write driver and the sense amplifier.
# Transistors come from the kit's generator (magic::gencell); wires, contacts,
# taps and wells are boxes painted here.
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl
#
# Floor plan, all in um. The column is W wide; 16 columns abut side by side.
#   - bitlines bl and blb: Metal2, vertical, at c -/+ BLX (symmetric pair)
#   - word lines, pre_n, we_en, sae: Metal3, horizontal, across the column
#   - vss and vdda/vdd: Metal1 rails across the column, joined by vertical
#     Metal4 straps, over the array vss at c and vdda at c -/+ 0.55, over
#     the periphery vss at c - 1.5 and vdd at c + 1.5
#   - d and d_n: Metal4, vertical, at c + 0.5 and c - 0.5, from the bottom
#   - out, outb: Metal1, at the second inverter stage
# Shapes next to bl have their mirror image about c next to blb wherever the
# rules allow, and the sense amplifier's two latch nodes are wired the same
# way, to keep the extracted wiring of each pair balanced.
# The array sits at y >= 0: bitcell k spans y = k H .. (k+1) H, odd cells
# mirrored, so that two cells share the vss rail with its substrate tie, or
# the vdda rail with its N-well and well tie. The periphery sits below y = 0.

set DY  0

drc off
snap internal
load column -silent
cellname rename column column
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# -----------------------------------------------------------------------------
# Bitcell
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] bitcell.tcl]

proc bitcell {k} {
    global c W YA YB YW
    cell_body $k
    # cross-coupling: q to the right gates on track A, qb to the left on B
    cC poly [expr {$c + 0.30}] $YA 0.30 0.30
    cC pc   [expr {$c + 0.30}] $YA 0.16 0.16
    cC poly [expr {$c - 0.30}] $YB 0.30 0.30
    cC pc   [expr {$c - 0.30}] $YB 0.16 0.16
    cB m1 [expr {$c - 0.77}] [expr {$YA - 0.08}] [expr {$c + 0.43}] [expr {$YA + 0.08}]
    cB m1 [expr {$c - 0.43}] [expr {$YB - 0.08}] [expr {$c + 0.77}] [expr {$YB + 0.08}]
    # word line across the column, with its label
    cB m3 0 [expr {$YW - 0.13}] $W [expr {$YW + 0.13}]
    LBL wl$k m3 [expr {$W / 2.0}] [ty $YW]
}

# -----------------------------------------------------------------------------
# Straps
# -----------------------------------------------------------------------------
set XSS $c
set XDD [list [expr {$c - 0.55}] [expr {$c + 0.55}]]

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------
for {set k 0} {$k < 16} {incr k} { bitcell $k }
array_rails
set YTOP [expr {16 * $H}]
# bitlines over the whole column, vss and vdda straps
foreach s {-1 1} {
    set x [expr {$c + $s*$BLX}]
    B m2 [expr {$x - 0.105}] -10.965 [expr {$x + 0.105}] $YTOP
}
B m4 [expr {$XSS - 0.15}] -0.15 [expr {$XSS + 0.15}] $YTOP
foreach x $XDD {
    B m4 [expr {$x - 0.15}] [expr {$H - 0.15}] [expr {$x + 0.15}] [expr {$YTOP - $H + 0.15}]
}
LBL vdda m4 [lindex $XDD 1] [expr {$YTOP / 2.0}]
LBL vss  m4 $XSS [expr {$YTOP / 2.0}]

# -----------------------------------------------------------------------------
# Periphery
# -----------------------------------------------------------------------------
# Rows from the array down: precharge (PMOS pair, then the equalizer), write
# driver (cross-coupled PMOS pair, NMOS pull-downs, we_en tail device), sense
# amplifier (tail device, input pair, NMOS and PMOS cross-coupled pairs, reset
# devices), its two inverter stages, and the inverter that makes d_n.
# Power: vss rails at PSS carry a stack to the vss Metal4 strap, vdd rails at
# PDD one to the vdd strap.
set PSS 0.3
set PDD 3.3
set BLL [expr {$c - $BLX}]
set BLR [expr {$c + $BLX}]

# poly contact with Via1 on it (Metal1 0.29 x 0.21)
proc PCV {x y {mw 0.45} {mh 0.21}} {
    C poly $x $y 0.30 0.30
    C pc $x $y 0.16 0.16
    C m1 $x $y $mw $mh
    C via1 $x $y 0.20 0.20
    C m2 $x $y 0.21 0.29
}
# poly contact stacked up to Metal4 (pads 0.38 square on Metal2 and Metal3)
proc pc4 {x y} {
    C poly $x $y 0.30 0.30
    C pc $x $y 0.16 0.16
    C m1 $x $y 0.45 0.21
    C via1 $x $y 0.20 0.20
    C m2 $x $y 0.38 0.38
    C via2 $x $y 0.20 0.20
    C m3 $x $y 0.38 0.38
    C via3 $x $y 0.20 0.20
    C m4 $x $y 0.30 0.30
}

# vss rail under the array (shared with bitcell 0) joins the periphery strap
pstack $PSS 0

# --- precharge ---------------------------------------------------------------
vddrail -0.8
precharge $BLL $BLR
# vdd from the outer contacts down to the write driver's PMOS row
B m1 0.70 -3.05 0.86 -0.8
B m1 2.74 -3.05 2.90 -0.8
LBL pre_n m3 $c -2.02

# --- write driver --------------------------------------------------------------
# cross-coupled PMOS: bl | vdd ... the gates reach the opposite bitline on
# Metal2 tracks below the row
set y -3.05
dev p 0.3 0.13 1.035 $y
dev p 0.3 0.13 2.565 $y
jog 1.29 $y $BLL
jog 2.31 $y $BLR
B poly 0.97 -3.75 1.10 -3.2
PCV 1.15 -3.65
B m2 1.045 -3.795 [expr {$BLR + 0.105}] -3.505
B poly 2.50 -4.26 2.63 -3.2
PCV 2.45 -4.16
B m2 [expr {$BLL - 0.105}] -4.305 2.555 -4.015
# NMOS pull-downs: bl | d_n | tail | d | blb
set y -4.7
dev n 0.6 0.13 1.545 $y
dev n 0.6 0.13 2.055 $y
jog 1.29 $y $BLL
jog 2.31 $y $BLR
B poly 1.48 -5.35 1.61 -4.9
B poly 1.15 -5.4 1.61 -5.1
pc4 1.3 -5.25
B poly 1.99 -5.35 2.12 -4.9
B poly 1.99 -5.4 2.45 -5.1
pc4 2.3 -5.25
# tail down to the we_en device, two fingers: vss | we_en | tail | we_en | vss
B m1 1.72 -6.4 1.88 -4.7
set y -6.4
dev n 0.6 0.13 1.8 $y 2
B m1 1.21 -7.7 1.37 $y
B m1 2.23 -7.7 2.39 $y
B poly 1.48 -7.1 1.61 -6.75
B poly 1.99 -7.1 2.12 -6.75
B poly 1.48 -7.1 2.12 -6.9
C poly 1.8 -7.22 0.30 0.30
C pc   1.8 -7.22 0.16 0.16
C m1   1.8 -7.22 0.45 0.21
C via1 1.8 -7.22 0.20 0.20
C m2   1.8 -7.22 0.20 0.72
C via2 1.8 -7.22 0.20 0.20
B m3 0 -7.35 $W -7.09
LBL we_en m3 $c -7.22
vssrail -7.7
# Stack without its Via3 under the vdd strap. It mirrors the rail's vss
# stack beside bl, so that blb passes the same Metal2 and Metal3.
C m1   $PDD -7.7 0.30 0.30
C via1 $PDD -7.7 0.20 0.20
C m2   $PDD -7.7 0.20 0.72
C via2 $PDD -7.7 0.20 0.20
B m3 [expr {$W - 0.6}] -7.82 $W -7.58

# --- sense amplifier -----------------------------------------------------------
# tail device, two fingers: vss | sae | tail | sae | vss
set y -8.65
dev n 0.5 0.13 1.8 $y 2
B m1 1.21 -8.65 1.37 -7.7
B m1 2.23 -8.65 2.39 -7.7
B poly 1.48 -8.33 2.12 -8.13
B poly 1.48 -8.28 1.61 -8.2
B poly 1.99 -8.28 2.12 -8.2
C poly 1.8 -8.18 0.30 0.30
C pc   1.8 -8.18 0.16 0.16
C m1   1.8 -8.18 0.45 0.21
C via1 1.8 -8.18 0.20 0.20
C m2   1.8 -8.18 0.38 0.38
C via2 1.8 -8.18 0.20 0.20
B m3 0 -8.31 $W -8.05
C via3 1.8 -8.18 0.20 0.20
LBL sae m3 $c -8.18
B m1 1.72 -10.38 1.88 -8.65

# The matched devices are rotated, gates along x, and stacked one above the
# other on each side of the centre line, with a dummy at each end of every
# stack. At L = 0.5 a row of four gates would not fit the column's width.

# offsets from the centre line
set XS 0.8      ;# stacks
set XG 1.52     ;# gate contacts
set XN 1.05     ;# latch spines
set XD 0.55     ;# drain bridges

# a dummy's gate contact beside its stack, tied to the contact row yc
proc tie {xg yg yc xs} {
    PC $xg $yg v
    B m1 [expr {$xg - 0.08}] $yg [expr {$xg + 0.08}] $yc
    B m1 $xg [expr {$yc - 0.13}] $xs [expr {$yc + 0.13}]
    C m1 $xg $yc 0.16 0.26
}
# a gate contact's stack from Metal1 to Metal3
proc up3 {x y} {
    V1 $x $y 0.21 0.29 0.21 0.70
    C via2 $x $y 0.20 0.20
    C m3 $x $y 0.29 0.21
}

# input pair, each side: tail | dummy | tail | bl or blb | drain | dummy | drain
set yA -10.82
foreach s {-1 1} {
    set x  [expr {$c + $s*$XS}]
    set xg [expr {$c + $s*$XG}]
    set xe [expr {$c + $s*($XS + 0.40)}]
    foreach y [list [expr {$yA + 0.88}] $yA [expr {$yA - 0.88}]] { dev n 1.0 0.5 $x $y 1 90 }
    tie $xg [expr {$yA + 0.88}] [expr {$yA + 1.32}] $xe
    tie $xg [expr {$yA - 0.88}] [expr {$yA - 1.32}] $xe
    # drain down the inner side to the NMOS pair
    B m1 [expr {$c + $s*0.38}] [expr {$yA - 0.31}] [expr {$c + $s*0.22}] -13.81
}
foreach y [list [expr {$yA + 1.32}] [expr {$yA + 0.44}]] {
    B m1 [expr {$c - 0.40}] [expr {$y - 0.13}] [expr {$c + 0.40}] [expr {$y + 0.13}]
}
# inputs: gate contacts outside the stacks, Metal2 jogs to the bitlines
foreach {xg xb} [list [expr {$c - $XG}] $BLL [expr {$c + $XG}] $BLR] {
    C poly $xg $yA 0.30 0.30
    C pc   $xg $yA 0.16 0.16
    C m1   $xg $yA 0.21 0.45
    B m2 [expr {min($xg, $xb) - 0.105}] [expr {$yA - 0.145}] [expr {max($xg, $xb) + 0.105}] [expr {$yA + 0.145}]
}
# the inputs' Via1s from the jogs down to the gate contacts
C via1 0.28 -10.82 0.20 0.20
C via1 3.32 -10.82 0.20 0.20

# NMOS cross-coupled pair, two fingers a side. The left side holds, from the
# top, drain_bl | dummy | drain_bl | latch_out | latch_outb | latch_out |
# drain_bl | dummy | drain_bl. The right side mirrors it with the nets swapped.
set yB -14.56
foreach s {-1 1} {
    set x  [expr {$c + $s*$XS}]
    set xg [expr {$c + $s*$XG}]
    set xe [expr {$c + $s*($XS + 0.40)}]
    set xn [expr {$c + $s*$XN}]
    set xd [expr {$c + $s*$XD}]
    dev n 1.0 0.5 $x [expr {$yB + 1.32}] 1 90
    dev n 1.0 0.5 $x $yB 2 90
    dev n 1.0 0.5 $x [expr {$yB - 1.32}] 1 90
    tie $xg [expr {$yB + 1.32}] [expr {$yB + 1.76}] $xe
    tie $xg [expr {$yB - 1.32}] [expr {$yB - 1.76}] $xe
    # latch node to its spine
    C via1 $xn $yB 0.20 0.20
    # drain_bl: Metal2 bridge over the latch node, inner strap below it
    foreach y [list [expr {$yB + 0.88}] [expr {$yB - 0.88}]] {
        C via1 $xd $y 0.20 0.20
        C m2   $xd $y 0.21 0.29
    }
    B m2 [expr {$xd - 0.105}] [expr {$yB - 0.88}] [expr {$xd + 0.105}] [expr {$yB + 0.88}]
    B m1 [expr {$c + $s*0.38}] [expr {$yB - 0.75}] [expr {$c + $s*0.22}] [expr {$yB - 1.89}]
    # Both gates go to the opposite spine on Metal3. The two crossings sit
    # 0.44 apart in y, so they are mirror images in x only.
    PC $xg [expr {$yB + 0.44}] v
    PC $xg [expr {$yB - 0.44}] v
    B m1 [expr {$xg - 0.08}] [expr {$yB - 0.44}] [expr {$xg + 0.08}] [expr {$yB + 0.44}]
    set yx [expr {$yB - $s*0.22}]
    up3 $xg $yx
    C via2 [expr {$c - $s*$XN}] $yx 0.20 0.20
    B m3 [expr {$xg + $s*0.145}] [expr {$yx - 0.105}] [expr {$c - $s*($XN + 0.145)}] [expr {$yx + 0.105}]
}

# PMOS cross-coupled pair. The left side holds, from the top, latch_outb |
# dummy | latch_outb | latch_out | vdd | dummy | vdd, and the right side
# mirrors it.
B nwell 0 -23.37 $W -16.85
set yD -18.72
foreach s {-1 1} {
    set x  [expr {$c + $s*$XS}]
    set xg [expr {$c + $s*$XG}]
    set xe [expr {$c + $s*($XS + 0.40)}]
    set xn [expr {$c + $s*$XN}]
    foreach y [list [expr {$yD + 0.88}] $yD [expr {$yD - 0.88}]] { dev p 1.0 0.5 $x $y 1 90 }
    tie $xg [expr {$yD + 0.88}] [expr {$yD + 1.32}] $xe
    tie $xg [expr {$yD - 0.88}] [expr {$yD - 1.32}] $xe
    foreach y [list [expr {$yD + 1.32}] [expr {$yD + 0.44}]] {
        C via1 $xn $y 0.20 0.20
    }
    B m1 [expr {$c + $s*0.38}] [expr {$yD - 0.31}] [expr {$c + $s*0.22}] [expr {$yD - 1.45}]
    PC $xg $yD v
    set yx [expr {$yD - $s*0.22}]
    B m1 [expr {$xg - 0.08}] $yD [expr {$xg + 0.08}] $yx
    up3 $xg $yx
    C via2 [expr {$c - $s*$XN}] $yx 0.20 0.20
    B m3 [expr {$xg + $s*0.145}] [expr {$yx - 0.105}] [expr {$c - $s*($XN + 0.145)}] [expr {$yx + 0.105}]
}
# vdd of both sides joined on the bottom contact row
B m1 [expr {$c - 0.40}] [expr {$yD - 1.45}] [expr {$c + 0.40}] [expr {$yD - 1.19}]

# reset devices: latch_outb | sae | vdd | sae | latch_out
set yE -21.0
dev p 1.0 0.26 1.48 $yE
dev p 1.0 0.26 2.12 $yE
foreach {xn xs} [list [expr {$c - $XN}] 1.16 [expr {$c + $XN}] 2.44] {
    C m1   $xn $yE 0.21 0.29
    C via1 $xn $yE 0.20 0.20
    B m1 $xn [expr {$yE - 0.145}] $xs [expr {$yE + 0.145}]
}
# vdd from the PMOS pair through the reset devices to the rail
B m1 1.72 -22.35 1.88 [expr {$yD - 1.32}]
# sae: poly bar under the pair, a contact at each end, to the second sae line
B poly 1.15 -21.98 2.45 -21.72
B poly 1.35 -21.98 1.61 -21.6
B poly 1.99 -21.98 2.25 -21.6
foreach x {1.3 2.3} {
    C poly $x -21.85 0.30 0.30
    C pc   $x -21.85 0.16 0.16
    C m1   $x -21.85 0.45 0.21
    C via1 $x -21.85 0.20 0.20
    C m2   $x -21.85 0.38 0.38
    C via2 $x -21.85 0.20 0.20
}
B m3 0 -21.98 $W -21.72
C via3 1.8 -21.85 0.20 0.20
C m4 1.8 -21.85 0.30 0.30
B m4 1.7 -21.85 1.9 -8.18
C m4 1.8 -8.18 0.30 0.30
# spines: latch_outb and latch_out from the NMOS pair down, then to the
# first inverter stage
foreach {s xi} {-1 1.5 1 2.1} {
    set xn [expr {$c + $s*$XN}]
    B m2 [expr {$xn - 0.105}] -22.505 [expr {$xn + 0.105}] [expr {$yB + 0.365}]
    B m2 $xn -22.505 [expr {$xi - $s*0.105}] -22.295
    B m2 [expr {$xi - 0.105}] -23.7 [expr {$xi + 0.105}] -22.4
}

# The rest of the periphery keeps its drawn coordinates, moved down by DY.
set ::DY -4.4
# the rail's stack sits below it, clear of the latch_out spine
rail -17.95
ntap -17.95
B m1 [expr {$PDD - 0.08}] -18.7 [expr {$PDD + 0.08}] -17.95
pstack $PDD -18.7

# --- output inverters ------------------------------------------------------------
# first stage: latch_outb -> stage_outb (left), latch_out -> stage_out (right)
set yp -18.7
set yn -19.8
dev p 0.5 0.13 1.2 $yp
dev p 0.5 0.13 2.4 $yp
dev n 0.3 0.13 1.2 $yn
dev n 0.3 0.13 2.4 $yn
foreach x {1.2 2.4} { B poly [expr {$x - 0.065}] $yn [expr {$x + 0.065}] $yp }
B poly 1.135 -19.45 1.5 -19.15
B poly 2.1 -19.45 2.465 -19.15
PCV 1.5 -19.3 0.31 0.30
PCV 2.1 -19.3 0.31 0.30
B m1 1.375 -17.95 1.535 $yp
B m1 2.065 -17.95 2.225 $yp
B m1 1.375 -20.45 1.535 $yn
B m1 2.065 -20.45 2.225 $yn
B m1 0.865 $yn 1.025 $yp
B m1 2.575 $yn 2.735 $yp
C m1 0.945 $yn 0.21 0.29
C via1 0.945 $yn 0.20 0.20
C m1 2.655 $yn 0.21 0.29
C via1 2.655 $yn 0.20 0.20
vssrail -20.45
# second stage: stage_outb -> outb (left), stage_out -> out (right)
set yn -21.25
set yp -22.7
B nwell 0 -25.01 $W -21.87
dev n 0.6 0.13 1.2 $yn
dev n 0.6 0.13 2.4 $yn
dev p 1.0 0.13 1.2 $yp
dev p 1.0 0.13 2.4 $yp
foreach x {1.2 2.4} { B poly [expr {$x - 0.065}] $yp [expr {$x + 0.065}] $yn }
B poly 1.135 -22.05 1.5 -21.75
B poly 2.1 -22.05 2.465 -21.75
PCV 1.5 -21.9 0.31 0.30
PCV 2.1 -21.9 0.31 0.30
B m2 0.84 -22.005 1.605 -21.795
B m2 0.84 -22.005 1.05 -19.655
B m2 1.995 -22.005 2.76 -21.795
B m2 2.55 -22.005 2.76 -19.655
B m1 1.375 -20.45 1.535 $yn
B m1 2.065 -20.45 2.225 $yn
B m1 1.375 -23.7 1.535 $yp
B m1 2.065 -23.7 2.225 $yp
B m1 0.865 $yp 1.025 $yn
B m1 2.575 $yp 2.735 $yn
LBL outb m1 0.945 -21.98
LBL out  m1 2.655 -21.98
vddrail -23.7

# --- data inverter: d -> d_n, both up to the write driver on Metal4 -----------------
set yp -24.45
set yn -25.5
dev p 0.5 0.13 1.8 $yp
dev n 0.3 0.13 1.8 $yn
B poly 1.735 $yn 1.865 $yp
B poly 1.735 -25.1 2.3 -24.9
pc4 2.3 -25
B m1 1.465 $yn 1.625 $yp
C m1 1.3 -25 0.29 0.21
C via1 1.3 -25 0.20 0.20
C m2 1.3 -25 0.38 0.38
C via2 1.3 -25 0.20 0.20
C m3 1.3 -25 0.38 0.38
C via3 1.3 -25 0.20 0.20
C m4 1.3 -25 0.30 0.30
B m1 1.3 -25.105 1.625 -24.895
B m1 1.975 -23.7 2.135 $yp
B m1 1.975 -26.15 2.135 $yn
vssrail -26.15
LBL d m4 2.3 -24
set ::DY 0
B m4 1.2 -29.4 1.4 -5.25
B m4 2.2 -29.4 2.4 -5.25

# --- power straps over the periphery -----------------------------------------------
# The vdd strap runs on past its last rail to the top of the vss strap, so
# that both bitlines pass the same Metal4.
B m4 [expr {$PSS - 0.15}] -30.55 [expr {$PSS + 0.15}] 0.15
B m4 [expr {$PDD - 0.15}] -28.1 [expr {$PDD + 0.15}] 0.15
LBL vdd m4 $PDD -12.7

# bitline labels
LBL bl  m2 $BLL 10.0
LBL blb m2 $BLR 10.0

# -----------------------------------------------------------------------------
# Write the GDS
# -----------------------------------------------------------------------------
select top cell
if {![info exists ::no_gds]} {
    file mkdir build/layout
    gds write build/layout/column.gds
    quit -noprompt
}
