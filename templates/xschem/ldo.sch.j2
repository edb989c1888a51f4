{% import "macros.j2" as draw -%}
{{ draw.iopin("VIN", 0) }}
{{ draw.iopin("VSS", 1) }}
{{ draw.iopin("VOUT", 2) }}
{{ draw.ipin("VSENSE", 3) }}
{{ draw.ipin("VREF", 4) }}
{{ draw.ipin("EN", 5) }}
{{ draw.subcell("XCORE", "ldo_core", x=0, y=0, nets={"VIN": "VIN", "VSS": "VSS", "VOUT": "VOUT", "FB": "fb", "VREF": "VREF", "EN": "EN", "REF_RAMP": "ref_ramp", "EA_OUT": "ea_out", "GATE": "gate", "mz": "mz", "d_ref": "d_ref"}) }}
{{ draw.subcell("XDIVIDER", "ldo_divider", x=3, y=0, nets={"VSENSE": "VSENSE", "FB": "fb", "VSS": "VSS"}) }}
