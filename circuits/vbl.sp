.subckt vbl VREFL VREFH VBL VSS

* 39 of 64 parts above VREFL, 1 uA
xr_low VREFL VBL VSS rppd w=1u l=150u
xr_high VBL VREFH VSS rppd w=1u l=96u

* keeps the divider's thermal noise off the baseline
xc_filter VBL VSS cap_cmim w=52u l=52u
.ends
