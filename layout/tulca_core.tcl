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
        m1 {square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13}
        m2 {square m2 $x $y 0.185; square m3 $x $y 0.25; square via2 $x $y 0.14}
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
# Each parameter set is generated once, then every instance is placed by its origin.
array set generated {}

proc device {name generator x y parameters {orient 0}} {
    set key "$generator $parameters"
    if {![info exists ::generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$generator $name {*}[dict merge [sky130::${generator}_defaults] $parameters]
        set ::generated($key) [instance list celldef $name]
        select cell $name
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

proc trimdac {y0} {
    set xs $::dac_string_x
    set x_last [dac_column 6]

    # STRING
    set unit {w 5.73 l 4.59 m 1 nx 1 guard 0}
    for {set k -1} {$k <= 64} {incr k} {
        set name [expr {$k < 0 ? "xdummy0" : ($k > 63 ? "xdummy1" : "xunit$k")}]
        device $name sky130_fd_pr__res_high_po_5p73 $xs [dac_unit_y $y0 $k] $unit 90
    }
    set left [list [expr {$xs - 4.315}] [expr {$xs - 2.27}]]
    set right [list [expr {$xs + 2.27}] [expr {$xs + 4.315}]]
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
    set yb [expr {$y0 + 76.135}]
    set head_b {61.03 63.075}
    for {set i 0} {$i < 5} {incr i} {
        device xbottom$i sky130_fd_pr__res_high_po_5p73 [expr {38.0 + 6.3 * $i}] $yb {w 5.73 l 122.11 m 1 nx 1 guard 0}
    }
    for {set i 0} {$i < 4} {incr i} {
        set sign [expr {$i % 2 ? 1 : -1}]
        set x [expr {38.0 + 6.3 * $i}]
        rect m1 [expr {$x - 2.845}] [expr {$yb + $sign * [lindex $head_b 0]}] [expr {$x + 6.3 + 2.845}] [expr {$yb + $sign * [lindex $head_b 1]}]
    }
    set tap0 [dac_tap_y $y0 0]
    set head [expr {$yb + 62.0}]
    hwire m2 [expr {[dac_column 1] + 0.22}] 36.15 $tap0
    vwire m2 36.0 $tap0 $head
    via m1 36.0 $head
    vwire m1 63.2 [expr {$y0 + 9.5}] [expr {$yb - 61.5}] 0.5
    via m1 63.2 [expr {$y0 + 9.5}]

    # TOP END AND HEADER
    # Eight pieces from the header down to TAP64, joined alternately at the bottom and the top.
    set tap64 [dac_tap_y $y0 64]
    set yt [expr {$tap64 - 51.5}]
    set head_t {50.48 52.525}
    for {set i 0} {$i < 8} {incr i} {
        device xtop$i sky130_fd_pr__res_high_po_2p85 [expr {38.0 + 3.45 * $i}] $yt {w 2.85 l 101.01 m 1 nx 1 guard 0}
    }
    for {set i 0} {$i < 7} {incr i} {
        set sign [expr {$i % 2 ? 1 : -1}]
        set x [expr {38.0 + 3.45 * $i}]
        rect m1 [expr {$x - 1.405}] [expr {$yt + $sign * [lindex $head_t 0]}] [expr {$x + 3.45 + 1.405}] [expr {$yt + $sign * [lindex $head_t 1]}]
    }
    hwire m2 [expr {$xs - 3.2925}] 62.15 $tap64
    via m1 62.15 $tap64

    set xh 41.0
    set yh [expr {$y0 + 432.5}]
    device xheader sky130_fd_pr__pfet_01v8 $xh $yh {w 5 l 0.35 nf 4 m 1 guard 1}
    for {set k 0} {$k <= 4} {incr k} {
        via m1 [expr {$xh + [strip_x 0.35 4 $k]}] [expr {$yh + ($k % 2 ? 1.5 : -1.5)}]
    }
    hwire m2 38.25 [expr {$xh + 1.44}] [expr {$yh - 1.5}] 0.32
    vwire m1 38.25 [expr {$yt + 52.0}] [expr {$yh - 1.5}] 0.5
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

# TOP CELL
if {![info exists top]} {set top tulca_core}
if {![info exists regions]} {set regions {trimdac}}
if {![info exists gds]} {set gds build/layout/$top.gds}
if {![info exists ports]} {
    set ports {VDD VSS IBIAS PD AZ CLP RD COL T0 T1 T2 T3 T4 T5 BUS COLUMN}
}

drc off
snap internal
load $top -force
set y 0.0
foreach region $regions {
    switch $region {
        trimdac {trimdac $y; set height 440.0}
    }
    straps $y [expr {$y + $height}]
    set y [expr {$y + $height}]
}
net_label VSS m3 [lindex $vss_x 0] 0.0 [lindex $vss_x 1] 2.0
net_label VDD m3 [lindex $vdd_x 0] 0.0 [lindex $vdd_x 1] 2.0

select top cell
puts "strip $width x $y um, [format %.0f [expr {$width * $y}]] um2"
file mkdir [file dirname $gds]
gds write $gds
if {[info exists check]} {
    drc on
    drc style drc(full)
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]"}
}
quit -noprompt
