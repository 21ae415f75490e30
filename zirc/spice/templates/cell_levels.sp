* zirc internal net levels of {cell}, input {pin}, output free and output held at mid rail
{header}
{probe}
.param vin=0
VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 {{vin}}
VMID mid 0 {{vdd/2}}
{sides}
XFREE {free} zirc_probe
XHELD {held} zirc_probe
.end
