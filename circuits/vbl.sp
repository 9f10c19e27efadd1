.subckt vbl VREFL VREFH VBL VSS

* 39 of 64 parts above VREFL, 1 uA
xr_low VREFL VBL VSS rppd w=1u l=150u
xr_high VBL VREFH VSS rppd w=1u l=96u

* 60 ns against the divider's 58 kohm
* The references rise with the supply, so a larger filter would still be moving during the search. The
* servo and the op-amp's own filter band-limit what reaches SHOUT.
xc_filter VBL VSS cap_cmim w=26u l=26u
.ends
