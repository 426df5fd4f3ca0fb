# =============================================================================
# draw.tcl  Boxes, contacts, labels and kit transistors for Magic
# =============================================================================
# Sourced by every block script. Coordinates are in um; B moves every box
# down by DY, which a script sets while it draws a shifted group.

set ::DY 0

proc r5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# paint LAYER over the box x1 y1 x2 y2 (um), moved down by DY
proc B {layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::DY}]
    set y2 [expr {$y2 + $::DY}]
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
    set y [expr {$y + $::DY}]
    box [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    label $name c $layer
}

# Transistors from the kit's generator. One cell definition is made for each
# set of parameters and placed with its gate centre at x y (um). Its drain
# contact is at x - sd, its source contact at x + sd (see sdoff).
array set ::devdef {}
set ::devcount 0
proc dev {type w l x y {nf 1} {orient 0}} {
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
    set y [expr {$y + $::DY}]
    if {$orient == 0} {
        getcell $::devdef($key) child 0 0 parent [r5 $x]um [r5 $y]um
    } else {
        getcell $::devdef($key) $orient child 0 0 parent [r5 $x]um [r5 $y]um
    }
    select clear
}
# distance from gate centre to a source or drain contact centre
proc sdoff {w l} {
    set s [expr {$l / 2.0 + 0.19}]
    if {$w < 0.3 - 1e-6} { set s [expr {$s + 0.03}] }
    return $s
}

# -----------------------------------------------------------------------------
# Bitcell rows
# -----------------------------------------------------------------------------
# Row k of the array spans y = k H .. (k+1) H, odd rows mirrored about their
# middle. A script sets Y0 and FL for the row it draws; cB and cC take y in
# the row's own frame.
proc ty {y} {
    if {$::FL} { return [expr {$::Y0 + $::H - $y}] }
    return [expr {$::Y0 + $y}]
}
proc cB {layer x1 y1 x2 y2} { B $layer $x1 [ty $y1] $x2 [ty $y2] }
proc cC {layer x y w h} { C $layer $x [ty $y] $w $h }

# -----------------------------------------------------------------------------
# Rails, ties and straps of a block W wide
# -----------------------------------------------------------------------------
# Metal1 rail across the block at y, of width 0.3
proc rail {y {x1 0} {x2 ""}} {
    if {$x2 eq ""} { set x2 $::W }
    B m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
# substrate tie under a rail: P+ diffusion with contacts, out to both edges
# so that abutted ties merge
proc ptap {y} {
    B psd 0 [expr {$y - 0.15}] $::W [expr {$y + 0.15}]
    foreach x [list 0.45 [expr {$::W - 0.45}]] { C psc $x $y 0.16 0.16 }
}
# N-well tie under a rail: N+ diffusion with contacts, in an N-well
proc ntap {y} {
    B nsd 0.24 [expr {$y - 0.15}] [expr {$::W - 0.24}] [expr {$y + 0.15}]
    foreach x [list 0.55 [expr {$::W - 0.55}]] { C nsc $x $y 0.16 0.16 }
}
# stack from a Metal1 rail at y up to the Metal4 strap at x
proc stack {x y} {
    C m1   $x $y 0.30 0.30
    C via1 $x $y 0.20 0.20
    C m2   $x $y 0.20 0.72
    C via2 $x $y 0.20 0.20
    C m3   $x $y 0.72 0.20
    C via3 $x $y 0.20 0.20
    C m4   $x $y 0.30 0.30
}

# the 17 rails of the 16 bitcell rows with their ties and straps: vss under
# even rails, vdda under odd ones, stacked up to the straps at XSS and XDD
proc array_rails {} {
    for {set b 0} {$b <= 16} {incr b} {
        set y [expr {$b * $::H}]
        rail $y
        if {$b % 2 == 0} {
            ptap $y
            stack $::XSS $y
        } else {
            ntap $y
            foreach x $::XDD { stack $x $y }
        }
    }
}
