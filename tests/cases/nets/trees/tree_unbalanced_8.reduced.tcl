# OpenSTA 3.1 keeps the pi and Elmore delays of an *R_NET under the rising edge of max analysis
# alone. Source this file after read_spef to give the falling edge and min analysis the same
# values. The rising edge of max analysis is left as the SPEF sets it, so a fault in the SPEF
# still shows there. Values are in F, ohm and s, the units of the sta::*_cmd procs.

# TREE_UNBALANCED_8
set driver [get_pins drv/Y]
foreach {edge analysis} {fall max rise min fall min} {
    sta::set_pi_model_cmd $driver $edge $analysis 2.11487831163e-14 94.6540922661 1.49123994884e-13
    sta::set_elmore_cmd $driver [get_pins s1/A1] $edge $analysis 1.76418887587e-11
    sta::set_elmore_cmd $driver [get_pins s2/A1] $edge $analysis 1.23355019398e-11
    sta::set_elmore_cmd $driver [get_pins s3/A] $edge $analysis 1.53557455786e-11
    sta::set_elmore_cmd $driver [get_pins s4/S] $edge $analysis 3.98081718613e-12
    sta::set_elmore_cmd $driver [get_pins s5/A2] $edge $analysis 1.88136231215e-11
    sta::set_elmore_cmd $driver [get_pins s6/B1] $edge $analysis 1.67120842474e-11
    sta::set_elmore_cmd $driver [get_pins s7/B] $edge $analysis 1.30967292799e-11
    sta::set_elmore_cmd $driver [get_pins s8/A1] $edge $analysis 1.259952207e-11
}
