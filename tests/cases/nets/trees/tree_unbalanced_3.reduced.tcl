# OpenSTA 3.1 keeps the pi and Elmore delays of an *R_NET under the rising edge of max analysis
# alone. Source this file after read_spef to give the falling edge and min analysis the same
# values. The rising edge of max analysis is left as the SPEF sets it, so a fault in the SPEF
# still shows there. Values are in F, ohm and s, the units of the sta::*_cmd procs.

# TREE_UNBALANCED_3
set driver [get_pins drv/Y]
foreach {edge analysis} {fall max rise min fall min} {
    sta::set_pi_model_cmd $driver $edge $analysis 9.61003293676e-15 255.442672493 7.11360750632e-14
    sta::set_elmore_cmd $driver [get_pins s1/A0] $edge $analysis 2.18372238394e-11
    sta::set_elmore_cmd $driver [get_pins s2/A1] $edge $analysis 1.38841331074e-11
    sta::set_elmore_cmd $driver [get_pins s3/A1] $edge $analysis 2.27223229995e-11
}
