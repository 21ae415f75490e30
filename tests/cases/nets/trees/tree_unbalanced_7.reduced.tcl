# OpenSTA 3.1 keeps the pi and Elmore delays of an *R_NET under the rising edge of max analysis
# alone. Source this file after read_spef to give the falling edge and min analysis the same
# values. The rising edge of max analysis is left as the SPEF sets it, so a fault in the SPEF
# still shows there. Values are in F, ohm and s, the units of the sta::*_cmd procs.

# TREE_UNBALANCED_7
set driver [get_pins drv/Y]
foreach {edge analysis} {fall max rise min fall min} {
    sta::set_pi_model_cmd $driver $edge $analysis 1.53300903182e-14 242.493469951 1.57786059682e-13
    sta::set_elmore_cmd $driver [get_pins s1/B1] $edge $analysis 3.4545229019e-11
    sta::set_elmore_cmd $driver [get_pins s2/A] $edge $analysis 4.07612788748e-11
    sta::set_elmore_cmd $driver [get_pins s3/B] $edge $analysis 3.86121012173e-11
    sta::set_elmore_cmd $driver [get_pins s4/A0] $edge $analysis 4.33315252858e-11
    sta::set_elmore_cmd $driver [get_pins s5/S] $edge $analysis 4.21596617738e-11
    sta::set_elmore_cmd $driver [get_pins s6/C] $edge $analysis 4.15754527881e-11
    sta::set_elmore_cmd $driver [get_pins s7/B1] $edge $analysis 4.11428340318e-11
}
