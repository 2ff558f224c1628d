* Cells for the model bench's netlist reader, written for the tests
.subckt casrail_input inp inn nb pb swn swp dn_p dn_m dp_p dp_m vdd vss
X3 ntail inp dn_p vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=6u
X4 ntail inn dn_m vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=6u
X7 dn_p inp ntail vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=6u
X8 dn_m inn ntail vss sg13_hv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=6u
X9 ptail inp dp_p ptail sg13_hv_pmos ad=1.275p pd=8.18u as=1.275p ps=8.18u
+ w=3.75u l=2u
X10 ptail inn dp_m ptail sg13_hv_pmos w=3.75u l=2u
.ends casrail_input

.subckt casrail_fold dn_p dn_m dp_p dp_m nf nc pc abn abp fbn fbp en enb gp gn vdd vss
xsl1   dp_m  nf   vss  vss  sg13_hv_nmos w=44u l=20u    ; sink
xsr1   dp_p  nf   vss  vss  sg13_hv_nmos w=44u l=20u    ; sink
xtl1   dn_m  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u
xtr1   dn_p  lt   vdd  vdd  sg13_hv_pmos w=15u l=3.25u
.ends casrail_fold
