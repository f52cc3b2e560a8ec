# Level detector layout: tail stack, input pair, a vdda well and the sink stack, in four rows

set top level

# Drawing helpers
source layout/draw.tcl

# A kit device centred at (x, y) with its gate contacts on one side (top, bottom or none),
# pins NAME.sJ in the middle of stripe j and NAME.gK on the contact of gate k. The contact of a
# gate shorter than 0.5 um is below the metal1 minimum area, so its pad is grown 0.17 um away
# from the device unless a wire drawn later gives it the area.
proc fet {name type x y w l nf side {grown 1}} {
    set upper [expr {$side eq "top"}]
    set lower [expr {$side eq "bottom"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 guard 0 \
        topc $upper botc $lower viasrc 0 viadrn 0]
    # The generator centres the gate poly, so a contact on one side only moves the diffusion
    # away from it by half the contact's extra length.
    set pmos [string match pfet* $type]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    place $name $cell $x [expr {$y + ($upper - $lower) * $shift}]
    set pitch [expr {$l + 0.29}]
    set polycont [expr {$pmos ? 0.32 : 0.275}]
    for {set j 0} {$j <= $nf} {incr j} {
        set ::pin($name.s$j) [list [expr {$x + ($j - $nf / 2.0) * $pitch}] $y]
    }
    if {$side eq "none"} return
    set gate_y [expr {$upper ? $y + $w / 2.0 + $polycont : $y - $w / 2.0 - $polycont}]
    set inner [expr {$upper ? -0.115 : 0.115}]
    set grow [expr {$l < 0.5 && $grown ? 0.285 : 0.115}]
    set outer [expr {$upper ? $grow : -$grow}]
    for {set k 0} {$k < $nf} {incr k} {
        set gate_x [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        set ::pin($name.g$k) [list $gate_x $gate_y]
        rect m1 [expr {$gate_x - 0.145}] [expr {$gate_y + min($inner, $outer)}] \
            [expr {$gate_x + 0.145}] [expr {$gate_y + max($inner, $outer)}]
    }
}

# Tap strip from x1 to x2 at height y, kind n or p, with its metal1 strap
proc tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# Metal1 pad with its contact in the middle of a stripe
proc land {name} {
    lassign $::pin($name) x y
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# A metal1 wire from a stripe straight up or down to height y
proc stub {name y} {
    land $name
    lassign $::pin($name) x pin_y
    rect m1 [expr {$x - 0.115}] [expr {min($y, $pin_y)}] [expr {$x + 0.115}] [expr {max($y, $pin_y)}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# A metal2 wire from a stripe to height y, where it lands on metal1 unless told otherwise
proc riser {name y {end via1}} {
    land $name
    lassign $::pin($name) x pin_y
    via1 $x $pin_y
    rect m2 [expr {$x - 0.13}] [expr {min($y, $pin_y)}] [expr {$x + 0.13}] [expr {max($y, $pin_y)}]
    if {$end eq "via1"} { via1 $x $y }
}

drc off
snap internal
cellname create $top
load $top

# Rows, bottom to top
# The tail stack (M1, M2), the input pair, one vdda well with the mirror load, M7 and the
# output PMOS, then the sink stack (M8, M9, M10) beside the output NMOS. The drain of M6 sits
# over the middle stripe of the pair and M7 beside it, so first is one short riser, and M7
# sits under the drain of M8 with the inverter beside both, so second is a short cross.
array set row {tail 0 pair 1.6 well 3.45 sink 4.81}
fet tail nfet_01v8 6.0 $row(tail) 1 4 2 bottom
fet pair nfet_01v8 9.0 $row(pair) 1 1 4 top
fet load pfet_01v8_lvt 4.71 $row(well) 0.42 4 2 bottom
fet XM7 pfet_01v8_lvt 10.1 $row(well) 0.42 0.5 1 bottom
fet XM11 pfet_01v8 11.3 $row(well) 0.42 0.15 1 none
fet XM12 nfet_01v8 11.3 [expr {$row(well) + 1.1}] 0.42 0.15 1 bottom 0
fet sink nfet_01v8 4.06 $row(sink) 1 4 3 top
rect nwell -1.0 [expr {$row(well) - 0.71}] 11.9 [expr {$row(well) + 0.52}]

# Supplies
# A substrate tap runs under the tail stack and over the sink stack, joined by a vssa strap
# on the left edge. vdda is a metal4 rail along the well row, which takes the PMOS sources
# and the well tap at its left end straight down and lies over first and second only where
# it crosses their drains.
array set level {vssa_low -1.5 vssa_x -3.4 iref_x -2.9 well_tap -0.6}
set level(vssa_high) [expr {$row(sink) + 1.35}]
tap p $level(vssa_x) [lindex $pin(tail.s2) 0] $level(vssa_low)
tap p $level(vssa_x) [lindex $pin(XM12.s0) 0] $level(vssa_high)
rect m1 [expr {$level(vssa_x) - 0.115}] $level(vssa_low) [expr {$level(vssa_x) + 0.115}] $level(vssa_high)
riser tail.s2 $level(vssa_low)
riser sink.s0 $level(vssa_high)
stub XM12.s0 $level(vssa_high)
tap n $level(well_tap) [expr {$level(well_tap) + 0.2}] $row(well)
set pin(well_tap) [list [expr {$level(well_tap) + 0.1}] $row(well)]
foreach name {well_tap load.s1 XM7.s0 XM11.s0} {
    lassign $pin($name) x y
    if {$name ne "well_tap"} { land $name }
    via1 $x $y
    via2 $x $y
    via3 $x $y
}
# The sources of M7 and M11 are too close for two metal3 pads, so theirs are one.
rect m3 [expr {[lindex $pin(XM7.s0) 0] - 0.19}] [expr {$row(well) - 0.32}] \
    [expr {[lindex $pin(XM11.s0) 0] + 0.19}] [expr {$row(well) + 0.32}]
rect m4 [expr {$level(well_tap) - 0.1}] [expr {$row(well) - 0.165}] \
    [expr {[lindex $pin(XM11.s0) 0] + 0.165}] [expr {$row(well) + 0.165}]

# Bias gates
# The gate contacts of each stack form one bar, and a strap on the left edge joins the two.
set iref_bottom [expr {[lindex $pin(tail.g0) 1] - 0.115}]
set iref_top [expr {[lindex $pin(sink.g0) 1] + 0.115}]
set strap_x [expr {$level(iref_x) - 0.115}]
rect m1 $strap_x $iref_bottom [lindex $pin(tail.g1) 0] [expr {$iref_bottom + 0.23}]
rect m1 $strap_x [expr {$iref_top - 0.23}] [lindex $pin(sink.g2) 0] $iref_top
rect m1 $strap_x $iref_bottom [expr {$level(iref_x) + 0.115}] $iref_top

# Tail
# Both tail stripes of the pair drop in metal1 to one strap, which the top of the tail stack
# rises into.
set tail_y 0.5
foreach name {pair.s1 pair.s3 tail.s0} {
    stub $name $tail_y
}
rect m1 [expr {[lindex $pin(tail.s0) 0] - 0.115}] [expr {$tail_y - 0.125}] \
    [expr {[lindex $pin(pair.s3) 0] + 0.115}] [expr {$tail_y + 0.125}]

# Input pair
# Two fingers each, A B B A, with A the CSA output's device (M3) and B the threshold line's
# (M4), so first, the slow node, is the single middle drain. The outer stripes are mirror
# drains, and a dummy there would have to be tied to the mirror, gate included, which adds
# its gate to that node, so the pair has no dummies. The CSA output's two gate contacts are
# joined in metal3 just under the pair, so the join crosses neither first nor the mirror bar.
set contact_y [lindex $pin(pair.g0) 1]
set in_y 0.95
rect m1 [lindex $pin(pair.g1) 0] [expr {$contact_y - 0.115}] [lindex $pin(pair.g2) 0] [expr {$contact_y + 0.115}]
foreach gate {0 3} {
    lassign $pin(pair.g$gate) x y
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.19}] $in_y [expr {$x + 0.19}] $y
}
rect m3 [expr {[lindex $pin(pair.g0) 0] - 0.19}] [expr {$in_y - 0.17}] \
    [expr {[lindex $pin(pair.g3) 0] + 0.19}] [expr {$in_y + 0.17}]

# Mirror load
# M5 and M6 share their vdda stripe, and their gate contacts with the diode drain of M5 form
# one bar under the well. The near mirror drain of the pair rises into it, and the far one
# joins it in metal3 over the tail stack.
set mirror_y [lindex $pin(load.g0) 1]
set link_y -0.2
rect m1 [expr {[lindex $pin(load.s0) 0] - 0.13}] [expr {$mirror_y - 0.115}] \
    [lindex $pin(load.g1) 0] [expr {$mirror_y + 0.115}]
stub load.s0 $mirror_y
riser pair.s0 $mirror_y
riser pair.s0 $link_y none
riser pair.s4 $link_y none
foreach stripe {0 4} {
    via2 [lindex $pin(pair.s$stripe) 0] $link_y
}
rect m3 [lindex $pin(pair.s0) 0] [expr {$link_y - 0.17}] [lindex $pin(pair.s4) 0] [expr {$link_y + 0.17}]

# First stage output
# The middle drain of the pair rises in metal2 to the drain of M6, and a short metal1 bar
# takes it to the gate of M7.
riser pair.s2 $row(well)
land load.s2
set gate_y [lindex $pin(XM7.g0) 1]
set joint_x [expr {[lindex $pin(load.s2) 0] + 0.13}]
via1 $joint_x $gate_y
rect m1 $joint_x [expr {$gate_y - 0.115}] [expr {[lindex $pin(XM7.g0) 0] + 0.23}] [expr {$gate_y + 0.115}]

# Second stage output
# The drain of M7 rises in metal1 to the drain of M8. The inverter has one gate contact,
# under its NMOS: the PMOS gate reaches it in poly, and one short metal1 bar takes it to that
# riser.
set second_x [lindex $pin(XM7.s1) 0]
land XM7.s1
stub sink.s3 $row(well)
lassign $pin(XM12.g0) gate_x gate_y
rect m1 [expr {$second_x - 0.115}] [expr {$gate_y - 0.115}] [expr {$gate_x + 0.145}] [expr {$gate_y + 0.115}]
rect poly [expr {$gate_x - 0.075}] [expr {$row(well) + 0.21}] [expr {$gate_x + 0.075}] $gate_y

# Output
# out leaves both drains in metal1 on the side away from the gate and joins in metal2 right
# of the inverter, so it does not lie along second.
set out_x [expr {$gate_x + 0.8}]
foreach name {XM11.s1 XM12.s1} {
    land $name
    lassign $pin($name) x y
    rect m1 $x [expr {$y - 0.115}] $out_x [expr {$y + 0.115}]
    via1 $out_x $y
}
rect m2 [expr {$out_x - 0.13}] [lindex $pin(XM11.s1) 1] [expr {$out_x + 0.13}] [lindex $pin(XM12.s1) 1]

# Ports
port vssa m1 $level(vssa_x) 2.0
port vdda m4 0.0 $row(well)
port iref m1 $level(iref_x) 2.0
port in m3 [lindex $pin(pair.s2) 0] $in_y
port top m1 [lindex $pin(pair.s2) 0] $contact_y
port out m2 $out_x [expr {$row(well) + 0.7}]

# Output
file mkdir build/layout
select top cell
gds write build/layout/$top.gds
quit -noprompt
