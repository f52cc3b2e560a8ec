# CSA layout: the amplifier as a subcell, with C_f, the load, the reset switches and the
# decoupling drawn around it

set top csa

# Drawing helpers
source layout/draw.tcl

# A kit device centred at (x, y), with pins for the metal2 drops:
# NAME.sJ and NAME.tJ at the lower and upper end of stripe j, NAME.gK and NAME.bK on the
# upper and lower poly contact of gate k.
proc fet {name type x y w l nf} {
    place $name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 guard 0] $x $y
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

# Well or substrate tap: a contact strip of height h, pins NAME.s and NAME.t at its ends
proc tap {name kind x y h} {
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set half [expr {$h / 2.0}]
    rect $diffusion [expr {$x - 0.205}] [expr {$y - $half - 0.12}] [expr {$x + 0.205}] [expr {$y + $half + 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y - $half - 0.08}] [expr {$x + 0.085}] [expr {$y + $half + 0.08}]
    rect $contact [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect mcon [expr {$x - 0.085}] [expr {$y - $half}] [expr {$x + 0.085}] [expr {$y + $half}]
    rect m1 [expr {$x - 0.115}] [expr {$y - $half - 0.06}] [expr {$x + 0.115}] [expr {$y + $half + 0.06}]
    set ::pin($name.s) [list $x [expr {$y - $half + 0.12}] v]
    set ::pin($name.t) [list $x [expr {$y + $half - 0.12}] v]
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

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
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
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.21}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.21}]
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    return [list $x1 $x2]
}

# A net on one or more tracks, given as channel and pins, joined by metal4 risers at the
# x positions given. A net on one track is only stretched to those positions.
proc net {name tracks {risers {}}} {
    set levels {}
    foreach {channel pins} $tracks {
        set y $::level($channel)
        set ::span($name,$channel) [track $y $pins $risers]
        lappend levels $y
    }
    if {[llength $levels] < 2} { return }
    foreach x $risers {
        set y1 [tcl::mathfunc::min {*}$levels]
        set y2 [tcl::mathfunc::max {*}$levels]
        rect m4 [expr {$x - 0.165}] [expr {$y1 - 0.165}] [expr {$x + 0.165}] [expr {$y2 + 0.165}]
        foreach y $levels { via3 $x $y }
    }
}

# A cap_mim_m3_1 unit with its capacitor centred at (x, y). The kit centres capacitor and
# bottom-plate contact together, so the capacitor sits 0.73 um left of the cell origin and
# the contact strip, on metal4, lies at its right.
proc mim {name x y w} {
    place $name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w] [expr {$x + 0.73}] $y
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

# Metal1 bar over the upper (side 1) or lower (side -1) gate contacts of a PMOS, from the
# outer edge of its first contact to x
proc gate_bar {name side x} {
    set first [expr {$side > 0 ? "g" : "b"}]
    lassign $::pin($name.${first}0) start y
    set edge [expr {$y + $side * 0.285}]
    set inner [expr {$y - $side * 0.115}]
    rect m1 [expr {$start - 0.145}] [expr {min($edge, $inner)}] $x [expr {max($edge, $inner)}]
}

drc off
snap internal
gds read build/layout/csa_ota.gds
cellname create $top
load $top

# Amplifier at the origin
place ota csa_ota 0 0

# Reference decoupling, XM7 left of the amplifier the full height of the block, in a well
# of its own on vssa with a tall tap at each side. Its gates are joined at both ends.
fet XM7 pfet_01v8 -10.45 -1.95 56 3.3 4
tap ntap_left n -18.32 -1.95 56
tap ntap_right n -2.58 -1.95 56
rect nwell -18.705 -30.25 -2.195 26.35
gate_bar XM7 1 -1.32
gate_bar XM7 -1 [expr {[lindex $pin(XM7.b3) 0] + 0.145}]

# Capacitors
# C_f above the input pair, the load to its right above out, each with a dummy of its own
# size on its far side. The dummy by C_f sits on vdda, which the switch row's vdda riser
# brings through its top plate. The load and its dummy share their bottom plates on vssa.
mim XC1 9.6 14.2 6.9
mim XC2 21.77 14.2 8
mim dummy_f -0.53 14.2 6.9
mim dummy_load 32.27 14.2 8

# dummy top plates tied to their bottom-plate strips, bottom plates of the load and its
# dummy joined
rect m4 2.5 13.7 4.56 14.7
rect m4 35.9 13.7 37.91 14.7
rect m3 27.3 10.0 28.2 18.4

# Reset switches and inverter in a row above C_f, the inverter on the far side from the
# input so that rst_b stays short
tap ntap_inverter n 2.0 23.0 1.0
fet XM3 pfet_01v8 3.2 23.0 0.84 0.15 1
tap ptap_inverter p 4.6 23.0 1.0
fet XM4 nfet_01v8 5.6 23.0 0.42 0.15 1
fet XM2 nfet_01v8 8.8 23.0 1 0.15 1
fet XM1 nfet_01v8 10.3 23.0 2 0.15 1
fet XM5 nfet_01v8 11.8 23.0 1 0.15 1
rect nwell 1.5 22.1 3.85 23.9

# The three switches sit in a substrate ring on vssa, which takes the substrate current of
# the logic and the other blocks before it reaches the input.
ring switch_ring 7.2 21.15 13.1 24.85

# Reset load right of the capacitors, in a well of its own on vssa with a tap at each side
fet XM6 pfet_01v8 45.9 14.2 9 2.25 4
tap ntap_load_left n 40.13 14.2 9
tap ntap_load_right n 51.67 14.2 9
rect nwell 39.745 9.4 52.055 19.0
gate_bar XM6 1 [expr {[lindex $pin(XM6.g3) 0] + 0.145}]

# Tracks
# m_vdda and m_vref continue the amplifier's top tracks to the left, b1 and b2 lie under
# the switch row and t1 to t3 over it.
array set level {
    m_vssa -30.5 m_vref 7.0 m_vdda 7.7
    b2 20.4 b1 21.1
    t1 25.2 t2 25.9 t3 26.6
}

# Gates of L = 0.15 um go up and their stripes down.
net in {b2 {XM2.s0 XM2.s1 XM1.s0}} 9.6
net out {b1 {XM1.s1 XM5.s0}} 14.45
net reset_load {b2 {XM5.s1 XM6.g1}}
net rst {t1 {XM3.g0 XM4.g0 XM1.g0 XM5.g0}}
net rst_b {b1 {XM3.s0 XM4.s1} t2 {XM2.g0}} 6.9
net vdda {m_vdda {} b2 {ntap_inverter.s XM3.s1}} 0.0
net vssa {b2 {ptap_inverter.s XM4.s0} t3 {switch_ring_right.t ntap_load_left.t XM6.t0 XM6.t1
    XM6.t2 XM6.t3 XM6.t4 ntap_load_right.t}} 5.02

# XM7 meets the amplifier's vssa track below it
track $level(m_vssa) {ntap_left.s XM7.s0 XM7.s1 XM7.s2 XM7.s3 XM7.s4 ntap_right.s} 0.3

# vref from the amplifier's inp track up the right side of XM7 to its gate bar
set bar_y [expr {[lindex $pin(XM7.g0) 1] + 0.085}]
via1 -1.5 $bar_y h
rect m2 -1.63 7.0 -1.37 $bar_y
via2 -1.5 7.0
rect m3 -1.69 6.83 -0.6 7.17

# in: the amplifier's inn track, up on metal4 to the top plate of C_f and on to the switches
via3 11.3 6.3
rect m4 11.135 6.135 11.465 11.2
rect m4 9.435 17.2 9.765 20.565
via3 9.6 20.4

# out: from the amplifier up into the load's top plate, across to the bottom-plate strip of
# C_f, and up that strip to the switch row
rect m4 22.835 8.4 23.165 10.8
rect m4 14.3 13.95 18.2 14.45
rect m4 14.285 17.5 14.615 21.265
via3 14.45 21.1

# vssa: the amplifier's riser meets the bottom-plate strip of the load, which continues up
# to t3
rect m4 27.005 8.4 27.335 10.3
rect m4 27.005 18.1 27.335 26.765
via3 27.17 26.6

# ibias leaves the amplifier's ibias track on metal4
via3 90.6 6.3
rect m4 90.435 6.135 90.765 9.0

# Ports
port in m3 [expr {[lindex $span(in,b2) 0] + 0.02}] $level(b2)
port out m3 [expr {[lindex $span(out,b1) 0] + 0.02}] $level(b1)
port vref m3 -1.67 $level(m_vref)
port rst m3 [expr {[lindex $span(rst,t1) 0] + 0.02}] $level(t1)
port ibias m4 90.6 8.8
port vdda m3 [expr {[lindex $span(vdda,m_vdda) 0] + 0.02}] $level(m_vdda)
port vssa m3 [expr {[lindex $span(vssa,t3) 0] + 0.02}] $level(t3)

# Output
file mkdir build/layout
select top cell
gds write build/layout/$top.gds
quit -noprompt
