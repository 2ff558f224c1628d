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

Every figure in sections 6 to 9 comes from one sign-off run of both
configurations, made on 2026-12-25 in this form::

    make extract
    signoff run signoff/casrail_input.toml -j 3
    signoff run signoff/casrail.toml -j 3

The run named casrail gave every row of the amplifier and ended in SIGNOFF
OPEN, because the model row is pending. The run named casrail_input gave the
input stage's row, DRC, LVS and area, and ended in SIGNOFF PASS. The typical
column is the typical corner (the worst value there where a row has several),
and the worst column is the worst over the five corners with its corner.

The loop rows, which the specification holds on the extracted layout, and the
input stage's own row are marked extracted. Every
transistor bench, including those of the rows marked schematic, simulates the
drawn input stage extracted and the bias, summing and output stages as
schematic with estimated wire loads. A row marked model is judged on the
Python model. Rows limited to the typical corner are run there alone, and a
stretch row gates nothing. The rows of the specification and those of the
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
     - schematic
     - casrail
   * - ``offset_shift``, systematic offset shift from 0 V to vdd of common
       mode, stretch
     - at most 1 mV
     - 0.097 mV
     - typ only
     - schematic
     - casrail
   * - ``swing_low``, lowest follower output into 10 kOhm
     - at most 0.2 V
     - 3.1 mV
     - 4.4 mV (slow_hot)
     - schematic
     - casrail
   * - ``swing_high``, highest follower output below vdd, into 10 kOhm
     - at most 0.2 V
     - 5.8 mV
     - 8.2 mV (slow_hot)
     - schematic
     - casrail
   * - ``supply_current``, follower at mid-supply, load included, from a
       transient
     - at most 700 uA
     - 628 uA
     - typ only
     - schematic
     - casrail
   * - ``function_typ``, follower tracking error from 0.2 V to vdd - 0.2 V
     - at most 5 mV
     - 0.057 mV
     - typ only
     - schematic
     - casrail
   * - ``function``, follower settling to 0.1 % after a step from 0.5 V to
       vdd - 0.5 V and back
     - at most 1 us
     - 0.185 us
     - 0.187 us (slow_hot)
     - schematic
     - casrail
   * - ``stability``, follower overshoot of 100 mV steps at low, middle and
       high common mode
     - at most 25 %
     - 3.5 %
     - 7.8 % (fast_hot)
     - schematic
     - casrail
   * - ``startup``, follower output within 10 mV of its final value after en
       rises
     - at most 10 us
     - 2.30 us
     - 2.34 us (slow_hot)
     - schematic
     - casrail
   * - ``model_agreement``, largest difference of the model's unity-gain
       bandwidth from the transistors' across the common mode
     - at most 10 %
     - (model bench)
     - (model bench)
     - model
     - (model bench)
   * - ``switch_separation``, distance between the two switch transition
       centres
     - at least 0.5 V
     - 1.17 V
     - 0.77 V (slow_cold)
     - schematic
     - casrail
   * - ``switch_separation_mismatch``, the same distance in each of 30
       mismatch samples at typ and slow_cold
     - at least 0.5 V
     - 1.16 V
     - 0.76 V (slow_cold, sample 18)
     - schematic
     - casrail
   * - ``switch_hysteresis``, largest difference of the pair currents between
       upward and downward common-mode sweeps
     - at most 0.1 uA
     - 0.003 uA
     - 0.003 uA (typ)
     - schematic
     - casrail
   * - ``disabled_supply``, supply current with en low, output at either rail
     - at most 1 uA
     - 0.26 nA
     - 10 nA (fast_hot)
     - schematic
     - casrail
   * - ``disabled_leakage``, output current with en low, output forced to
       either rail
     - at most 100 nA
     - 0.039 nA
     - 5.8 nA (fast_hot)
     - schematic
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
     - schematic
   * - Slew rate
     - step bench. 10 % to 90 % of the output step of the follower stepped
       from 0.5 V to vdd - 0.5 V and back through 1 kOhm, with 10 ns edges
     - schematic
   * - Step settling
     - step bench, the row ``function``. The slower of the two edges is given.
     - schematic
   * - Start-up overshoot
     - startup bench. Largest excursion of the output past its final value
       after en rises, follower at vdd / 2, load to vss
     - schematic
   * - Output swing
     - swing bench, the rows ``swing_low`` and ``swing_high``
     - schematic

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

9 Model figures
===============

The Python model covers transconductance against common mode, offset, gain
error in a non-inverting gain of 4, and input noise from ngspice .noise, and
takes its parameters from block simulations that its bench runs at each
corner. The model bench is not built yet, so its cells read (model bench).
The model figures are given in the following table, each beside the
transistor figure that it is compared with where there is one.

.. list-table::
   :header-rows: 1
   :widths: 44 22 16 18

   * - Figure
     - Value
     - Netlist
     - Run
   * - Predicted bandwidth ratio, worst corner
     - (model bench)
     - model
     - (model bench)
   * - Bandwidth ratio of the transistors, worst corner
     - 1.230 (fast_cold)
     - extracted
     - casrail
   * - Offset sigma at mid-supply
     - (model bench)
     - model
     - (model bench)
   * - Offset sigma of the transistors, 30 samples at typ
     - 1.76 mV
     - schematic
     - casrail
   * - Gain error, non-inverting gain of 4, 10 kHz
     - (model bench)
     - model
     - (model bench)
   * - Gain error, non-inverting gain of 4, 1 MHz
     - (model bench)
     - model
     - (model bench)
   * - Input noise density at 1 kHz
     - (model bench)
     - model
     - (model bench)
   * - Input noise density at 100 kHz
     - (model bench)
     - model
     - (model bench)
   * - Flicker corner
     - (model bench)
     - model
     - (model bench)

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

   Follower step from 0.5 V to vdd - 0.5 V and back (schematic, run casrail)

The follower error against input comes from the follower bench at the
typical corner.

.. figure:: follower_error.png

   Follower output minus input from 0.2 V to vdd - 0.2 V, typ (schematic, run
   casrail)

The layout of the drawn input stage is drawn by ``make layout-plot``.

.. figure:: casrail_input_layout.png

   Drawn input stage, 44.7 um by 67.27 um

The transconductance of the model against that of the transistors across the
common mode, and the input noise density, are drawn by ``make plots`` from the
files that the model bench writes in its run folders. The model bench has not
run yet, so ``make plots`` stops with the names of the missing files and these
two curves are not shown.

11 Logic
========

Casrail has no logic, since enable is a static pin decoded by transistors, so
there is no logic bench, flow or slack row.
