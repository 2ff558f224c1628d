* a capacitor whose value is no number
.subckt casrail_input dn_p dn_m
C0 dn_p dn_m four
.ends
