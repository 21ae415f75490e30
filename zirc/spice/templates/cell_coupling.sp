* zirc input-output coupling of {cell}, input {pin}, output held at mid rail
{header}
.include {netlist}
.param tau=20p t0=10p
VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 pwl(0 {start} {{t0}} {start} {{t0+tau}} {end})
VOUT out 0 {{vdd/2}}
{sides}
XDUT {ports} {cell}
.end
