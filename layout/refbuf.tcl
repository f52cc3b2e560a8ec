# Reference buffer layout: the amplifier as a cell of its own under C_C, and C_D over its right end

set top refbuf_amp

# Drawing helpers
source layout/draw.tcl

# A kit device centred at (x, y), with its gate contacts on one side (top or bottom), pins
# NAME.sJ and NAME.tJ at the lower and upper end of stripe j, and NAME.gK on the contact of
# gate k. Stripes are contacted only where they are used.
proc fet {name type x y w l nf side} {
    set upper [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 guard 0 \
        topc $upper botc [expr {!$upper}] viasrc 0 viadrn 0]
    # The generator centres the gate poly, so a contact on one side only moves the diffusion
    # away from it by half the contact's extra length.
    set pmos [string match pfet* $type]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    place $name $cell $x [expr {$y + ($upper ? $shift : -$shift)}]
    set pitch [expr {$l + 0.29}]
    set polycont [expr {$pmos ? 0.32 : 0.275}]
    for {set j 0} {$j <= $nf} {incr j} {
        set stripe_x [expr {$x + ($j - $nf / 2.0) * $pitch}]
        set ::pin($name.s$j) [list $stripe_x [expr {$y - $w / 2.0 + 0.18}] stripe]
        set ::pin($name.t$j) [list $stripe_x [expr {$y + $w / 2.0 - 0.18}] stripe]
    }
    set gate_y [expr {$upper ? $y + $w / 2.0 + $polycont : $y - $w / 2.0 - $polycont}]
    for {set k 0} {$k < $nf} {incr k} {
        set gate_x [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        set ::pin($name.g$k) [list $gate_x $gate_y gate]
    }
}

# Tap strip along a row from x1 to x2 at height y, kind n or p
proc tap {kind x1 x2 y} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# Metal1 pad on a pin, with its contact where the pin is a stripe end
proc land {name} {
    lassign $::pin($name) x y kind
    if {$kind eq "stripe"} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

# A metal1 wire from a stripe end straight up or down to height y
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

# A metal2 drop from a pin to height y, landing there on metal1
proc drop {name y} {
    land $name
    lassign $::pin($name) x pin_y
    via1 $x $pin_y
    rect m2 [expr {$x - 0.13}] [expr {min($y, $pin_y)}] [expr {$x + 0.13}] [expr {max($y, $pin_y)}]
    via1 $x $y
    return $x
}

# A metal1 track at height y, reached from each pin by a metal2 drop and stretched to the
# x positions given. The capacitors lie over the rows, so nothing below them is routed in
# metal3.
proc track {y pins {extra_x {}}} {
    set xs $extra_x
    foreach name $pins {
        lappend xs [drop $name $y]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
    rect m1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    return [list $x1 $x2]
}

# A cap_mim_m3_1 unit with its capacitor at (x, y). The kit centres capacitor and contact
# together, so the capacitor sits 0.73 um left of the cell origin, and the bottom-plate
# strip on metal4 lies at its right.
proc mim {name x y w} {
    place $name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w] [expr {$x + 0.73}] $y
}

drc off
snap internal
cellname create $top
load $top

# Rows, bottom to top
# The bias sinks, the input pair, then one vdda well with the bias mirror, the load mirror
# and the output PMOS. Every gate contact faces the channel between the pair and the well.
fet sinks nfet_01v8 26.255 2.5 1 2 19 bottom
fet pair nfet_01v8 25.95 7.2 4 4 10 top
fet bias pfet_01v8_lvt 8.725 16.4 4 2 5 bottom
fet load pfet_01v8_lvt 32.53 15.4 2 8 4 bottom
fet output pfet_01v8_lvt 53.18 19.4 10 1 4 bottom
rect nwell 2.3 13.5 56.6 25.8

# Zero resistor in the left column, n1 at its lower head and nz at its upper one
place RZ [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 14 nx 1 guard 0] 0.8 19.8
set pin(RZ.n1) {0.8 11.8 head}
set pin(RZ.nz) {0.8 27.8 head}

# Miller capacitor over the left part of the rows. Its top plate leaves to the left and
# comes down to RZ at the edge of the cell, where its metal3 keeps the capacitor's spacing.
mim CC 18.0 16.2 32
rect m4 0.035 27.6 2.4 28.0
rect m1 0.07 27.6 0.925 28.0
via3 0.2 27.8
via2 0.2 27.8
via1 0.2 27.8

# Sinks
# Stripe 0 drains the nb diode unit, stripes 2 and 4 the tail units and every even stripe
# from 6 the fourteen output units. The gate contacts are joined by one bar, which the diode
# stripe drops into.
array set level {vssa 0.6 nb 1.64 out 3.8 tail 4.6}
set bar_left 2.87
rect m1 $bar_left 1.44 [expr {[lindex $pin(sinks.s19) 0] - 0.165}] 1.84
stub sinks.s0 $level(nb)
tap p 3.0 48.2 $level(vssa)
rect m1 48.2 [expr {$level(vssa) - 0.115}] 58.3 [expr {$level(vssa) + 0.115}]
for {set j 1} {$j <= 19} {incr j 2} {
    drop sinks.s$j $level(vssa)
}

# Tail
# Every tail stripe of the pair drops in metal1 to one strap, and the tail units of the sinks
# rise into it. The dummy gates are tied to the outer tail stripes through their poly
# contacts, so LVS drops the dummies as shorted.
foreach j {0 1 3 5 7 9 10} {
    stub pair.s$j $level(tail)
}
foreach j {2 4} {
    stub sinks.t$j $level(tail)
}
rect m1 [expr {[lindex $pin(pair.s0) 0] - 0.115}] [expr {$level(tail) - 0.17}] \
    [expr {[lindex $pin(pair.s10) 0] + 0.115}] [expr {$level(tail) + 0.17}]
foreach {stripe gate} {0 0 10 9} {
    land pair.t$stripe
    set x [lindex $pin(pair.t$stripe) 0]
    set gate_x [lindex $pin(pair.g$gate) 0]
    rect m1 [expr {$x - 0.115}] 8.84 [expr {$x + 0.115}] 9.76
    rect m1 [expr {min($x, $gate_x) - 0.115}] 9.36 [expr {max($x, $gate_x) + 0.115}] 9.76
}

# Output
# The output units of the sinks rise to the out strap, and the output PMOS drops to it past
# the right end of the pair. Its via to the bottom plate of C_C lies outside the capacitor
# itself.
for {set j 6} {$j <= 18} {incr j 2} {
    stub sinks.t$j $level(out)
}
set span(out) [track $level(out) {output.s1 output.s3} [list [lindex $pin(sinks.t6) 0] 35.0]]
via1 35.0 $level(out)
via2 35.0 $level(out)

# Channel between the pair and the well
# Input pair fingers: dummy, then A B B A by drain, then dummy (A is M1 on inp and n1, B is
# M2 on inn and d2). Load fingers: B A A B, with A the output side M4 and B the diode M3.
array set level {inn 10.4 inp 11.1 n1 11.8 d2 12.5 ibias 13.2}
set span(inn) [track $level(inn) {pair.g3 pair.g4 pair.g5 pair.g6} 50.0]
set span(inp) [track $level(inp) {pair.g1 pair.g2 pair.g7 pair.g8}]
track $level(n1) {pair.t2 pair.t8 load.s2 output.g0 output.g1 output.g2 output.g3} 0.8
track $level(d2) {pair.t4 pair.t6 load.s0 load.s4 load.g0 load.g1 load.g2 load.g3}
set span(ibias) [track $level(ibias) {bias.s2 bias.s4 bias.g0 bias.g1 bias.g2 bias.g3 bias.g4}]
land RZ.n1

# nb from the bias mirror straight down its own column to the bar of the sinks
drop bias.s0 $level(nb)

# vdda
# A tap strip above each device is its vdda strap, and the straps meet over the gaps.
tap n 3.0 14.45 19.0
tap n 15.95 49.11 17.0
tap n 50.6 55.76 25.0
foreach j {1 3 5} { stub bias.t$j 19.0 }
foreach j {1 3} { stub load.t$j 17.0 }
foreach j {0 2 4} { stub output.t$j 25.0 }
rect m1 14.4 18.885 15.315 19.115
rect m1 15.085 16.885 16.0 19.115
rect m1 49.0 16.885 49.975 17.115
rect m1 49.745 16.885 49.975 25.115
rect m1 49.745 24.885 50.7 25.115

# Ports
foreach name {inn inp ibias} {
    port $name m1 [expr {[lindex $span($name) 0] + 0.02}] $level($name)
}
port out m1 [expr {[lindex $span(out) 0] + 0.02}] $level(out)
port vdda m1 3.0 19.0
port vssa m1 3.0 $level(vssa)

file mkdir build/layout
select top cell
gds write build/layout/$top.gds

# Buffer: the amplifier in unity gain with C_D on out
# The kit's resistor loses its implant marker when Magic writes it a second time, so the
# buffer reads the amplifier back from its GDS.
set top refbuf
cellname create $top
load $top
foreach name [cellname list allcells] {
    if {$name ni [list $top "(UNNAMED)"]} { cellname delete $name }
}
gds read build/layout/refbuf_amp.gds
load $top
place amplifier refbuf_amp 0 0

# Output decoupling
# C_D sits over the right end of the rows. Its top plate meets the bottom-plate strip of C_C
# on metal4, and its bottom plate comes down to the vssa tap strip outside the capacitor.
mim CD 47.1 10.2 20
rect m4 35.3 9.7 37.5 10.7
via1 58.0 0.6
via2 58.0 0.6

# inn joins out past the right end of the pair
via1 50.0 10.4
rect m2 49.87 3.8 50.13 10.4
via1 50.0 3.8

# Ports
foreach {name track} {in inp ibias ibias} {
    set x [lindex $span($track) 0]
    set y $level($track)
    rect m1 $x [expr {$y - 0.17}] [expr {$x + 0.4}] [expr {$y + 0.17}]
    port $name m1 [expr {$x + 0.02}] $y
}
rect m2 49.87 5.0 50.13 6.0
port out m2 50.0 5.5
rect m1 2.94 18.885 3.4 19.115
port vdda m1 3.0 19.0
rect m1 2.94 0.485 3.4 0.715
port vssa m1 3.0 0.6

select top cell
gds write build/layout/$top.gds
quit -noprompt
