* zirc input charge of {cell}, input {pin}
{header}
.include {netlist}
.param tau=160p t0=20p load=0
VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 pwl(0 {start} {{t0}} {start} {{t0+tau}} {end})
{sides}
XDUT {ports} {cell}
CLOAD out 0 {{load}}
.end
