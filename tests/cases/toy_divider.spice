* Toy regulator for the feedback-divider study: 100 kOhm over 100 kOhm, 4 pF across the top and 1 pF at FB.
.subckt ldo VIN VSS VOUT VSENSE VREF EN
Rtop VSENSE fb 100k
Rbottom fb VSS 100k
Cfeedforward VSENSE fb 4p
Cinput fb VSS 1p
Bpass VIN VOUT I = 1000 * (2 * v(VREF, VSS) - v(VSENSE, VSS))
.ends
