# Injector layout: one MIM, its top plate on the CSA input and its bottom plate on the test line
# Every pixel draws it the same, so pixels differ only by the MIM's random mismatch and need no
# dummy units around it.

set top injector

source layout/draw.tcl

drc off
snap internal
cellname create $top
load $top

place C1 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.2 l 3.2] 0 0

# ports on metal4 of the top cell: over the top plate, and on the bottom plate's strip
rect m4 -1.2 -0.4 -0.26 0.4
rect m4 2.03 -0.4 2.51 0.4
port in m4 -0.73 0
port test m4 2.27 0

file mkdir build/layout
select top cell
gds write build/layout/$top.gds
quit -noprompt
