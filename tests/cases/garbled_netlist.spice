* A netlist cut off in the middle of the ldo subcircuit, with a line that is no element.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
XMPASS VOUT gate VIN VIN sg13_hv_pmos w=1000u l=0.45u ng=10 m=1
this line is no element
