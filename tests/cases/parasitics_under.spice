* ldo, extracted-style case: every node under 30 fF, nbl the worst at 29.9 fF
.subckt ldo VIN VSS VOUT VSENSE VREF EN
X1 xcore_d_ref__a_10_20t0 nbl__label3xt1 VSS__label1xt1 VSS__label1xt2 sg13_lv_nmos w=2u l=16u
X2 xcore_d_fb__a_30_20t0 nbl__label3xt2 VSS__label1xt3 VSS__label1xt2 sg13_lv_nmos w=2u l=16u
R1 xcore_d_ref xcore_d_ref__a_10_20t0 4.5
R2 nbl nbl__label3xt1 2.0
R3 nbl nbl__label3xt2 2.0
* C3 joins two pieces of d_ref, so it is no wiring to another net.
C1 xcore_d_ref__a_10_20t0 VSS 8.0f
C2 xcore_d_ref xcore_d_fb__a_30_20t0 1.5e-15
C3 xcore_d_ref xcore_d_ref__a_10_20t0 25f
C4 xcore_d_fb__a_30_20t0 VSS__label1xt3 6.5f
C5 xcore_mz VSS 12f
C6 ea_out__label8xt4 xcore_mz 3f
C7 ea_out VIN__label0xt1 10f
C8 xcore_p5 VIN 9f
C9 xcore_pb__a_5_5t0 VSS 7f
C10 xcore_s1 VSS 6f
C11 nbl__label3xt1 VSS 20.0f
C12 nbl__label3xt2
+ VIN__label0xt1 9.9f
C13 fb__label6xn6 VSS 5f
C14 fb VSENSE 0.5f
.ends ldo
