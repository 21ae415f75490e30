# READ
read_liberty {liberty}
read_verilog {verilog}
link_design {design}
read_spef {spef}
foreach script [list {tcl}] {{
    source $script
}}

# ANNOTATION
report_parasitic_annotation -report_unannotated
