* zirc transfer curve of {cell}, input {pin}
{header}
.include {netlist}
VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 0
{sides}
XDUT {ports} {cell}
.end
