.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met and their fixes
.. ----------------------------------------------------------------------------

====================
Casrail design notes
====================

Each note records a failure met while building Casrail, the run that showed
it, its cause and its fix. Notes 1 to 7 belong to the first transistor cut,
notes 8 and 14 to 18 to the closure of the five corners, notes 9 to 13 and 19
to the drawn input stage, notes 20 to 22 to the model and the datasheet, and
notes 23 to 30 to the drawn summing, output and bias stages, notes 31 to 37
to the offset trim, and notes 38 onwards to the operating points, the CI
time and the drawn trim and calibration blocks. A figure is
from the schematic with estimated wire loads unless the note says extracted. Runs named "sign-off run" are whole
runs of ``signoff run signoff/casrail.toml``; "bench sim" and ``signoff sim``
are runs of one bench; "direct ngspice" is a bench deck run by ngspice outside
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

8 Bandwidth ratio margin at fast_cold
=====================================

The first cut left the bandwidth ratio at 1.285 at fast_cold, inside the
specification's 1.3 by 1.2 %, and extraction and the ptail well still had to
come. Both peaks sat in the transitions (12.57 MHz at 1.0 V and 13.25 MHz at
2.6 V against 10.32 MHz at 1.3 V). Short loop runs in direct ngspice at
fast_cold split the peak into two parts. With the drive balanced between inp
and inn the upper peak fell to 12.44 MHz, so about 6 % of it came from the
common-mode half of the single-ended drive. The switches were 10 um by 1 um,
in weak inversion, and handed the tail over within about 0.3 V, so the
common-mode drive moved large currents between the pairs that the fold's
mirror cancels only at low frequency. A top mirror of a quarter of the area
lowered the ratio to 1.22 in a three-point run, but that area sets the fold's
offset.

The switches and their replicas in the bias block are now 2 um by 3 um (SWN)
and 4 um by 3 um (SWP). The stronger inversion spreads each hand-over over
about 0.5 V. In 26-point runs (direct ngspice, schematic) the ratio went from
1.284 to 1.233 at fast_cold, 1.209 to 1.164 at slow_hot and 1.207 to 1.168 at
slow_cold. Softer switches (1 um by 5 um) made the two transitions overlap at
slow_hot and raised the ratio there to 1.385. The replica stacks were left as
they were, so y1 fell from 0.17 V to 60 mV. Raising it back to 0.17 V moved
the low transition up by 0.3 V, and the transitions then overlapped at
slow_hot (1.331). At the transition centre ntail still sits 65 mV (typ) and
52 mV (slow_cold) above the tail device's saturation voltage. The input
bench gives a separation of at least 0.77 V at slow_cold, and 0.760 V in the
worst of 30 mismatch samples there (``signoff sim`` of the input bench).

9 Device generators drawing at the origin
=========================================

The first layout script run in Magic batch mode placed every device at the
origin. The kit's generator procedure resets the box to 0 0 0 0 before it
draws. Each unit size is now drawn once in a cell of its own and placed as an
instance by coordinates (``getcell`` with the child's origin).

10 Magic commands shadowed and vias refused
===========================================

A helper procedure named ``snap`` replaced Magic's own ``snap`` command, and
the script stopped at ``snap internal``. The procedure was renamed. The kit's
via procedures then refused every via ("Via1 width must be at least 0.2um"),
because they read the box in internal units. The script sets ``units
internal`` before it draws vias.

11 Drain capacitance of the input stage
=======================================

With Metal2 tracks across the whole width of each region, the first
extraction gave 29.6 fF on the N drains and 15.6 fF on the P drains. Each
track now ends just past its last via and the Metal3 column, which gave
12.66 fF on dn_p and dn_m and 11.93 fF on dp_p and dp_m (extracted, from
``signoff extract``). Each mirrored pair matches within 0.1 %. The N drains
stay 6.1 % above the P drains, against the plan's 5 % across all four nets,
because the N rows are longer. The two nets of each pair meet different fold
nodes, so the offset and common-mode rejection depend on the match within a
pair, and this difference is listed in the pending list.

12 Switch units narrower than their tracks
==========================================

The switches in strong inversion (note 8) were first drawn as 1 um wide
units. The layout script stopped with "3 tracks do not fit in w=1", because
the source, drain and gate tracks of a row run over the device. SWN is now
one 2 um by 3 um unit and SWP two, as in the schematic.

13 Bias block in the block configuration
========================================

The block bench of casrail_input is fed by casrail_bias. Listed as a cell of
the block configuration with no layout, the bias block made signoff judge the
row on the schematic and fail it ("casrail_bias has no layout yet"). The
bench now includes the bias subcircuit itself, and signoff notes its 50
devices as lying in no layout.

14 DC gain at fast_hot
======================

The loop bench at the new fast_hot corner (ff, 3.0 V, 105 C) gave 65.1 dB,
with 41 of 61 common-mode points below the specification's 75 dB
(``signoff sim`` of the loop bench). A first ``make crossings`` with the
same circuit gave 65.1 dB at ff, 3.6 V, 105 C and 64.9 dB at ff, 3.0 V, 105 C
with slow passives, so the loss follows the fast and hot transistors rather
than the supply. Operating points in direct ngspice showed the cause. There the output gates leave the summing stage little room
(gn at 0.68 V, gp 0.73 V below vdd). The sinks needed 0.45 V of saturation
voltage and the cascode reference put dp at 0.54 V, so at 1.5 V of common
mode the NMOS cascodes had 0.13 V and 0.14 V across them against 0.21 V of
saturation voltage, and the PMOS cascode xcpr 0.19 V against 0.21 V. The
sinks and their reference xnf went from 8 um by 9.5 um to 44 um by 20 um
(0.31 V of saturation voltage at 105 C), the top mirror and xfbpb from
12 um by 4 um to 15 um by 3.25 um, the cascodes to 60 um and 100 um by
0.8 um, and the self-cascode references were retuned (xncb 1 um by 1.45 um,
xpcb 1.5 um by 1.07 um). Every fold device then has 60 mV to 100 mV above its
saturation voltage at fast_hot and 2.6 V of common mode, and the worst gain
at fast_hot became 80.6 dB (schematic, ``signoff sim`` of every bench at the
five corners).

15 Phase margin lost to a wider fold
====================================

The first gain fix widened the top mirror to 16 um by 4 um and doubled the
cascode widths. It gave 82 dB at fast_hot, but fast_cold fell to 59.0 deg
with a ratio of 1.296 (``signoff sim`` of the loop bench). Direct runs that
changed one group at a time put about 1 deg and 1.3 % to 1.6 % of the
mid-range bandwidth on each of the wider mirror and the wider cascodes, and
0.2 deg on the sinks. The final sizes of note 14 raise W/L at about the same
gate area, so the mirror pole stays where it was.

16 Offset of the fold
=====================

A top mirror of 16 um by 3 um gave 2.43 mV of offset sigma (``signoff sim``
of the offset bench, typ, 30 samples), because the mirror's share grows as
its length falls. The 15 um by 3.25 um mirror with the 44 um by 20 um sinks
gave 2.19 mV on the seed of CI, 1.76 mV with ``--seed 2`` and 1.77 mV with
``--seed 3`` (schematic, against 2.88, 1.92 and 2.18 mV for the first cut).

17 Output overshoot at start-up
===============================

After en rose the follower output overshot to about 2.3 V before it settled
at 1.65 V (startup bench, typ). The bias-node waveforms showed the sequence.
nf comes up last, because its 10 uA charges the sink gates. Until then the
sinks carry nothing, the floating PMOS pulls lb up to lt (about 3.0 V), and
the left branch and the top mirror carry no current. The class-AB pair then
pulls gn up to about 1.1 V and gp down to about 2.1 V, so both output devices
are on. When the sinks turn on, gn is released at once, but gp stays low
until lb has slewed about 2 V down and the mirror conducts, and the output
PMOS drives the output up. A follower from nc onto nf and feeding the abp
and fbp stacks from nf left 0.61 V of overshoot. A PMOS clamp xclb (4 um by
1 um, gate on nf, source on lb in its own well) now draws current from lb
while nf is low, so the top mirror is near its operating point when the
sinks turn on. A 2 um clamp left 0.31 V at slow_hot. The overshoot is now
18 mV to 33 mV at the five corners against 0.54 V to 0.70 V before, and the
start-up time rose from 0.52 us to 0.65 us to 2.07 us to 2.37 us, because
the nf line charges about 11,400 um2 of sink gate from 10 uA (schematic,
``signoff sim`` of the startup bench).

18 False operating point with a 6 um clamp
==========================================

With a 6 um clamp the loop bench at typ and 1.3 V of common mode reported the
output at 1.846 V with the servo node at 0 V, and every internal node at its
normal value. The point reaches its operating point only through source
stepping, and that run stopped on a state that does not satisfy the servo.
The bench's 10 mV check on the output failed the point, as it must. Clamps of
3 um, 4 um and 8 um gave the right operating point at every loop point, and
4 um was kept. Note that a small change of the circuit can bring such a
point back, and the check will then fail the row.

19 Well label on Metal2
=======================

The first ``make extract`` on the drawn stage stopped in the well script with
"no Metal1 label ptail". The ptail label is placed over the well's ntap, but
Magic wrote it on the text layer of Metal2 (10/25), the top metal under that
point. The script now takes a label on the text, label, pin or drawing layer
of any of Metal1 to Metal5, and its tests cover Metal2 and Metal3 labels and a
label on a layer that is no metal.

20 Stretch bandwidth ratio against the model
============================================

The stretch ratio of 1.15 lies just under the square-law peak of a plain 1:3
switch, whose summed transconductance (sqrt(1 - x) + sqrt(1 + 3x)) / 2
reaches 1.155 where the switch takes two thirds of the tail. The loop
bench adds 2 % to 3 % of common-mode share at the transition peaks, and the
moderate inversion of the pairs adds the rest, so the extracted stage gives
1.230 at fast_cold. The model was asked which single change of the input
stage would reach 1.15 at every corner (``make stretch``, model runs of the
five corners, ``signoff sim`` of the model bench). It gives 1.211 for the
stage as built, about 0.02 below the transistors.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Change
     - Worst ratio (model)
     - Lowest bandwidth (model)
     - N pair overdrive at 4 Ib, typ
   * - As built
     - 1.211 (fast_cold)
     - 6.37 MHz (slow_hot)
     - 0.45 V
   * - Mirrors 1:2.5
     - 1.207 (slow_hot)
     - 5.95 MHz (slow_hot)
     - 0.45 V
   * - Mirrors 1:2.75
     - 1.192 (slow_hot)
     - 6.17 MHz (slow_hot)
     - 0.45 V
   * - Pairs at twice the inversion coefficient
     - 1.214 (slow_hot)
     - 4.73 MHz (slow_hot)
     - 0.64 V
   * - Switch transfer twice as wide
     - 1.482 (slow_hot)
     - 6.68 MHz (slow_hot)
     - 0.45 V

No change reaches 1.15. A smaller mirror ratio lowers the peaks but leaves
the single-pair ends short of twice the gm, so slow_hot then sets the ratio.
A stronger inversion moves the pairs toward the square-law limit of 1.155,
which is still above the target, and it costs the bandwidth row (4.73 MHz
against 5 MHz at slow_hot) and about 0.19 V of input headroom at each rail. A
wider switch transfer makes both switches conduct at once at slow_hot, where
the two transitions lie closest, and the mirror loop then lifts the middle.
A mirror ratio other than 1:3 also departs from the specified input stage.
Because every change either misses 1.15 or costs a binding row, none was
made, and the stretch row stays listed in ``signoff/pending`` with 1.230.

21 Model bench on the extracted stage
=====================================

The first runs of the model bench (``signoff sim``, typ) stopped three
times. The stage deck gets its operating points as ngspice vectors, and a
vector of one point can't be indexed, so the balanced point is now given
twice. Its four AC runs loop over the test sources with ``alter
@it{$port}[acmag]``, and without the braces ngspice left every source at
zero, which the bench caught as a zero transimpedance. The extraction writes
some pair devices with their source first, so the bench now finds a matched
group by its gate and by either diffusion net.

22 Figures of benches with no row
=================================

Common-mode rejection and the mid-supply current and offset at every corner
were first put in two decks of their own with no row. A whole ``signoff run``
left both out, because it runs only benches that a row names, and it runs a
bench whose rows are limited to typ at typ alone. The figures are now measured
by the loop and swing benches, whose rows hold at every corner, and the loop
rows' waveform files stayed byte-identical (sign-off run before and after).

23 Extraction overwritten by the project's netlist
==================================================

The block configurations of the summing stage and the bias block name the
project's netlist (Magic's extraction with the well junctions) in their
``extracted`` key. ``make extract`` first ran ``signoff extract`` on those
configurations, which stopped while that netlist did not exist yet and,
once it did, wrote it back as Magic's netlist. The well script then
refused it ("already holds a device Cwell_lt"). ``make extract`` now runs
``signoff extract`` on ``layout/extract.toml``, a configuration of the four
drawn blocks that names no project netlist.

24 Metal1 area of short gates
=============================

The kit's DRC deck found M1.d errors on every gate of 0.5 um: 6 in the
summing stage, 32 in the bias block and 64 in the output stage (``signoff
run --only drc,lvs``). The generator's lone poly contact carries 0.074 um2
of Metal1 against the 0.09 um2 minimum. A shared procedure now adds a taller
pad to both gate contacts of every finger under 0.61 um, and the output
stage joins the gate contacts of each row into one strip.

25 Folding nodes unequal by the cascode stripes
===============================================

The first extraction of the summing stage gave dn_m 6 % more capacitance
than dn_p and dp_m 2 % more than dp_p (``signoff extract``). The cascodes
are placed A B B A, and with their sources on the outer stripes an outer
stripe of A faced a dummy on the rail while the matching stripe of B faced
the other B. With the sources on the inner stripes the two sides match
within 0.11 % (dn, 27.26 fF and 27.23 fF) and 0.02 % (dp, 51.72 fF and
51.73 fF), extracted, ``make extract``.

26 Gate area in the extracted capacitance
=========================================

The kit's Magic rules count the area under every gate as poly over
substrate, about 87 aF/um2, although the device model already holds the
gate capacitance. A lone 10 um by 10 um device gave 11.2 fF from gate to
substrate (``signoff extract``). nf therefore carries about 0.92 pF of the
sink gates twice and lt about 51 fF of the top mirror. The error is on the
slow side, and the summing stage loses only 0.3 deg of phase margin at
fast_cold against its schematic (``signoff sim`` of the margin bench), so
the extraction is taken as it is. The rsil bodies are extracted as nodes of
their own, tied to nothing but their capacitance, so about 2 fF to 10 fF of
each body's capacitance to the substrate is left off the Miller and bias
nets. That is under 2 % of the 0.65 pF Miller capacitors.

27 Shared procedure replaced by a block's own
=============================================

The first bias script defined its own ``trunk`` procedure for Metal3
connectors, which silently replaced the shared one of that name, as in note
10. It is now called ``link``. Block scripts keep the names of the shared
procedures (rect, track, trunk, ring and the others) free.

28 Miller fault with the capacitors moving
==========================================

With the capacitor positions taken from their size, the half-side fault
moved the resistor heads off the gp and gn tracks, so the faulty layout was
no longer connected as the schematic and LVS failed. The capacitors now sit
in fixed 22 um slots, and the fault keeps each small capacitor centred in its
slot. With the fault the output stage passes DRC and LVS, and the margin
bench gives 26.0 deg at typ, extracted (``signoff sim``).

29 Fold devices on the extracted summing stage
==============================================

The model took the transconductance and current of the fold's sinks and top
mirror from device probes (``@n.xfold.xsl1...``), which the extracted
netlist does not have. The model bench now meters the summing stage's
supply and ground currents with 0 V sources, gives each side half of them,
and reads each group's transconductance from a gate sweep of one kit device
of the side's whole width with its drain at the folding node's voltage. A
first group deck set each gate by a loop of gain 1e5 that held the drain
current. Its operating point ended on a false solution with the sink's drain
at 12.9 V and 3 nA (``signoff sim`` of the model_blocks bench, typ), so the
deck now sweeps the gate and the bench interpolates at the side's current.
The model's offset sigma at typ stayed at 1.84 mV (schematic, ``signoff sim`` of
the model_blocks bench).


30 Finger counts in the schematic
=================================

The drawn sinks are two fingers of 22 um and the drawn cascode units four
fingers, so the schematic now gives them ng=2 and ng=4, and the kit's
subcircuit computes their shared-drain junctions. The finger count also
enters the device model, and the loop's DC gain at typ rose from 95.5 dB to
96.5 dB at mid-supply, with 0.3 deg more phase margin (``signoff sim`` of the
margin bench, schematic, before and after). With the fold now extracted the
offset sigma on the seed of CI is 2.15 mV against 1.76 mV before. The
extraction writes each finger as a device of its own (24 sink fingers where
the schematic has 12 units), so the same seed gives each device other
values and the 30 samples are a new draw. The model gives 1.84 mV for both, and the
seeds 2 and 3 give 1.73 mV and 1.48 mV (``signoff sim`` of the offset bench).

31 Level shifter without a latch
================================

A first trim block shifted the code with a latch whose pull-downs sit on the
pin and its complement. Every operating point of the amplifier then needed
gmin stepping, and a sweep of all 127 codes took 4 min 8 s at typ, 2 s a
code (``signoff sim`` of the trim bench, four amplifier blocks extracted and the
trim blocks as schematic). A shifter with one
pull-down on the pin against a copy of the pb current and no feedback was
tried next, so that every pin level has one solution. Its nodes carry 45 nA
and the operating points got slower: 60 gmin-stepping failures in the 30
offset samples and one sample with no operating point at all (``signoff
sim`` of the offset bench, typ). The latch stays. The trim bench now reads
code 0, each magnitude bit alone and the codes -63 and 63, nine operating
points and about 30 s at typ, and builds every other code from its bits.
Code -63 read whole matches the sum of its bits within 3.3 uV, 2 % of a
step, which the trim_additivity row holds, and the largest step, 0.1478 mV,
equals the 0.1475 mV of the full sweep.

32 Transient stop at an edge of cal
===================================

The cal_recovery transient stopped with a timestep of 6e-19 s when cal
rose, at typ, slow_hot and slow_cold (``signoff sim``, four amplifier blocks extracted, trim blocks schematic). It passed
with the half step's cal switch held off. That switch joined two nodes that
had no DC path, the half-step source and the node before the bit-gating
switches, which floats up to vdd while its source has nowhere to go. The
half step is now steered to the DAC or to vss by a complementary pair of
switches, driven by a NOR of the magnitude bits and of calhb, so its source
always has a path. The stop then moved to the falling edge, where any
shifter's switching could set it off. ``option trtol=1`` in the transient
decks, a tighter truncation-error bound than the default of 7, passed at
all five corners, while method=trap, reltol=1e-3, gmin=1e-10 and a fifth of
the maximum step did not.

33 Ports of the calibration block
=================================

The plan gives casrail_cal the ports inn inm inp out cal calout vddd vdd
vss, yet its readout must be powered only while cal and en are both high,
and the pull-up of its vddd detector must draw nothing while en is low. The
block therefore has en after cal. A pull-up copied from pb, as in the trim
block, was tried with pb as one more port. It left 2 of 4 mismatch samples
of the input bench at slow_cold without an operating point (``signoff sim``,
four amplifier blocks extracted, trim blocks schematic), and the en-switched pull-up of the first cut solved all four,
so the block keeps that pull-up and has no pb.

34 Source nodes without a path
==============================

The first whole run of the main configuration with both trim blocks in
(``signoff run``, all four drawn blocks extracted) failed at scattered
points: the disabled bench at slow_cold, the trim and trim_dac benches at
slow_hot, the model's DAC deck at slow_hot and 11 of the 60 mismatch runs of
the input bench. Each operating point went through gmin stepping, source
stepping and the transient fallback, and the fallback stopped. In the trim
DAC every bit that is off left its unit sources on a node with no path but
leakage, and with en low the half step's two series units left a node
between two off devices. An NMOS dump now holds the source node of each bit
that is off at vss, and the half step is one unit of twice the length.
The disabled bench at slow_cold, the trim and trim_dac benches at slow_hot
and fast_hot and the model's block bench at slow_hot then converged
(``signoff sim``, four amplifier blocks extracted, trim blocks schematic). The units' 0.8 uA now flows at every code, so
the trim block draws about 0.8 uA with en high.

35 Trim search in ngspice
=========================

Three traps of ngspice's control language stopped the first search deck.
An ``alterparam`` inside a loop that uses a vector or a loop variable as the
parameter's value was lost at the next ``reset``, so the deck keeps every
bit in a string variable and sets all seven before each reset. A vector
made after an analysis lives in that analysis's plot and is gone after the
next one, so values that outlive an operating point are string variables.
A ``>`` in a ``let`` is taken as output redirection, so comparisons use
``gt`` and ``lt``. The search then found codes from -28 to 39 in the 30
samples at typ, and the trimmed offset was 0.067 mV at most (``signoff
sim`` of the trim_search bench, four amplifier blocks extracted, trim
blocks schematic).

36 CI time of the input bench
=============================

The input bench's 30 mismatch samples at typ and at slow_cold took 44 s a
sample at slow_cold, 44 min of CPU in all, more than a quarter of CI. Its two
common-mode sweeps now step by 20 mV instead of 10 mV, which places each
transition centre within a few mV and halves that time, so the trim rows fit
CI's 180 min of CPU.

37 Operating points with the trim blocks in
===========================================

With the trim and calibration blocks in the amplifier, every operating
point goes through gmin stepping, and some fail it, source stepping and the
transient fallback together. In the sign-off run of ``.ci/run`` this left
13 of the 30 mismatch samples of the input bench at slow_cold and the
trim_dac bench at fast_cold without a value, so those rows stand in
signoff/pending. The outcome moves with small changes of the netlist, which
points at the path of the solver rather than at a circuit with no solution:
the same input bench solved 4 of 4 samples with one variant of the
calibration block and 1 of 4 with another, and 13 of 30 failed in the run
that followed. Three attempts were made on the input bench at slow_cold
(``signoff sim``, 4 to 8 samples, four amplifier blocks extracted, trim
blocks schematic). A shunt of 10 pS instead of
0.1 pS on every node, or gmin at 1e-11, left 3 of 4 samples unsolved. A
1 GOhm return on the ibias pin or nodesets on ibias, nb and pb left 6 and 5
of 8 unsolved. A tighter truncation-error bound for the transient fallback
left 3 of 8 unsolved, and left the trim_dac bench at fast_cold unsolved.
The bistable level shifters are the likely cause, since the latch-free
shifter of design note 31 made the operating points worse rather than
better, and a shifter whose every node is driven in all states, or a
start from the previous sample's solution, is the next step.

38 Cause of the unsolved operating points
=========================================

The operating point of the input bench's netlist at slow_cold, 0 V of
common mode and mismatch sample 1 was solved by direct ngspice with blocks
taken out (four amplifier blocks extracted, trim and calibration blocks
schematic, the bench's own options). The results are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Outcome
     - Time
   * - whole amplifier
     - gmin stepping, source stepping and the transient fallback all fail
     - 165 s
   * - without the trim block
     - transient fallback
     - 18.7 s
   * - without the calibration block, 1 kOhm from inn to inm
     - transient fallback
     - 24 s
   * - amplifier alone, 1 kOhm from inn to inm
     - source stepping
     - 7.9 s
   * - amplifier alone, loop open
     - dynamic gmin stepping
     - 2.6 s

Two causes were found. The first is in the trim and calibration blocks. The
trim block's vddd detector took its pull-up from pb, so during gmin and
source stepping its hold node followed the bias block's start, and every
shifter's latch, whose pull-down was cut by vddd alone, rested on its weak
pull-ups while the steps ramped. The readout's supply nodes rested between
two off devices. With the circuit of note 39, the same point was solved by
dynamic gmin stepping in 6.6 s, and at mid-supply in 10.6 s. Nodesets on
every shifter and logic node of the old circuit also let gmin stepping
finish (7 to 10 s), which places the fault in those nodes.

The second cause is in the solver. Sample 8 at the same point still failed
with the mended blocks, and so did the amplifier alone, which needed source
stepping. ngspice gives each gmin step only 50 Newton iterations (its
option itl2), and the amplifier's PSP devices, which have no step limiting
of their own, need more at the larger steps. With itl2=200 the point was
solved by dynamic gmin stepping in 8.1 s at 0 V, 8.6 s at mid-supply and
11.3 s at vdd (itl2=100 took 11.2 s, itl2=1000 took 25.9 s). Raising the
initial Newton limit (itl1=1000), more gmin or source steps (100 each), or
nodesets on the digital nodes alone did not solve it. With itl2=200 the
input bench at slow_cold over 8 samples and the nominal run solved every
point without the fallback, in 29 s a run against 96 s before (``signoff
sim``, four amplifier blocks extracted, trim and calibration blocks
schematic). A whole run of the main configuration then met sample 10 at
the same point, where gmin stepping failed again whatever itl2 (200, 400
or 1000 gave the same 11170 iterations and the fallback). Gmin steps of a
factor 2 instead of ngspice's 10 (option gminfactor) solved it, and the
first clean-clone run of ``.ci/run`` with that factor met two more points
at slow_cold that only the fallback found: the step bench's first point,
a follower at 0.5 V, and the first point of the follower_margin bench's
common-mode sweep in the calibration block's configuration. A factor of
1.5 solved the points of the following table, mostly in fewer iterations
(direct ngspice, option ``rusage all``, one operating point each). The
sign-off options of every configuration now carry itl2=200 and
gminfactor=1.5.

.. list-table::
   :header-rows: 1

   * - Operating point
     - Factor 10
     - Factor 2
     - Factor 1.5
   * - input bench, slow_cold, 0 V, sample 1
     - 2486
     - 1581
     - 939
   * - input bench, slow_cold, 0 V, sample 8
     - 1310
     - 1492
     - 813
   * - input bench, slow_cold, 0 V, sample 10
     - fallback
     - 1134
     - 1077
   * - trim search trial, typ, sample 3
     - 1397
     - 784
     - 834
   * - step bench, slow_cold, follower at 0.5 V
     - not run
     - fallback
     - 675

39 One state for every pin state
================================

With en low and vddd absent, both vddd detectors had their pull-up and
their pull-down off, so hold and every shifter latch rested on leakage. The
detectors now gate their pull-down with en instead of their pull-up: the
pull-down is vddd's NMOS in series with an NMOS on en, and the pull-up is
the calibration block's diode and long PMOS on vddd in both blocks, so hold
rests high with no current while en is low. The trim block's port pc, which
was unused, became en for this. An inverter gives holdb, which cuts the
shifters' pull-down path in place of vddd. A pin left high while hold is
set then cannot fight the hold device.

The readout's supply nodes ctop and cbot were first tied to their own rails
while the readout is off. The disabled bench at typ then drew 57 uA with
out at 0 V (``signoff sim``, schematic), because xcp conducted from ctop at
vdd into cmp, which xclr holds at vss. Both nodes are now tied to vss, where
cmp is held, and the disabled supply current is 0.57 nA again.

40 Latch-state deck
===================

The latch_state bench solves the trim and calibration blocks, with the bias
block and held folding nodes, at six pin states (en high and low, vddd
present and absent, pins low and high with vddd present) twice each, with
every shifter latch, shifter output and hold node started on one side and
then on the other by nodesets, and prints the largest difference between
the two solutions. At typ it is 0.5 uV (``signoff sim``, schematic). The
deck shows that no node keeps two states. It does not show a node that
rests on leakage alone, because the sign-off options put 0.1 pS on every
node, which gives such a node a single solution at 0 V. The previous
circuit also passed the deck at typ, with 0.3 uV. Without that shunt
neither circuit solves (both fail gmin stepping, source stepping and the
transient fallback), because the PSP devices add no conductance of their
own to an off node. A third solution with the shunt raised tenfold by an
``option`` line between runs moved no node at all, exactly 0 V, so the
option set there was not applied, and that part was dropped.

41 Drawn level shifter
======================

The first drawing of casrail_shift failed the kit's DRC in three places
(``signoff run --only drc`` of the cell alone). The tap strips ran to the
cell's edge, where the n-well ends with no enclosure of them (NW.e1), so
the tap diffusion now stops 0.65 um short of each end while the Metal1
rails run the whole width. The via on xcut's gate bar sat over the middle
stripe (na), and its taller Metal1 pad came within 0.145 um of that stripe
(M1.b), so it moved onto a finger's gate. The bar that joins the output
gates ran at the height of xcut's outer stripe (M1.b), so it was raised
0.33 um above the row of gate contacts. Cells placed side by side at their
17.40 um pitch join their rails, wells, taps, hold and holdb.

42 Drawn calibration block
==========================

With its gate contacts on one side only, the kit's generator centres the
drawing of a device, not its diffusion, so the first gate pads of
casrail_cal sat 0.095 um off and gave 102 Metal1 spacing errors (M1.b).
The script now measures each generated cell's diffusion centre and places
the device by it. The vddd column from the shifter's rail to the first
track was below the Metal2 minimum area (M2.d) and was lengthened by
0.5 um. Magic moved the net labels from Metal3 onto the via3 at the track
ends, so the tracks now end 0.4 um past their last via and the labels sit
on the free end. signoff found no casrail_shift in the block's schematic,
so the block's configuration and layout/extract.toml give the cell both
netlists.

The follower_margin bench read the series gate's resistance from device
probes, which an extracted block does not have, so with the block drawn
the main configuration's follower_phase_margin and cal_gate_resistance
were not measured (``signoff sim``, typ). A second calibration block in the
same deck now holds its series gate between the common mode and 1 mV above
it, and the resistance is 1 mV over its port current: 0.97 kOhm at typ,
extracted. The drawn gate with all of inm's routing inside the block moves
the follower's phase margin by at most 0.09 deg at any corner and common
mode against the schematic (``signoff run`` of the block's configuration
and ``signoff sim --schematic``), far inside the 1.4 deg that the gate may
take.

43 Drawn trim block
===================

The first LVS of casrail_trim found sign and signb open. The step that set
the far ends of the columns leaving the array matched them by net name, so
the shifters' sign and signb columns were moved as well, and each column's
far end is now set on its own. A tap strip drawn over the shifters' own vdd
tap misaligned the contact cuts (760 errors of CntB.a1, CntB.b and CntB.b2,
and NW.e1 at the strip ends), so only Metal1 now runs over the shifters and
the PMOS row's well joins theirs and uses their taps. The via pads at the
half-step switches were 0.058 um2, under the Metal2 minimum area (M2.d),
and now have 0.72 um pads. One NMOS terminal's Metal4 column met a shifter
output's column, so the NMOS placement steps past the shifters' columns.
The centroid bench never read the extracted netlist, so the script now
takes it as well and stops unless it holds as many units of each bit as the
layout's labels.

The dac and half tracks first ran among other nets, and their wiring was
37 % apart. The two lowest channel tracks are now kept for them over a
common span, with two empty tracks beside them, which brings them to
18.51 fF and 17.72 fF, and dp_p and dp_m match exactly (0.443 fF each,
``make extract``). While a bit is on, the DAC node also reaches that bit's
unit sources through its switch, which adds up to 425 fF of source wiring
(u4) behind the switch. The switch carries nA near its threshold, so its
drain's impedance is far above that of the folding node and the source
wiring behind it does not load dp_p or dp_m. That is an estimate, and no
bench separates the two loads at a code other than 0.

44 Trim bench at full scale and slow_hot
========================================

The trim bench's operating points at codes -63 and 63 at slow_hot fail
dynamic and true gmin stepping and source stepping, and only the transient
fallback finds them, with the trim block extracted and as schematic
(``signoff sim`` of the trim bench, and direct ngspice of one operating
point at code -63). Every other code and corner solves. The point stayed
unsolved with gmin factors of 1.5, 2, 3 and 10, with 100, 200 and 400
Newton iterations a gmin step, with nodesets on the shifter outputs, the
DAC node and the six source nodes at their expected levels, and with every
bit and sign switch four times wider. The fallback's solution puts the DAC
node at 1.54 V, because the sign switch must pass 0.75 uA with its gate at
0 V and its drain on a folding node at 0.42 V, so the bit switches' source
nodes sit about 2.7 V up and the unit sources keep only about 0.3 V at
vdd = 3.0 V. That chain of devices near cut-off and near triode is the
likely reason that every stepping method loses the solution. It was not
mended here, so the bench's figures at those two codes at slow_hot are
not trusted and the item stands in signoff/pending. A DAC whose switches
sit at the unit sources' end with a cascode to the folding node would keep
the units out of triode, and it is the next step.

45 Crossings with both trim blocks drawn
========================================

``make crossings`` ran the input, startup, loop, swing, trim_dac,
follower_margin and latch_state benches at the six crossings, with all six
blocks extracted, itl2=200 with gmin steps of a factor 2 (before the
factor 1.5 of note 38) and 107 min of CPU on 6 cores. Every binding row measured was met (doc/crossings.rst). The
transient fallback was still needed in four benches. The latch_state bench
with en high and vddd absent needed it at ff_hot_3v6, ff_wcs_cold,
ff_wcs_hot and ss_bcs_cold, found no point at all at ff_wcs_hot, and at
ss_bcs_cold its two starts differed by 146 mV, which is a solution of the
fallback and not a second state of the circuit. The trim_dac bench needed
it at ff_hot_3v6, ff_wcs_hot and ss_bcs_hot, follower_margin at
ss_bcs_cold, and the startup bench at ss_cold_3v6 and ss_bcs_cold for its
first point, the disabled amplifier. The disabled amplifier at ss, 3.6 V
and -40 C failed every stepping method whatever the gmin factor (1.5 to 4),
the Newton iterations a step (200 or 400), the source steps (50) or gmin
(1e-11), because its nodes rest between devices that are all off. The
switch hysteresis at the fast and hot crossings is tens of pA, which
signoff took for a figure missing its unit prefix, so that row was not
measured at ff_hot_3v6, ff_wcs_hot and ss_bcs_hot in that run, and the
input bench now prints it as it is.

46 CI time
==========

The clean-clone run of ``.ci/run`` before this work took 45.6 min of wall
time and 293 min of CPU time on 8 cores. Four changes were made to bring it
down without dropping a corner or a sample.

* The solver options of note 38 end the failed gmin and source stepping
  that cost a run of the input bench at slow_cold 96 s; it now takes about
  25 s.
* The loop bench takes the servoed output at every common-mode point from
  one DC sweep instead of an operating point from scratch at each, which
  cut its operating points at typ from 169 to 103 (each AC run still solves
  its own). The input bench sweeps the common mode up and back down in one
  DC sweep of a triangle, and the disabled bench reads both rails in one
  sweep.
* The trim and trim search benches were rewritten to read every code from
  one DC sweep of a swept code voltage. Each code step flips shifter
  latches, Newton lost the solution at nearly every point of the sweep, and
  every point went through gmin stepping, so both were put back as they
  were.
* The six block configurations run beside the main one.

The clean-clone run of commit 0c67760 with the six blocks drawn still took
60.3 min of wall time and 400.7 min of CPU time (``/usr/bin/time -v``), so
the CI time is not met. Its share of each bench, from the run folders' file
times of that run (runs overlap on the 8 cores, so the shares are a guide
and not a measurement of CPU), is given in the following table.

.. list-table::
   :header-rows: 1

   * - Bench (configuration)
     - Runs
     - Share
   * - loop
     - 5
     - 14.5 %
   * - trim_search
     - 60
     - 14.4 %
   * - model
     - 5
     - 12.8 %
   * - trim
     - 35
     - 7.9 %
   * - model_blocks
     - 5
     - 7.8 %
   * - input
     - 65
     - 7.0 %
   * - bias_start (casrail_bias)
     - 5
     - 4.1 %
   * - stability, startup, swing, step
     - 20
     - 13.1 %
   * - trim (casrail_trim)
     - 5
     - 2.6 %
   * - latch_state, vddd_absent, cal_recovery, trim_dac, offset
     - 50
     - 10.1 %
   * - every other bench
     - 63
     - 5.7 %

The run folders of the three faults are not in the table. Every operating
point from scratch needs gmin stepping, about 800 to 1600 Newton iterations
at about 4 ms each, and the loop bench and the model's stage deck solve one
for every AC run. The next steps are fewer operating points from scratch in
the model's stage deck (one DC sweep for its operating points, as in the
loop bench) and in the trim search (the residuals near the rails from one
sweep), and a circuit whose operating point Newton finds without stepping.

47 Operating points without the transient fallback
==================================================

The runs that still needed ngspice's transient fallback in the clean-clone
run of commit 0c67760 had three causes, each found with direct ngspice on
the run's own deck and extracted netlist before anything was changed.

The first was in the vddd detectors. The diode-connected PMOS that fed each
pull-up carried no current whenever hold was high, with vddd absent or en
low, so its node sat wherever the diode's subthreshold current met the
leakage, 2.85 V to 3.04 V at typ, on a conductance of a few pS. The
latch_state point with en high and vddd absent at typ failed dynamic and
true gmin stepping and source stepping, and the fallback took 8370 Newton
iterations. A 2.5 GOhm resistor from the trim block's node to vss, added in
the test deck alone, let dynamic gmin stepping solve it in 490 iterations,
which placed the fault there. With the diode taken out of both detectors and
each pull-up's source on vdd, in that extracted netlist edited in the
test deck, the four states of en and vddd solved by dynamic gmin stepping in
415 to 1116 iterations, with hold at 3.30 V; drawn again, the
disabled amplifier at slow_cold, the start of the startup bench, then failed
every stepping method and the fallback as well, so that bench measured
nothing (``signoff sim``, extracted). With the new trim block and the old
calibration block it solved in 784 iterations, and with the old trim block
and the new calibration block it failed (direct ngspice, the two blocks'
extractions exchanged in the run's netlist), so the change stands in the
trim block alone. There the pull-up draws 1.7 uA at fast_cold while vddd is
present and en is high (0.2 uA before), and hold sits at 13 mV at ss, 3.6 V,
-40 C with vddd at 1.08 V (direct ngspice of the schematic trim block), and
at 7 mV at typ (direct ngspice, edited extraction as above). The diode's place stays empty in the drawing, because moving
the devices after it brought two Metal2 columns within 0.21 um (M2.b); DRC
and LVS pass (``signoff run --only drc,lvs``). The latch_state bench, trim_dac,
startup and disabled then solved every point without the fallback at the
five corners (``signoff sim``, extracted). The calibration block's detector
still rests on its diode while hold is high, and vddd_absent at slow_cold and
fast_cold still needs the fallback for its point with vddd at 0 V. A
temperature sweep from 27 C, as below, did not help there: the point at 27 C
with the slow transistors failed as well. Nor did 1 GOhm bleeds from that
node and from every shifter's input node to vss, added in a test deck, or
any of eight solver variants (KLU, no initial Newton attempt, gmin steps of
2 and 3, itl2=100 and source stepping alone; direct ngspice of the run's
decks, extracted). A detector whose every node is
driven without slowing the disabled amplifier's operating point is the next
step for that block.

The second was the DAC at full scale above -40 C: codes -63 and 63 of the
trim bench at slow_hot and fast_hot, full scale in the trim_dac bench at
fast_hot, and full scale at 27 C with the fast transistors in the model's
trim deck. These points fail every stepping method from scratch, whatever
the solver options, but a temperature sweep from a solved point, each point
from its neighbour's solution, reaches them: code -63 at slow_hot took 733
iterations from 27 C (direct ngspice, extracted). A sign switch made an NMOS, tried in the extracted
netlist of a test deck, moved the failure of the model's deck from 27 C to
105 C, so the stack of PMOS switches near threshold (design note 44) is the
likely reason, and a DAC with a cascode to the folding node is still the
circuit's next step. The benches now reach those points the same way: the
trim bench solves each code at 27 C and sweeps the temperature to the run's
in steps of at most 2.5 C, the trim_dac bench solves every point with vddd
present at -40 C and sweeps up in steps of at most 1 C (steps of 2.5 C lost
code 27 at ff, 3.6 V, 105 C, and 1 C found it in 1153 iterations), and the
model's trim deck reads each bit from one sweep from -40 C to 105 C in steps
of 1 C (direct ngspice, extracted). The trim_dac point with vddd absent stays an operating point at the
run's temperature, because from -40 C at ff and 3.6 V it failed as well, and
the hold forces code 0 there. The fallback's figures were not quite the
circuit's: at slow_hot the trim range is 9.2065 mV against 9.204 mV, and the
additivity 0.00164 mV against 0.00416 mV (``signoff sim`` of the trim bench,
extracted, against the run of 0c67760).

The third was the trimmed follower at 105 C in the trim search, solved from
scratch after the search, which failed every stepping method in 5 of 30
samples at typ. The drift now comes from one temperature sweep from -40 C to
105 C at the code found, and the residuals near the rails and the trimmed
offset at 27 C from one sweep of the input from 0.3 V to vdd - 0.3 V. With
steps of 5 C sample 14 still lost the solution on the way, and with 2.5 C it
solved in 732 iterations. Sample 3's offset at 105 C is 0.1644 mV against
0.1611 mV from the fallback (direct ngspice of the samples' decks,
extracted).

In the clean-clone run of ``.ci/run`` of commit e25a48c four runs still
needed the fallback, and signoff noted them. The vddd_absent bench at
slow_cold and fast_cold needs it for its point with vddd at 0 V, as above.
The input bench at slow_cold in sample 26 needs it for the first point of
its sweep, 0 V of common mode, on KLU; the sparse solver solves that point
in 2689 iterations (direct ngspice of that run's deck, extracted), but failed sample 3 in the run of 0c67760, so neither
solver solves every sample. The follower_margin bench at slow_cold needs it
for its first AC run, at 0.3 V of common mode; on the sparse solver that
point needed it as well (``signoff sim``, after the run), while the same
bench in the calibration block's own configuration solved it. Both benches
now take gmin steps of a factor 2 (design note 48), and in the clean-clone
run of ``.ci/run`` of commit 6d213b0 only the two vddd_absent runs needed the
fallback. Their row is met, and the runs stand in signoff/pending.

``make crossings`` of e25a48c (41.5 min of CPU time on 6 cores), and again
of 6d213b0 (41.6 min), solved every bench at every crossing without the
fallback except two runs:
latch_state at ff_hot_3v6, for one start of its state with en high and every
pin high, where the DAC carries its full-scale code at 105 C and 3.6 V, and
the disabled amplifier at the start of the startup bench at ss_cold_3v6.
The run of design note 45 needed it at ten runs of four benches. A first
run with the swing bench on KLU lost its three follower points at
ss_bcs_hot, so that bench went back to the sparse solver, and steps of
2.5 C in the trim_dac bench lost code 27 at ff_hot_3v6, so its steps are
1 C.

48 CI time with KLU and fewer operating points from scratch
===========================================================

Every operating point from scratch needs gmin stepping, and the trim block
alone makes it dear: the offset bench's point at typ took 967 Newton
iterations and 3.3 s with the whole amplifier, 397 iterations and 0.64 s with
the trim block taken out, and 684 iterations with the calibration block
taken out (direct ngspice of the bench's deck, extracted, option
``rusage``). Solver options barely move
it: gmin steps of a factor 1.5, 2, 3 or 10 gave 773 to 848 iterations with
no initial Newton attempt, source stepping alone 829 and spice3 gmin
stepping more, and a sweep over trim codes with each bit ramped over twenty
points took 62916 iterations against 9 operating points. So the time was
cut by solving fewer points from scratch and by a faster matrix solver, with
no corner, sample or row dropped.

* KLU with no initial Newton attempt (options ``klu noopiter`` in the deck)
  in the benches of the enabled amplifier: trim_search, trim, input, loop,
  offset, stability, step, follower, cmshift, supply, margin, input_block
  and the model's stage, input-stage and group decks. The input bench also
  takes gmin steps of a factor 2, because with 1.5 sample 26 at slow_cold
  lost the first point of its sweep; with 2 all 155 of its runs and its six
  crossings solved (``signoff sim``, extracted). follower_margin lost its
  first point at slow_cold on KLU and at ss_bcs_cold on the sparse solver
  with no initial Newton attempt or with steps of a factor 3, and solved
  every corner of both configurations and every crossing on the sparse
  solver with steps of a factor 2, which it now uses.
  On the trim search of the nominal sample the two cut 35.2 s to 22.7 s with
  the same code and figures to 1e-7 of a mV (direct ngspice of the bench's
  deck at typ, extracted). Benches whose first point is
  the disabled amplifier or vddd absent (startup, disabled, latch_state,
  trim_dac, vddd_absent, cal_recovery, bias_start) stay on the sparse
  solver, because KLU lost the disabled amplifier's point at typ and
  slow_cold. The swing bench went back to the sparse solver too, because
  with KLU its three follower points at ss_bcs_hot needed the fallback.
* The supply is read from its source (``@vsup[dc]``) instead of an
  operating point taken only for it, in the cmshift, follower,
  follower_margin, input, input_block, loop and swing benches and the
  model's group, input-stage and trim decks; the noise deck's operating
  point before its noise run went too. The input bench's 60 sample runs each
  lost one of their two points from scratch.
* The model's stage deck solves all its points in one DC sweep of current
  sources indexed by a swept voltage instead of one operating point each,
  and its first call, which only wants the drain voltages, runs no AC. The
  model and model_blocks benches were merged into one model bench, so the
  block simulations run once a corner instead of twice; its loop sweep no
  longer has common-mode runs, which it never read.
* The loop bench runs the common-mode drive at every fourth point and the
  last instead of every second. The common-mode rejection has no row, and
  the datasheet gives its worst point from 18 points at 3.3 V instead of 34.
* The trim and trim search benches set their bits by altering the bit
  sources instead of alterparam and reset, and the trim search reads the
  trimmed offset and the residuals from one input sweep and the drift from
  one temperature sweep (design note 47).

The clean-clone run of ``.ci/run`` of commit e25a48c then took 24.0 min of
wall time and 138.8 min of CPU time on 8 cores, against 60.3 min and 400.7 min
for 0c67760. With the gmin steps of the input and follower_margin benches,
the run of commit 6d213b0 took 24.3 min of wall time and 140.2 min of CPU
time (``/usr/bin/time -v``, 8261.0 s of user and 151.7 s of system time), and
exited 0 with all seven configurations in SIGNOFF PASS. On 2 cores the same
CPU time would take at least 70 min, which was estimated and not run. Its
share of each bench, from the run folders' file times of that run (runs
overlap on the 8 cores, so the shares are a guide and not a measurement of
CPU), is given in the following table; the run folders of the three faults
are not in it. The fault runs ran two cores each, and the mirror fault's five
model runs made the last minutes of the run.

.. list-table::
   :header-rows: 1

   * - Bench (configuration)
     - Runs
     - Share
   * - loop
     - 5
     - 15.4 %
   * - model
     - 5
     - 11.5 %
   * - trim_search
     - 60
     - 11.2 %
   * - bias_start (casrail_bias)
     - 5
     - 5.8 %
   * - trim
     - 35
     - 5.7 %
   * - input
     - 65
     - 5.6 %
   * - startup
     - 5
     - 5.5 %
   * - stability
     - 5
     - 5.2 %
   * - trim_dac
     - 5
     - 4.6 %
   * - swing
     - 5
     - 3.9 %
   * - vddd_absent, step, cal_recovery
     - 15
     - 9.6 %
   * - trim (casrail_trim)
     - 5
     - 3.0 %
   * - latch_state, offset, disabled
     - 40
     - 5.5 %
   * - every other bench
     - 33
     - 7.5 %

The attempts of design notes 36 and 46 missed the CI time, and this one
meets it. The run still noted the fallback in two runs (design note 47).

49 CI time over its limits with the same benches
================================================

The clean-clone run of ``.ci/run`` of commit 98c11f0 took 31.9 min of wall
time and 187.9 min of CPU time on 8 cores (``/usr/bin/time -v``, 11084.1 s of
user and 188.2 s of system time), over both the 30 min and the 180 min that
CI is held to, though it exited 0 with all seven configurations in SIGNOFF
PASS and the same figures. The run of commit 6d0cb49 after it took 30.7 min
and 182.4 min (10762.4 s of user and 183.3 s of system time), over both
limits again. The commits after 6d213b0 change only documents,
so its benches are those of the run of note 48, which took 8261.0 s of user
time. The cause is the spread between runs of the same work (30 % to 34 %
more CPU time here), which the margin of that run, 5.7 min of wall time and 39.8 min
of CPU time, did not cover. The wall time is set by the main configuration,
whose benches took 1214 s and whose three fault runs then took 640 s. No fix
is in yet, and the row ci_time of the pending list holds it open; the loop,
model and trim search benches of note 48's table are where a cut would
count.
