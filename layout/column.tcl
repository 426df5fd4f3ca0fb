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

set W   3.6
set c   [expr {$W / 2.0}]
set H   2.95
set BLX 1.08

drc off
snap internal
load column -silent
cellname rename column column
box 0 0 0 0

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
proc r5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# paint LAYER over the box x1 y1 x2 y2 (um)
proc B {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
    paint $layer
}
# paint LAYER over a box centred on x y
proc C {layer x y w h} {
    B $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}
# Metal1 wire from x1 y1 to x2 y2 (horizontal or vertical), width wd
proc M {layer x1 y1 x2 y2 {wd 0.16}} {
    set h [expr {$wd / 2.0}]
    if {$y1 == $y2} {
        B $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } else {
        B $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    }
}
# poly contact with its poly pad; Metal1 0.26 along dir (h or v)
proc PC {x y {dir h}} {
    C poly $x $y 0.30 0.30
    C pc $x $y 0.16 0.16
    if {$dir eq "h"} { C m1 $x $y 0.26 0.16 } else { C m1 $x $y 0.16 0.26 }
}
# Via1 with Metal1 and Metal2 pads
proc V1 {x y {m1w 0.21} {m1h 0.29} {m2w 0.21} {m2h 0.29}} {
    C m1 $x $y $m1w $m1h
    C m2 $x $y $m2w $m2h
    C via1 $x $y 0.20 0.20
}
proc V2 {x y {m2w 0.21} {m2h 0.29} {m3w 0.29} {m3h 0.21}} {
    C m2 $x $y $m2w $m2h
    C m3 $x $y $m3w $m3h
    C via2 $x $y 0.20 0.20
}
proc V3 {x y {m3w 0.29} {m3h 0.21} {m4w 0.21} {m4h 0.29}} {
    C m3 $x $y $m3w $m3h
    C m4 $x $y $m4w $m4h
    C via3 $x $y 0.20 0.20
}

# a port label on LAYER at x y
proc LBL {name layer x y} {
    box [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    label $name c $layer
}

# Transistors from the kit's generator. One cell definition is made for each
# set of parameters and placed with its gate centre at x y (um). Its drain
# contact is at x - sd, its source contact at x + sd (see sdoff).
array set ::devdef {}
set ::devcount 0
proc dev {type w l x y {nf 1}} {
    set topc 0
    set botc 0
    set key "$type $w $l $nf"
    if {![info exists ::devdef($key)]} {
        set p [sg13g2::sg13_lv_${type}mos_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p topc $topc
        dict set p botc $botc
        dict set p viasrc 0
        dict set p viadrn 0
        dict set p viagate 0
        dict set p doports 0
        box 0 0 0 0
        set inst tmp_$::devcount
        magic::gencell sg13g2::sg13_lv_${type}mos $inst {*}$p
        set ::devdef($key) [instance list celldef $inst]
        select cell $inst
        delete
        select clear
    }
    incr ::devcount
    box 0 0 0 0
    getcell $::devdef($key) child 0 0 parent [r5 $x]um [r5 $y]um
    select clear
}
# distance from gate centre to a source or drain contact centre
proc sdoff {w l} {
    set s [expr {$l / 2.0 + 0.19}]
    if {$w < 0.3 - 1e-6} { set s [expr {$s + 0.03}] }
    return $s
}

# -----------------------------------------------------------------------------
# Bitcell
# -----------------------------------------------------------------------------
# Cell frame: y = 0 is the vss rail (with its substrate tie), y = H the vdda
# rail (with the N-well tie). The NMOS row at YN holds, left to right:
# bl | access (wl) | q | pull-down (gate qb) | vss | pull-down (gate q) | qb |
# access (wl) | blb, the devices overlapping at their shared contacts. The
# PMOS row at YP holds q | pull-up (qb) | vdda | pull-up (q) | qb. The two
# cross-couplings cross in the gap between the rows on two Metal1 tracks.
# Each access gate turns in below the NMOS row to its own poly contact at
# c -/+ 0.6, which rises to the Metal3 word line at YW.
set YN 1.21
set YP 2.34
set YW [expr {$YN - 0.75}]
set YA 1.63
set YB 1.97
set NWB 1.8

# transform of cell frame y to the column's y
proc ty {y} {
    if {$::FL} { return [expr {$::Y0 + $::H - $y}] }
    return [expr {$::Y0 + $y}]
}
proc cB {layer x1 y1 x2 y2} { B $layer $x1 [ty $y1] $x2 [ty $y2] }
proc cC {layer x y w h} { C $layer $x [ty $y] $w $h }

proc bitcell {k} {
    global c W H YN YP YW YA YB NWB BLX
    set ::Y0 [expr {$k * $H}]
    set ::FL [expr {$k % 2}]
    set sa [sdoff 0.2 0.13]
    set sp [sdoff 0.4 0.13]
    set su [sdoff 0.2 0.2]
    # transistors: access, pull-down, pull-down, access; pull-ups
    dev n 0.2 0.13 [expr {$c - $sp*2 - $sa}] [ty $YN]
    dev n 0.4 0.13 [expr {$c - $sp}] [ty $YN]
    dev n 0.4 0.13 [expr {$c + $sp}] [ty $YN]
    dev n 0.2 0.13 [expr {$c + $sp*2 + $sa}] [ty $YN]
    dev p 0.2 0.2  [expr {$c - $su}] [ty $YP]
    dev p 0.2 0.2  [expr {$c + $su}] [ty $YP]
    # gate joins: pull-down with pull-up, each side
    foreach s {-1 1} {
        cB poly [expr {$c + $s*0.19}] [expr {$YN + 0.27}] [expr {$c + $s*0.42}] [expr {$YP - 0.22}]
    }
    # cross-coupling: q to the right gates on track A, qb to the left on B
    cC poly [expr {$c + 0.30}] $YA 0.30 0.30
    cC pc   [expr {$c + 0.30}] $YA 0.16 0.16
    cC poly [expr {$c - 0.30}] $YB 0.30 0.30
    cC pc   [expr {$c - 0.30}] $YB 0.16 0.16
    cB m1 [expr {$c - 0.77}] [expr {$YA - 0.08}] [expr {$c + 0.43}] [expr {$YA + 0.08}]
    cB m1 [expr {$c - 0.43}] [expr {$YB - 0.08}] [expr {$c + 0.77}] [expr {$YB + 0.08}]
    foreach s {-1 1} {
        # storage node strap from the NMOS contact to the PMOS contact
        cB m1 [expr {$c + $s*0.77}] [expr {$YN - 0.08}] [expr {$c + $s*0.61}] [expr {$YP + 0.08}]
        cB m1 [expr {$c + $s*0.77}] [expr {$YN - 0.08}] [expr {$c + $s*0.43}] [expr {$YN + 0.08}]
        cB m1 [expr {$c + $s*0.77}] [expr {$YP - 0.08}] [expr {$c + $s*0.56}] [expr {$YP + 0.08}]
    }
    # word line: each access gate down and in to its own poly contact, vias
    # to Metal3
    set xa [expr {$sp*2 + $sa}]
    foreach s {-1 1} {
        cB poly [expr {$c + $s*$xa - 0.065}] [expr {$YW - 0.10}] [expr {$c + $s*$xa + 0.065}] [expr {$YN - 0.05}]
        cB poly [expr {$c + $s*($xa + 0.065)}] [expr {$YW - 0.10}] [expr {$c + $s*0.5}] [expr {$YW + 0.10}]
        set xw [expr {$c + $s*0.6}]
        cC poly $xw $YW 0.30 0.30
        cC pc   $xw $YW 0.16 0.16
        cC m1   $xw $YW 0.45 0.21
        cC via1 $xw $YW 0.20 0.20
        cC m2   $xw $YW 0.26 0.56
        cC via2 $xw $YW 0.20 0.20
    }
    cB m3 0 [expr {$YW - 0.13}] $W [expr {$YW + 0.13}]
    # vss: centre contact down to the rail; vdda: centre contact up
    cB m1 [expr {$c - 0.08}] 0 [expr {$c + 0.08}] $YN
    cB m1 [expr {$c - 0.08}] $YP [expr {$c + 0.08}] $H
    # bitlines: contact, Via1
    foreach s {-1 1} {
        set x [expr {$c + $s*$BLX}]
        cC m1 $x $YN 0.21 0.45
        cC via1 $x $YN 0.20 0.20
    }
    # N-well over the PMOS row, shared with the mirrored neighbour
    cB nwell 0 $NWB $W $H
    # word line label
    LBL wl$k m3 [expr {$W / 2.0}] [ty $YW]
}

# -----------------------------------------------------------------------------
# Rails, taps and straps
# -----------------------------------------------------------------------------
# Metal1 rail across the column at y, of width 0.3
proc rail {y} { B m1 0 [expr {$y - 0.15}] $::W [expr {$y + 0.15}] }
# substrate tie under a rail: P+ diffusion with contacts
proc ptap {y} {
    B psd 0.11 [expr {$y - 0.15}] [expr {$::W - 0.11}] [expr {$y + 0.15}]
    foreach x [list 0.45 [expr {$::W - 0.45}]] { C psc $x $y 0.16 0.16 }
}
# N-well tie under a rail: N+ diffusion with contacts, in an N-well
proc ntap {y} {
    B nsd 0.24 [expr {$y - 0.15}] [expr {$::W - 0.24}] [expr {$y + 0.15}]
    foreach x [list 0.55 [expr {$::W - 0.55}]] { C nsc $x $y 0.16 0.16 }
}
# stack from a Metal1 rail at y up to the Metal4 strap at x
proc stack {x y} {
    C m1 $x $y 0.30 0.30
    C via1 $x $y 0.20 0.20
    C m2 $x $y 0.20 0.72
    C via2 $x $y 0.20 0.20
    C m3 $x $y 0.72 0.20
    C via3 $x $y 0.20 0.20
    C m4 $x $y 0.30 0.30
}
set XSS $c
set XDD [list [expr {$c - 0.55}] [expr {$c + 0.55}]]

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------
for {set k 0} {$k < 16} {incr k} { bitcell $k }
for {set b 0} {$b <= 16} {incr b} {
    set y [expr {$b * $H}]
    rail $y
    if {$b % 2 == 0} {
        ptap $y
        stack $XSS $y
    } else {
        ntap $y
        foreach x $XDD { stack $x $y }
    }
}
set YTOP [expr {16 * $H}]
# bitlines over the whole column, vss and vdda straps
foreach s {-1 1} {
    set x [expr {$c + $s*$BLX}]
    B m2 [expr {$x - 0.105}] -10.865 [expr {$x + 0.105}] $YTOP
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

# stack from a rail to a periphery strap (pads kept inside the column)
proc pstack {x y} {
    C m1 $x $y 0.30 0.30
    C via1 $x $y 0.20 0.20
    C m2 $x $y 0.20 0.72
    C via2 $x $y 0.20 0.20
    if {$x < $::c} {
        B m3 0 [expr {$y - 0.12}] 0.6 [expr {$y + 0.12}]
    } else {
        B m3 [expr {$::W - 0.6}] [expr {$y - 0.12}] $::W [expr {$y + 0.12}]
    }
    C via3 $x $y 0.20 0.20
    C m4 $x $y 0.30 0.30
}
proc vssrail {y} { rail $y; ptap $y; pstack $::PSS $y }
proc vddrail {y} { rail $y; ntap $y; pstack $::PDD $y }
# poly contact with Via1 on it (Metal1 0.29 x 0.21)
proc PCV {x y {mw 0.45} {mh 0.21}} {
    C poly $x $y 0.30 0.30
    C pc $x $y 0.16 0.16
    C m1 $x $y $mw $mh
    C via1 $x $y 0.20 0.20
    C m2 $x $y 0.21 0.29
}
# a contact's Via1 with a Metal2 jog to a bitline at xb
proc jog {x y xb} {
    C m1 $x $y 0.30 0.30
    C via1 $x $y 0.20 0.20
    B m2 [expr {min($x, $xb) - 0.105}] [expr {$y - 0.145}] [expr {max($x, $xb) + 0.105}] [expr {$y + 0.145}]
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
B nwell 0 -3.55 $W -0.40
set y -1.55
dev p 0.5 0.13 1.035 $y
dev p 0.5 0.13 2.565 $y
jog 1.29 $y $BLL
jog 2.31 $y $BLR
# vdd from the outer contacts down to the write driver's PMOS row
B m1 0.70 -3.05 0.86 -0.8
B m1 2.74 -3.05 2.90 -0.8
# pre_n: poly bar under the pair, joined by the equalizer's gate
B poly 0.97 -2.12 2.63 -1.92
C poly 1.8 -2.02 0.30 0.30
C pc   1.8 -2.02 0.16 0.16
C m1   1.8 -2.02 0.45 0.21
C via1 1.8 -2.02 0.20 0.20
C m2   1.8 -2.02 0.72 0.20
C via2 1.8 -2.02 0.20 0.20
B m3 0 -2.15 $W -1.89
LBL pre_n m3 $c -2.02
set y -2.5
dev p 0.3 0.13 1.8 $y
B poly 1.735 -2.35 1.865 -2.0
jog 1.545 $y $BLL
jog 2.055 $y $BLR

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
B m1 1.72 -9.9 1.88 -8.65

# input pair with a dummy at each end: dummy | bl | blb | dummy
set yA -10
foreach x {0.84 1.48 2.12 2.76} { dev n 1.0 0.26 $x $yA }
B m1 0.44 [expr {$yA - 0.08}] 1.24 [expr {$yA + 0.08}]
B m1 2.36 [expr {$yA - 0.08}] 3.16 [expr {$yA + 0.08}]
# dummies' gates to their own drains (shorted dummies)
foreach {xg xd} {0.84 0.52 2.76 3.08} {
    B poly [expr {$xg - 0.13}] -9.36 [expr {$xg + 0.13}] -9.5
    C poly $xg -9.28 0.30 0.30
    C pc   $xg -9.28 0.16 0.16
    B m1 [expr {min($xg, $xd) - 0.13}] -9.36 [expr {max($xg, $xd) + 0.13}] -9.2
    B m1 [expr {$xd - 0.08}] $yA [expr {$xd + 0.08}] -9.2
}
# inputs: gates below the row, contact, Metal2 jog to the bitlines
foreach {xg xb} [list 1.48 $BLL 2.12 $BLR] {
    B poly [expr {$xg - 0.13}] -10.72 [expr {$xg + 0.13}] -10.5
    C poly $xg -10.72 0.30 0.30
    C pc   $xg -10.72 0.16 0.16
    C m1   $xg -10.72 0.45 0.21
    B m2 [expr {min($xg, $xb) - 0.105}] -10.865 [expr {max($xg, $xb) + 0.105}] -10.575
}
# the inputs' Via1s from the jogs down to the gate contacts
C via1 1.48 -10.72 0.20 0.20
C via1 2.12 -10.72 0.20 0.20
# drains of the input pair to the NMOS cross-coupled pair
B m1 0.44 -11.1 0.60 $yA
B m1 0.44 -11.18 1.625 -11.02
B m1 1.465 -11.4 1.625 -11.02
B m1 3.00 -11.1 3.16 $yA
B m1 1.975 -11.18 3.16 -11.02
B m1 1.975 -11.4 2.135 -11.02

# NMOS cross-coupled pair: dummy | latch_outb (gate latch_out) drain_bl |
# drain_blb (gate latch_outb) latch_out | dummy
set yB -12.3
foreach x {0.585 1.225 2.375 3.015} { dev n 2.0 0.26 $x $yB }
B m1 0.185 [expr {$yB - 0.15}] 0.985 [expr {$yB + 0.15}]
B m1 2.615 [expr {$yB - 0.15}] 3.415 [expr {$yB + 0.15}]
# latch_outb on a Metal2 spine at XL, latch_out on its mirror image at XR
set XL 0.585
set XR [expr {$W - $XL}]
C m1 $XL $yB 0.21 0.29
C via1 $XL $yB 0.20 0.20
C m1 $XR $yB 0.21 0.29
C via1 $XR $yB 0.20 0.20
# gates: the dummies' on the upper track YG3, the pair's own on the lower
# track YG4. latch_outb runs on Metal1 from the upper left to the lower
# right, latch_out as its mirror image, crossing it on a Metal2 bridge.
set YG3 -13.55
set YG4 -13.95
foreach {x yg} [list 0.585 $YG3 3.015 $YG3 1.225 $YG4 2.375 $YG4] {
    B poly [expr {$x - 0.13}] $yg [expr {$x + 0.13}] -13.3
    C poly $x $yg 0.30 0.30
    C pc   $x $yg 0.16 0.16
    C m1   $x $yg 0.26 0.16
}
B m1 0.44 [expr {$YG3 - 0.08}] 1.88 [expr {$YG3 + 0.08}]
B m1 1.72 [expr {$YG4 - 0.08}] 1.88 [expr {$YG3 + 0.08}]
B m1 1.72 [expr {$YG4 - 0.08}] 2.75 [expr {$YG4 + 0.08}]
B m1 2.07 [expr {$YG3 - 0.08}] 3.16 [expr {$YG3 + 0.08}]
B m1 0.85 [expr {$YG4 - 0.08}] 1.53 [expr {$YG4 + 0.08}]
C m1 2.215 $YG3 0.29 0.21
C via1 2.215 $YG3 0.20 0.20
C m1 1.385 $YG4 0.29 0.21
C via1 1.385 $YG4 0.20 0.20
B m2 2.11 [expr {$YG4 - 0.105}] 2.32 [expr {$YG3 + 0.15}]
B m2 1.235 [expr {$YG4 - 0.105}] 2.32 [expr {$YG4 + 0.105}]
C m1 $XL $YG3 0.29 0.21
C via1 $XL $YG3 0.20 0.20
C m1 $XR $YG3 0.29 0.21
C via1 $XR $YG3 0.20 0.20

# PMOS cross-coupled pair: dummy | latch_outb (gate latch_out) vdd (gate
# latch_outb) latch_out | dummy
B nwell 0 -18.97 $W -13.95
set yD -15
foreach x {0.84 1.48 2.12 2.76} { dev p 1.0 0.26 $x $yD }
B m1 0.44 [expr {$yD - 0.15}] 1.24 [expr {$yD + 0.15}]
B m1 2.36 [expr {$yD - 0.15}] 3.16 [expr {$yD + 0.15}]
C via1 $XL $yD 0.20 0.20
C m1 $XL $yD 0.21 0.29
C via1 $XR $yD 0.20 0.20
C m1 $XR $yD 0.21 0.29
C via1 1.8 $yD 0.20 0.20
C m1 1.8 $yD 0.21 0.29
# gates: latch_out track at YG5, latch_outb at YG6. The vdd Metal2 at the
# centre and the gate contacts leave no room for a crossing like the one
# above, so these two tracks are not mirror images.
set YG5 -15.75
set YG6 -16.15
foreach {x yg} [list 1.48 $YG5 2.76 $YG5 0.84 $YG6 2.12 $YG6] {
    B poly [expr {$x - 0.13}] $yg [expr {$x + 0.13}] -15.5
    C poly $x $yg 0.30 0.30
    C pc   $x $yg 0.16 0.16
    C m1   $x $yg 0.26 0.16
}
B m1 1.35 [expr {$YG5 - 0.08}] 3.12 [expr {$YG5 + 0.08}]
B m1 0.48 [expr {$YG6 - 0.08}] 2.25 [expr {$YG6 + 0.08}]
C m1 $XR $YG5 0.29 0.21
C via1 $XR $YG5 0.20 0.20
C m1 $XL $YG6 0.29 0.21
C via1 $XL $YG6 0.20 0.20

# reset devices: latch_outb | sae | vdd | sae | latch_out
set yE -16.95
dev p 0.5 0.13 1.545 $yE
dev p 0.5 0.13 2.055 $yE
B m1 0.48 [expr {$yE - 0.15}] 1.37 [expr {$yE + 0.15}]
B m1 2.23 [expr {$yE - 0.15}] 3.12 [expr {$yE + 0.15}]
C via1 $XL $yE 0.20 0.20
C m1 $XL $yE 0.21 0.29
C via1 $XR $yE 0.20 0.20
C m1 $XR $yE 0.21 0.29
# vdd of the PMOS pair down on Metal2 to the reset devices' vdd
B m2 1.695 [expr {$yE - 0.145}] 1.905 [expr {$yD + 0.145}]
C via1 1.8 $yE 0.20 0.20
C m1 1.8 $yE 0.21 0.29
B m1 1.72 -17.95 1.88 $yE
# sae: poly bar under the pair, a contact at each end, to the second sae line
B poly 1.0 -17.5 2.6 -17.3
B poly 1.48 -17.5 1.61 -17.1
B poly 1.99 -17.5 2.12 -17.1
foreach x {1.15 2.45} {
    C poly $x -17.45 0.30 0.30
    C pc   $x -17.45 0.16 0.16
    C m1   $x -17.45 0.45 0.21
    C via1 $x -17.45 0.20 0.20
    C m2   $x -17.45 0.38 0.38
    C via2 $x -17.45 0.20 0.20
}
B m3 0 -17.58 $W -17.32
C via3 1.8 -17.45 0.20 0.20
C m4 1.8 -17.45 0.30 0.30
B m4 1.7 -17.45 1.9 -8.18
C m4 1.8 -8.18 0.30 0.30
# spines: latch_outb and latch_out from the NMOS pair down, then to the
# first inverter stage
B m2 [expr {$XL - 0.105}] -18.105 [expr {$XL + 0.105}] [expr {$yB + 0.15}]
B m2 [expr {$XL - 0.105}] -18.105 1.605 -17.895
B m2 1.395 -19.3 1.605 -18
B m2 [expr {$XR - 0.105}] -18.105 [expr {$XR + 0.105}] [expr {$yB + 0.15}]
B m2 1.995 -18.105 [expr {$XR + 0.105}] -17.895
B m2 1.995 -19.3 2.205 -18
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
B m4 1.2 -25 1.4 -5.25
B m4 2.2 -25 2.4 -5.25
LBL d m4 2.3 -24

# --- power straps over the periphery -----------------------------------------------
# The vdd strap runs on past its last rail to the top of the vss strap, so
# that both bitlines pass the same Metal4.
B m4 [expr {$PSS - 0.15}] -26.15 [expr {$PSS + 0.15}] 0.15
B m4 [expr {$PDD - 0.15}] -23.7 [expr {$PDD + 0.15}] 0.15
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
