# OpenSTA 3.1 keeps the pi and Elmore delays of an *R_NET under the rising edge of max analysis
# alone. Source this file after read_spef to give the falling edge and min analysis the same
# values. The rising edge of max analysis is left as the SPEF sets it, so a fault in the SPEF
# still shows there. Values are in F, ohm and s, the units of the sta::*_cmd procs.

# TREE_BALANCED_2
set driver [get_pins drv/Y]
foreach {edge analysis} {fall max rise min fall min} {
    sta::set_pi_model_cmd $driver $edge $analysis 1.28442327954e-14 214.519545469 1.07186247205e-13
    sta::set_elmore_cmd $driver [get_pins s1/A] $edge $analysis 2.611052472e-11
    sta::set_elmore_cmd $driver [get_pins s2/A] $edge $analysis 2.611052472e-11
}
