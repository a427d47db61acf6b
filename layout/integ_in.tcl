# Javrel input integrator layout

set here [file dirname [file normalize [info script]]]
source $here/opamp.tcl
source $here/sprb.tcl
source $here/cint.tcl
source $here/top.tcl

# Draw the core and write it out
draw_integ_in
writeall force
gds write ../gds/integ_in.gds
quit -noprompt
