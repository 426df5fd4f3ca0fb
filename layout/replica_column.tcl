# =============================================================================
# replica_column.tcl  Replica column, detector and sae driver, drawn in Magic
# =============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/replica_column.tcl

set DY  0

drc off
snap internal
load replica_column -silent
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

source [file join [file dirname [info script]] bitcell.tcl]

set XRBL  [expr {$c + $BLX}]
set XVDDA [expr {$c - $BLX}]
set XRWL  0.37
set YTOP  [expr {16 * $H}]
set YRWL  47.65

# The twelve active cells take rows 4 to 15, nearest the top edge where rwl
# comes in, which keeps the rwl trunk short. Rows 0 to 3 hold the idle cells,
# their word line tied to vss.
set FIRST 4

# -----------------------------------------------------------------------------
# Replica cell
# -----------------------------------------------------------------------------
# The column's bitcell mirrored in x. rbl and q lie on the far side, and the
# vdda line in place of blb faces blb of the core's last column, because rbl
# swings rail to rail on every read. The near storage node is tied to vdda,
# which holds q at 0.
proc replica_cell {k} {
    global c YA YB YP YW H XRWL FIRST
    cell_body $k
    # q to the left gates on track A, vdda to the right gates on track B
    cC poly [expr {$c - 0.30}] $YA 0.30 0.30
    cC pc   [expr {$c - 0.30}] $YA 0.16 0.16
    cC poly [expr {$c + 0.30}] $YB 0.30 0.30
    cC pc   [expr {$c + 0.30}] $YB 0.16 0.16
    cB m1 [expr {$c - 0.43}] [expr {$YA - 0.08}] [expr {$c + 0.77}] [expr {$YA + 0.08}]
    cB m1 [expr {$c - 0.77}] [expr {$YB - 0.08}] [expr {$c + 0.43}] [expr {$YB + 0.08}]
    cB m1 [expr {$c - 0.77}] $YP [expr {$c - 0.61}] $H

    # Each word line segment starts at least 0.21 um inside the left edge,
    # clear of the core's word line in the same row. An active row's segment
    # ends at its second gate contact and does not cross rbl, which would add
    # to the load of rwl and kick rbl up as rwl rises.
    if {$k >= $FIRST} {
        cB m3 [expr {$XRWL - 0.15}] [expr {$YW - 0.13}] 2.6 [expr {$YW + 0.13}]
        cC via3 $XRWL $YW 0.20 0.20
        cC m4   $XRWL $YW 0.30 0.30
    } else {
        cB m3 0.45 [expr {$YW - 0.13}] 3.3 [expr {$YW + 0.13}]
        cC via3 $c $YW 0.20 0.20
    }
}

set XSS $c
set XDD [list [expr {$c - 0.55}] [expr {$c + 0.55}]]

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
for {set k 0} {$k < 16} {incr k} { replica_cell $k }
array_rails
for {set b 1} {$b <= 16} {incr b 2} { C via1 $XVDDA [expr {$b * $H}] 0.20 0.20 }

# rbl down to the detector, the vdda line over the cells only
B m2 [expr {$XRBL - 0.105}] -6.85 [expr {$XRBL + 0.105}] $YTOP
B m2 [expr {$XVDDA - 0.105}] 0.9 [expr {$XVDDA + 0.105}] $YTOP

# rwl from the left edge above the top rail, down a trunk to the active rows.
# The trunk is narrow and clear of the vdda line on Metal2, which keeps the
# load of rwl near that of a word line.
B m3 0 [expr {$YRWL - 0.13}] [expr {$XRWL + 0.25}] [expr {$YRWL + 0.13}]
C via3 $XRWL $YRWL 0.20 0.20
C m4   $XRWL $YRWL 0.30 0.30
set ylow [expr {$FIRST * $H + $YW}]
B m4 [expr {$XRWL - 0.10}] [expr {$ylow - 0.15}] [expr {$XRWL + 0.10}] [expr {$YRWL + 0.15}]

B m4 [expr {$XSS - 0.15}] -0.15 [expr {$XSS + 0.15}] $YTOP
foreach x $XDD {
    B m4 [expr {$x - 0.15}] [expr {$H - 0.15}] [expr {$x + 0.15}] [expr {$YTOP - $H + 0.15}]
}

# -----------------------------------------------------------------------------
# Periphery
# -----------------------------------------------------------------------------
# The precharge repeats the column's. Below it every well, tap and device
# keeps at least 0.62 um from the left edge, so that nothing meets the wells
# and ties that the last column carries to its edge. The 2 um devices are
# rotated, gates along x, and stacked at XR. Their gates are contacted on the
# left in a lane at XLANE, their sources joined on the right, and their drains
# taken by vertical Metal2 tracks.
set PSS   0.3
set PDD   3.3
set XR    2.1
set XLANE 0.82
array set track {rbl_done 1.35  sae_n 1.8  sae 2.25  stack 2.7}


# contact rows and gate centres of a rotated device, top first
proc contact_rows {fingers l y} {
    set pitch [expr {$l + 0.38}]
    set rows {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend rows [expr {$y + ($fingers / 2.0 - $i) * $pitch}]
    }
    return $rows
}
proc gate_rows {fingers l y} {
    set pitch [expr {$l + 0.38}]
    set rows {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend rows [expr {$y + (($fingers - 1) / 2.0 - $i) * $pitch}]
    }
    return $rows
}
# a contact row's Metal1 carried out to x
proc extend {y x} {
    B m1 [expr {$::XR - 0.93}] [expr {$y - 0.13}] $x [expr {$y + 0.13}]
}
# poly bar over the left gate ends
proc gate_bar {y1 y2 l} {
    B poly 0.83 [expr {min($y1, $y2) - $l/2.0}] 1.03 [expr {max($y1, $y2) + $l/2.0}]
}
# gate contact, its Metal1 pad big enough for a Via1
proc gate_pad {x y} {
    C poly $x $y 0.30 0.30
    C pc   $x $y 0.16 0.16
    C m1   $x $y 0.30 0.30
}
proc drain_via {x y} {
    C via1 $x $y 0.20 0.20
    C m2   $x $y 0.21 0.30
}
# Metal2 jog from a lane pad to a track
proc lane_jog {y x} {
    C via1 $::XLANE $y 0.20 0.20
    B m2 [expr {$::XLANE - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
}
# gate contact stacked up to the read_window line on Metal4
proc read_window_pad {y} {
    gate_pad $::XLANE $y
    C via1 $::XLANE $y 0.20 0.20
    # Metal2 runs on below the via, for its minimum area
    B m2 [expr {$::XLANE - 0.105}] [expr {$y - 0.54}] [expr {$::XLANE + 0.105}] [expr {$y + 0.15}]
    C via2 $::XLANE $y 0.20 0.20
    C m3 $::XLANE $y 0.38 0.38
    C via3 $::XLANE $y 0.20 0.20
}
# rail clear of the gate lane, with its tap
proc periphery_rail {y tap} {
    rail $y 1.1 $::W
    if {$tap eq "n"} {
        B nsd 1.2 [expr {$y - 0.15}] 3.36 [expr {$y + 0.15}]
        foreach x {1.45 1.95 2.45 2.95} { C nsc $x $y 0.16 0.16 }
    } else {
        B psd 1.2 [expr {$y - 0.15}] 3.4 [expr {$y + 0.15}]
        foreach x {1.45 1.95 2.45 2.95} { C psc $x $y 0.16 0.16 }
    }
}

pstack $PSS 0

# --- precharge ---------------------------------------------------------------
vddrail -0.8
precharge $XRBL $XRBL
B m1 2.74 -1.55 2.90 -0.8

# --- detector pull-up: vdd | rbl | rbl_done | rbl | vdd ----------------------
B nwell 0.64 -6.56 $W -3.55
set y -3.6
dev p 2.0 0.13 $XR $y 2 90
lassign [contact_rows 2 0.13 $y] c0 c1 c2
lassign [gate_rows 2 0.13 $y] g0 g1
extend $c0 0.70
extend $c2 0.70
B m1 0.70 [expr {$c2 - 0.13}] 0.86 -0.8
B poly [expr {$XR + 1.08}] [expr {$g1 - 0.065}] [expr {$XR + 1.28}] [expr {$g0 + 0.065}]
gate_pad 3.37 $y
C via1 3.37 $y 0.20 0.20
B m2 [expr {$XRBL - 0.105}] [expr {$y - 0.145}] 3.475 [expr {$y + 0.145}]
drain_via $track(rbl_done) $c1
set upper(rbl_done) $c1

# --- NAND pull-ups: vdd | rbl_done | sae_n | read_window | vdd ---------------
set y -5.15
dev p 2.0 0.13 $XR $y 2 90
lassign [contact_rows 2 0.13 $y] c0 c1 c2
lassign [gate_rows 2 0.13 $y] g0 g1
extend $c0 3.42
extend $c2 3.42
gate_pad $XLANE $g0
lane_jog $g0 $track(rbl_done)
read_window_pad $g1
set upper(read_window) $g1
drain_via $track(sae_n) $c1
set upper(sae_n) $c1

set y -6.17
periphery_rail $y n
B m1 3.22 $y 3.42 [expr {$c0 + 0.13}]
pstack $PDD $y

# --- detector pull-down: rbl_done | rbl | vss --------------------------------
set y -7.22
dev n 0.5 0.13 $XRBL $y
gate_pad $XRBL [expr {$y + 0.52}]
C via1 $XRBL [expr {$y + 0.52}] 0.20 0.20
B m1 1.20 [expr {$y - 0.13}] [expr {$XRBL - 0.125}] [expr {$y + 0.13}]
drain_via $track(rbl_done) $y
set upper(vss) [expr {$y + 0.18}]

# --- NAND pull-downs ---------------------------------------------------------
# one strip of eight fingers: stack | rbl_done | sae_n | ... | stack |
# read_window | vss | ... | stack
set y -9.95
dev n 2.0 0.13 $XR $y 8 90
set rows  [contact_rows 8 0.13 $y]
set gates [gate_rows 8 0.13 $y]
foreach i {0 2 4 6 8} { drain_via $track(stack) [lindex $rows $i] }
foreach i {1 3} { drain_via $track(sae_n) [lindex $rows $i] }
foreach i {5 7} { extend [lindex $rows $i] 3.42 }
gate_bar [lindex $gates 0] [lindex $gates 3] 0.13
gate_bar [lindex $gates 4] [lindex $gates 7] 0.13
set y [lindex $rows 2]
gate_pad $XLANE $y
lane_jog $y $track(rbl_done)
set lower(rbl_done) $y
set y [lindex $rows 6]
read_window_pad $y
set upper(stack) [lindex $rows 0]
set lower(stack) [lindex $rows 8]

# --- sae driver pull-down: vss | sae_n | sae | sae_n | vss -------------------
set y -13.06
dev n 2.0 0.13 $XR $y 2 90
lassign [contact_rows 2 0.13 $y] c0 c1 c2
lassign [gate_rows 2 0.13 $y] g0 g1
extend $c0 3.42
extend $c2 3.42
drain_via $track(sae) $c1
gate_bar $g0 $g1 0.13
gate_pad $XLANE $c1
lane_jog $c1 $track(sae_n)
set lower(sae_n) $c1

# vss rail, its bridge to the vss strap on Metal3
set y -14.1
B m1 3.22 $y 3.42 $upper(vss)
periphery_rail $y p
C m1 1.25 $y 0.30 0.30
C via1 1.25 $y 0.20 0.20
C m2 1.25 $y 0.38 0.38
C via2 1.25 $y 0.20 0.20
B m3 0.15 [expr {$y - 0.12}] 1.40 [expr {$y + 0.12}]
C via3 $PSS $y 0.20 0.20
set lower(vss) $y

# --- sae driver pull-up: vdd | sae_n | sae | sae_n | ... | vdd ---------------
B nwell 0.66 -23.2 $W -14.5
set y -18.64
dev p 2.0 0.14 $XR $y 14 90
set rows  [contact_rows 14 0.14 $y]
set gates [gate_rows 14 0.14 $y]
for {set i 0} {$i <= 14} {incr i} {
    set y [lindex $rows $i]
    if {$i % 2} {
        drain_via $track(sae) $y
        gate_pad $XLANE $y
        set lower(sae) $y
    } else {
        extend $y 3.42
    }
}
gate_bar [lindex $gates 0] [lindex $gates 13] 0.14
B m1 [expr {$XLANE - 0.08}] $lower(sae) [expr {$XLANE + 0.08}] $lower(sae_n)

set y -22.8
periphery_rail $y n
B m1 3.22 $y 3.42 [expr {[lindex $rows 0] + 0.13}]
pstack $PDD $y
set lower(vdd) $y

# --- tracks ------------------------------------------------------------------
foreach net {rbl_done sae_n stack} {
    set x $track($net)
    B m2 [expr {$x - 0.105}] [expr {$lower($net) - 0.15}] [expr {$x + 0.105}] [expr {$upper($net) + 0.15}]
}
set x $track(sae)
B m2 [expr {$x - 0.105}] [expr {$lower(sae) - 0.15}] [expr {$x + 0.105}] -8.03

# sae out at the column's height
C via2 $x -8.18 0.20 0.20
B m3 0 -8.31 [expr {$x + 0.15}] -8.05

# --- straps ------------------------------------------------------------------
B m4 [expr {$PSS - 0.15}] [expr {$lower(vss) - 0.15}] [expr {$PSS + 0.15}] 0.15
B m4 [expr {$PDD - 0.15}] [expr {$lower(vdd) - 0.15}] [expr {$PDD + 0.15}] 0.15
B m4 [expr {$XLANE - 0.10}] -30.7 [expr {$XLANE + 0.10}] [expr {$upper(read_window) + 0.15}]

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------
LBL rwl         m3 0.2 $YRWL
LBL pre_n       m3 0.3 -2.02
LBL sae         m3 0.3 -8.18
LBL read_window m4 $XLANE -30.5
LBL rbl         m2 $XRBL 10.0
LBL rbl_done    m2 $track(rbl_done) -6.5
LBL vdda        m4 [lindex $XDD 1] [expr {$YTOP / 2.0}]
LBL vss         m4 $XSS [expr {$YTOP / 2.0}]
LBL vdd         m4 $PDD -10.0

# -----------------------------------------------------------------------------
# Write the GDS
# -----------------------------------------------------------------------------
select top cell
if {![info exists ::no_gds]} {
    file mkdir build/layout
    gds write build/layout/replica_column.gds
    quit -noprompt
}
