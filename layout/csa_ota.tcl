# CSA amplifier layout: a pmos row over an nmos row, with metal3 tracks above, between and below them

set top csa_ota

# Drawing helpers
source layout/draw.tcl

# A kit device centred at (x, y), with pins for the metal2 drops:
# NAME.sJ and NAME.tJ at the lower and upper end of stripe j, NAME.gK and NAME.bK on the
# upper and lower poly contact of gate k.
# A pmos may leave out the poly contacts on one side (sides bottom or top), which moves its
# diffusion 0.18 um off the generator's origin.
proc fet {name type x y w l nf {sides {top bottom}}} {
    set topc [expr {"top" in $sides}]
    set botc [expr {"bottom" in $sides}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 guard 0 \
        topc $topc botc $botc]
    place $name $cell $x [expr {$y - 0.18 * ($botc - $topc)}]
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
        # The poly contacts of a short gate are below the metal1 minimum area, so each is grown away from the device
        if {$topc} {
            rect m1 [expr {$gate_x - 0.145}] [expr {$upper - 0.115}] [expr {$gate_x + 0.145}] [expr {$upper + 0.285}]
        }
        if {$botc} {
            rect m1 [expr {$gate_x - 0.145}] [expr {$lower - 0.285}] [expr {$gate_x + 0.145}] [expr {$lower + 0.115}]
        }
    }
}

# res_high_po_0p69 centred at (x, y), pins NAME.t and NAME.s on its upper and lower head
proc resistor {name x y l} {
    place $name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l $l nx 1 guard 0] $x $y
    set ::pin($name.t) [list $x [expr {$y + $l / 2.0 + 1.0}] v]
    set ::pin($name.s) [list $x [expr {$y - $l / 2.0 - 1.0}] v]
}

# R1 folded in poly into ten legs with both heads at the bottom, pins NAME.left and
# NAME.right. Magic counts the bends short, so legs of 13.07 um extract as 130 um. The
# generator leaves the heads of a snake without metal, so each gets its mcon and metal1 here.
proc snake {name x y} {
    place $name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 13.07 nx 10 snake 1 guard 0] $x $y
    foreach {side head_x} [list left [expr {$x - 5.265}] right [expr {$x + 5.265}]] {
        rect mcon [expr {$head_x - 0.265}] [expr {$y - 7.755}] [expr {$head_x + 0.265}] [expr {$y - 5.765}]
        rect m1 [expr {$head_x - 0.295}] [expr {$y - 7.815}] [expr {$head_x + 0.295}] [expr {$y - 5.705}]
        set ::pin($name.$side) [list $head_x [expr {$y - 6.76}] v]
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

drc off
snap internal
cellname create $top
load $top

# PMOS row at y = 0
# The input pair sits in a well of its own on tail, over the folding sinks. Then the
# cascodes on either side of the top mirror, the vbpc diode, the tail source, and the bias
# branch with its filter. The top mirror has gate contacts on its lower side only, which
# keeps the mirror node small.
tap ntap_pair_left n 6.48 0 9
fet pair pfet_01v8_lvt 9.6 0 10 0.5 6
tap ntap_pair_right n 12.72 0 9
tap ntap_a n 15.105 0 9
fet XM12 pfet_01v8_lvt 16.5 0 8 1 1
fet XM11_15 pfet_01v8_lvt 20.05 0 3.4 1.5 2 bottom
fet XM16 pfet_01v8_lvt 24.6 0 8 1 1
fet XM4 pfet_01v8_lvt 27.75 0 0.42 2.5 1
tap ntap_b n 29.9 0 9
fet XM8 pfet_01v8_lvt 43.55 0 2 1 20
tap ntap_c n 57.2 0 9
fet XM3 pfet_01v8_lvt 58.6 0 1 1 1
fet XM2 pfet_01v8_lvt 61.0 0 2 1 1
fet XM20 pfet_01v8 67.9 0 10 10 1
tap ntap_d n 73.8 0 9
fet XM19 pfet_01v8 82.2 0 0.42 15 1
tap ntap_e n 90.6 0 9
fet XM1 pfet_01v8_lvt 92.0 0 2 1 1

rect nwell 6.0 -5.7 13.2 5.7
rect nwell 14.5 -5.7 93.2 5.7

# NMOS row with the sinks and the bias devices centred at y = -19.2
# The degeneration resistors sit side by side, then the folding sinks side by side and
# the cascodes, which are raised to the tracks between the rows, so that the drain of XM13
# lies a short drop under that of XM12. Then the bias diodes with R1 and the vbnc
# decoupling.
tap ptap_a p 0.305 -19.2 14
resistor XR2 1.65 -19.2 9.6
resistor XR3 3.15 -19.2 9.6
fet XM14 nfet_01v8 6.75 -19.2 16 2 2
fet XM18 nfet_01v8 12.45 -19.2 16 2 2
tap ptap_b p 15.94 -19.2 14
fet XM13 nfet_01v8 18.04 -12.4 8 1.5 1
fet XM17 nfet_01v8 20.92 -12.4 8 1.5 1
tap ptap_c p 22.565 -19.2 14
fet XM5 nfet_01v8 24.45 -19.2 2.37 2 1
snake XR1 32.35 -19.2
fet XM6 nfet_01v8 41.75 -19.2 0.5 5 1
tap ptap_d p 45.145 -19.2 14
fet XM7 nfet_01v8 48.55 -19.2 0.42 5 1
fet XM21 nfet_01v8 55.45 -19.2 6 6 1
tap ptap_e p 59.345 -19.2 14

# Input pair fingers: dummy, A B B A, dummy (A is XM9 on inn, B is XM10 on inp).
# A dummy shares its inner stripe with an A drain, so its gate is tied through its lower
# poly contact to its outer stripe, and both go to fold_out. LVS drops it as shorted.
foreach {stripe gate} {0 0 6 5} {
    set x [lindex $pin(pair.s$stripe) 0]
    set gate_x [lindex $pin(pair.g$gate) 0]
    rect m1 [expr {$x - 0.115}] -5.435 [expr {$x + 0.115}] -5.0
    rect m1 [expr {min($x, $gate_x) - 0.115}] -5.435 [expr {max($x, $gate_x) + 0.115}] -5.205
}

# Top mirror gates: their lower contacts are strapped on metal1 under the stripes of XM11_15
# to the drain stripe of XM12, which drops straight onto the drain of XM13 below it. The
# drain of XM15 is strapped to the source stripe of XM16 over the gap between them.
rect m1 17.03 -2.245 21.09 -2.015
rect m1 21.725 1.1 24.07 1.33
lassign $pin(XM12.s1) mirror_x mirror_top
rect m2 [expr {$mirror_x - 0.13}] [lindex $pin(XM13.t0) 1] [expr {$mirror_x + 0.13}] $mirror_top
via1 $mirror_x $mirror_top v
via1 $mirror_x [lindex $pin(XM13.t0) 1] v

# Tracks
# above the pmos row (p_up), between the rows (p_down for pmos pins and the raised
# cascodes, n_up for the other nmos pins) and below the nmos row (n_down)
array set level {
    p_up1 6.3 p_up2 7.0 p_up3 7.7
    p_down1 -6.3 p_down2 -7.0 p_down3 -7.7
    n_up4 -8.4 n_up3 -9.1 n_up2 -9.8 n_up1 -10.5
    n_down1 -28.4 n_down2 -29.1 n_down3 -29.8 n_down4 -30.5
}

proc stripes {name first last step end} {
    set pins {}
    for {set j $first} {$j <= $last} {incr j $step} { lappend pins $name.$end$j }
    return $pins
}

# Input pair
# inn runs on past its gates to 11.3 um, where the CSA takes it up clear of inp.
net inn {p_up1 {pair.g1 pair.g4}} 11.3
net inp {p_up2 {pair.g2 pair.g3}} -0.6
net fold_out {p_down1 {pair.s0 pair.s1 pair.s5 pair.s6 XM17.t0} n_up4 {XM18.t1}} 13.0
net fold_mirror {p_down3 {pair.s3 XM13.t1} n_up3 {XM14.t1}} 8.0
net tail [list p_down2 [concat {ntap_pair_left.s pair.s2 pair.s4 ntap_pair_right.s} [stripes XM8 1 19 2 s]]]

# Folded cascode
net degeneration_mirror {n_up1 {XR2.t XM14.t0 XM14.t2}}
net degeneration_out {n_up2 {XR3.t XM18.t0 XM18.t2}}
net top_mirror {p_up1 {XM12.t0 XM11_15.t0}}
net out {p_down1 {XM16.s1 XM17.t1}} 23.0

# Bias
net vbpc {p_up2 {XM12.g0 XM16.g0 XM4.g0 XM4.t1} n_up1 {XM7.t1}} 29.7
net bias_filtered [list p_up2 [concat [stripes XM8 0 19 1 g] {XM3.g0 XM2.g0 XM20.g0 XM19.t0}]]
net ibias {p_up1 {XM19.t1 XM1.t0 XM1.g0}}
net vbnc {p_down1 {XM3.s1} n_down2 {XM13.b0 XM17.b0 XM6.s0 XM6.b0 XM7.b0 XM21.b0}} 59.8
net vbn {p_down1 {XM2.s1} n_down1 {XM14.b0 XM14.b1 XM18.b0 XM18.b1 XM5.b0 XM5.s1}} 62.2
net degeneration_bias {n_down3 {XM5.s0 XR1.left}}

# Supplies
net vdda [list p_up3 [concat {ntap_a.t XM11_15.t1 XM4.t0 ntap_b.t} [stripes XM8 0 20 2 t] \
    {ntap_c.t XM3.t0 XM2.t0 XM20.t0 XM20.t1 ntap_d.t ntap_e.t XM1.t1}]] -0.6
net vssa {p_down1 {XM19.b0} n_down4 {ptap_a.s XR2.s XR3.s ptap_b.s ptap_c.s XR1.right XM6.s1 ptap_d.s
    XM7.s0 XM21.s0 XM21.s1 ptap_e.s}} 82.8

# out and vssa continue up on metal4 past the top tracks, where the CSA meets them under
# its load capacitor
via3 23.0 -6.3
rect m4 22.835 -6.3 23.165 8.6
rect m4 27.005 -30.665 27.335 8.6
via3 27.17 -30.5

# Ports
foreach {name channel} {inn p_up1 inp p_up2 out p_down1 ibias p_up1 vdda p_up3 vssa n_down4} {
    set x [expr {[lindex $span($name,$channel) 0] + 0.02}]
    port $name m3 $x $level($channel)
}

# Output
file mkdir build/layout
select top cell
gds write build/layout/$top.gds
quit -noprompt
