* ldo, extracted-style case: a capacitor value that is no number
.subckt ldo VIN VSS VOUT VSENSE VREF EN
C1 xcore_d_ref__a_1_1t0 VSS 21f
C2 xcore_d_fb VSS 2f
C3 xcore_mz VSS 2.f0f
C4 ea_out__label8xt4 VSS 2f
C5 xcore_p5 VSS 2f
C6 pb VSS 2f
C7 xcore_s1 VSS 2f
C8 xcore_nbl VSS 2f
C9 fb__label6xn6 VSS 13f
.ends ldo
