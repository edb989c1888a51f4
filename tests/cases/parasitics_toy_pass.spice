* ldo, toy pass array: two fingers, one with drain and source swapped, behind 1 Ohm and 2 Ohm from VIN and 1 Ohm from VOUT
.subckt ldo VIN VSS VOUT VSENSE VREF EN
R1 VIN VIN__trunk 1
R2 VIN__trunk VIN__label0xt1 2
R3 VIN__trunk VIN__label0xt2 2
X1 VOUT__label2xt1 gate VIN__label0xt1 VIN sg13_hv_pmos w=1000u l=0.45u ng=1
X2 VIN__label0xt2 gate VOUT__label2xt2 VIN sg13_hv_pmos w=1000u l=0.45u ng=1
R4 VOUT__label2xt1 VOUT 1
R5 VOUT__label2xt2 VOUT 1
* An ideal amplifier holds VSENSE at twice VREF.
Etarget target VSS VREF VSS 2
Egate gate VSS VSENSE target 1000
Rramp VREF ref_ramp 1k
* The amplifier's nodes hang from VSS through a resistor chain, with 1 to 9 fF each.
R6 VSS xcore_d_ref 1k
R7 xcore_d_ref xcore_d_fb 1k
R8 xcore_d_fb xcore_mz 1k
R9 xcore_mz ea_out 1k
R10 ea_out xcore_p5 1k
R11 xcore_p5 xcore_pb 1k
R12 xcore_pb xcore_s1 1k
R13 xcore_s1 xcore_nbl 1k
R14 xcore_nbl fb 1k
C1 xcore_d_ref VSS 1f
C2 xcore_d_fb VSS 2f
C3 xcore_mz VSS 3f
C4 ea_out VSS 4f
C5 xcore_p5 VSS 5f
C6 xcore_pb VSS 6f
C7 xcore_s1 VSS 7f
C8 xcore_nbl VSS 8f
C9 fb VSS 9f
.ends ldo
