# Comparator layout: one row of kit devices between a gate channel and a source-drain channel

set top comparator

# Drawing helpers
# Every coordinate is in um and is snapped to the 5 nm grid.
proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# A kit device centred at (x, y), with pins for the metal2 drops:
# NAME.sJ and NAME.tJ at the lower and upper end of stripe j, NAME.gK and NAME.bK on the
# upper and lower poly contact of gate k.
proc fet {name type x y w l nf} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 guard 0]
    load $::top
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    set pitch [expr {$l + 0.29}]
    set polycont [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    for {set j 0} {$j <= $nf} {incr j} {
        set stripe_x [expr {$x + ($j - $nf / 2.0) * $pitch}]
        set ::pin($name.s$j) [list $stripe_x [expr {$y - $w / 2.0 + 0.18}] v]
        set ::pin($name.t$j) [list $stripe_x [expr {$y + $w / 2.0 - 0.18}] v]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gate_x [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        set upper [expr {$y + $w / 2.0 + $polycont}]
        set lower [expr {$y - $w / 2.0 - $polycont}]
        set ::pin($name.g$k) [list $gate_x $upper h]
        set ::pin($name.b$k) [list $gate_x $lower h]
        # The poly contacts of a short gate are below the metal1 minimum area, so both are grown away from the device
        rect m1 [expr {$gate_x - 0.145}] [expr {$upper - 0.115}] [expr {$gate_x + 0.145}] [expr {$upper + 0.285}]
        rect m1 [expr {$gate_x - 0.145}] [expr {$lower - 0.285}] [expr {$gate_x + 0.145}] [expr {$lower + 0.115}]
    }
}

# Well or substrate tap: a contact strip of height h, pin at its lower end
proc tap {name kind x y h} {
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set half [expr {$h / 2.0}]
    rect $diffusion [expr {$x - 0.205}] [expr {$y - $half - 0.12}] [expr {$x + 0.205}] [expr {$y + $half + 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y - $half - 0.08}] [expr {$x + 0.085}] [expr {$y + $half + 0.08}]
    rect $contact [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect mcon [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect m1 [expr {$x - 0.115}] [expr {$y - $half - 0.06}] [expr {$x + 0.115}] [expr {$y + $half + 0.06}]
    set ::pin($name) [list $x [expr {$y - $half + 0.12}] v]
}

# via1 with its extra enclosure along a stripe (v) or across a gate contact (h)
proc via1 {x y orient} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$orient eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# A metal3 track at height y, reached from each pin by a metal2 drop
proc track {y pins extra_x} {
    set xs $extra_x
    foreach name $pins {
        lassign $::pin($name) x pin_y orient
        via1 $x $pin_y $orient
        rect m2 [expr {$x - 0.13}] [expr {min($y, $pin_y)}] [expr {$x + 0.13}] [expr {max($y, $pin_y)}]
        via2 $x $y
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    return [list $x1 $x2]
}

# A net with pins on its track in the upper channel and on its track in the lower one,
# and a metal2 riser at x between the two where it has both
proc net {name upper lower {riser {}}} {
    if {$riser ne ""} {
        rect m2 [expr {$riser - 0.13}] $::down($name) [expr {$riser + 0.13}] $::up($name)
        via2 $riser $::up($name)
        via2 $riser $::down($name)
    }
    if {[llength $upper]} { set ::span_up($name) [track $::up($name) $upper $riser] }
    if {[llength $lower]} { set ::span_down($name) [track $::down($name) $lower $riser] }
}

proc port {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

drc off
snap internal
cellname create $top
load $top

# Placement, left to right
# Bias mirror and tail source in a vdda well, input pair in a well of its own, mirror load
# and second stage, then the inverters across the boundary of a second vdda well, so that
# first, second and inverted stay a few um long
tap ntap_left n 0.5 0 1.5
fet XM21 pfet_01v8_lvt 7.0 0 2 2 5
tap ntap_tail_left n 14.8 0 1.5
fet pair pfet_01v8_lvt 19.7 0 4 0.5 10
tap ntap_tail_right n 24.4 0 1.5
tap ptap p 25.5 0 1.5
fet XM56 nfet_01v8 27.6 0 2 1 2
fet XM8 nfet_01v8 30.5 0 2 1 1
fet XM10 nfet_01v8 32.3 0 0.42 0.15 1
fet XM9 pfet_01v8 33.6 0 0.84 0.15 1
fet XM7 pfet_01v8_lvt 38.545 0 2 2 3
fet XM11 pfet_01v8 43.49 0 0.84 0.15 1
tap ntap_right n 44.79 0 1.5
fet XM12 nfet_01v8 45.94 0 0.42 0.15 1
tap ptap_right p 47.09 0 1.5

# Wells
rect nwell 0.1 -1.2 13.1 1.2
rect nwell 14.4 -2.2 24.8 2.2
rect nwell 33.05 -1.2 45.19 1.2

# Input pair fingers: dummy, then A B B A by drain, then dummy (A is XM3, B is XM4).
# Each dummy gate is tied through its lower poly contact to the outer tail stripe.
foreach {stripe gate} {0 0 10 9} {
    set x [lindex $pin(pair.s$stripe) 0]
    set gate_x [lindex $pin(pair.g$gate) 0]
    rect m1 [expr {$x - 0.115}] -2.435 [expr {$x + 0.115}] -2.0
    rect m1 [expr {min($x, $gate_x) - 0.115}] -2.435 [expr {max($x, $gate_x) + 0.115}] -2.205
}

# Tracks, shared by nets that do not overlap
array set up {inp 3.3 second 3.3 inverted 3.3 inn 4.3}
array set down {first -3.0 out -3.0 tail -4.0 inverted -4.0 mirror -4.7 ibias -5.4 vdda -6.1 vssa -6.8}

# Nets
# Gates of L = 0.15 um sit too close to their stripes for drops on both sides,
# so they go up and their stripes go down. Longer devices take both sides.
net inp {pair.g1 pair.g2 pair.g7 pair.g8} {}
net inn {pair.g3 pair.g4 pair.g5 pair.g6} {}
net first {} {pair.s2 pair.s8 XM56.s2 XM8.b0}
net mirror {} {pair.s4 pair.s6 XM56.s0 XM56.b0 XM56.b1}
net tail {} {XM21.s1 XM21.s3 ntap_tail_left pair.s0 pair.s1 pair.s3 pair.s5 pair.s7 pair.s9 pair.s10
    ntap_tail_right}
net second {XM8.t1 XM10.g0 XM9.g0 XM7.t1 XM7.t3} {}
net inverted {XM11.g0 XM12.g0} {XM10.s1 XM9.s0} 44.24
net out {} {XM11.s1 XM12.s0}
net ibias {} {XM21.b0 XM21.b1 XM21.b2 XM21.b3 XM21.b4 XM21.s5 XM7.b0 XM7.b1 XM7.b2}
net vdda {} {ntap_left XM21.s0 XM21.s2 XM21.s4 XM9.s1 XM7.s0 XM7.s2 XM11.s0 ntap_right}
net vssa {} {ptap XM56.s1 XM8.s0 XM10.s0 XM12.s1 ptap_right}

# Ports, labelled at the left end of their tracks
foreach {name channel} {inp up inn up ibias down out down vdda down vssa down} {
    set x [expr {[lindex [set span_${channel}($name)] 0] + 0.02}]
    port $name m3 $x [set ${channel}($name)]
}

# Output
file mkdir build/layout
select top cell
gds write build/layout/$top.gds
quit -noprompt
