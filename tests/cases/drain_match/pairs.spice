* extracted netlist with two drain pairs, values chosen by hand
.subckt casrail_input inp inn nb pb swn swp dn_p dn_m dp_p dp_m vdd
+ vss
X0 ntail inp dn_p vss sg13_hv_nmos w=2.5u l=6u
X1 ntail inn dn_m vss sg13_hv_nmos w=2.5u l=6u
C0 dn_p dn_m 4f
C1 dn_p vss 6f
C2 dn_m vss 3e-15
C3 dn_m inn 3000a
C4 dp_p vss 10f
C5 dp_m vss 10.3f
C6 dp_p inp 0.2p
.ends

.subckt other dn_p dn_m
C0 dn_p 0 1p
.ends
