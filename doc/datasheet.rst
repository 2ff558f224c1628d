.. ----------------------------------------------------------------------------
.. datasheet.rst  Casrail amplifier datasheet
.. ----------------------------------------------------------------------------

=================
Casrail datasheet
=================

1 Description
=============

Casrail is a rail-to-rail input, class-AB output operational amplifier on IHP
SG13G2. It buffers the ADC input of a general-purpose microcontroller and
drives an output pin, alone or as a programmable-gain stage. Its input stage
holds the total transconductance nearly constant across the common-mode
range. Where one input pair cuts off, a current switch steers that pair's tail
current through a 1:3 mirror into the other pair, which then carries four
times the current and so twice its transconductance. One Miller network
therefore compensates every region, and the unity-gain bandwidth moves by at
most 1.3 to 1 from 0 V to the supply.

The amplifier is hand-written SPICE built from the kit's sg13_hv_nmos,
sg13_hv_pmos, rsil and cap_cmim. The input stage is drawn in Magic from the
kit's device generators, and the bias, summing and output stages are
schematics with estimated wire loads. Enable is a static pin and there is no
trim, so every offset in this datasheet is untrimmed.

2 Block diagram
===============

The signal path runs left to right, and the bias block feeds every other
block.

::

               +------------------+   dn_p dn_m   +-------------------+   gp   +-------------------+
    inp ------>| casrail_input    |-------------->| casrail_fold      |------->| casrail_output    |---> out
    inn ------>| N and P pairs,   |-------------->| folded cascode,   |------->| common-source     |
               | switches, 1:3    |   dp_p dp_m   | floating source,  |   gn   | pair, Miller Cm   |
               | mirrors          |               | class-AB control  |        | and Rz            |
               +------------------+               +-------------------+        +-------------------+
                        ^                                  ^
                        | nb pb swn swp                    | nf nc pc abn abp fbn fbp en enb
               +------------------+                        |
    ibias ---->| casrail_bias     |------------------------+
    en ------->| cascoded mirrors |
               +------------------+

The four blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - casrail_bias
     - Cascoded mirrors of the 10 uA reference, the cascode and switch
       references, the two-diode stacks that set the output quiescent current,
       and the clamps of the disabled state
   * - casrail_input
     - N pair (10 um by 6 um) and P pair (15 um by 2 um, in its own well on the
       P tail), 10 uA tails, the switches SWN and SWP and the two 1:3 mirrors.
       Drawn and extracted.
   * - casrail_fold
     - Folded-cascode summing stage with a floating current source and the
       class-AB control pair between gp and gn
   * - casrail_output
     - 30 PMOS and 30 NMOS output units, two 0.65 pF Miller capacitors, each
       in series with an rsil nulling resistor

3 Pins
======

The top cell ``casrail`` in ``ip/casrail.spice`` has the pins below, in this
order.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Description
   * - inp
     - in
     - Non-inverting input, 0 V to vdd
   * - inn
     - in
     - Inverting input, 0 V to vdd
   * - out
     - out
     - Output, class AB, high impedance while disabled
   * - en
     - in
     - Static enable, active high, vdd logic level
   * - ibias
     - in
     - 10 uA reference current flowing into the pin
   * - vdd
     - supply
     - 3.0 V to 3.6 V
   * - vss
     - supply
     - Ground

4 Operating conditions
======================

Casrail is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Bias current into ibias
     -
     - 10
     -
     - uA
   * - Input common mode
     - 0
     -
     - vdd
     - V
   * - Load resistance, in parallel with the capacitance
     -
     - 10
     -
     - kOhm
   * - Load capacitance
     -
     - 10
     -
     - pF

The testbenches return the 10 kOhm load to mid-supply, except the start-up
bench, whose load returns to vss so that a dead output reads 0 V. Signals
reach the inputs through 1 kOhm. Every figure is given at the five corners in
the following table, and resistors and capacitors take the kit's wcs models
at the slow corners and its bcs models at the fast ones.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - typ
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 3.0 V
     - 105 C
     - wcs
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - fast_cold
     - ff
     - 3.6 V
     - -40 C
     - bcs
   * - fast_hot
     - ff
     - 3.0 V
     - 105 C
     - bcs

Each block's shortest bench was also run at six crossings of these ranges,
outside CI, and every binding row was met there (Casrail crossings).

5 Disabled state
================

While en is low, every bias line is clamped to its rail, the ibias current is
sunk to vss, and both output devices are off, so the output is high impedance
and only leakage flows from vdd. The reference current into ibias still flows.
The disabled testbench feeds it from a supply of its own, so the disabled
supply current counts the vdd pin alone. The rows ``disabled_supply`` and
``disabled_leakage`` of section 7 hold the supply current and the output
current with the output forced to either rail.

6 Drawn input stage
===================

The input stage is drawn by the Magic Tcl script ``layout/casrail_input.tcl``.
Both pairs are cross-quads, the 1:3 mirrors are common-centroid rows of half
units, every row ends in a dummy, and the P pair sits with the high switch in
an n-well of its own on ptail. The run casrail_input of section 7 and the
``make extract`` before it gave the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - Area
     - 3007 um2 (44.7 um by 67.27 um), reported and not bound
   * - DRC, kit deck
     - No violation
   * - LVS, netgen
     - 47 devices and 12 ports match
   * - Wiring capacitance, Magic extraction
     - 218.9 fF
   * - ptail well junction, added by ``scripts/well_cap.py``
     - 65.1 fF to vss (344.5 um2, 75.0 um around)

Magic's extraction gives the ptail well no junction capacitance, so the netlist
that every bench simulates is the extraction with that well's zero-bias
junction added (``make extract``).

7 Electrical characteristics
============================

Every figure in sections 6 to 10 comes from one sign-off run of both
configurations, ``make test`` on 2026-12-25, which builds and extracts the
input stage and then runs ``signoff run signoff/casrail_input.toml`` and
``signoff run signoff/casrail.toml``. The run named casrail gave every row of
the amplifier and of the model, and the run named casrail_input gave the input
stage's row, DRC, LVS and area. Both ended in SIGNOFF PASS, with the stretch
bandwidth ratio printed as missed. The typical column is the typical corner
(the worst value there where a row has several), and the worst column is the
worst over the five corners with its corner.

Every transistor bench simulates the drawn input stage extracted and the
bias, summing and output stages as schematic with estimated wire loads, so
every transistor figure is marked extracted. The specification asks this of
the loop rows, and the other rows are held on the same netlist. A row marked
model is judged on the Python model. Rows limited to the typical corner are
run there alone, and a stretch row gates nothing. Note that signoff's own
results table labels every row of this configuration "on the schematic",
while the cells file of each run names casrail_input as extracted by the
project, the netlist of ``make extract``. The rows of the specification and those of the
project are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 13 14 18 12 13

   * - Row
     - Limit
     - Typical
     - Worst (corner)
     - Netlist
     - Run
   * - ``ugb_ratio``, maximum over minimum unity-gain bandwidth across the
       common mode
     - at most 1.3
     - 1.196
     - 1.230 (fast_cold)
     - extracted
     - casrail
   * - ``ugb_ratio_stretch``, the same ratio, stretch
     - at most 1.15
     - 1.196
     - 1.230 (fast_cold), missed
     - extracted
     - casrail
   * - ``phase_margin``, every common-mode level
     - at least 55 deg
     - 66.1 deg
     - 62.0 deg (fast_cold)
     - extracted
     - casrail
   * - ``ugb``, unity-gain bandwidth, every common-mode level
     - at least 5 MHz
     - 8.20 MHz
     - 6.32 MHz (slow_hot)
     - extracted
     - casrail
   * - ``dc_gain``, DC open-loop gain, every common-mode level
     - at least 75 dB
     - 91.5 dB
     - 80.5 dB (fast_hot)
     - extracted
     - casrail
   * - ``offset_sigma``, input offset sigma at mid-supply, 30 fixed-seed
       mismatch samples
     - at most 3 mV
     - 1.76 mV
     - typ only
     - extracted
     - casrail
   * - ``offset_shift``, systematic offset shift from 0 V to vdd of common
       mode, stretch
     - at most 1 mV
     - 0.097 mV
     - typ only
     - extracted
     - casrail
   * - ``swing_low``, lowest follower output into 10 kOhm
     - at most 0.2 V
     - 3.1 mV
     - 4.4 mV (slow_hot)
     - extracted
     - casrail
   * - ``swing_high``, highest follower output below vdd, into 10 kOhm
     - at most 0.2 V
     - 5.8 mV
     - 8.2 mV (slow_hot)
     - extracted
     - casrail
   * - ``supply_current``, follower at mid-supply, load included, from a
       transient
     - at most 700 uA
     - 628 uA
     - typ only
     - extracted
     - casrail
   * - ``function_typ``, follower tracking error from 0.2 V to vdd - 0.2 V
     - at most 5 mV
     - 0.057 mV
     - typ only
     - extracted
     - casrail
   * - ``function``, follower settling to 0.1 % after a step from 0.5 V to
       vdd - 0.5 V and back
     - at most 1 us
     - 0.185 us
     - 0.187 us (slow_hot)
     - extracted
     - casrail
   * - ``stability``, follower overshoot of 100 mV steps at low, middle and
       high common mode
     - at most 25 %
     - 3.5 %
     - 7.8 % (fast_hot)
     - extracted
     - casrail
   * - ``startup``, follower output within 10 mV of its final value after en
       rises
     - at most 10 us
     - 2.30 us
     - 2.34 us (slow_hot)
     - extracted
     - casrail
   * - ``model_agreement``, largest difference of the model's unity-gain
       bandwidth from the transistors' across the common mode
     - at most 10 %
     - 4.44 %
     - 6.48 % (slow_cold)
     - model
     - casrail
   * - ``model_ugb_ratio``, the model's predicted bandwidth ratio across the
       common mode
     - at most 1.3
     - 1.175
     - 1.211 (fast_cold)
     - model
     - casrail
   * - ``rsil_thermal_noise``, noise density of an rsil resistor over that of
       4kTR in the noise run
     - 0.9 to 1.1
     - 1.000
     - 1.000 (every corner)
     - schematic
     - casrail
   * - ``switch_separation``, distance between the two switch transition
       centres
     - at least 0.5 V
     - 1.17 V
     - 0.77 V (slow_cold)
     - extracted
     - casrail
   * - ``switch_separation_mismatch``, the same distance in each of 30
       mismatch samples at typ and slow_cold
     - at least 0.5 V
     - 1.16 V
     - 0.76 V (slow_cold, sample 18)
     - extracted
     - casrail
   * - ``switch_hysteresis``, largest difference of the pair currents between
       upward and downward common-mode sweeps
     - at most 0.1 uA
     - 0.003 uA
     - 0.003 uA (typ)
     - extracted
     - casrail
   * - ``disabled_supply``, supply current with en low, output at either rail
     - at most 1 uA
     - 0.26 nA
     - 10 nA (fast_hot)
     - extracted
     - casrail
   * - ``disabled_leakage``, output current with en low, output forced to
       either rail
     - at most 100 nA
     - 0.039 nA
     - 5.8 nA (fast_hot)
     - extracted
     - casrail
   * - ``gm_ratio``, largest over smallest input transconductance of the input
       stage alone, drains held at the fold's voltages
     - at most 1.3
     - 1.184
     - 1.211 (slow_cold)
     - extracted
     - casrail_input

The stretch bandwidth ratio is missed at every corner (1.160 to 1.230). The
offset sigma is 1.76 mV on the seed of CI, and the mismatch of the switch
separation is sampled at typ and at slow_cold, where the transitions lie
closest.

8 Figures without a row
=======================

The figures in this section are bound by no row of the specification. They
are printed by benches whose rows hold at every corner, because ``signoff
run`` runs no bench that has no row, and runs the benches whose rows are
limited to the typical corner (supply, cmshift, follower) at that corner alone
and the offset bench only as its 30 mismatch samples there. Each figure comes
from the run casrail of section 7, and the following table gives its source.

.. list-table::
   :header-rows: 1
   :widths: 22 60 18

   * - Figure
     - Bench and measurement
     - Netlist
   * - Common-mode rejection at DC and at 1 MHz
     - loop bench. At every 0.1 V of common mode from 0 V to vdd, a second AC
       run drives the common mode alone. The differential and common-mode
       gains are solved from both runs with the voltages at the amplifier's
       input pins. DC is taken at 0.1 Hz, where the bench servo is open. The
       least value over the common mode is given, with its level.
     - extracted
   * - Supply current and offset at mid-supply
     - swing bench. After the swing sweep, the follower input is set to
       vdd / 2 and a 20 us transient is averaged over its last 10 us. The
       offset is v(out) - v(inp) without mismatch, the systematic offset.
     - extracted
   * - Slew rate
     - step bench. 10 % to 90 % of the output step of the follower stepped
       from 0.5 V to vdd - 0.5 V and back through 1 kOhm, with 10 ns edges
     - extracted
   * - Step settling
     - step bench, the row ``function``. The slower of the two edges is given.
     - extracted
   * - Start-up overshoot
     - startup bench. Largest excursion of the output past its final value
       after en rises, follower at vdd / 2, load to vss
     - extracted
   * - Output swing
     - swing bench, the rows ``swing_low`` and ``swing_high``
     - extracted

The figures at each corner are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - Supply current (uA)
     - 628
     - 612
     - 602
     - 665
     - 623
   * - Systematic offset at mid-supply (uV)
     - 24.7
     - 32.7
     - 22.4
     - 44.2
     - 63.1
   * - Common-mode rejection at DC, least (dB)
     - 78.3 (2.5 V)
     - 76.3 (2.2 V)
     - 78.9 (2.1 V)
     - 75.9 (2.8 V)
     - 71.0 (2.3 V)
   * - Common-mode rejection at 1 MHz, least (dB)
     - 34.3 (1.0 V)
     - 33.0 (1.0 V)
     - 35.6 (1.0 V)
     - 35.8 (0.9 V)
     - 33.0 (0.9 V)
   * - Slew rate, rising (V/us)
     - 15.6
     - 15.0
     - 14.6
     - 16.7
     - 17.7
   * - Slew rate, falling (V/us)
     - 17.1
     - 16.0
     - 15.9
     - 18.9
     - 19.5
   * - Settling to 0.1 % (us)
     - 0.185
     - 0.187
     - 0.170
     - 0.179
     - 0.182
   * - Start-up overshoot (mV)
     - 27.3
     - 23.4
     - 20.7
     - 17.4
     - 37.7
   * - Swing from vss (mV)
     - 3.1
     - 4.4
     - 2.4
     - 2.4
     - 4.0
   * - Swing from vdd (mV)
     - 5.8
     - 8.2
     - 6.1
     - 4.3
     - 6.1

The supply current is highest at fast_cold, 665 uA, and the specification
bounds it at the typical corner only. The systematic offset at mid-supply
spans 40.7 uV over the five corners, from 22.4 uV at slow_cold to 63.1 uV at
fast_hot. Between slow_cold and slow_hot, which differ in temperature alone,
it moves by 10.3 uV over 145 C, about 0.07 uV/C. These are the systematic
offset and its drift. The random offset (section 7) was not simulated across
temperature.

At typ, where one pair carries the whole tail current (below 0.6 V and above
2.8 V of common mode), the common-mode rejection lies between 107 dB and
122 dB at DC and between 62 dB and 66 dB at 1 MHz. It falls in the two
transitions, where a common-mode change moves tail current between the pairs.
The fold's mirror cancels that current only at low frequency (Casrail design
notes, note 8), so the rejection at 1 MHz falls to 33 dB to 36 dB there. At
every corner the least rejection at DC lies 0.2 V to 0.3 V above the centre of
the high transition, and the least at 1 MHz within 0.1 V of the centre of the
low transition (transition centres from the input bench of the same run).

9 Model
=======

The Python model in ``model/`` computes the input transconductance against
common mode from the pair and switch equations, the unity-gain bandwidth from
a two-pole transfer with its zero, the offset sigma from the matched groups,
and the gain error of a non-inverting gain of 4. Its parameters come from
block simulations that the model bench runs at each corner through the same
netlists as the other benches, with the input stage extracted.

* The input stage with the bias block is driven as the loop bench drives it,
  inp alone through 1 kOhm, with its drains held at the summing stage's input
  voltages. Its DC sweep gives the pair currents, to which the switch and
  mirror equations are fitted, and its AC port currents give each pair's
  transconductance, to which the pair equation (EKV interpolation) is fitted.
  The common-mode share of the drain currents is kept as simulated, at every
  frequency.
* The bias, summing and output stages, fed with the pair currents of each
  common-mode point, give the transimpedance from each drain port to the
  output. A two-pole transfer with its zero is fitted to the direct path
  between 100 kHz and 50 MHz, and a pole-zero pair to the fold's mirror.
* The bench runs its own loop simulation of the whole amplifier every 0.1 V
  of common mode, as the loop bench does, for the comparison, and a .noise
  run of a follower at mid-supply for the input noise.

The model's figures at each corner are given in the following table. The
transistors' bandwidth ratio is the ``ugb_ratio`` row of the loop bench
(extracted, 50 mV steps), and their offset sigma is the ``offset_sigma`` row,
1.76 mV over 30 mismatch samples at typ.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - Largest bandwidth difference, model against transistors (%)
     - 4.44
     - 4.76
     - 6.48
     - 4.63
     - 4.09
   * - Bandwidth ratio, model
     - 1.175
     - 1.180
     - 1.158
     - 1.211
     - 1.136
   * - Bandwidth ratio, transistors (extracted)
     - 1.196
     - 1.192
     - 1.192
     - 1.230
     - 1.160
   * - Offset sigma at mid-supply, model (mV)
     - 1.84
     - 1.73
     - 1.79
     - 1.84
     - 1.83
   * - Gain error, gain of 4, 10 kHz (%)
     - 0.007
     - 0.009
     - 0.009
     - 0.008
     - 0.016
   * - Gain error, gain of 4, 1 MHz (%)
     - 7.3
     - 10.5
     - 6.9
     - 4.4
     - 7.4
   * - Input noise density, 1 kHz (nV/rtHz)
     - 258
     - 288
     - 219
     - 212
     - 288
   * - Input noise density, 100 kHz (nV/rtHz)
     - 62.5
     - 70.0
     - 50.4
     - 50.2
     - 73.2
   * - Flicker corner (kHz)
     - 12.3
     - 12.3
     - 13.8
     - 12.9
     - 11.2

The model is 1 % to 3 % below the transistors at the transition peaks and
up to 6.5 % above them just past the high transition, where the fitted switch
equation lets the P pair cut off more slowly than the transistors do. Its
bandwidth ratio is therefore about 0.02 below theirs. Without the
common-mode share of the drain currents, the model would be 4.6 % to 5.9 %
low at the peaks of fast_cold and fast_hot.

The offset sigma of the model at typ splits by matched group as given in the
following table. The fold's PMOS mirror refers its threshold mismatch to the
input by its transconductance over that of the pairs, about 4, and it gives
most of the offset. The kit's mismatch coefficients are those of its ngspice
model library for the sg13_hv devices.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Group
     - Sigma (mV)
     - Devices, one side
   * - N pair
     - 0.58
     - 4 units of 2.5 um by 6 um
   * - P pair
     - 0.65
     - 4 units of 3.75 um by 2 um
   * - Fold sinks
     - 0.66
     - 6 units of 44 um by 20 um
   * - Fold mirror
     - 1.49
     - 6 units of 15 um by 3.25 um
   * - All, in power
     - 1.84
     - against 1.76 mV from the transistors' mismatch samples

The gain error of a non-inverting gain of 4 is taken at mid-supply common
mode from the model's open-loop gain, with the feedback divider returned to
mid-supply. The input noise comes from ngspice .noise on the transistors, with
the source resistor kept out of the sum and the sparse solver, because KLU
gives wrong .noise results. An rsil resistor in the same run gives 1.000 times
the density of 4kTR at every corner, so the poly resistors are not silent.
The flicker corner is where the noise power is twice its white floor, taken
as the mean from 300 kHz to 3 MHz.

10 Curves
=========

Every curve is drawn by ``make plots`` from the run folders of the run
casrail, and the layout from the built GDS. The unity-gain bandwidth and
phase margin against common mode at the five corners come from the loop bench
(extracted).

.. figure:: loop_vs_vcm.png

   Unity-gain bandwidth and phase margin against common mode (extracted, run
   casrail)

The pair currents at the drain ports of the extracted input stage show the two
switch transitions at each corner.

.. figure:: pair_currents.png

   N pair and P pair currents against common mode (input bench, run casrail)

The follower's response to the steps of the step bench is shown for both
edges at the five corners.

.. figure:: step_response.png

   Follower step from 0.5 V to vdd - 0.5 V and back (extracted, run casrail)

The follower error against input comes from the follower bench at the
typical corner.

.. figure:: follower_error.png

   Follower output minus input from 0.2 V to vdd - 0.2 V, typ (extracted, run
   casrail)

The layout of the drawn input stage is drawn by ``make layout-plot``.

.. figure:: casrail_input_layout.png

   Drawn input stage, 44.7 um by 67.27 um

The model's bandwidth against common mode is drawn beside the transistors' at
the five corners, from the model bench's own loop runs.

.. figure:: model_ugb.png

   Unity-gain bandwidth, model against transistors with the input stage
   extracted (model bench, run casrail)

The model's input transconductance from the pair and switch equations is
drawn beside the one taken from the extracted stage's port currents.

.. figure:: model_gm.png

   Input transconductance against common mode, model against the extracted
   stage's port currents (model bench, run casrail)

The input noise density of a follower at mid-supply comes from ngspice
.noise on the transistors.

.. figure:: input_noise.png

   Input-referred noise density of a follower at mid-supply (extracted, model
   bench, run casrail)

11 Logic
========

Casrail has no logic, since enable is a static pin decoded by transistors, so
there is no logic bench, flow or slack row.
