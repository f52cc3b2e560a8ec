# Pump layout: C_X among dummy MIM units, the switches beside it, then the non-overlap generator

set top pump

# Drawing helpers
source layout/draw.tcl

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

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# Substrate ring with its centre lines on x1, x2, y1 and y2, drawn as four taps
proc ring {name x1 y1 x2 y2} {
    set y [expr {($y1 + $y2) / 2.0}]
    tap ${name}_left p $x1 $y [expr {$y2 - $y1}]
    tap ${name}_right p $x2 $y [expr {$y2 - $y1}]
    foreach y [list $y1 $y2] {
        rect psd [expr {$x1 - 0.205}] [expr {$y - 0.205}] [expr {$x2 + 0.205}] [expr {$y + 0.205}]
        rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
        rect psc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
    }
}

# A cap_mim_m3_1 unit with its capacitor centred at (x, y), drawn mirrored so that the
# bottom-plate contact is on its left. The kit centres capacitor and contact together, so
# the capacitor sits 0.73 um from the cell origin. A dummy has its top plate tied to the
# bottom-plate contact on metal4.
proc mim {name x y w dummy} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    load $::top
    box values 0 0 0 0
    getcell $cell h child 0 0 parent [grid [expr {$x - 0.73}]]um [grid $y]um
    identify $name
    if {$dummy} {
        rect m4 [expr {$x - $w / 2.0 - 1.3}] [expr {$y - 0.5}] [expr {$x - $w / 2.0 + 0.3}] [expr {$y + 0.5}]
    }
}

drc off
snap internal
cellname create $top
load $top

# Package capacitor
# C_X is the middle unit of the right column of a 2 x 3 array, with dummies above, below and
# to its left, all with both plates on vssa. Its right edge faces the switches, so x leaves
# the top plate straight towards them.
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        mim C$i$j [expr {4.0 + 6.0 * $i}] [expr {-0.7 + 5.1 * ($j - 1)}] 3.2 [expr {!($i == 1 && $j == 1)}]
    }
}
rect m3 0.59 -7.75 11.95 6.35
rect m4 11.3 -2.2 14.16 -1.8
via3 14.0 -2.0

# Placement, left to right
# Precharge and dump switches beside C_X, then the nmos and the pmos of the drivers of
# pre_b, dump and dump_b across a well boundary, then the rest of the non-overlap generator.
# The dump switch and its dummy sit in a substrate ring on vssa, which takes the substrate
# current of the logic and the other blocks before it reaches the CSA input.
fet XM23 pfet_01v8 13.6 0 0.42 0.15 1
tap ntap_switch n 14.57 0 1.5
fet XM24 nfet_01v8 16.15 0 0.84 0.15 1
fet XM25 nfet_01v8 17.6 0 0.42 0.15 1
ring dump_ring 15.3 -1.3 18.5 1.3
fet XM6 nfet_01v8 19.65 0 0.42 0.15 1
fet XM3 nfet_01v8 21.1 0 0.42 0.15 1
fet XM4 nfet_01v8 22.55 0 0.42 0.15 1
fet XM14 nfet_01v8 24 0 0.42 0.15 1
fet XM13 nfet_01v8 25.45 0 0.42 0.15 1
fet XM18 nfet_01v8 26.9 0 0.42 0.15 1
fet XM16 nfet_01v8 28.35 0 0.42 0.15 1
tap ntap_left n 30.2 0 1.5
fet XM15 pfet_01v8 31.45 0 0.84 0.15 1
fet XM17 pfet_01v8 32.9 0 0.42 0.15 1
fet XM5 pfet_01v8 34.35 0 0.84 0.15 1
fet XM1 pfet_01v8 35.8 0 0.84 0.15 1
fet XM2 pfet_01v8 37.25 0 0.84 0.15 1
fet XM12 pfet_01v8 38.7 0 0.84 0.15 1
fet XM11 pfet_01v8 40.15 0 0.84 0.15 1
fet XM7 pfet_01v8 42 0 1.26 1 1
fet XM9 pfet_01v8 44.3 0 1.26 1 1
fet XM19 pfet_01v8 46.6 0 1.26 1 1
fet XM21 pfet_01v8 48.9 0 1.26 1 1
tap ntap_right n 50.6 0 1.5
fet XM8 nfet_01v8 52.8 0 0.42 1 1
fet XM10 nfet_01v8 55.1 0 0.42 1 1
fet XM20 nfet_01v8 57.4 0 0.42 1 1
fet XM22 nfet_01v8 59.7 0 0.42 1 1
tap ptap_right p 61.4 0 1.5

# Wells
rect nwell 12.9 -1.2 14.96 1.2
rect nwell 29.1 -1.2 51.0 1.2

# Tracks, shared by nets that do not overlap
# dump and dump_b switch together in opposite directions, so a track lies between them.
array set up {dump 1.9 pre_dn 1.9 pre_b 2.6 pump 2.6 dump_b 3.3 pre_n 4.0 dump_n 4.7 dump_d 5.4 pre_d 6.1}
array set down {x -2.0 nor_mid -2.0 nand_mid -2.0 dump_dn -2.0 pre_n -2.7 out -3.4 pre_b -3.4 vp -4.1
    dump_n -4.1 dump -4.8 vdda -5.5 vssa -6.2}

# Nets
# Gates of L = 0.15 um go up and their stripes down, except in the transmission gate
# (XM17, XM18), whose stripes go up and whose gates go down to the supplies.
net pump {XM3.g0 XM13.g0 XM1.g0 XM11.g0} {}
net pre_n {XM6.g0 XM5.g0} {XM3.s1 XM4.s0 XM2.s1} 23.275
net pre_b {XM23.g0} {XM6.s1 XM5.s0 XM7.b0 XM8.b0} 18.915
net nor_mid {} {XM1.s1 XM2.s0}
net nand_mid {} {XM14.s1 XM13.s0}
net dump_n {XM18.t0 XM16.g0 XM15.g0 XM17.t1} {XM13.s1 XM12.s1 XM11.s0} 26.175
net dump {XM24.g0} {XM16.s0 XM15.s0 XM19.b0 XM20.b0} 29.35
net dump_b {XM25.g0 XM18.t1 XM17.t0} {}
net pre_dn {XM7.t1 XM9.g0 XM8.t0 XM10.g0} {}
net pre_d {XM14.g0 XM12.g0 XM9.t1 XM10.t0} {}
net dump_dn {} {XM19.s1 XM21.b0 XM20.s0 XM22.b0}
net dump_d {XM4.g0 XM2.g0 XM21.t1 XM22.t0} {}
set span_down(x) [track $down(x) {XM23.s0 XM24.s0} {}]
set span_down(vp) [track $down(vp) {XM23.s1} 14.6]
net out {} {XM24.s1 XM25.s0 XM25.s1}
net vdda {} {ntap_switch XM18.b0 ntap_left XM15.s1 XM5.s1 XM1.s0 XM12.s0 XM11.s1 XM7.s0 XM9.s0 XM19.s0
    XM21.s0 ntap_right}
net vssa {} {dump_ring_right XM6.s0 XM3.s0 XM4.s1 XM14.s0 XM16.s1 XM17.b0 XM8.s1 XM10.s1 XM20.s1 XM22.s1
    ptap_right}

# The vssa track runs on into the bottom plate
rect m3 11.5 [expr {$down(vssa) - 0.17}] [lindex $span_down(vssa) 0] [expr {$down(vssa) + 0.17}]

# Ports, labelled at the left end of their tracks
foreach {name channel} {pump up vp down out down vdda down vssa down} {
    set x [expr {[lindex [set span_${channel}($name)] 0] + 0.02}]
    port $name m3 $x [set ${channel}($name)]
}

# Output
file mkdir build/layout
select top cell
gds write build/layout/$top.gds
quit -noprompt
