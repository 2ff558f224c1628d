.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met and their fixes
.. ----------------------------------------------------------------------------

====================
Casrail design notes
====================

Each note records a failure met while building the first transistor cut, the
run that showed it, its cause and its fix. Every figure is from the schematic
with estimated wire loads. Runs named "sign-off run" are whole runs of
``signoff run signoff/casrail.toml``; "bench sim" is ``signoff sim`` of one
bench at one corner; "direct ngspice" is a bench deck run by ngspice outside
signoff with the same models and options.

1 Reference pin left open
=========================

An operating point of the follower (direct ngspice, typ) gave nb = 0 V and only 10 uA of
supply current. The reference diode was drawn on nb, and the ibias port had no
device on it. The pin now reaches the diode through an 80 Ohm rsil resistor,
so ibias and nb stay two ports and the disable clamp on nb still sinks the
bias current.

2 Bias lines held off after enable
==================================

The ``startup`` bench sim at typ showed the output still at 0 V after en rose,
although the DC operating point with en high was correct. The feeds of pb,
nc and pc were cascoded by each other: the pb sink by nc, the nc source by pc
and the pc sink by nc. From the disabled state every cascode gate sat at its
rail, so no branch could start. These three feeds are now plain mirror
devices, and the other branches keep their cascodes. The output then settles
in 0.52 us to 0.65 us over the corners (last sign-off run).

3 Integrating servo in the loop bench
=====================================

The first loop bench used an integrator (a transconductance into 1 F) as the
servo. In direct ngspice at typ, below 1.5 V of common mode Newton stopped on states that did not satisfy
the servo node, and the output was reported at 3 mV. The servo is now a unity
DC feedback through a low-pass of about 0.2 nHz, so the operating point is
that of a level-shifted follower, and the output sits within 1 mV of
mid-supply.

4 Transient fallback at cold corners
====================================

The first sign-off run noted that most benches at slow_cold and
fast_cold reached their operating point only through ngspice's transient
fallback. At fast_cold, low common mode, that fallback left the servo
unsettled with the output at 2.47 V, and the AC figures were taken there.
Gmin stepping fails on this circuit because the switch and 1:3 mirror loop
has high gain while the pairs change over. Removing the P-side mirror outputs
made it converge, which located the cause. The sign-off options now add 0.1
pS from every node to ground (``rshunt=1e13``), which lets source stepping
complete. The loop bench also records the operating output at every point,
and its measurement fails when that output is more than 10 mV from
mid-supply.

5 Floating-source replica out of headroom
=========================================

At slow_cold the fbp replica stack needed 2.7 V of a 3.0 V supply, because
its PMOS units sat in the vdd well with 1.3 V of source-bulk bias. fbp came out
at 0.27 V and left its cascoded sink in triode. The floating PMOS, the class-AB
PMOS and their two replica units now have their own wells tied to their
sources.

6 DC gain at slow_hot, high common mode
=======================================

The loop bench in the second sign-off run gave 72.7 dB at slow_hot with the common mode above 2.1 V,
against the 75 dB limit. There the N pair carries 4 Ib and the top mirror
devices 80 uA, and with 8 um by 4 um units at 1.5 V of gate drive they sat in
triode with only 0.46 V across them. The units were widened to 12 um by 4 um,
which keeps the length and so the mirror's share of the offset, and the PMOS
cascode reference was moved from about 0.4 V to about 0.5 V below vdd at typ. The
worst DC gain became 81 dB in the third sign-off run, and 79.5 dB after the
change in note 7 (last sign-off run).

7 Bandwidth ratio at fast_cold
==============================

After the change in note 6 the loop bench gave a bandwidth ratio of 1.36 at
fast_cold (third sign-off run). The peak sat in the upper transition, where the N pair takes 4 Ib
while it is still in moderate inversion (gm/Id near 9.6 at -40 C). The input
bench's transconductance ratio was swept over N and P pair sizes in direct
ngspice at the four corners. N pair
devices of 10 um by 6 um (gm/Id near 7 at 27 C) brought the worst
transconductance ratio from 1.29 to 1.21, and the last sign-off run gave a
worst bandwidth ratio of 1.285 at fast_cold. This departs from the plan's
inversion coefficient of 9 for the N pair only.
