# READ
read_liberty {liberty}
read_verilog {verilog}
link_design {design}
read_spef {spef}
foreach script [list {tcl}] {{
    source $script
}}

# ELMORE DELAYS
set driver [get_pins {driver}]
foreach load [get_pins -of_objects [get_nets {net}] -filter "direction == input"] {{
    foreach edge {{rise fall}} {{
        foreach analysis {{max min}} {{
            puts "zirc elmore [get_full_name $load] $edge $analysis [sta::find_elmore $driver $load $edge $analysis]"
        }}
    }}
}}
