.subckt vbl VREFL VREFH VBL VSS

* 39 of 64 parts above VREFL, 1 uA
xr_low VREFL VBL VSS rppd w=1u l=150u
xr_high VBL VREFH VSS rppd w=1u l=96u

* 6 pF against the divider's 15 kohm, 90 ns
* The references rise with the supply, so the filter must settle within the start-up wait, and it is
* the op-amp's only filter on VBL: its noise in the shaper's band reaches SHOUT with the noise gain.
xc_filter VBL VSS cap_cmim w=63.2u l=63.2u
.ends
