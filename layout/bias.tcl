# Bias layout: every mirror unit in one row of fingers, with a dummy at each end

set top bias

# Drawing helpers
source layout/draw.tcl

# An nmos of nf fingers centred at (x, y) with its gate contacts on top, pins NAME.sJ and
# NAME.tJ at the lower and upper end of stripe j, and NAME.gK on the contact of gate k
proc fet {name x y w l nf} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0]
    # The generator centres the gate poly, so a contact on one side only moves the diffusion
    # away from it by half the contact's extra length.
    place $name $cell $x [expr {$y + 0.155}]
    set pitch [expr {$l + 0.29}]
    for {set j 0} {$j <= $nf} {incr j} {
        set stripe_x [expr {$x + ($j - $nf / 2.0) * $pitch}]
        set ::pin($name.s$j) [list $stripe_x [expr {$y - $w / 2.0 + 0.18}]]
        set ::pin($name.t$j) [list $stripe_x [expr {$y + $w / 2.0 - 0.18}]]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gate_x [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        set ::pin($name.g$k) [list $gate_x [expr {$y + $w / 2.0 + 0.275}]]
    }
}

# Substrate tap along the row: a contact strip at height y from x1 to x2
proc tap {x1 x2 y} {
    rect psd [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect psc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# Metal1 pad with its contact on a stripe end
proc land {name} {
    lassign $::pin($name) x y
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# A metal1 wire from a pin straight up or down to height y
proc stub {name y} {
    lassign $::pin($name) x pin_y
    rect m1 [expr {$x - 0.115}] [expr {min($y, $pin_y)}] [expr {$x + 0.115}] [expr {max($y, $pin_y)}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# A metal3 track at height y, reached from each stripe by a metal2 drop and stretched to x
proc track {y pins end_x} {
    set xs $end_x
    foreach name $pins {
        land $name
        lassign $::pin($name) x pin_y
        via1 $x $pin_y
        rect m2 [expr {$x - 0.13}] [expr {min($y, $pin_y)}] [expr {$x + 0.13}] [expr {max($y, $pin_y)}]
        via2 $x $y
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

drc off
snap internal
cellname create $top
load $top

# Mirror row
# Thirteen fingers of W=1, L=4. Stripe 1 drains one unit of M1 and every other drain stripe
# two units, so the diode's five units sit at the left end and at stripes 5 and 11, around
# M2 at stripe 3, M3 at stripe 7 and M4 at stripe 9. The left dummy lies between two iref
# stripes with its gate on iref, the right one between two vssa stripes with its gate on
# vssa, so LVS drops both as shorted.
fet row 29.0 0 1 4 13

# Diode and gates
# One metal1 bar over the gate contacts joins every gate but the right dummy's, and the
# iref stripes rise into it.
set bar_left [expr {[lindex $pin(row.s0) 0] - 0.115}]
set bar_right [expr {[lindex $pin(row.s12) 0] - 0.165}]
rect m1 $bar_left 0.66 $bar_right 1.06
foreach stripe {0 1 5 11} {
    land row.t$stripe
    stub row.t$stripe 0.8
}

# Right dummy gate to its outer stripe
land row.t13
set outer_x [lindex $pin(row.t13) 0]
rect m1 [expr {$outer_x - 0.115}] 0.32 [expr {$outer_x + 0.115}] 1.06
rect m1 [lindex $pin(row.g12) 0] 0.66 [expr {$outer_x + 0.115}] 1.06

# Outputs, each on a metal3 track that runs to the left edge
array set level {vssa -1.05 ib_csa -1.8 ib_cmp -2.5 ib_buf -3.2 vdda -3.9}
set left 1.0
foreach {name stripe} {ib_csa 3 ib_cmp 7 ib_buf 9} {
    track $level($name) row.s$stripe $left
}

# Sources
# The substrate tap runs under the whole row, so every finger lies within the latch-up
# distance of a tap, and its metal1 is the vssa strap.
set tap_left [lindex $pin(row.s0) 0]
set tap_right [lindex $pin(row.s13) 0]
tap $tap_left $tap_right $level(vssa)
foreach stripe {2 4 6 8 10 12 13} {
    land row.s$stripe
    stub row.s$stripe $level(vssa)
}

# vdda has no device here, and its port is a bare strip under the row
rect m3 $left [expr {$level(vdda) - 0.17}] [expr {$left + 3.0}] [expr {$level(vdda) + 0.17}]

# Ports
port iref m1 [expr {$bar_left + 0.1}] 0.86
foreach name {ib_csa ib_cmp ib_buf} {
    port $name m3 [expr {$left - 0.17}] $level($name)
}
port vssa m1 [expr {$tap_left + 0.1}] $level(vssa)
port vdda m3 [expr {$left + 0.02}] $level(vdda)

# Output
file mkdir build/layout
select top cell
gds write build/layout/$top.gds
quit -noprompt
