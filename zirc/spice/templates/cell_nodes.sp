* zirc internal node charge of {cell}, input {pin}
{header}
{probe}
.param vin=0 {amplitudes}
VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 {{vin}}
{sides}
XDUT {ports} {nodes} zirc_probe
{sources}
.end
