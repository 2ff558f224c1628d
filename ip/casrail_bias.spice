* ----------------------------------------------------------------------------
* casrail_bias.spice  Cascoded bias distribution and enable decode
* ----------------------------------------------------------------------------

.subckt casrail_bias ibias en nb nf nc pb pc swn swp abn abp fbn fbp enb vdd vss

* reference diode
xrin   ibias nb   vss  rsil w=1u l=10u                  ; pin series resistor, about 80 Ohm
xmref  nb    nb   vss  vss  sg13_hv_nmos w=20u l=2u     ; tail unit, 0.12 V overdrive at 10 uA

* enable decode
xinvp  enb   en   vdd  vdd  sg13_hv_pmos w=2u  l=0.5u   ; static decode, 2:1 for a mid-rail trip
xinvn  enb   en   vss  vss  sg13_hv_nmos w=1u  l=0.5u   ; minimum drive, en is static

* pb: PMOS rail
* pb, nc and pc are fed without cascodes. Each cascode needs another of these
* lines, so cascoded feeds would hold all three off after enable.
xsk1   pb    nb   vss  vss  sg13_hv_nmos w=20u l=2u     ; tail unit
xpb    pb    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u     ; P tail unit, 0.12 V overdrive at 10 uA

* nf: fold sink line
xsr1   r1    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u     ; P tail unit, 10 uA copy
xrc1   nf    pc   r1   vdd  sg13_hv_pmos w=20u l=1u     ; PMOS cascode unit
xnf    nf    nf   vss  vss  sg13_hv_nmos w=44u l=20u ng=2 ; fold sink unit, two fingers as drawn there

* nc: NMOS cascode gate, self-cascode stack
xsr2   nc    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u     ; P tail unit, no cascode
xnca   nc    nc   y3   vss  sg13_hv_nmos w=10u l=0.8u   ; cascode replica at the fold density
xncb   y3    nc   vss  vss  sg13_hv_nmos w=1u  l=1.45u  ; holds y3 near 0.35 V, sink edge plus margin

* pc: PMOS cascode gate, self-cascode stack
xsk2   pc    nb   vss  vss  sg13_hv_nmos w=20u l=2u     ; tail unit, no cascode
xpca   pc    pc   y4   vdd  sg13_hv_pmos w=20u l=0.8u   ; cascode replica at the fold density
xpcb   y4    pc   vdd  vdd  sg13_hv_pmos w=1.5u l=1.07u ; holds y4 near vdd - 0.4 V

* swn: low switch reference
xsr3   r3    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u     ; P tail unit
xrc3   swn   pc   r3   vdd  sg13_hv_pmos w=20u l=1u     ; PMOS cascode unit
xswna  swn   swn  y1   vss  sg13_hv_nmos w=2u  l=3u     ; switch replica at the full tail current
xswnb  y1    swn  vss  vss  sg13_hv_nmos w=2u  l=1u     ; y1 near 60 mV, the switch step keeps ntail above the tail edge

* swp: high switch reference
xsk3   k3    nb   vss  vss  sg13_hv_nmos w=20u l=2u     ; tail unit
xkc3   swp   nc   k3   vss  sg13_hv_nmos w=10u l=1u     ; NMOS cascode unit
xswpa1 swp   swp  y2   vdd  sg13_hv_pmos w=2u  l=3u     ; switch replica, one high switch unit
xswpa2 swp   swp  y2   vdd  sg13_hv_pmos w=2u  l=3u     ; as xswpa1
xswpb  y2    swp  vdd  vdd  sg13_hv_pmos w=5u  l=1u     ; y2 near vdd - 60 mV, the switch step keeps ptail below the tail edge

* abn: class-AB NMOS loop
xsr4   r4    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u     ; P tail unit
xrc4   abn   pc   r4   vdd  sg13_hv_pmos w=20u l=1u     ; PMOS cascode unit
xabna  abn   abn  z1   vss  sg13_hv_nmos w=10u l=1u     ; control device unit
xabnb  z1    z1   vss  vss  sg13_hv_nmos w=3u  l=0.5u   ; output NMOS unit

* abp: class-AB PMOS loop
xsk4   k4    nb   vss  vss  sg13_hv_nmos w=20u l=2u     ; tail unit
xkc4   abp   nc   k4   vss  sg13_hv_nmos w=10u l=1u     ; NMOS cascode unit
xabpa  abp   abp  z2   z2   sg13_hv_pmos w=20u l=1u     ; control device unit, own well
xabpb  z2    z2   vdd  vdd  sg13_hv_pmos w=6u  l=0.5u   ; output PMOS unit

* fbn: floating source NMOS
xsr5   r5    pb   vdd  vdd  sg13_hv_pmos w=56u l=2u     ; P tail unit
xrc5   fbn   pc   r5   vdd  sg13_hv_pmos w=20u l=1u     ; PMOS cascode unit
xfbna  fbn   fbn  z3   vss  sg13_hv_nmos w=10u l=1u     ; floating NMOS unit
xfbnb  z3    z3   vss  vss  sg13_hv_nmos w=3u  l=0.5u   ; output NMOS unit

* fbp: floating source PMOS
xsk5   k5    nb   vss  vss  sg13_hv_nmos w=20u l=2u     ; tail unit
xkc5   fbp   nc   k5   vss  sg13_hv_nmos w=10u l=1u     ; NMOS cascode unit
xfbpa  fbp   fbp  z4   z4   sg13_hv_pmos w=20u l=1u     ; floating PMOS unit, own well
xfbpb  z4    z4   vdd  vdd  sg13_hv_pmos w=15u l=3.25u  ; fold mirror unit

* disable clamps
xoffnb nb    enb  vss  vss  sg13_hv_nmos w=2u  l=0.5u   ; also sinks the ibias current
xoffnf nf    enb  vss  vss  sg13_hv_nmos w=1u  l=0.5u   ; clamp, holds only gate charge
xoffnc nc    enb  vss  vss  sg13_hv_nmos w=1u  l=0.5u   ; clamp
xoffsn swn   enb  vss  vss  sg13_hv_nmos w=1u  l=0.5u   ; clamp
xoffan abn   enb  vss  vss  sg13_hv_nmos w=1u  l=0.5u   ; clamp
xofffn fbn   enb  vss  vss  sg13_hv_nmos w=1u  l=0.5u   ; clamp
xoffpb pb    en   vdd  vdd  sg13_hv_pmos w=2u  l=0.5u   ; clamp, also stops the pb sink current
xoffpc pc    en   vdd  vdd  sg13_hv_pmos w=1u  l=0.5u   ; clamp
xoffsp swp   en   vdd  vdd  sg13_hv_pmos w=1u  l=0.5u   ; clamp
xoffap abp   en   vdd  vdd  sg13_hv_pmos w=1u  l=0.5u   ; clamp
xofffp fbp   en   vdd  vdd  sg13_hv_pmos w=1u  l=0.5u   ; clamp

.ends casrail_bias
