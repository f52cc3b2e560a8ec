# Comparator layout: one row of kit devices with the second-stage source above its right end

set top comparator

# Drawing helpers
source layout/draw.tcl

# A kit device centred at (x, y), with pins NAME.sJ and NAME.tJ at the lower and upper end
# of stripe j, and NAME.gK and NAME.bK on the upper and lower poly contact of gate k.
# gates is top, bottom or both. The stripes get no metal1 from the generator: each is
# contacted only at the pins that are used, which keeps neighbouring stripes from facing
# each other in metal1 along their whole length.
proc fet {name type x y w l nf {gates both}} {
    set upper_contact [expr {$gates ne "bottom"}]
    set lower_contact [expr {$gates ne "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 guard 0 \
        topc $upper_contact botc $lower_contact viasrc 0 viadrn 0]
    load $::top
    box values 0 0 0 0
    # The generator centres the gate poly, so a contact on one side only moves the diffusion
    # away from it by half the contact's extra length.
    set shift [expr {[string match pfet* $type] ? 0.18 : 0.155}]
    set cell_y [expr {$y + ($upper_contact - $lower_contact) * $shift}]
    getcell $cell child 0 0 parent [grid $x]um [grid $cell_y]um
    identify $name
    set pitch [expr {$l + 0.29}]
    set polycont [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    for {set j 0} {$j <= $nf} {incr j} {
        set stripe_x [expr {$x + ($j - $nf / 2.0) * $pitch}]
        set ::pin($name.s$j) [list $stripe_x [expr {$y - $w / 2.0 + 0.18}] v stripe]
        set ::pin($name.t$j) [list $stripe_x [expr {$y + $w / 2.0 - 0.18}] v stripe]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gate_x [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        set upper [expr {$y + $w / 2.0 + $polycont}]
        set lower [expr {$y - $w / 2.0 - $polycont}]
        # The poly contacts of a short gate are below the metal1 minimum area, so each is grown away from the device
        if {$upper_contact} {
            set ::pin($name.g$k) [list $gate_x $upper h gate]
            rect m1 [expr {$gate_x - 0.145}] [expr {$upper - 0.115}] [expr {$gate_x + 0.145}] [expr {$upper + 0.285}]
        }
        if {$lower_contact} {
            set ::pin($name.b$k) [list $gate_x $lower h gate]
            rect m1 [expr {$gate_x - 0.145}] [expr {$lower - 0.285}] [expr {$gate_x + 0.145}] [expr {$lower + 0.115}]
        }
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
    set ::pin($name) [list $x [expr {$y - $half + 0.12}] v tap]
}

# Metal1 pad on a pin, with its own contact on a stripe, elongated along a stripe (v) or
# across a gate contact (h)
proc land {name} {
    lassign $::pin($name) x y orient kind
    if {$kind eq "stripe"} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    if {$orient eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

# A metal1 wire from a pin straight up or down to height y
proc stub {name y} {
    land $name
    lassign $::pin($name) x pin_y
    rect m1 [expr {$x - 0.115}] [expr {min($y, $pin_y)}] [expr {$x + 0.115}] [expr {max($y, $pin_y)}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# A metal3 or metal4 track at height y, reached from each pin by a metal2 drop
proc track {y pins extra_x {layer m3}} {
    set xs $extra_x
    foreach name $pins {
        land $name
        lassign $::pin($name) x pin_y
        via1 $x $pin_y
        rect m2 [expr {$x - 0.13}] [expr {min($y, $pin_y)}] [expr {$x + 0.13}] [expr {max($y, $pin_y)}]
        via2 $x $y
        if {$layer eq "m4"} { via3 $x $y }
        lappend xs $x
    }
    set half [expr {$layer eq "m4" ? 0.165 : 0.19}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    set width [expr {$layer eq "m4" ? 0.15 : 0.17}]
    rect $layer $x1 [expr {$y - $width}] $x2 [expr {$y + $width}]
    return [list $x1 $x2]
}

# A net with pins on its track above the row and on its track below it,
# and a metal2 riser at x between the two where it has both
proc net {name upper lower {riser {}} {layer m3}} {
    if {$riser ne ""} {
        rect m2 [expr {$riser - 0.13}] $::down($name) [expr {$riser + 0.13}] $::up($name)
        via2 $riser $::up($name)
        via2 $riser $::down($name)
    }
    if {[llength $upper]} { set ::span_up($name) [track $::up($name) $upper $riser $layer] }
    if {[llength $lower]} { set ::span_down($name) [track $::down($name) $lower $riser $layer] }
}

drc off
snap internal
cellname create $top
load $top

# Placement, left to right
# Bias mirror and tail source in a vdda well, input pair in a well of its own, mirror load
# and second stage, then the two inverters around a vdda well that reaches up to M7.
# Gates of L = 0.15 um sit too close to their stripes for pins on both sides, so each
# inverter has its gate contact on the side away from its wired stripe ends.
tap ntap_left n 0.5 0 1.5
fet XM21 pfet_01v8_lvt 7.0 0 2 2 5 top
tap ntap_tail_left n 14.8 0 1.5
fet pair pfet_01v8_lvt 19.7 0 4 0.5 10 top
tap ntap_tail_right n 24.4 0 1.5
tap ptap p 25.5 0 1.5
fet XM56 nfet_01v8 27.6 0 2 1 2 top
fet XM8 nfet_01v8 30.5 0 2 1 1 bottom
fet XM10 nfet_01v8 32.3 0 0.42 0.15 1 top
fet XM9 pfet_01v8 33.6 0 0.84 0.15 1 top
tap ntap_right n 34.9 0 1.5
fet XM11 pfet_01v8 36.2 0 0.84 0.15 1 bottom
fet XM12 nfet_01v8 37.5 0 0.42 0.15 1 bottom
tap ptap_right p 38.65 0 1.5

# M7 sits over the second stage and the inverters, so that its drains reach second
# without a track
fet XM7 pfet_01v8_lvt 34.58 3.0 2 2 3 top

# Wells
rect nwell 0.1 -1.2 13.1 1.2
rect nwell 14.4 -2.2 24.8 2.2
rect nwell 33.05 -1.2 36.75 2.0

# Tail
# Every tail stripe and both taps of the pair's well drop in metal1 to one strap under the
# row, so no tail wire runs beside first or mirror. The dummy gates of the pair are tied to
# the outer tail stripes through their upper poly contacts.
foreach name {XM21.s1 XM21.s3 pair.s0 pair.s1 pair.s3 pair.s5 pair.s7 pair.s9 pair.s10} {
    stub $name -2.45
}
foreach name {ntap_tail_left ntap_tail_right} {
    stub $name -2.45
}
rect m1 [expr {[lindex $pin(XM21.s1) 0] - 0.115}] -2.45 [expr {[lindex $pin(ntap_tail_right) 0] + 0.115}] -2.2
foreach {stripe gate} {0 0 10 9} {
    land pair.t$stripe
    set x [lindex $pin(pair.t$stripe) 0]
    set gate_x [lindex $pin(pair.g$gate) 0]
    rect m1 [expr {$x - 0.115}] 1.64 [expr {$x + 0.115}] 2.5
    rect m1 [expr {min($x, $gate_x) - 0.115}] 2.205 [expr {max($x, $gate_x) + 0.115}] 2.5
}

# Bias diode
# One metal1 bar over the gate contacts of XM21 takes its diode stripe, and rises to the
# ibias track beside the well.
stub XM21.t5 1.56
rect m1 [expr {[lindex $pin(XM21.g0) 0] - 0.145}] 1.145 13.48 1.56
set pin(ibias_bar) {13.3 1.35 h bar}

# Mirror load diode
stub XM56.t0 1.3
rect m1 [expr {[lindex $pin(XM56.t0) 0] - 0.13}] 1.145 [expr {[lindex $pin(XM56.g0) 0] - 0.355}] 1.3
rect m1 [lindex $pin(XM56.g0) 0] 1.2 [lindex $pin(XM56.g1) 0] 1.5

# Second stage output
# second is one metal1 wire between the row and XM7.
foreach name {XM8.t1 XM7.s0 XM7.s2} {
    stub $name 1.55
}
foreach name {XM10.g0 XM9.g0} {
    lassign $pin($name) x y
    rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] 1.8
}
rect m1 [expr {[lindex $pin(XM7.s0) 0] - 0.115}] 1.55 [expr {[lindex $pin(XM7.s2) 0] + 0.115}] 1.8

# Inverters
# inverted is one metal1 wire under the inverters and out one above them, and the sources
# reach their taps in metal1.
foreach name {XM10.s1 XM9.s0} {
    stub $name -1.2
}
foreach name {XM11.b0 XM12.b0} {
    lassign $pin($name) x y
    rect m1 [expr {$x - 0.145}] -1.2 [expr {$x + 0.145}] $y
}
rect m1 [expr {[lindex $pin(XM10.s1) 0] - 0.115}] -1.2 [lindex $pin(XM12.b0) 0] -1.0
foreach name {XM9.s1 XM11.t0 XM11.t1 XM12.t0 XM12.t1} {
    land $name
}
rect m1 [lindex $pin(XM9.s1) 0] -0.3 [lindex $pin(ntap_right) 0] -0.1
rect m1 [lindex $pin(ntap_right) 0] 0.1 [lindex $pin(XM11.t0) 0] 0.3
rect m1 [expr {[lindex $pin(XM11.t1) 0] - 0.13}] 0.0 [expr {[lindex $pin(XM12.t0) 0] + 0.13}] 0.2
rect m1 [lindex $pin(XM12.t1) 0] 0.0 [lindex $pin(ptap_right) 0] 0.2

# Tracks, shared by nets that do not overlap
# first and mirror run straight over the row, away from each other and from every channel
# track, first in metal4 where it has the least capacitance. The pair stripes of both are
# contacted 0.7 um inside their ends, which keeps the vias of mirror clear of the gate drops.
array set up {mirror 1.3 inp 3.3 inn 4.3 vdda 5.0 ibias 5.7}
array set down {first -1.3 vssa -3.0 vdda -3.7}
foreach {stripe y} [list 2 $up(mirror) 4 $down(first) 6 $down(first) 8 $up(mirror)] {
    set pin(pair.m$stripe) [list [lindex $pin(pair.s$stripe) 0] $y v stripe]
}

# Nets
# Input pair fingers: dummy, then A B B A by drain, then dummy (A is XM4, B is XM3)
net inp {pair.g3 pair.g4 pair.g5 pair.g6} {}
net inn {pair.g1 pair.g2 pair.g7 pair.g8} {}
net first {} {pair.m4 pair.m6 XM56.s2 XM8.b0} {} m4
net mirror {pair.m2 pair.m8 XM56.g0} {}
net ibias {ibias_bar XM7.g0 XM7.g1 XM7.g2} {}
net vdda {XM7.t1 XM7.t3} {ntap_left XM21.s0 XM21.s2 XM21.s4 ntap_right} 39.4
net vssa {} {ptap XM56.s1 XM8.s0 XM10.s0 ptap_right}

# Ports, labelled at the left end of their tracks, and out on its metal1 wire
foreach {name channel} {inp up inn up ibias up vdda down vssa down} {
    set x [expr {[lindex [set span_${channel}($name)] 0] + 0.02}]
    port $name m3 $x [set ${channel}($name)]
}
port out m1 [expr {[lindex $pin(XM11.t1) 0] + 0.3}] 0.1

# Output
file mkdir build/layout
select top cell
gds write build/layout/$top.gds
quit -noprompt
