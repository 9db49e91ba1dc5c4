# SHAPES
# Coordinates are in um on the 5 nm grid, lower left corner of the strip at the origin.
proc grid {value} {expr {round($value * 200) / 200.0}}
proc um {value} {format %.3fum [grid $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}
proc hwire {layer x1 x2 y {width 0.3}} {rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]}
proc vwire {layer x y1 y2 {width 0.3}} {rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2}

# Pads are large enough for the minimum-area rules of each metal, so a lone via stack is clean.
proc via {lower x y} {
    switch $lower {
        li {rect li [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
            square m1 $x $y 0.145; square mcon $x $y 0.085}
        m1 {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            square via1 $x $y 0.13
        }
        m2 {
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            square m3 $x $y 0.25
            square via2 $x $y 0.14
        }
        m3 {square m3 $x $y 0.25; square m4 $x $y 0.25; square via3 $x $y 0.16}
    }
}

proc stack {from to x y} {
    set layers {li m1 m2 m3 m4}
    for {set level [lsearch $layers $from]} {$level < [lsearch $layers $to]} {incr level} {
        via [lindex $layers $level] $x $y
    }
}

# DEVICES
# Each parameter set is generated once, then every instance is placed by its origin. The first
# instance is generated under a name of its own and deleted, because deleting by the device's name
# would remove an earlier instance of that name.
array set generated {}

proc device {name generator x y parameters {orient 0}} {
    set key "$generator $parameters"
    if {![info exists ::generated($key)]} {
        set scratch generated[array size ::generated]
        box 0 0 0 0
        magic::gencell sky130::$generator $scratch {*}[dict merge [sky130::${generator}_defaults] $parameters]
        set ::generated($key) [instance list celldef $scratch]
        select cell $scratch
        delete
    }
    getcell $::generated($key) $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# MOS with guard 0 and both gate contacts: strips at pitch l + 0.29, gate pads w/2 + 0.275 (NMOS) or
# w/2 + 0.32 (PMOS) from the centre, 0.23 um tall.
proc strip_x {l nf k} {expr {($k - $nf / 2.0) * ($l + 0.29)}}
proc pad_y {type w} {expr {$w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}}

# LABELS
# A name in the list ports becomes a port of the top cell, in that order; any other name is a plain label.
proc net_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    set index [lsearch -exact $::ports $name]
    if {$index >= 0 && ![info exists ::ported($name)]} {
        port make [expr {$index + 1}]
        port use [expr {$name in {VDD VSS} ? ($name eq "VDD" ? "power" : "ground") : "signal"}]
        set ::ported($name) 1
    }
}

# SUBSTRATE TAPS
proc ptap_column {x y1 y2} {
    rect psd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
}

proc ptap_row {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc ntap_row {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect nsc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

# STRIP
set width 75.0
set vss_x {69.5 72.0}
set vdd_x {72.5 75.0}
set channel_x {66.5 68.8}
set eclipse_x 66.85
set nload_x 67.75
set vclamp_x 68.5

proc straps {y1 y2} {
    rect m3 [lindex $::vss_x 0] $y1 [lindex $::vss_x 1] $y2
    rect m3 [lindex $::vdd_x 0] $y1 [lindex $::vdd_x 1] $y2
}

# Horizontal m2 rail from x1 to the strap of its supply, joined by a row of via2.
proc rail {net x1 y1 y2} {
    set strap [expr {$net eq "VDD" ? $::vdd_x : $::vss_x}]
    rect m2 $x1 $y1 [lindex $strap 1] $y2
    for {set x [expr {[lindex $strap 0] + 0.4}]} {$x < [lindex $strap 1] - 0.3} {set x [expr {$x + 0.6}]} {
        square via2 $x [expr {($y1 + $y2) / 2}] 0.14
    }
    rect m3 [lindex $strap 0] $y1 [lindex $strap 1] $y2
}

# TRIM DAC
# The string runs up the left side as a serpentine of rotated units, with a dummy at each end. Every
# tap leaves to the right on met2 at the gap below its unit. The switch tree is six columns of
# NMOS, one per bit, each with its bit lines T and TB on met1 and its pair nodes on met3.
set dac_pitch 6.3
set dac_string_x 8.4
set dac_column_x 15.5
set dac_column_pitch 3.2
set dac_switch_w {2 3 4 6 8 12}

proc dac_unit_y {y0 k} {expr {$y0 + 18.0 + ($k + 1) * $::dac_pitch}}
proc dac_tap_y {y0 k} {expr {[dac_unit_y $y0 $k] - $::dac_pitch / 2}}
proc dac_column {level} {expr {$::dac_column_x + ($level - 1) * $::dac_column_pitch}}

# One tree switch: input at y_in on its right strip, output at y_in + 1 on its left strip, gate to
# the bit line on the side given.
proc dac_switch {name level y_in side} {
    set x [dac_column $level]
    set w [lindex $::dac_switch_w [expr {$level - 1}]]
    set y [expr {$y_in + 0.5}]
    device $name sky130_fd_pr__nfet_01v8 $x $y [list w $w l 0.15 nf 1 m 1 guard 0]
    via m1 [expr {$x + 0.22}] $y_in
    stack m1 m3 [expr {$x - 0.22}] [expr {$y_in + 1.0}]
    set offset [pad_y n $w]
    set line [expr {$side eq "T" ? $x - 1.15 : $x + 1.15}]
    foreach pad [list [expr {$y + $offset}] [expr {$y - $offset}]] {
        rect m1 $line [expr {$pad - 0.115}] [expr {$x + ($side eq "T" ? 0.145 : -0.145)}] [expr {$pad + 0.115}]
    }
}

# The resistor pieces are drawn with the width and length that the schematic gives, so a change of
# the trim window in scripts/make_trimdac.py reaches the layout. LVS does not compare resistor
# bodies and would not notice a difference. Returns {generator parameters half head} for the pieces
# of CELL named PREFIX0, PREFIX1 and so on (or PREFIX1, PREFIX2), where head is the span of the
# contact metal from the centre.
proc pieces {cell prefix count} {
    set handle [open cells/$cell.spice]
    set text [read $handle]
    close $handle
    set found [regexp -all -line -inline [format {^x%s\d* .* w=(\S+) l=(\S+)$} $prefix] $text]
    if {[llength $found] != 3 * $count} {
        error "cells/$cell.spice has [expr {[llength $found] / 3}] pieces x$prefix, the layout draws $count"
    }
    lassign $found line w l
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set half [expr {($l - 0.16) / 2}]
    return [list $generator [list w $w l $l m 1 nx 1 guard 0] $half [list [expr {$half + 0.055}] [expr {$half + 2.1}]]]
}

# Upright pieces side by side, joined alternately at the bottom and the top.
proc resistor_chain {prefix generator piece count x0 pitch y reach head} {
    for {set i 0} {$i < $count} {incr i} {
        device $prefix$i $generator [expr {$x0 + $pitch * $i}] $y $piece
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set sign [expr {$i % 2 ? 1 : -1}]
        set x [expr {$x0 + $pitch * $i}]
        rect m1 [expr {$x - $reach}] [expr {$y + $sign * [lindex $head 0]}] [expr {$x + $pitch + $reach}] [expr {$y + $sign * [lindex $head 1]}]
    }
}

proc trimdac {y0} {
    set xs $::dac_string_x
    set x_last [dac_column 6]

    # STRING
    lassign [pieces tulca_trimdac unit 64] generator unit half head
    for {set k -1} {$k <= 64} {incr k} {
        set name [expr {$k < 0 ? "xdummy0" : ($k > 63 ? "xdummy1" : "xunit$k")}]
        device $name $generator $xs [dac_unit_y $y0 $k] $unit 90
    }
    set left [list [expr {$xs - [lindex $head 1]}] [expr {$xs - [lindex $head 0]}]]
    set right [list [expr {$xs + [lindex $head 0]}] [expr {$xs + [lindex $head 1]}]]
    foreach k {-1 64} {
        set y [dac_unit_y $y0 $k]
        rect m1 [lindex $left 0] [expr {$y - 0.4}] [lindex $right 1] [expr {$y + 0.4}]
    }
    for {set k 0} {$k <= 64} {incr k} {
        set side [expr {$k % 2 ? $right : $left}]
        set y [dac_tap_y $y0 $k]
        rect m1 [lindex $side 0] [dac_unit_y $y0 [expr {$k - 1}]] [lindex $side 1] [dac_unit_y $y0 $k]
        set xv [expr {([lindex $side 0] + [lindex $side 1]) / 2}]
        via m1 $xv $y
        if {$k < 64} {hwire m2 $xv [expr {[dac_column 1] + 0.22}] $y}
    }

    # SWITCH TREE
    set inputs {}
    for {set k 0} {$k < 64} {incr k} {lappend inputs [dac_tap_y $y0 $k]}
    for {set level 1} {$level <= 6} {incr level} {
        set x [dac_column $level]
        set outputs {}
        for {set j 0} {$j < [llength $inputs] / 2} {incr j} {
            set low [lindex $inputs [expr {2 * $j}]]
            set high [lindex $inputs [expr {2 * $j + 1}]]
            dac_switch xlow${level}_$j $level $low TB
            dac_switch xhigh${level}_$j $level $high T
            vwire m3 [expr {$x - 0.22}] [expr {$low + 1.0}] [expr {$high + 1.0}]
            set out [expr {($low + $high) / 2}]
            via m2 [expr {$x - 0.22}] $out
            set end [expr {$level < 6 ? [dac_column [expr {$level + 1}]] + 0.22 : 35.5}]
            hwire m2 [expr {$x - 0.22}] $end $out
            lappend outputs $out
        }
        set inputs $outputs
    }
    set ::dac_vclamp_y [lindex $inputs 0]

    # BIT LINES AND INVERTERS
    # The inverters sit under the tree, PMOS row on the VDD rail at the bottom, NMOS row above it.
    set yp [expr {$y0 + 4.5}]
    set yn [expr {$y0 + 7.1}]
    set top [expr {[dac_tap_y $y0 63] + 4.0}]
    rect nwell [expr {[dac_column 1] - 1.6}] [expr {$y0 + 1.6}] [expr {$x_last + 2.3}] [expr {$yp + 1.2}]
    ntap_row [expr {[dac_column 1] - 1.2}] [expr {$x_last + 1.9}] [expr {$y0 + 2.5}]
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {$bit + 1}]
        set x [dac_column $level]
        vwire m1 [expr {$x - 1.0}] [expr {$yp - 0.855}] $top
        vwire m1 [expr {$x + 1.0}] [expr {$yp - 0.2}] $top
        device xinvn$bit sky130_fd_pr__nfet_01v8 $x $yn {w 0.42 l 0.15 nf 1 m 1 guard 0}
        device xinvp$bit sky130_fd_pr__pfet_01v8 $x $yp {w 0.84 l 0.15 nf 1 m 1 guard 0}
        foreach {y type w} [list $yn n 0.42 $yp p 0.84] {
            set offset [pad_y $type $w]
            foreach pad [list [expr {$y + $offset}] [expr {$y - $offset}]] {
                rect m1 [expr {$x - 1.15}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$pad + 0.115}]
            }
            rect m1 [expr {$x + 0.105}] [expr {$y - 0.1}] [expr {$x + 1.15}] [expr {$y + 0.1}]
            via m1 [expr {$x - 0.22}] $y
        }
        vwire m2 [expr {$x - 0.22}] $yn [expr {$y0 + 9.5}]
        vwire m2 [expr {$x - 0.22}] [expr {$y0 + 1.0}] $yp
        # ntap to the VDD rail between columns
        set xt [expr {$x + 1.6}]
        via li $xt [expr {$y0 + 2.5}]
        vwire m1 $xt [expr {$y0 + 1.0}] [expr {$y0 + 2.5}] 0.29
        via m1 $xt [expr {$y0 + 1.0}]
        net_label T$bit m1 [expr {$x - 1.15}] [expr {$y0 + 11.0}] [expr {$x - 0.85}] [expr {$y0 + 12.0}]
    }
    rail VDD 12.0 [expr {$y0 + 0.5}] [expr {$y0 + 1.5}]
    rail VSS 2.5 [expr {$y0 + 9.0}] [expr {$y0 + 10.0}]

    # BOTTOM END
    # Five long pieces from TAP0 down to VSS, joined alternately at the bottom and the top.
    lassign [pieces tulca_trimdac bottom 5] generator piece half head_b
    set yb [expr {$y0 + 13.0 + $half + 2.16}]
    resistor_chain xbottom $generator $piece 5 38.0 6.3 $yb 2.845 $head_b
    set tap0 [dac_tap_y $y0 0]
    set entry [expr {$yb + $half + 1.0}]
    hwire m2 [expr {[dac_column 1] + 0.22}] 36.15 $tap0
    vwire m2 36.0 $tap0 $entry
    via m1 36.0 $entry
    vwire m1 63.2 [expr {$y0 + 9.5}] [expr {$yb - $half - 0.5}] 0.5
    via m1 63.2 [expr {$y0 + 9.5}]

    # TOP END AND HEADER
    # Eight pieces from the header down to TAP64, joined alternately at the bottom and the top.
    set tap64 [dac_tap_y $y0 64]
    lassign [pieces tulca_trimdac top 8] generator piece half head_t
    set yt [expr {$tap64 - $half - 1.075}]
    resistor_chain xtop $generator $piece 8 38.0 3.45 $yt 1.405 $head_t
    hwire m2 [expr {([lindex $left 0] + [lindex $left 1]) / 2}] 62.15 $tap64
    via m1 62.15 $tap64

    set xh 41.0
    set yh [expr {$y0 + 432.5}]
    device xheader sky130_fd_pr__pfet_01v8 $xh $yh {w 5 l 0.35 nf 4 m 1 guard 1}
    for {set k 0} {$k <= 4} {incr k} {
        via m1 [expr {$xh + [strip_x 0.35 4 $k]}] [expr {$yh + ($k % 2 ? 1.5 : -1.5)}]
    }
    hwire m2 38.25 [expr {$xh + 1.44}] [expr {$yh - 1.5}] 0.32
    vwire m1 38.25 [expr {$yt + $half + 1.5}] [expr {$yh - 1.5}] 0.5
    via m1 38.25 [expr {$yh - 1.5}]
    rail VDD [expr {$xh - 1.44}] [expr {$yh + 1.25}] [expr {$yh + 1.75}]
    via li [expr {$xh + 1.85}] [expr {$yh + 1.5}]
    via m1 [expr {$xh + 1.85}] [expr {$yh + 1.5}]
    set pad [pad_y p 5]
    rect m1 [expr {$xh - 1.115}] [expr {$yh - $pad - 0.115}] [expr {$xh + 1.115}] [expr {$yh - $pad + 0.115}]
    rect m1 [expr {$xh - 1.115}] [expr {$yh + $pad - 0.115}] [expr {$xh + 1.115}] [expr {$yh + $pad + 0.115}]
    net_label PD m1 36.0 [expr {$yh + $pad - 0.115}] [expr {$xh - 1.0}] [expr {$yh + $pad + 0.115}]

    # DECOUPLING
    # Four 15.75 um squares make the 2 pF, top plates on VCLAMP at the left, bottom plates on VSS at the right.
    set vclamp $::dac_vclamp_y
    set xc 46.0
    for {set i 0} {$i < 4} {incr i} {
        device xdecouple$i sky130_fd_pr__cap_mim_m3_1 $xc [expr {$vclamp + 17.5 * ($i - 1.5)}] {w 15.75 l 15.75}
    }
    set low [expr {$vclamp - 17.5 * 1.5 - 7.5}]
    set high [expr {$vclamp + 17.5 * 1.5 + 7.5}]
    rect m4 37.7 $low 39.7 $high
    stack m2 m4 35.5 $vclamp
    hwire m4 35.25 38.0 $vclamp 0.5
    rect m4 [expr {$xc + 8.305}] $low [expr {$xc + 9.3}] $high
    rect m4 [expr {$xc + 9.0}] [expr {$vclamp - 1.0}] [lindex $::vss_x 1] [expr {$vclamp + 1.0}]
    for {set x [expr {[lindex $::vss_x 0] + 0.4}]} {$x < [lindex $::vss_x 1] - 0.3} {set x [expr {$x + 0.6}]} {
        foreach dy {-0.5 0.0 0.5} {square via3 $x [expr {$vclamp + $dy}] 0.16}
    }
    net_label VCLAMP m2 33.0 [expr {$vclamp - 0.15}] 34.0 [expr {$vclamp + 0.15}]

    # SUBSTRATE TAPS
    foreach x [list 3.15 13.7 33.55] {
        ptap_column $x [expr {$y0 + 8.2}] $top
        via li $x [expr {$y0 + 9.5}]
        via m1 $x [expr {$y0 + 9.5}]
    }
}

# GATE ROW
# Minimum logic in columns: NMOS row, met3 tracks between the rows, PMOS row. Each column has its
# gate line on met1 at x - 1, its left strips on met2 down to VSS or up to VDD, and its right strips
# on met2 stubs to the tracks. A column is {x gate n_left n_right p_left p_right ?n_width?}, where a
# left net of "-" leaves that device out.
proc gate_row {y0 columns tracks {names {}}} {
    set yn [expr {$y0 + 4.0}]
    set yp [expr {$y0 + 12.6}]
    set ys {}
    for {set i 0} {$i < [llength $tracks]} {incr i} {dict set ys [lindex $tracks $i] [expr {$y0 + 5.5 + 0.9 * $i}]}
    set xs [lmap column $columns {lindex $column 0}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.6}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 1.6}]

    rect nwell $x1 [expr {$y0 + 11.3}] $x2 [expr {$y0 + 14.8}]
    ntap_row [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y0 + 14.2}]
    rect psd [expr {$x1 + 0.4}] [expr {$y0 + 2.15}] [expr {$x2 - 0.4}] [expr {$y0 + 2.65}]
    rect li [expr {$x1 + 0.44}] [expr {$y0 + 2.315}] [expr {$x2 - 0.44}] [expr {$y0 + 2.485}]
    rect psc [expr {$x1 + 0.52}] [expr {$y0 + 2.315}] [expr {$x2 - 0.52}] [expr {$y0 + 2.485}]

    set spans {}
    set index 0
    foreach column $columns {
        lassign $column x gate n_left n_right p_left p_right n_width
        if {$n_width eq ""} {set n_width 0.42}
        set name [expr {$index < [llength $names] ? [lindex $names $index] : "g$index"}]
        incr index
        set parts {}
        if {$n_left ne "-"} {
            device ${name}n sky130_fd_pr__nfet_01v8 $x $yn [list w $n_width l 0.15 nf 1 m 1 guard 0]
            lappend parts $yn n $n_width
        }
        if {$p_left ne "-"} {
            device ${name}p sky130_fd_pr__pfet_01v8 $x $yp {w 0.84 l 0.15 nf 1 m 1 guard 0}
            lappend parts $yp p 0.84
        }

        # gate line
        set low [dict get $ys $gate]
        set high $low
        foreach {y type w} $parts {
            set offset [pad_y $type $w]
            set low [expr {min($low, $y - $offset - 0.115)}]
            set high [expr {max($high, $y + $offset + 0.115)}]
            foreach pad [list [expr {$y + $offset}] [expr {$y - $offset}]] {
                rect m1 [expr {$x - 1.15}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$pad + 0.115}]
            }
        }
        vwire m1 [expr {$x - 1.0}] $low $high
        stack m1 m3 [expr {$x - 1.0}] [dict get $ys $gate]
        dict lappend spans $gate [expr {$x - 1.0}]

        # strips
        foreach {strip y net} [list -0.22 $yn $n_left 0.22 $yn $n_right -0.22 $yp $p_left 0.22 $yp $p_right] {
            if {$net eq "-"} continue
            set xv [expr {$x + $strip}]
            via m1 $xv $y
            switch $net {
                VSS {vwire m2 $xv [expr {$y0 + 1.0}] $y 0.26}
                VDD {vwire m2 $xv $y [expr {$y0 + 15.8}] 0.26}
                default {
                    vwire m2 $xv $y [dict get $ys $net] 0.26
                    via m2 $xv [dict get $ys $net]
                    dict lappend spans $net $xv
                }
            }
        }

        # taps
        set xt [expr {$x + 1.2}]
        via li $xt [expr {$y0 + 2.4}]
        vwire m1 $xt [expr {$y0 + 1.0}] [expr {$y0 + 2.4}] 0.29
        via m1 $xt [expr {$y0 + 1.0}]
        via li $xt [expr {$y0 + 14.2}]
        vwire m1 $xt [expr {$y0 + 14.2}] [expr {$y0 + 15.8}] 0.29
        via m1 $xt [expr {$y0 + 15.8}]
    }
    dict for {net points} $spans {
        set y [dict get $ys $net]
        hwire m3 [expr {[tcl::mathfunc::min {*}$points] - 0.25}] [expr {[tcl::mathfunc::max {*}$points] + 0.25}] $y
    }
    rail VSS [expr {$x1 - 1.0}] [expr {$y0 + 0.5}] [expr {$y0 + 1.5}]
    rail VDD [expr {$x1 - 1.0}] [expr {$y0 + 15.3}] [expr {$y0 + 16.3}]
    return $ys
}

# BUS DRIVER
# The twelve sink units stand in one column, all in one orientation, with a dummy at each end. The
# slot in the middle is kept for the IBIAS diode of the bias block and the one under the top dummy for
# the NMOS mirror that feeds the PMOS diodes, which sit with source I right above the column. The
# steering switches and S4 sit under the column, their logic under those.
set sink_x 20.0
set sink_slots {dummy 1 2 3 4 5 6 ibias 7 8 9 10 11 12 mirror dummy}

proc sink_y {y0 slot} {expr {$y0 + 28.0 + 6.0 * $slot}}

proc busdrv {y0} {
    set xc $::sink_x

    # STEERING LOGIC
    set columns {
        {14.0 RD VSS RDB VDD RDB}
        {16.4 RDB VSS READ VDD READMID}
        {18.8 PD VSS READ READMID READ}
        {21.2 RD VSS PARK VDD PARKMID}
        {23.6 PD VSS PARK PARKMID PARK}
    }
    set ys [gate_row $y0 $columns {READ PARK RDB READMID PARKMID RD PD} {xrdb xread1 xread2 xpark1 xpark2}]
    net_label RD m3 11.0 [expr {[dict get $ys RD] - 0.15}] 12.0 [expr {[dict get $ys RD] + 0.15}]
    net_label PD m3 11.0 [expr {[dict get $ys PD] - 0.15}] 12.0 [expr {[dict get $ys PD] + 0.15}]
    hwire m3 11.0 13.0 [dict get $ys RD]
    hwire m3 11.0 18.8 [dict get $ys PD]

    # STEERING AND COLUMN SELECT
    set yr [expr {$y0 + 21.0}]
    set fet {w 4 l 0.15 nf 1 m 1 guard 0}
    device xtocout sky130_fd_pr__nfet_01v8 30.0 $yr $fet
    device xtovdd sky130_fd_pr__nfet_01v8 33.0 $yr $fet
    device xs4 sky130_fd_pr__nfet_01v8 36.0 $yr $fet
    set pad [pad_y n 4]
    foreach {x net} {30.0 READ 33.0 PARK 36.0 COL} {
        foreach sign {-1 1} {
            rect m1 [expr {$x - 1.15}] [expr {$yr + $sign * $pad - 0.115}] [expr {$x + 0.145}] [expr {$yr + $sign * $pad + 0.115}]
        }
        vwire m1 [expr {$x - 1.0}] [expr {$yr - $pad}] [expr {$yr + $pad}]
        if {$net ne "COL"} {
            set yt [dict get $ys $net]
            hwire m3 [expr {$net eq "READ" ? 16.0 : 23.0}] [expr {$x - 0.75}] $yt
            stack m3 m4 [expr {$x - 1.0}] $yt
            vwire m4 [expr {$x - 1.0}] $yt [expr {$yr - $pad}] 0.5
            stack m1 m4 [expr {$x - 1.0}] [expr {$yr - $pad}]
        }
    }
    net_label COL m1 [expr {36.0 - 1.15}] [expr {$yr - 0.5}] [expr {36.0 - 0.85}] [expr {$yr + 0.5}]
    via m1 29.78 $yr
    via m1 33.22 $yr
    hwire m2 [expr {$xc - 9.55}] 33.38 $yr
    via m1 30.22 [expr {$yr + 1.0}]
    via m1 35.78 [expr {$yr + 1.0}]
    hwire m2 30.06 35.94 [expr {$yr + 1.0}]
    net_label COUT m2 34.0 [expr {$yr + 0.85}] 35.0 [expr {$yr + 1.15}]
    via m1 32.78 [expr {$yr - 1.0}]
    vwire m2 32.78 [expr {$y0 + 15.8}] [expr {$yr - 1.0}]
    net_label BUS m1 36.105 [expr {$yr - 1.0}] 36.335 [expr {$yr + 1.0}]

    # SINK COLUMN
    set unit {w 4 l 16 nf 1 m 1 guard 0}
    set pad [pad_y n 4]
    set first [sink_y $y0 1]
    set last [sink_y $y0 13]
    set bottom [expr {[sink_y $y0 0] - 3.0}]
    set top [expr {[sink_y $y0 15] + 3.0}]
    vwire m1 [expr {$xc - 9.55}] $yr $last 0.5
    via m1 [expr {$xc - 9.55}] $yr
    vwire m1 [expr {$xc + 9.55}] $bottom $top 0.5
    vwire m2 $xc [expr {$first - $pad}] [expr {$last + $pad}]
    for {set slot 0} {$slot < [llength $::sink_slots]} {incr slot} {
        set role [lindex $::sink_slots $slot]
        if {$role in {ibias mirror}} continue
        set y [sink_y $y0 $slot]
        set name [expr {$role eq "dummy" ? "xsinkdummy$slot" : "xsink$role"}]
        device $name sky130_fd_pr__nfet_01v8 $xc $y $unit
        rect m1 [expr {$xc + 8.26}] [expr {$y - 0.15}] [expr {$xc + 9.3}] [expr {$y + 0.15}]
        if {$role eq "dummy"} {
            via m1 [expr {$xc - 8.145}] $y
            hwire m2 [expr {$xc - 8.305}] [expr {$xc + 9.55}] $y
            via m1 [expr {$xc + 9.55}] $y
            foreach sign {-1 1} {
                rect m1 [expr {$xc - 7.98}] [expr {$y + $sign * $pad - 0.115}] [expr {$xc + 9.3}] [expr {$y + $sign * $pad + 0.115}]
            }
        } else {
            rect m1 [expr {$xc - 9.3}] [expr {$y - 0.15}] [expr {$xc - 8.26}] [expr {$y + 0.15}]
            foreach sign {-1 1} {via m1 $xc [expr {$y + $sign * $pad}]}
        }
    }
    net_label NBIAS m2 [expr {$xc - 0.15}] [sink_y $y0 7] [expr {$xc + 0.15}] [sink_y $y0 8]

    # SUBSTRATE TAPS
    # The left column reaches VSS through its li at the top, because the SINK line is in the way.
    ptap_column [expr {$xc - 10.6}] $bottom $top
    ptap_column [expr {$xc + 10.6}] $bottom $top
    foreach slot {0 5 10 15} {
        set y [sink_y $y0 $slot]
        via li [expr {$xc + 10.6}] $y
        rect m1 [expr {$xc + 9.55}] [expr {$y - 0.145}] [expr {$xc + 10.6}] [expr {$y + 0.145}]
    }
    rail VSS [expr {$xc - 11.0}] [expr {$top + 0.5}] [expr {$top + 1.5}]
    via m1 [expr {$xc + 9.55}] [expr {$top + 1.0}]
    vwire m1 [expr {$xc + 9.55}] [expr {$top - 0.5}] [expr {$top + 1.0}] 0.5
    via li [expr {$xc - 10.6}] [expr {$top - 0.3}]
    vwire m1 [expr {$xc - 10.6}] [expr {$top - 0.3}] [expr {$top + 1.0}] 0.29
    via m1 [expr {$xc - 10.6}] [expr {$top + 1.0}]
}

# FRONT BUFFER
# The follower has an n-well of its own on VS, 6 um from the well of the source on VDD.
proc pbuf {y0} {
    set y [expr {$y0 + 8.0}]
    device xsource sky130_fd_pr__pfet_01v8 20.0 $y {w 8 l 5 nf 1 m 1 guard 0}
    device xfollow sky130_fd_pr__pfet_01v8_lvt 32.0 $y {w 8 l 0.5 nf 1 m 1 guard 0}
    foreach {x1 x2} {16.5 23.5 29.5 34.5} {
        rect nwell $x1 [expr {$y0 + 2.4}] $x2 [expr {$y0 + 13.6}]
        ntap_row [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y0 + 3.0}]
    }

    # VS
    via m1 22.645 $y
    via m1 31.605 $y
    hwire m2 22.645 31.605 $y
    via li 30.2 [expr {$y0 + 3.0}]
    vwire m1 30.2 [expr {$y0 + 3.0}] $y 0.29
    via m1 30.2 $y
    net_label VS m2 26.0 [expr {$y - 0.15}] 27.0 [expr {$y + 0.15}]

    # SUPPLIES
    via m1 17.355 [expr {$y - 2.0}]
    vwire m2 17.355 [expr {$y0 + 1.0}] [expr {$y - 2.0}] 0.26
    via li 18.0 [expr {$y0 + 3.0}]
    vwire m1 18.0 [expr {$y0 + 1.0}] [expr {$y0 + 3.0}] 0.29
    via m1 18.0 [expr {$y0 + 1.0}]
    via m1 32.395 [expr {$y + 2.0}]
    vwire m2 32.395 [expr {$y + 2.0}] [expr {$y0 + 15.5}] 0.26
    rail VDD 16.0 [expr {$y0 + 0.5}] [expr {$y0 + 1.5}]
    rail VSS 16.0 [expr {$y0 + 15.0}] [expr {$y0 + 16.0}]

    # GATES
    set pad [expr {$y + [pad_y p 8]}]
    net_label PBIAS m1 18.0 [expr {$pad - 0.115}] 22.0 [expr {$pad + 0.115}]
    net_label COLUMN m1 31.77 [expr {$pad - 0.115}] 32.23 [expr {$pad + 0.115}]
}

# BIAS
# The IBIAS diode and the mirror into the PMOS diodes take their slots in the sink column, the gate
# filter stands left of it, the power-down logic and the column-load gate line sit above the
# anti-eclipse level. The PMOS diodes are drawn with source I in the azstage region.
proc bias {y0} {
    bias_eclipse_level $y0
    bias_reference $y0
    bias_switches [expr {$y0 + 100.0}]
}

# NMOS REFERENCE
# Both units take the slot's gate vias onto the NBIAS line and their source onto the VSS line like
# the sink units. The IBIAS diode's drain leaves to the left on met2 to the filter. The mirror's
# drain (CUT) crosses the column on met3, because NBIAS holds met2 at x 20.
proc bias_reference {y0} {
    set xc $::sink_x
    set unit {w 4 l 16 nf 1 m 1 guard 0}
    set pad [pad_y n 4]
    foreach role {ibias mirror} name {xref xmirror} {
        set y [sink_y $y0 [lsearch -exact $::sink_slots $role]]
        device $name sky130_fd_pr__nfet_01v8 $xc $y $unit
        rect m1 [expr {$xc + 8.26}] [expr {$y - 0.15}] [expr {$xc + 9.3}] [expr {$y + 0.15}]
        foreach sign {-1 1} {via m1 $xc [expr {$y + $sign * $pad}]}
        via m1 [expr {$xc - 8.145}] $y
        set ::bias_$role $y
    }
    set top [sink_y $y0 [lsearch -exact $::sink_slots mirror]]
    vwire m2 $xc [expr {[sink_y $y0 13] + $pad}] [expr {$top + $pad + 0.16}]

    # FILTER
    lassign [pieces tulca_bias filter 1] generator piece half head
    set xf 6.0
    set yf [expr {$::bias_ibias + ([lindex $head 0] + [lindex $head 1]) / 2}]
    device xfilter $generator $xf $yf $piece
    set nbias_y [expr {2 * $yf - $::bias_ibias}]
    via m1 $xf $::bias_ibias
    hwire m2 $xf [expr {$xc - 8.145}] $::bias_ibias
    stack m1 m4 $xf $nbias_y
    hwire m4 $xf $xc $nbias_y 0.5
    stack m2 m4 $xc $nbias_y
    net_label IBIAS m2 6.5 [expr {$::bias_ibias - 0.15}] 7.5 [expr {$::bias_ibias + 0.15}]

    # CUT across the column
    via m2 [expr {$xc - 8.145}] $top
    hwire m3 [expr {$xc - 8.145}] 31.5 $top
    via m2 31.5 $top
    hwire m2 31.5 47.5 $top
    via m2 47.5 $top
    set ::bias_cut_y $top
}

# POWER DOWN AND COLUMN-LOAD GATE LINE
# A gate row with the PD inverter, the NLOAD pull-down, the PBIAS pull-up and the cut switch, then
# the column-load diode and its PMOS beside it, turned to share the row's rails. PBIAS leaves upward
# on met3 at x 59.5 to the gate line of the PMOS diodes.
proc bias_switches {y0} {
    set columns {
        {50.5 PD VSS PDB VDD PDB}
        {52.9 PD VSS NLOAD - -}
        {55.3 PDB - - VDD PBIAS}
        {57.7 PDB CUT PBIAS - - 1}
    }
    set ys [gate_row $y0 $columns {CUT PD PDB NLOAD PBIAS} {xpdb xnloadoff xpbiasoff xcut}]
    set yn [expr {$y0 + 4.0}]
    set yp [expr {$y0 + 12.6}]

    # CUT and PD arrive from the left
    vwire m3 47.5 [expr {[dict get $ys CUT] - 0.15}] $::bias_cut_y
    hwire m3 47.35 57.73 [dict get $ys CUT]
    via m2 48.6 [dict get $ys PD]
    hwire m3 48.6 49.75 [dict get $ys PD]

    # COLUMN-LOAD GATE LINE
    device xloaddiode sky130_fd_pr__nfet_01v8 63.0 $yn {w 2 l 2 nf 1 m 1 guard 0}
    device xloadref sky130_fd_pr__pfet_01v8 63.0 $yp {w 2 l 5 nf 1 m 1 guard 0}
    rect nwell 59.0 [expr {$y0 + 11.3}] 66.0 [expr {$y0 + 14.8}]
    set pad [pad_y n 2]
    rect m1 63.9 [expr {$yn + 0.9}] 64.26 [expr {$yn + $pad + 0.115}]
    via m1 61.855 [expr {$yn - 0.5}]
    vwire m2 61.855 [expr {$y0 + 1.0}] [expr {$yn - 0.5}] 0.26
    via m1 64.145 $yn
    hwire m2 64.145 $::nload_x $yn
    via m2 $::nload_x $yn
    via m1 60.355 [expr {$yp + 0.4}]
    vwire m2 60.355 [expr {$yp + 0.4}] [expr {$y0 + 15.8}] 0.26
    via m1 65.645 $yp
    vwire m2 65.645 $yn $yp
    via m2 65.645 [dict get $ys NLOAD]
    hwire m3 53.12 65.645 [dict get $ys NLOAD]

    # PBIAS onto the gate of the column-load PMOS; it goes on up at x 59.5 to the PMOS diodes
    set ::bias_pbias_y [dict get $ys PBIAS]
    set ::bias_pd_y [dict get $ys PD]
    hwire m3 57.92 59.75 $::bias_pbias_y
    set pad [expr {$yp - [pad_y p 2]}]
    stack m1 m3 59.5 $pad
    hwire m1 59.5 60.6 $pad 0.23
}

# ANTI-ECLIPSE LEVEL
# Sinks on the bottom row, the four reset copies, follower and select above them, and the two offset
# resistors standing at the right with ECMID joined at their top heads. NLOAD runs along the bottom
# from the left edge, where the column-load gate line will meet it, to its channel track.
proc bias_eclipse_level {y0} {
    set ya [expr {$y0 + 30.5}]
    set yb [expr {$y0 + 34.0}]
    set nload_y [expr {$y0 + 28.6}]
    set reset_y [expr {$y0 + 32.8}]
    set column_y [expr {$y0 + 31.6}]

    # SINKS
    device xecresetsink sky130_fd_pr__nfet_01v8 53.5 $ya {w 0.42 l 10.5 nf 1 m 1 guard 0}
    device xecsink sky130_fd_pr__nfet_01v8 61.2 $ya {w 2 l 2.5 nf 1 m 1 guard 0}
    vwire m1 53.5 $nload_y [expr {$ya + [pad_y n 0.42]}] 0.3
    vwire m1 61.2 $nload_y [expr {$ya + [pad_y n 2]}] 0.3
    via m1 53.5 $nload_y
    via m1 61.2 $nload_y
    hwire m2 47.5 $::nload_x $nload_y
    via m2 $::nload_x $nload_y
    lappend ::channel(NLOAD) $nload_y
    hwire m1 58.78 59.92 $ya 0.2
    vwire m1 59.3 [expr {$y0 + 26.5}] $ya 0.3
    via m1 59.3 [expr {$y0 + 26.5}]
    via m1 48.105 $ya
    vwire m2 48.105 $ya $reset_y 0.26

    # RESET COPIES, FOLLOWER AND SELECT
    # The reset copies take drain and gate from VDD through their left strip; the lone lower gate
    # pad needs no tie, being large enough for the met1 area rule.
    set reset {w 0.5 l 0.5 nf 1 m 1 guard 0}
    set pad [pad_y n 0.5]
    for {set k 1} {$k <= 4} {incr k} {
        set x [expr {46.7 + 1.6 * $k}]
        device xecreset$k sky130_fd_pr__nfet_01v8_lvt $x $yb $reset
        rect m1 [expr {$x - 0.51}] [expr {$yb + $pad - 0.115}] [expr {$x + 0.23}] [expr {$yb + $pad + 0.115}]
        vwire m1 [expr {$x - 0.395}] $yb [expr {$y0 + 36.5}] 0.23
        via m1 [expr {$x - 0.395}] [expr {$y0 + 36.5}]
        via m1 [expr {$x + 0.395}] $yb
        vwire m2 [expr {$x + 0.395}] $reset_y $yb 0.26
    }
    hwire m2 48.105 55.3 $reset_y
    device xecfollow sky130_fd_pr__nfet_01v8_lvt 55.3 $yb {w 1 l 0.5 nf 1 m 1 guard 0}
    via m1 55.3 [expr {$yb - [pad_y n 1] - 0.05}]
    vwire m2 55.3 $reset_y [expr {$yb - [pad_y n 1] - 0.05}] 0.26
    via m1 54.905 $yb
    vwire m2 54.905 $yb [expr {$y0 + 36.5}] 0.26
    device xecselect sky130_fd_pr__nfet_01v8 57.3 $yb {w 0.5 l 0.15 nf 1 m 1 guard 0}
    hwire m1 55.58 57.195 $yb 0.2
    rect m1 57.155 [expr {$yb - 0.9}] 57.445 [expr {$yb - 0.41}]
    via m1 57.3 [expr {$yb + 0.6}]
    vwire m2 57.3 [expr {$yb + 0.6}] [expr {$y0 + 36.5}] 0.26
    via m1 57.52 $yb
    vwire m2 57.52 $column_y $yb 0.26

    # OFFSET RESISTORS
    lassign [pieces tulca_bias ecoffset 2] generator piece half head
    set yr [expr {($ya + $column_y + [lindex $head 0] + [lindex $head 1]) / 2}]
    device xecoffset1 $generator 64.2 $yr $piece
    device xecoffset2 $generator 65.4 $yr $piece
    set top [expr {$yr + ([lindex $head 0] + [lindex $head 1]) / 2}]
    hwire m1 64.2 65.4 $top 0.3
    via m1 64.2 $column_y
    hwire m2 57.52 64.2 $column_y
    via m1 65.4 $ya
    via m1 62.595 $ya
    hwire m2 62.595 $::eclipse_x $ya
    via m2 $::eclipse_x $ya
    lappend ::channel(ECLIPSE) $ya

    # SUPPLIES AND TAPS
    ptap_row 47.5 66.0 [expr {$y0 + 27.7}]
    foreach x {50.0 59.3 65.0} {
        via li $x [expr {$y0 + 27.7}]
    }
    foreach x {50.0 65.0} {
        vwire m1 $x [expr {$y0 + 26.5}] [expr {$y0 + 27.7}] 0.29
        via m1 $x [expr {$y0 + 26.5}]
    }
    rail VSS 47.3 [expr {$y0 + 26.0}] [expr {$y0 + 27.0}]
    rail VDD 47.3 [expr {$y0 + 36.0}] [expr {$y0 + 37.0}]

    net_label NLOAD m2 47.5 [expr {$nload_y - 0.15}] 48.5 [expr {$nload_y + 0.15}]
    net_label ECLIPSE m2 66.0 [expr {$ya - 0.15}] 66.6 [expr {$ya + 0.15}]
}

# AUTO-ZEROED M STAGE
# Source I sits between the two PMOS diodes of the bias block in one row on the VDD well, all with
# the gate along x. Above it a row of NMOS on a VSS rail and a row of PMOS on a VDD rail hold M, S2,
# the S1 pair with its dummies and S3 on the right and the two clock inverters at the left edge.
# The S1 halves stand left of the G spine at x 27 and their dummies right of it. G runs on met4 from
# the spine over a VSS shield on met3 to M and on to the top plate of CH, which fills the right half.
proc azstage {y0} {
    set ys [expr {$y0 + 12.0}]
    set yd [expr {$ys - 3.0}]
    set ::pbias_bar_y [expr {$ys - [pad_y p 12]}]
    set bar $::pbias_bar_y

    # SOURCE ROW
    device xisource sky130_fd_pr__pfet_01v8 29.0 $ys {w 12 l 4 nf 4 m 1 guard 0}
    device xdiode1 sky130_fd_pr__pfet_01v8 10.5 $yd {w 6 l 15 nf 1 m 1 guard 0}
    device xdiode2 sky130_fd_pr__pfet_01v8 47.5 $yd {w 6 l 15 nf 1 m 1 guard 0}
    rect nwell 1.8 [expr {$y0 + 3.0}] 56.5 [expr {$y0 + 20.0}]
    ntap_row 2.2 56.1 [expr {$y0 + 19.4}]
    hwire m1 1.0 59.65 $bar 0.23
    foreach x {18.145 55.145} {
        rect m1 [expr {$x - 0.115}] [expr {$bar - 0.08}] [expr {$x + 0.115}] [expr {$yd - 2.9}]
    }
    foreach x {2.855 39.855} {
        via m1 $x [expr {$yd + 2.0}]
        vwire m2 $x [expr {$yd + 2.0}] [expr {$y0 + 20.7}] 0.26
    }
    foreach x {6.0 19.2 42.0 52.0} {
        via li $x [expr {$y0 + 19.4}]
        vwire m1 $x [expr {$y0 + 19.4}] [expr {$y0 + 20.7}] 0.29
        via m1 $x [expr {$y0 + 20.7}]
    }
    rail VDD 1.8 [expr {$y0 + 20.2}] [expr {$y0 + 21.2}]
    set source_y [expr {$y0 + 16.5}]
    set drain_y [expr {$y0 + 8.3}]
    foreach k {0 1 2 3 4} {
        set x [expr {29.0 + [strip_x 4 4 $k]}]
        via m1 $x [expr {$k % 2 ? $drain_y : $source_y}]
    }
    hwire m2 19.5 37.58 $source_y
    hwire m2 24.71 34.8 $drain_y

    # DEGENERATION
    # Three pieces stand in the margin left of the sink column, VDD at the bottom, SOURCE at the top.
    lassign [pieces tulca_azstage sourcedeg 3] generator piece half head
    set center [expr {([lindex $head 0] + [lindex $head 1]) / 2}]
    set top [expr {$y0 - 10.5}]
    set yr [expr {$top - $center}]
    set bottom [expr {$yr - $center}]
    foreach name {xsourcedeg1 xsourcedeg2 xsourcedeg3} x {1.5 2.7 3.9} {
        device $name $generator $x $yr $piece
    }
    hwire m1 1.5 2.7 $top
    hwire m1 2.7 3.9 $bottom
    via m1 1.5 [expr {$bottom - 0.7}]
    vwire m2 1.5 [expr {$bottom - 1.7}] [expr {$bottom - 0.7}]
    rail VDD 1.0 [expr {$bottom - 2.2}] [expr {$bottom - 1.2}]
    via m1 3.9 $top
    hwire m2 3.9 19.5 $top
    via m2 19.5 $top
    vwire m3 19.5 $top $source_y
    via m2 19.5 $source_y

    # SWITCH ROWS
    set yn [expr {$y0 + 30.0}]
    set yp [expr {$y0 + 39.5}]
    set yg [expr {$y0 + 34.5}]
    rail VSS 10.5 [expr {$y0 + 22.0}] [expr {$y0 + 23.0}]
    ptap_row 11.0 41.0 [expr {$y0 + 23.7}]
    foreach x {13.7 16.2 20.0 24.0 31.0 35.0 39.5} {
        via li $x [expr {$y0 + 23.7}]
        vwire m1 $x [expr {$y0 + 22.5}] [expr {$y0 + 23.7}] 0.29
        via m1 $x [expr {$y0 + 22.5}]
    }
    rect nwell 10.9 [expr {$y0 + 37.0}] 35.2 [expr {$y0 + 44.0}]
    ntap_row 11.3 34.8 [expr {$y0 + 43.3}]
    foreach x {17.0 20.0 23.0 31.0} {
        via li $x [expr {$y0 + 43.3}]
        vwire m1 $x [expr {$y0 + 43.3}] [expr {$y0 + 45.0}] 0.29
        via m1 $x [expr {$y0 + 45.0}]
    }
    rail VDD 10.5 [expr {$y0 + 44.5}] [expr {$y0 + 45.5}]

    # CLOCK INVERTERS
    # AZ to AZB and RD to RDB, NMOS on the VSS rail, PMOS on the VDD rail, gate lines at x - 1.
    foreach {x name top} [list 12.5 xazinv [expr {$yp + 0.855}] 15.0 xrdinv [expr {$y0 + 44.0}]] {
        device ${name}n sky130_fd_pr__nfet_01v8 $x $yn {w 0.42 l 0.15 nf 1 m 1 guard 0}
        device ${name}p sky130_fd_pr__pfet_01v8 $x $yp {w 0.84 l 0.15 nf 1 m 1 guard 0}
        foreach {y type w} [list $yn n 0.42 $yp p 0.84] {
            set offset [pad_y $type $w]
            foreach pad [list [expr {$y + $offset}] [expr {$y - $offset}]] {
                rect m1 [expr {$x - 1.15}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$pad + 0.115}]
            }
            via m1 [expr {$x - 0.22}] $y
            via m1 [expr {$x + 0.22}] $y
        }
        vwire m2 [expr {$x - 0.22}] [expr {$y0 + 22.5}] $yn 0.26
        vwire m2 [expr {$x - 0.22}] $yp [expr {$y0 + 45.0}] 0.26
        set bottom [expr {$x < 14 ? $y0 + 26.5 : $yn - 0.6}]
        vwire m1 [expr {$x - 1.0}] $bottom $top
    }

    # S1 PAIR AND DUMMIES
    # Halves left of the spine with D on their outer strips, dummies right of it with both strips on G.
    device xs1n sky130_fd_pr__nfet_01v8_lvt 26.0 $yn {w 0.84 l 0.15 nf 1 m 1 guard 0}
    device xs1ndummy sky130_fd_pr__nfet_01v8_lvt 28.0 $yn {w 0.42 l 0.15 nf 1 m 1 guard 0}
    device xs1 sky130_fd_pr__pfet_01v8 26.0 $yp {w 0.84 l 0.5 nf 1 m 1 guard 0}
    device xs1dummy sky130_fd_pr__pfet_01v8 28.0 $yp {w 0.42 l 0.5 nf 1 m 1 guard 0}
    foreach {x y type w side} [list 26.0 $yn n 0.84 -1 28.0 $yn n 0.42 1 26.0 $yp p 0.84 -1 28.0 $yp p 0.42 1] {
        set offset [pad_y $type $w]
        set half [expr {$type eq "n" ? 0.145 : 0.23}]
        set line [expr {$x + $side}]
        foreach pad [list [expr {$y + $offset}] [expr {$y - $offset}]] {
            rect m1 [expr {min($line - 0.15, $x - $half)}] [expr {$pad - 0.115}] [expr {max($line + 0.15, $x + $half)}] [expr {$pad + 0.115}]
        }
        vwire m1 $line [expr {$y - $offset - 0.115}] [expr {$y + $offset + 0.115}]
    }
    hwire m1 26.105 28.335 $yn 0.2
    hwire m1 26.28 28.51 $yp 0.2
    vwire m1 27.0 $yn $yp
    via m1 25.78 $yn
    via m1 25.605 $yp
    vwire m2 25.7 $yn $yp 0.4

    # S2 AND M
    device xs2 sky130_fd_pr__nfet_01v8 33.0 $yn {w 2 l 0.15 nf 1 m 1 guard 0}
    set pad [pad_y n 2]
    foreach sign {-1 1} {
        rect m1 32.855 [expr {$yn + $sign * $pad - 0.115}] 34.15 [expr {$yn + $sign * $pad + 0.115}]
    }
    vwire m1 34.0 [expr {$y0 + 25.3}] [expr {$yn + $pad + 0.115}]
    device xm sky130_fd_pr__nfet_01v8_lvt 37.0 $yn {w 5 l 0.5 nf 4 m 1 guard 0}
    set pad [expr {$yn + [pad_y n 5]}]
    hwire m1 35.585 38.415 $pad 0.23
    vwire m1 37.0 $pad $yg
    set cout_y [expr {$y0 + 28.3}]
    set d_y [expr {$y0 + 31.7}]
    foreach k {0 1 2 3 4} {
        set x [expr {37.0 + [strip_x 0.5 4 $k]}]
        via m1 $x [expr {$k % 2 ? $d_y : $cout_y}]
    }
    via m1 33.22 $yn
    vwire m2 33.22 $cout_y $yn 0.26
    hwire m2 33.22 40.0 $cout_y
    via m2 40.0 $cout_y
    set ::azstage_cout_y $cout_y
    via m1 32.78 $yn
    set ::azstage_vclamp_y [expr {$y0 + 27.0}]
    vwire m2 32.78 $::azstage_vclamp_y $yn 0.26
    hwire m2 32.78 $::vclamp_x $::azstage_vclamp_y

    # D
    hwire m2 25.7 37.79 $d_y
    via m2 34.8 $drain_y
    vwire m3 34.8 $drain_y $d_y
    via m2 34.8 $d_y
    net_label D m2 30.0 [expr {$d_y - 0.15}] 31.0 [expr {$d_y + 0.15}]

    # S3
    # Two fingers; the left one has its gate pad at the bottom and the right one at the top.
    device xs3 sky130_fd_pr__pfet_01v8 33.5 $yp {w 4 l 0.15 nf 2 m 1 guard 0}
    rect m1 32.15 [expr {$yp - 2.435}] 33.405 [expr {$yp - 2.205}]
    rect m1 32.15 [expr {$yp + 2.205}] 33.885 [expr {$yp + 2.435}]
    vwire m1 32.3 [expr {$yp - 2.435}] [expr {$y0 + 42.9}]
    via m1 33.5 [expr {$yp - 1.2}]
    vwire m2 33.5 $d_y [expr {$yp - 1.2}] 0.26
    foreach x {33.06 33.94} {
        via m1 $x [expr {$yp + 1.3}]
        vwire m2 $x [expr {$yp + 1.3}] [expr {$y0 + 45.0}] 0.26
    }

    # G
    stack m1 m4 27.0 $yg
    stack m1 m4 37.0 $yg
    hwire m4 27.0 42.9 $yg 0.5
    net_label G m4 29.0 [expr {$yg - 0.25}] 30.0 [expr {$yg + 0.25}]
    rect m3 27.55 [expr {$yg - 1.6}] 36.45 [expr {$yg + 0.9}]
    rect m3 37.55 [expr {$yg - 1.6}] 41.2 [expr {$yg + 0.9}]
    rect m3 36.45 [expr {$yg - 1.6}] 37.55 [expr {$yg - 0.85}]
    rect m3 40.6 [expr {$y0 + 22.2}] 41.2 [expr {$yg - 1.6}]
    square via2 40.9 [expr {$y0 + 22.5}] 0.14

    # CLOCKS
    # AZ reaches the inverter and S1n below the rows and the PMOS dummy above them, AZB the NMOS
    # dummy below and S1p above. CLP comes in below them to S2, RDB above them to S3.
    set az_low [expr {$y0 + 26.5}]
    set azb_low [expr {$y0 + 27.8}]
    set az_high [expr {$y0 + 41.2}]
    set azb_high [expr {$y0 + 42.4}]
    set rdb_y [expr {$y0 + 42.9}]
    set clp_y [expr {$y0 + 25.3}]
    vwire m3 10.5 [expr {$az_low - 0.15}] [expr {$az_high + 0.15}]
    hwire m3 10.35 25.0 $az_low
    stack m1 m3 11.5 $az_low
    stack m1 m3 25.0 $az_low
    vwire m1 25.0 $az_low $yn
    hwire m3 10.35 29.0 $az_high
    stack m1 m3 29.0 $az_high
    vwire m1 29.0 $yp $az_high
    net_label AZ m3 10.35 [expr {$yn + 3.0}] 10.65 [expr {$yn + 4.0}]

    vwire m2 12.72 $azb_low $azb_high 0.26
    via m2 12.72 $azb_low
    via m2 12.72 $azb_high
    hwire m3 12.72 29.0 $azb_low
    stack m1 m3 29.0 $azb_low
    vwire m1 29.0 $azb_low $yn
    hwire m3 12.72 25.0 $azb_high
    stack m1 m3 25.0 $azb_high
    vwire m1 25.0 $yp $azb_high

    vwire m2 15.22 $yn $rdb_y 0.26
    hwire m2 15.22 32.3 $rdb_y
    via m1 32.3 $rdb_y
    set ::azstage_rd_y [expr {$y0 + 44.0}]
    stack m1 m3 14.0 $::azstage_rd_y

    hwire m3 11.0 34.0 $clp_y
    stack m1 m3 34.0 $clp_y
    net_label CLP m3 11.0 [expr {$clp_y - 0.15}] 12.0 [expr {$clp_y + 0.15}]

    # HOLD CAPACITOR
    # Top plate (G) on met4 meets the G wire at its left edge. The bottom plate (VS) is reached
    # through the kit's met4 contact strip on the right edge, which runs up to the top edge.
    set xh 54.3
    set yh [expr {$y0 + 35.0}]
    device xhold sky130_fd_pr__cap_mim_m3_1 $xh $yh {w 22 l 22}
    set ::hold_vs_x [expr {$xh + 11.67}]
    set ::hold_vs_y $yh
}

# COLUMN LOAD
# Beside pbuf at the top of the strip. The clamp pair and its tail sit in two n-wells on the VDD rail,
# the mirror and the switches above them under the VSS rail, and the sink with the clamp follower
# above that rail on the COLUMN line, which runs along the top. The 12 x 12 um compensation MIM
# covers the right half, its bottom plate on VSS, so nothing on met3 may pass under it.
proc colload {y0} {
    set yp [expr {$y0 + 5.3}]
    set ys [expr {$y0 + 4.3}]
    set yn [expr {$y0 + 12.6}]
    set ye [expr {$y0 + 9.3}]
    set yc [expr {$y0 + 20.2}]
    set eclipse_y [expr {$y0 + 2.6}]
    set ecpair_y [expr {$y0 + 4.3}]
    set rdb_y [expr {$y0 + 11.0}]

    # CLAMP PAIR
    # Level on the left, sense on the right, sources in the middle on a well of their own (ECPAIR).
    rect nwell 36.2 [expr {$y0 + 1.8}] 41.6 [expr {$y0 + 8.6}]
    ntap_row 36.6 41.2 [expr {$y0 + 2.3}]
    set pair {w 4 l 1 nf 1 m 1 guard 0}
    device xeclevel sky130_fd_pr__pfet_01v8 37.6 $yp $pair
    device xecsense sky130_fd_pr__pfet_01v8 40.0 $yp $pair
    set pad [pad_y p 4]
    foreach sign {-1 1} {
        set y [expr {$yp + $sign * $pad}]
        rect m1 36.285 [expr {$y - 0.115}] 38.08 [expr {$y + 0.115}]
        rect m1 39.52 [expr {$y - 0.115}] 42.015 [expr {$y + 0.115}]
    }
    vwire m1 36.4 $eclipse_y [expr {$yp + $pad}] 0.26
    via m1 36.4 $eclipse_y
    vwire m1 41.9 [expr {$yp - $pad}] $yc 0.23
    via m1 41.9 $yc
    hwire m1 38.13 39.47 $yp
    via li 38.8 [expr {$y0 + 2.3}]
    vwire m1 38.8 [expr {$y0 + 2.3}] $yp 0.29
    via m1 38.8 $ecpair_y
    foreach x {36.955 40.645} {
        via m1 $x [expr {$y0 + 7.0}]
        vwire m2 $x [expr {$y0 + 7.0}] [expr {$yn - 1.145}]
        via m1 $x [expr {$yn - 1.145}]
    }

    # TAIL, ENABLE AND RDB INVERTER PMOS
    rect nwell 42.9 [expr {$y0 + 1.8}] 50.9 [expr {$y0 + 8.6}]
    ntap_row 43.3 50.5 [expr {$y0 + 2.3}]
    device xecenable sky130_fd_pr__pfet_01v8 43.9 $ys {w 1 l 0.15 nf 1 m 1 guard 0}
    device xectail sky130_fd_pr__pfet_01v8 47.6 $ys {w 2 l 5 nf 1 m 1 guard 0}
    set pad [pad_y p 1]
    foreach sign {-1 1} {
        set y [expr {$ys + $sign * $pad}]
        rect m1 42.985 [expr {$y - 0.115}] 44.045 [expr {$y + 0.115}]
    }
    via m1 43.68 $ecpair_y
    hwire m2 38.8 43.68 $ecpair_y
    hwire m1 44.005 45.07 $ys 0.2
    set pad [pad_y p 2]
    vwire m1 46.5 [expr {$ys - $pad}] [expr {$ys + $pad}]
    stack m1 m3 46.5 [expr {$y0 + 3.6}]
    vwire m3 46.5 $y0 [expr {$y0 + 3.6}]
    hwire m1 50.13 51.0 $ys 0.2
    vwire m1 50.9 [expr {$y0 + 1.0}] [expr {$y0 + 7.3}] 0.29
    via m1 50.9 [expr {$y0 + 1.0}]
    via m1 50.9 [expr {$y0 + 7.3}]
    foreach x {45.5 49.0} {
        via li $x [expr {$y0 + 2.3}]
        vwire m1 $x [expr {$y0 + 1.0}] [expr {$y0 + 2.3}] 0.29
        via m1 $x [expr {$y0 + 1.0}]
    }

    # RDB line at x 43.1 from the enable gate up to the clamp-off switch, RD line at x 45.1
    set yi [expr {$y0 + 7.3}]
    device xrdbp sky130_fd_pr__pfet_01v8 44.1 $yi {w 0.84 l 0.15 nf 1 m 1 guard 0}
    vwire m1 43.1 [expr {$ys - [pad_y p 1]}] [expr {$yn + 0.1}] 0.23
    set pad [pad_y p 0.84]
    foreach sign {-1 1} {
        set y [expr {$yi + $sign * $pad}]
        rect m1 43.955 [expr {$y - 0.115}] 45.215 [expr {$y + 0.115}]
    }
    hwire m1 43.215 43.995 $yi 0.2
    via m1 44.32 $yi
    hwire m2 44.32 50.9 $yi
    stack m1 m3 45.1 [expr {$y0 + 6.3}]
    vwire m3 45.1 $y0 [expr {$y0 + 6.3}]
    vwire m1 45.1 [expr {$y0 + 6.3}] [expr {$yn + [pad_y n 0.42]}] 0.23

    # MIRROR
    # Turned on their side, drains at the bottom on the risers from the pair, sources at the top.
    set mirror {w 1 l 2 nf 1 m 1 guard 0}
    device xecdiode sky130_fd_pr__nfet_01v8 36.955 $yn $mirror 90
    device xecmirror sky130_fd_pr__nfet_01v8 40.645 $yn $mirror 90
    hwire m1 37.615 39.985 $yn 0.2
    rect m1 37.3 [expr {$yn - 1.26}] 37.845 [expr {$yn - 0.9}]
    foreach x {36.955 40.645} {
        via m1 $x [expr {$yn + 1.145}]
        vwire m2 $x [expr {$yn + 1.145}] [expr {$y0 + 15.5}] 0.26
    }

    # SWITCHES
    # RDB inverter NMOS, clamp off by RDB and by PD, each with its gate line one um to the side.
    set small {w 0.42 l 0.15 nf 1 m 1 guard 0}
    set pad [pad_y n 0.42]
    device xrdbn sky130_fd_pr__nfet_01v8 44.1 $yn $small
    device xecoff sky130_fd_pr__nfet_01v8 47.0 $yn $small
    device xecoffpd sky130_fd_pr__nfet_01v8 49.4 $yn $small
    foreach sign {-1 1} {
        set y [expr {$yn + $sign * $pad}]
        rect m1 43.955 [expr {$y - 0.115}] 45.215 [expr {$y + 0.115}]
        rect m1 45.885 [expr {$y - 0.115}] 47.145 [expr {$y + 0.115}]
        rect m1 48.285 [expr {$y - 0.115}] 49.545 [expr {$y + 0.115}]
    }
    hwire m1 43.215 43.995 $yn 0.2
    vwire m1 46.0 $rdb_y [expr {$yn + $pad}] 0.23
    vwire m1 48.4 $rdb_y [expr {$yn + $pad}] 0.23
    via m1 43.1 $rdb_y
    via m1 46.0 $rdb_y
    hwire m2 43.1 46.0 $rdb_y
    stack m1 m3 48.4 $rdb_y
    vwire m3 48.4 $y0 $rdb_y
    foreach x {44.32 47.22 49.62} {
        via m1 $x $yn
        vwire m2 $x $yn [expr {$y0 + 15.5}] 0.26
    }
    foreach x {46.78 49.18} {
        via m1 $x $yn
        vwire m2 $x $ye $yn 0.26
    }
    hwire m2 40.645 55.025 $ye
    via m1 55.025 $ye
    ptap_row 36.4 50.6 [expr {$y0 + 14.5}]
    via li 38.8 [expr {$y0 + 14.5}]
    vwire m1 38.8 [expr {$y0 + 14.5}] [expr {$y0 + 15.5}] 0.29
    via m1 38.8 [expr {$y0 + 15.5}]

    # COMPENSATION
    set xm 59.2
    set ym [expr {$y0 + 8.8}]
    device xeccomp sky130_fd_pr__cap_mim_m3_1 $xm $ym {w 12 l 12}
    vwire m4 55.025 [expr {$ym + 5.5}] [expr {$y0 + 16.45}] 0.5
    stack m1 m4 55.025 [expr {$y0 + 16.45}]
    rect m4 [expr {$xm + 6.43}] [expr {$ym - 1.0}] [lindex $::vss_x 1] [expr {$ym + 1.0}]
    for {set x [expr {[lindex $::vss_x 0] + 0.4}]} {$x < [lindex $::vss_x 1] - 0.3} {set x [expr {$x + 0.6}]} {
        foreach dy {-0.5 0.0 0.5} {square via3 $x [expr {$ym + $dy}] 0.16}
    }

    # SINK AND CLAMP FOLLOWER
    # Both on their side along the COLUMN line: the follower's source and the sink's drain are its
    # bottom and top strips, and the follower's drain meets the VDD rail above.
    set yk [expr {$yc - 1.145}]
    device xsink sky130_fd_pr__nfet_01v8 61.5 $yk {w 8 l 2 nf 1 m 1 guard 0} 90
    set yf [expr {$yc + 0.395}]
    device xecpullup sky130_fd_pr__nfet_01v8_lvt 55.8 $yf {w 1 l 0.5 nf 1 m 1 guard 0} 90
    vwire m1 55.025 $ye $yf 0.23
    foreach x {55.8 58.5 61.5 64.5} {via m1 $x $yc}
    via m1 55.8 [expr {$yc + 0.79}]
    foreach x {60.0 63.0} {
        via m1 $x [expr {$yk - 1.145}]
        vwire m2 $x [expr {$y0 + 15.5}] [expr {$yk - 1.145}] 0.26
    }
    ptap_row 56.8 66.0 [expr {$y0 + 16.7}]
    foreach x {58.5 61.5 64.5} {
        via li $x [expr {$y0 + 16.7}]
        vwire m1 $x [expr {$y0 + 16.7}] [expr {$yk - 1.145}] 0.29
    }
    via m1 65.775 $yk
    hwire m2 65.775 $::nload_x $yk

    # LINES
    hwire m2 36.0 64.6 $yc
    hwire m2 36.4 $::eclipse_x $eclipse_y
    via m2 $::eclipse_x $eclipse_y
    vwire m3 $::eclipse_x $y0 $eclipse_y
    lappend ::channel(ECLIPSE) $eclipse_y
    via m2 $::nload_x $yk
    vwire m3 $::nload_x $y0 $yk
    lappend ::channel(NLOAD) $yk
    rail VDD 36.0 [expr {$y0 + 0.5}] [expr {$y0 + 1.5}]
    rail VSS 36.0 [expr {$y0 + 15.0}] [expr {$y0 + 16.0}]
    rail VDD 55.5 [expr {$y0 + 20.85}] [expr {$y0 + 21.65}]

    net_label COLUMN m2 36.5 [expr {$yc - 0.15}] 37.5 [expr {$yc + 0.15}]
    net_label ECOUT m1 54.91 [expr {$ye + 1.0}] 55.14 [expr {$ye + 2.0}]
    net_label PBIAS m3 46.35 $y0 46.65 [expr {$y0 + 1.0}]
    net_label RD m3 44.95 $y0 45.25 [expr {$y0 + 1.0}]
    net_label PD m3 48.25 $y0 48.55 [expr {$y0 + 1.0}]
    net_label ECLIPSE m3 [expr {$::eclipse_x - 0.15}] $y0 [expr {$::eclipse_x + 0.15}] [expr {$y0 + 1.0}]
    net_label NLOAD m3 [expr {$::nload_x - 0.15}] $y0 [expr {$::nload_x + 0.15}] [expr {$y0 + 1.0}]
}

# TOP CELL
# The floor plan from the bottom: region, base and height in um.
set floor {
    trimdac 0.0 440.0
    busdrv 440.0 130.0
    bias 440.0 130.0
    azstage 570.0 70.0
    pbuf 640.0 20.0
    colload 640.0 22.0
}
set core_ports {VDD VSS IBIAS PD AZ CLP RD COL T0 T1 T2 T3 T4 T5 BUS COLUMN}

# TULCA_REGION=NAME draws one region alone as the cell of its block, with that block's ports, so that
# it can be checked against its own schematic. The bias block and azstage share rows and are drawn
# only within the core.
set block_ports {
    trimdac {VDD VSS PD T0 T1 T2 T3 T4 T5 VCLAMP}
    busdrv {VDD VSS NBIAS RD PD COL COUT BUS}
    pbuf {VDD VSS PBIAS COLUMN VS}
    colload {COLUMN NLOAD VSS VDD PBIAS ECLIPSE RD PD}
}
if {[info exists env(TULCA_REGION)]} {
    set region $env(TULCA_REGION)
    set top tulca_$region
    set ports [dict get $block_ports $region]
    set floor [list $region 0.0 [lindex $floor [expr {[lsearch -exact $floor $region] + 2}]]]
} else {
    set top tulca_core
    set ports $core_ports
}
set gds [expr {[info exists env(TULCA_GDS)] ? $env(TULCA_GDS) : "build/layout/$top.gds"}]

drc off
snap internal
load $top -force
set height 0.0
foreach {region base size} $floor {
    $region $base
    set height [expr {max($height, $base + $size)}]
}
straps 0.0 $height
net_label VSS m3 [lindex $vss_x 0] 0.0 [lindex $vss_x 1] 2.0
net_label VDD m3 [lindex $vdd_x 0] 0.0 [lindex $vdd_x 1] 2.0

# JOINS BETWEEN REGIONS
if {$top eq "tulca_core"} {
    set pd_track [expr {440.0 + 5.5 + 0.9 * 6}]
    set rd_track [expr {440.0 + 5.5 + 0.9 * 5}]
    set pbias_y 636.5
    set rd_y 637.5
    set pd_y 638.5
    set vs_y 639.0

    # PD from the DAC header to the steering logic and on up to the bias switches
    set pd_header [expr {432.5 + [pad_y p 5]}]
    stack m1 m3 36.2 $pd_header
    vwire m3 36.2 $pd_header $bias_pd_y
    hwire m3 18.8 36.45 $pd_track
    via m2 36.2 $bias_pd_y
    hwire m2 36.2 48.6 $bias_pd_y

    # PD and RD up the left margin to the clock inverters and the column load. PD jogs on met2 under RD.
    via m2 11.3 $pd_track
    hwire m2 7.8 11.3 $pd_track
    via m2 7.8 $pd_track
    vwire m3 7.8 $pd_track $pd_y
    hwire m3 8.85 11.0 $rd_track
    vwire m3 9.0 [expr {$rd_track - 0.15}] $rd_y
    hwire m3 9.0 14.0 $azstage_rd_y

    # COUT from M down to the steering switches
    hwire m2 35.94 40.0 [expr {440.0 + 22.0}]
    via m2 40.0 [expr {440.0 + 22.0}]
    vwire m3 40.0 [expr {440.0 + 22.0}] $azstage_cout_y

    # VCLAMP from the DAC up the channel to S2
    hwire m2 35.5 $vclamp_x $dac_vclamp_y
    via m2 $vclamp_x $dac_vclamp_y
    vwire m3 $vclamp_x $dac_vclamp_y $azstage_vclamp_y
    via m2 $vclamp_x $azstage_vclamp_y

    # PBIAS from the bias switches to the PMOS diodes, then up the left edge to pbuf and the column load
    vwire m3 59.5 $bias_pbias_y $pbias_bar_y
    stack m1 m3 59.5 $pbias_bar_y
    stack m1 m3 1.2 $pbias_bar_y
    vwire m3 1.2 $pbias_bar_y $pbias_y
    via m2 1.2 $pbias_y
    hwire m2 1.2 46.5 $pbias_y
    set pbuf_pad [expr {640.0 + 8.0 - [pad_y p 8]}]
    via m2 20.0 $pbias_y
    vwire m3 20.0 $pbias_y $pbuf_pad
    stack m1 m3 20.0 $pbuf_pad

    # RD, PD and PBIAS into the column load's inputs on its bottom edge
    foreach {x y} [list 46.5 $pbias_y 45.1 $rd_y 48.4 $pd_y] {
        if {$x != 46.5} {
            via m2 [expr {$x == 45.1 ? 9.0 : 7.8}] $y
            hwire m2 [expr {$x == 45.1 ? 9.0 : 7.8}] $x $y
        }
        via m2 $x $y
        vwire m3 $x $y 640.0
    }

    # VS from pbuf down to the bottom plate of CH, on met4 around the top plate
    vwire m4 $hold_vs_x $hold_vs_y $vs_y 0.48
    hwire m4 27.0 [expr {$hold_vs_x + 0.24}] $vs_y 0.5
    vwire m4 27.0 $vs_y [expr {640.0 + 8.0}] 0.5
    stack m2 m4 27.0 [expr {640.0 + 8.0}]

    # ECLIPSE and NLOAD up the channel from the bias block to the column load
    foreach {net x} [list ECLIPSE $eclipse_x NLOAD $nload_x] {
        vwire m3 $x [tcl::mathfunc::min {*}$channel($net)] [tcl::mathfunc::max {*}$channel($net)]
    }

    # COLUMN from the pbuf follower's gate up to the line along the top
    set column_pad [expr {640.0 + 8.0 + [pad_y p 8]}]
    set column_line [expr {640.0 + 20.2}]
    vwire m1 32.0 $column_pad $column_line 0.23
    via m1 32.0 $column_line
    hwire m2 32.0 36.0 $column_line
}

select top cell
puts "$top: $width x $height um, [format %.0f [expr {$width * $height}]] um2"
file mkdir [file dirname $gds]
gds write $gds
if {[info exists env(TULCA_DRC)]} {
    drc on
    drc style drc(full)
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]"}
}
quit -noprompt
