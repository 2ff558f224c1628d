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
sg13_hv_pmos, rsil and cap_cmim. All four amplifier blocks and the trim and
calibration blocks are drawn in Magic from the kit's device generators and
simulated extracted. Enable is a static pin. A
7-bit sign-magnitude offset trim with a calibration mode is driven from the
microcontroller's 1.2 V core (section 11), and every row of the specification
is run with the trim code at 0 and cal low, so every offset outside section 11
is untrimmed. Only the wires between blocks are still estimated, at 15 fF
a net.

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

The trim and calibration blocks sit beside the signal path. The trim DAC
injects its current into the folding nodes, and the calibration gates sit
between the inn pin and the pairs' inverting gates (inm).

::

    trim6..trim0, cal -->+------------------+  dp_p dp_m, trim current
    vddd --------------->| casrail_trim     |--------------------------> casrail_fold
    pb, en ------------->| DAC, shifters    |
                         +------------------+
    inn ---------------->+------------------+  inm, the pairs' inverting gates
    inp, out, cal, en -->| casrail_cal      |--------------------------> casrail_input
    calout <-------------| gates, readout   |
                         +------------------+

The blocks are listed in the following table.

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
   * - casrail_trim
     - 6-bit PMOS current DAC on pb with its sign steering into dp_p or dp_m,
       the half-step unit, and level shifters from vddd to vdd with the hold
       of an absent vddd. Drawn and extracted.
   * - casrail_cal
     - Series gate from the inn pin to the pairs' gates (inm), shunt gate from
       inm to inp, their break-before-make drives and the readout of out on
       calout. Drawn and extracted.
   * - casrail_shift
     - Level shifter from vddd to vdd with hold, drawn once and placed by the
       two blocks above.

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
   * - vddd
     - supply
     - Core supply of the trim interface, 1.08 V to 1.32 V
   * - cal
     - in
     - Calibration mode, active high, vddd level
   * - trim6 to trim0
     - in
     - Offset trim code, sign in trim6 and magnitude in trim5 (most
       significant) to trim0, vddd level
   * - calout
     - out
     - Sign of the amplified offset during calibration, vddd level, low
       otherwise while vdd is present, and high while vdd is at 0 V and vddd
       is present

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
outside CI, with all four blocks extracted, and every binding row was met
there (Casrail crossings). At ff, 3.6 V and 105 C the swing bench gave
36.2 mA of short-circuit current sourcing and 46.3 mA sinking.

5 Disabled state
================

While en is low, every bias line is clamped to its rail, the ibias current is
sunk to vss, and both output devices are off, so the output is high impedance
and only leakage flows from vdd. The reference current into ibias still flows.
The disabled testbench feeds it from a supply of its own, so the disabled
supply current counts the vdd pin alone. The rows ``disabled_supply`` and
``disabled_leakage`` of section 7 hold the supply current and the output
current with the output forced to either rail.

6 Drawn blocks
==============

Each block is drawn by its own Magic Tcl script in ``layout/``, and the four
scripts share the unit, via and label procedures of
``layout/casrail_units.tcl``. Every row of matched units ends in a dummy
tied whole to its own well's net, and every N+ area lies within 20 um of a
substrate tie. The placement of each block follows its matching needs.

* The input stage has both pairs as cross-quads and the 1:3 mirrors as
  common-centroid rows of half units, B B A B B A B B. The P pair sits with
  the high switch in an n-well of its own on ptail.
* The summing stage has its sinks and its top mirror as two rows of six in
  A B B A A B over B A A B B A, each sink as two fingers of 22 um. Each
  cascode is split in two, A B B A. The floating source, the class-AB PMOS
  and the start-up clamp sit in n-wells of their own on lt, gp and lb.
* The output stage has one row of 30 PMOS and one of 30 NMOS units with out
  on a Metal2 and Metal3 bus between them, and its Miller capacitors and
  nulling resistors beside the rows. The out bus and the vdd and vss rails
  (Metal4 and Metal5) are 12 um wide on each of two metals, 48 mA at the
  DC current-density limit of 2 mA/um for Metal2 to Metal5 at 105 C (SG13G2
  Process Specification, section 2.15). The largest short-circuit current at
  105 C, 46.3 mA sinking at ff and 3.6 V, was taken from a follower deck run
  in ngspice outside signoff. The swing bench prints it at every corner
  (section 8).
* The bias block has the reference units at the centres of the N tail and P
  tail rows, and draws every replica unit with the size and orientation of
  the device it copies in the other blocks. The two PMOS replica units of the
  class-AB loops sit in n-wells of their own on z2 and z4.

The runs casrail_input, casrail_fold, casrail_output and casrail_bias of
section 7, and the ``make extract`` before them, gave the figures in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Check
     - casrail_input
     - casrail_fold
     - casrail_output
     - casrail_bias
   * - Size (um)
     - 44.7 by 67.3
     - 333.4 by 112.0
     - 101.0 by 30.0
     - 44.0 by 153.1
   * - Area (um2), reported and not bound
     - 3007
     - 37494
     - 3033
     - 6741
   * - DRC, kit deck
     - no violation
     - no violation
     - no violation
     - no violation
   * - LVS, netgen
     - match
     - match
     - match
     - match
   * - LU.b and wide-metal spacing, own script
     - no violation
     - no violation
     - no violation
     - no violation
   * - Well junctions added by ``scripts/well_cap.py`` (fF to vss)
     - ptail 65.1
     - lt 46.9, gp 52.4, lb 20.8
     - none
     - z2 41.4, z4 41.4

Magic's extraction gives a well no junction capacitance, so the netlist that
every bench simulates is the extraction with the zero-bias junction of each
well on a signal net added from the drawn area and perimeter (``make
extract``). The extraction also counts the area under each gate as poly over
substrate, so every gate net carries its gate capacitance twice. That errs on
the slow side and is left in (Casrail design notes, note 26).

The two drains of each input pair meet the two sides of one fold node pair,
so ``make extract`` checks that each pair's two drains match within 1 % of
their wiring capacitance, on the input stage and on the same nets of the
summing stage, as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Block
     - Nets
     - Wiring (fF)
     - Difference
   * - casrail_input
     - dn_p, dn_m
     - 12.669, 12.664
     - 0.04 %
   * - casrail_input
     - dp_p, dp_m
     - 11.934, 11.942
     - 0.07 %
   * - casrail_fold
     - dn_p, dn_m
     - 27.258, 27.229
     - 0.11 %
   * - casrail_fold
     - dp_p, dp_m
     - 51.723, 51.734
     - 0.02 %
   * - casrail_trim
     - dp_p, dp_m
     - 0.443, 0.443
     - 0.000 %

The trim and calibration blocks are drawn the same way, from the kit's
device generators with the shared unit procedures, and both place the one
drawn level shifter (17.40 um by 10.90 um, 190 um2).

* The trim DAC's 63 units sit on a 7 by 9 grid inside a ring of dummy units
  tied whole to vdd. Bit 0 is at the centre and the other 62 units form 31
  point-symmetric pairs, so every bit's centroid lies at the array's centre.
  Every gate is on one pb comb. The sign and half-step switches sit at the
  edge that faces the summing stage, and the half-step node carries five off
  dummy switches and a track matched to the DAC node's (18.51 fF against
  17.72 fF), so dp_p and dp_m see the same load. The eight shifters stand
  along the bottom edge.
* The calibration block is one row of NMOS below a Metal3 channel and one of
  PMOS above it, from the calout NOR on vddd at the left to the shunt and
  series gates at the right edge, which faces the input stage. Each series
  device has four fingers with inm on the inner stripes, and inm's track is
  about 6 um long.

An extraction has no device positions, so ``scripts/dac_centroid.py`` reads
each unit's position and bit from the drawn DAC and prints each bit's
centroid distance from the array's centre and the midscale step error under
a linear gradient of 1 % of unit current across the array. The runs of the
two blocks' configurations (``signoff run`` of casrail_trim and casrail_cal,
extracted) gave the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - casrail_trim
     - casrail_cal
   * - Size (um)
     - 186.3 by 97.1
     - 134.5 by 16.0
   * - Area (um2), reported and not bound
     - 18085
     - 2189
   * - DRC, kit deck, and LVS, netgen
     - no violation, match
     - no violation, match
   * - LU.b and wide-metal spacing, own script
     - no violation
     - no violation
   * - Row on the block alone
     - smallest trim step 0.136 mV (fast_cold), every step of the trim's
       sign; every bit's centroid 0 um from the centre; midscale error
       under a 1 % gradient 0 steps
     - follower phase margin 61.0 deg (fast_hot) at 0.3 V, vdd / 2 and
       vdd - 0.3 V, at most 0.09 deg below the schematic; series gate at
       most 3 kOhm

.. figure:: casrail_trim_layout.png

   Trim block layout.

.. figure:: casrail_cal_layout.png

   Calibration block layout.

7 Electrical characteristics
============================

Every figure in sections 6 to 10 comes from one sign-off run of the five
configurations, ``make test`` of commit b7df188 on 2026-12-25, before the
trim and calibration blocks joined the amplifier. The run of the amplifier
with them, ``.ci/run`` of the commit that adds them, is given in the README
and in section 11, and so is the clean-clone run of ``.ci/run`` of commit
0c67760 with all six blocks drawn and extracted. The plots of sections 7 to
11 were drawn again by scripts/plot_curves.py from the clean-clone run of
``.ci/run`` of commit e25a48c, with all six blocks extracted, so their curves
are of that run and not of b7df188. In the run of 0c67760 the series calibration gate, which sits in
the inverting input's path of the loop bench, moves the loop rows a little
(the worst phase margin is 61.9 deg at fast_cold against 62.2 deg below),
and every locked row is still met. The run of b7df188 builds and extracts the
four blocks and then runs ``signoff run`` on ``signoff/casrail_input.toml``,
``signoff/casrail_fold.toml``, ``signoff/casrail_output.toml``,
``signoff/casrail_bias.toml`` and ``signoff/casrail.toml``. The run named
casrail gave every row of the amplifier and of the model, and each block's
run gave that block's own row, DRC, LVS and area. All five ended in SIGNOFF
PASS, with the stretch bandwidth ratio printed as missed. The typical column is the typical corner
(the worst value there where a row has several), and the worst column is the
worst over the five corners with its corner.

Every transistor bench of the run casrail simulates all four blocks
extracted, so every transistor figure of that run is marked extracted, and
a loop figure is extracted in the full sense. The specification asks this of
the loop rows, and the other rows are held on the same netlists. The rows of
the block runs simulate their own block extracted and the others as
schematic, and are marked so. A row marked model is judged on the Python
model. Rows limited to the typical corner are run there alone, and a stretch
row gates nothing. signoff's own results table marks the rows of the run
casrail as run on the configured netlists, and the cells file of each of its
runs holds the four extracted blocks, the netlists of ``make extract``. The
rows of the specification and those of the project are given in the
following table.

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
     - 1.197
     - 1.229 (fast_cold)
     - extracted
     - casrail
   * - ``ugb_ratio_stretch``, the same ratio, stretch
     - at most 1.15
     - 1.197
     - 1.229 (fast_cold), missed
     - extracted
     - casrail
   * - ``phase_margin``, every common-mode level
     - at least 55 deg
     - 66.1 deg
     - 62.2 deg (fast_cold)
     - extracted
     - casrail
   * - ``ugb``, unity-gain bandwidth, every common-mode level
     - at least 5 MHz
     - 8.26 MHz
     - 6.34 MHz (slow_hot)
     - extracted
     - casrail
   * - ``dc_gain``, DC open-loop gain, every common-mode level
     - at least 75 dB
     - 92.2 dB
     - 80.7 dB (fast_hot)
     - extracted
     - casrail
   * - ``offset_sigma``, input offset sigma at mid-supply, 30 fixed-seed
       mismatch samples
     - at most 3 mV
     - 2.15 mV
     - typ only
     - extracted
     - casrail
   * - ``offset_shift``, systematic offset shift from 0 V to vdd of common
       mode, stretch
     - at most 1 mV
     - 0.092 mV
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
     - 0.055 mV
     - typ only
     - extracted
     - casrail
   * - ``function``, follower settling to 0.1 % after a step from 0.5 V to
       vdd - 0.5 V and back
     - at most 1 us
     - 0.184 us
     - 0.186 us (slow_hot)
     - extracted
     - casrail
   * - ``stability``, follower overshoot of 100 mV steps at low, middle and
       high common mode
     - at most 25 %
     - 3.6 %
     - 7.8 % (fast_hot)
     - extracted
     - casrail
   * - ``startup``, follower output within 10 mV of its final value after en
       rises
     - at most 10 us
     - 2.40 us
     - 2.45 us (slow_hot)
     - extracted
     - casrail
   * - ``model_agreement``, largest difference of the model's unity-gain
       bandwidth from the transistors' across the common mode
     - at most 10 %
     - 4.50 %
     - 6.49 % (slow_cold)
     - model
     - casrail
   * - ``model_ugb_ratio``, the model's predicted bandwidth ratio across the
       common mode
     - at most 1.3
     - 1.172
     - 1.206 (fast_cold)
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
     - 1.18 V
     - 0.78 V (slow_cold)
     - extracted
     - casrail
   * - ``switch_separation_mismatch``, the same distance in each of 30
       mismatch samples at typ and slow_cold
     - at least 0.5 V
     - 1.16 V
     - 0.76 V (slow_cold, sample 9)
     - extracted
     - casrail
   * - ``switch_hysteresis``, largest difference of the pair currents between
       upward and downward common-mode sweeps
     - at most 0.1 uA
     - 0.002 uA
     - 0.003 uA (slow_hot)
     - extracted
     - casrail
   * - ``disabled_supply``, supply current with en low, output at either rail
     - at most 1 uA
     - 0.26 nA
     - 8.6 nA (fast_hot)
     - extracted
     - casrail
   * - ``disabled_leakage``, output current with en low, output forced to
       either rail
     - at most 100 nA
     - 0.018 nA
     - 5.0 nA (fast_hot)
     - extracted
     - casrail
   * - ``gm_ratio``, largest over smallest input transconductance of the input
       stage alone, drains held at the fold's voltages
     - at most 1.3
     - 1.184
     - 1.219 (slow_cold)
     - input stage extracted, others schematic
     - casrail_input
   * - ``phase_margin_fold``, loop phase margin at mid-supply common mode
     - at least 55 deg
     - 65.9 deg
     - 62.1 deg (fast_cold)
     - summing stage extracted, others schematic
     - casrail_fold
   * - ``phase_margin_output``, loop phase margin at mid-supply common mode
     - at least 55 deg
     - 66.1 deg
     - 62.3 deg (fast_cold)
     - output stage extracted, others schematic
     - casrail_output
   * - ``bias_settling``, time from en rising until every bias line stays
       within 2 % of its step from the disabled rail
     - at most 5 us
     - 2.82 us
     - 3.17 us (slow_hot)
     - bias block extracted, others schematic
     - casrail_bias

The stretch bandwidth ratio is missed at every corner (1.164 to 1.229). The
offset sigma is 2.15 mV on the seed of CI, 1.73 mV with ``--seed 2`` and
1.48 mV with ``--seed 3`` (``signoff sim`` of the offset bench, same
netlists), and the mismatch of the switch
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
   * - Supply rejection from vdd and from vss at DC and 10 kHz
     - swing bench. The follower at vdd / 2 gets 1 V of AC on vdd, and then
       on vss, and the rejection is the inverse of the output's response. DC
       is taken at 0.1 Hz.
     - extracted
   * - Output short-circuit current, sourcing and sinking
     - swing bench. The output pin is held at vss through 1 mOhm with the
       input at vdd (sourcing), and then at vdd with the input at vss
       (sinking). The current is metered at the output pin, and the run
       fails unless the output sits within 50 mV of its rail.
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
     - 664
     - 623
   * - Systematic offset at mid-supply (uV)
     - 23.7
     - 31.9
     - 19.7
     - 42.8
     - 61.9
   * - Common-mode rejection at DC, least (dB)
     - 78.4 (2.5 V)
     - 76.4 (2.2 V)
     - 79.5 (2.1 V)
     - 76.2 (2.8 V)
     - 71.1 (2.3 V)
   * - Common-mode rejection at 1 MHz, least (dB)
     - 34.3 (1.0 V)
     - 33.0 (1.0 V)
     - 35.6 (1.0 V)
     - 35.8 (0.9 V)
     - 32.9 (0.9 V)
   * - Supply rejection from vdd at DC (dB)
     - 99.1
     - 98.5
     - 97.5
     - 76.2
     - 95.2
   * - Supply rejection from vdd at 10 kHz (dB)
     - 65.1
     - 64.7
     - 66.3
     - 66.6
     - 65.8
   * - Supply rejection from vss at DC (dB)
     - 101.5
     - 86.9
     - 101.4
     - 76.6
     - 91.5
   * - Supply rejection from vss at 10 kHz (dB)
     - 65.5
     - 65.5
     - 66.4
     - 67.3
     - 66.1
   * - Short-circuit current, sourcing (mA)
     - 30.4
     - 18.1
     - 23.9
     - 48.9
     - 24.4
   * - Short-circuit current, sinking (mA)
     - 41.9
     - 26.0
     - 35.8
     - 61.9
     - 33.3
   * - Slew rate, rising (V/us)
     - 15.7
     - 15.1
     - 14.7
     - 16.9
     - 17.9
   * - Slew rate, falling (V/us)
     - 17.3
     - 16.1
     - 16.0
     - 19.2
     - 19.7
   * - Settling to 0.1 % (us)
     - 0.184
     - 0.186
     - 0.169
     - 0.178
     - 0.181
   * - Start-up overshoot (mV)
     - 32.4
     - 23.7
     - 22.0
     - 21.9
     - 38.9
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

The supply current is highest at fast_cold, 664 uA, and the specification
bounds it at the typical corner only. The systematic offset at mid-supply
spans 42.2 uV over the five corners, from 19.7 uV at slow_cold to 61.9 uV at
fast_hot. Between slow_cold and slow_hot, which differ in temperature alone,
it moves by 12.2 uV over 145 C, about 0.08 uV/C. These are the systematic
offset and its drift. The random offset (section 7) was not simulated across
temperature.

The short-circuit current is given at -40 C by slow_cold and fast_cold and at
105 C by slow_hot and fast_hot. The largest, 61.9 mA sinking, flows at
fast_cold, where the kit's current-density limits are looser than at 105 C.
At 105 C the largest is 33.3 mA at fast_hot (3.0 V), and 46.3 mA at ff and
3.6 V (section 6), which the output stage's wires carry at the 105 C limit.
The supply rejection at DC is lowest at fast_cold, 76 dB from either rail,
and near 65 dB at 10 kHz at every corner.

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
netlists as the other benches, with all four blocks extracted. The model
bench prints the model's own figures from them, and adds the loop sweep and
the noise run below, for the comparison with the transistors. Until commit
8968c31 these were two benches, model_blocks and model, which ran the block
simulations twice; the figures of this section come from the run of
0c67760, when they were two.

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
* The fold's sinks and top mirror are taken at the mid-supply point. The
  supply and ground currents of the summing stage are metered, each side of
  a group is given half of them, and its transconductance is read from a
  gate sweep of one kit device of the side's whole width with its drain at
  the folding node's voltage, because the extraction has no device probes.
* The model bench runs its own loop simulation of the whole amplifier every
  0.1 V of common mode, as the loop bench does, for the comparison, and a
  .noise run of a follower at mid-supply for the input noise.

The model's figures at each corner are given in the following table. The
transistors' bandwidth ratio is the ``ugb_ratio`` row of the loop bench
(extracted, 50 mV steps), and their offset sigma is the ``offset_sigma`` row,
2.15 mV over 30 mismatch samples at typ.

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
     - 4.50
     - 4.79
     - 6.49
     - 4.61
     - 4.10
   * - Bandwidth ratio, model
     - 1.172
     - 1.183
     - 1.166
     - 1.206
     - 1.134
   * - Bandwidth ratio, transistors (extracted)
     - 1.197
     - 1.195
     - 1.200
     - 1.229
     - 1.164
   * - Offset sigma at mid-supply, model (mV)
     - 1.84
     - 1.73
     - 1.79
     - 1.83
     - 1.83
   * - Gain error, gain of 4, 10 kHz (%)
     - 0.007
     - 0.008
     - 0.007
     - 0.006
     - 0.016
   * - Gain error, gain of 4, 1 MHz (%)
     - 7.2
     - 10.3
     - 6.8
     - 4.3
     - 7.2
   * - Input noise density, 1 kHz (nV/rtHz)
     - 258
     - 288
     - 220
     - 212
     - 288
   * - Input noise density, 100 kHz (nV/rtHz)
     - 62.4
     - 70.1
     - 50.4
     - 50.1
     - 73.2
   * - Flicker corner (kHz)
     - 12.3
     - 12.3
     - 13.8
     - 13.0
     - 11.3

The model is 1 % to 3 % below the transistors at the transition peaks and
up to 6.5 % above them just past the high transition, where the fitted switch
equation lets the P pair cut off more slowly than the transistors do. Its
bandwidth ratio is therefore about 0.02 below theirs. Without the
common-mode share of the drain currents, the model would be 4.6 % to 5.9 %
low at the peaks of fast_cold and fast_hot (model runs of ``signoff sim`` made
with the input stage alone drawn, not repeated).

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
     - 6 units of 44 um by 20 um, each as two fingers
   * - Fold mirror
     - 1.49
     - 6 units of 15 um by 3.25 um
   * - All, in power
     - 1.84
     - against 2.15 mV from the transistors' mismatch samples

The gain error of a non-inverting gain of 4 is taken at mid-supply common
mode from the model's open-loop gain, with the feedback divider returned to
mid-supply. The input noise comes from ngspice .noise on the transistors, with
the source resistor kept out of the sum and the sparse solver, because KLU
gives wrong .noise results. An rsil resistor in the same run gives 1.000 times
the density of 4kTR at every corner, so the poly resistors are not silent.
The flicker corner is where the noise power is twice its white floor, taken
as the mean from 300 kHz to 3 MHz. The noise, gain error and bandwidth
figures come from the model bench and the model_blocks bench of the run
casrail.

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

The layouts of the four drawn blocks are drawn by ``make layout-plot`` from
the GDS of ``make layout``.

.. figure:: casrail_input_layout.png

   Drawn input stage, 44.7 um by 67.3 um

.. figure:: casrail_fold_layout.png

   Drawn summing stage, 333.4 um by 112.0 um

.. figure:: casrail_output_layout.png

   Drawn output stage, 101.0 um by 30.0 um, with the Metal4 and Metal5 rails
   over the two device rows and the Miller capacitors on the right

.. figure:: casrail_bias_layout.png

   Drawn bias block, 44.0 um by 153.1 um

The model's bandwidth against common mode is drawn beside the transistors' at
the five corners, from the model bench's own loop runs.

.. figure:: model_ugb.png

   Unity-gain bandwidth, model against transistors with all four blocks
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

11 Offset trim and calibration
==============================

The offset is trimmed at mid-supply by a current that a 6-bit PMOS DAC on
pb injects into one of the two folding nodes. An injected current moves the
input-referred offset by the current over the total input transconductance,
which the constant-gm stage holds nearly flat, so one code serves the whole
input range. Each unit is 0.5 um by 18 um, a copy of pb at about 1/780 of 10
uA, and the full scale of 63 units is about 0.8 uA at fast_cold, where the
input transconductance is highest. Every bit that is off sends its units'
current to vss, so the DAC draws about 0.8 uA at every code, and its output
at code 0 is the leakage of its off switches. A calibration mode opens the
loop, and the readout returns the sign of the amplified offset on calout, so
the calibration logic finds the code by successive approximation. The trim
and calibration blocks are drawn (section 6), and each figure below names
its run.

11.1 Trim interface
-------------------

The trim interface has the pins below, which follow vss on the top cell.
Their logic levels are those of the microcontroller's 1.2 V core.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - vddd
     - supply
     - Core supply of the trim interface, 1.08 V to 1.32 V
   * - cal
     - in
     - Calibration mode, active high. The series gate from inn to the pair
       gates opens, a shunt gate joins them to inp, and the readout is
       powered while en is high.
   * - trim6
     - in
     - Sign. High steers the DAC into dp_p, which lowers the output.
   * - trim5 to trim0
     - in
     - Magnitude, trim5 the most significant bit
   * - calout
     - out
     - High while the output sits above the readout's threshold near
       mid-supply in calibration, which is a positive offset (a follower's
       output above its input). Low while cal or en is low and vdd is
       present. With vdd at 0 V and vddd present, calout reads high.

The code is sign and magnitude, as the following table shows. Code 0 draws
no current into either node and leaves the amplifier untrimmed, which is how
every row outside this section is run.

.. list-table::
   :header-rows: 1
   :widths: 22 14 20 44

   * - Code
     - trim6
     - trim5 to trim0
     - Follower offset move at typ
   * - +63
     - 0
     - 111111
     - 9.29 mV up
   * - +1
     - 0
     - 000001
     - one step, 0.148 mV up
   * - 0
     - 0 or 1
     - 000000
     - none
   * - -1
     - 1
     - 000001
     - one step down
   * - -63
     - 1
     - 111111
     - 9.28 mV down

While vddd is absent, or below about 0.6 V, a vdd-domain hold signal holds
every shifted bit and cal low, so the amplifier stays closed loop and
untrimmed. The level shifters run at every corner and at ss, 3.6 V, 1.08 V
and -40 C, where their pull-downs are weakest against their pull-ups
(doc/crossings.rst). The trim block draws no current from vdd while en is
low, and the calibration block's readout is powered only while cal and en
are both high. While vddd is present and en is high, the trim block's hold
detector draws 1.7 uA at fast_cold through its pull-up, whose source is on
vdd so that hold never rests on leakage (direct ngspice of the schematic trim
block; Casrail design notes, note 47).

11.2 Calibration sequence
-------------------------

A calibration sets cal, holds inp at the level to be trimmed (vdd / 2 in the
runs below) and decides the sign and then each magnitude bit from calout:

1. Code 0, cal high. trim6 is set where calout reads high.
2. For trim5 down to trim0: the bit is set, and it stays set while calout
   still reads as it did at code 0. While cal is high and the magnitude is
   not zero, a half-step unit takes half a step off the magnitude, so the
   search ends on the nearest code and leaves at most half a step when
   every trial is decided after the output has crossed the readout's
   threshold. A trial decided earlier can leave the search one code from
   the nearest.
3. cal is cleared. The follower is within 1 mV of its final value
   0.314 us after cal falls at the slowest corner.

Each trial must wait for the open-loop output to cross the readout's
threshold. An overdrive of half a step (about 0.075 mV) moves it at the
overdrive times 2 pi times the unity-gain bandwidth, about 4 V/ms at 8 MHz.
This slope alone, worked from the bandwidth of section 7 and the step below,
gives about 0.4 ms for a trial that starts from a rail, but the output must
first leave the rail, so a trial takes longer. A wait of about 0.4 ms a
trial is too short, and with it a calibration on transistors, all six blocks
extracted, in a transient run outside the project's benches, ended one code
from the nearest. A sample whose offset lies near the boundary between two
codes needs a longer wait still. The trim search bench decides each trial
from one operating point instead.

11.3 Figures
------------

Every figure in the table below comes from the sign-off run casrail of
``.ci/run`` of commit 6d213b0 on 2026-12-26, with all six blocks extracted.
In that run vddd_absent at slow_cold and fast_cold needed ngspice's
transient fallback for its point with vddd at 0 V, so its figures there are
not trusted; every other trim and calibration bench solved every point
without it (Casrail design notes, note 47). The run of 0c67760 had needed
the fallback in the trim bench at slow_hot, trim_dac, latch_state and five
samples of trim_search as well, and its trim_hold of 0.049 nA, drift of
0.352 mV and largest latch difference of 0.29 mV came from such points. The
plots and the sample figures after the table are from the run of e25a48c,
which differs from 6d213b0 only in the gmin steps of the input and
follower_margin benches and gave the same figures. The trim bench reads
code 0, each magnitude bit alone and the codes -63 and 63 of a follower at
mid-supply, and builds every other code from the sum of its bits' offset
moves, which the whole code -63 checks. The trim_search bench runs the
sequence above on each of 30 fixed-seed mismatch samples, with one operating
point a trial, and then reads the trimmed follower. The rows are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 24 14

   * - Row
     - Limit
     - Typical
     - Worst (corner)
     - Bench
   * - ``trim_range``, offset move from code 0 to full scale, each sign, signed
     - at least 7 mV
     - 9.28 mV
     - 8.60 mV (fast_cold)
     - trim
   * - ``trim_step``, largest step between neighbouring codes
     - at most 0.25 mV
     - 0.148 mV
     - 0.150 mV (fast_hot)
     - trim
   * - ``trim_monotonic``, smallest step, every step of the same sign
     - above 0 mV
     - 0.147 mV
     - 0.136 mV (fast_cold)
     - trim
   * - ``trim_step_mismatch``, largest step, 30 samples
     - at most 0.25 mV
     - 0.182 mV
     - typ only
     - trim
   * - ``trim_monotonic_mismatch``, smallest step, 30 samples
     - above 0 mV
     - 0.114 mV
     - typ only
     - trim
   * - ``trim_additivity``, code -63 against the sum of its bits
     - at most 0.025 mV
     - 0.00333 mV
     - 0.00333 mV (typ)
     - trim
   * - ``trim_leakage``, DAC output at code 0
     - at most 1 nA
     - 4.7e-05 nA
     - 0.014 nA (fast_hot)
     - trim_dac
   * - ``trim_half_step``, half-step unit over one step
     - 0.4 to 0.6
     - 0.495
     - 0.494 to 0.497
     - trim_dac
   * - ``trim_hold``, DAC output with vddd at 0 V
     - at most 1 nA
     - 4.7e-05 nA
     - 0.014 nA (fast_hot)
     - trim_dac
   * - ``trim_disabled_supply``, trim block vdd current, en low
     - at most 10 nA
     - 0.26 nA
     - 1.47 nA (fast_hot)
     - trim_dac
   * - ``trimmed_offset``, follower offset after the search, one operating point a trial, 30 samples at typ and at fast_cold
     - at most 0.2 mV
     - 0.0727 mV
     - 0.0727 mV (typ)
     - trim_search
   * - ``trimmed_drift``, offset at -40 C and 105 C with the 27 C code, 30 samples
     - at most 1.5 mV
     - 0.463 mV
     - typ only
     - trim_search
   * - ``latch_states``, largest difference of two solutions from either latch state, six pin states
     - at most 1 mV
     - 0.0010 mV
     - 0.028 mV (fast_hot)
     - latch_state
   * - ``latch_states_solved``, pin states with both solutions found
     - at least 6
     - 6
     - 6
     - latch_state
   * - ``follower_phase_margin``, follower broken at the inn pin, 0.3 V, vdd / 2, vdd - 0.3 V
     - at least 55 deg
     - 64.2 deg
     - 60.4 deg (fast_hot)
     - follower_margin
   * - ``cal_gate_resistance``, series gate, 0 V to vdd
     - at most 3 kOhm
     - 0.97 kOhm
     - 1.52 kOhm (slow_hot)
     - follower_margin
   * - ``vddd_absent``, offset move with vddd at 0 V and rising 10 us after vdd
     - at most 0.1 mV
     - 0.00127 mV
     - 0.043 mV (fast_cold, a fallback point)
     - vddd_absent
   * - ``cal_recovery``, cal falling to within 1 mV
     - at most 5 us
     - 0.252 us
     - 0.336 us (slow_hot)
     - cal_recovery
   * - ``cal_edge_current``, peak current into inp as cal rises
     - at most 150 uA
     - 5.01 uA
     - 7.31 uA (fast_cold)
     - cal_recovery
   * - ``cal_edge_current_fall``, the same as cal falls
     - at most 150 uA
     - 45.8 uA
     - 66.9 uA (fast_cold)
     - cal_recovery
   * - ``calout_idle``, calout while cal is low
     - at most 0.1 V
     - 1.2e-10 V
     - 1.3e-08 V (fast_hot)
     - cal_recovery

The DAC's output at code 0 is 0.014 nA at fast_hot, the worst
corner. With the mid-supply code, a sample's residual offset at 0.3 V and at
vdd - 0.3 V of common mode lies between -1.88 mV and 1.95
mV over the 30 samples at typ (trim_search bench, no row). It comes from
the two pairs' own offsets, which the mid-supply code does not cancel where
one pair carries the whole tail current, and from the change of the input
transconductance across the common mode.

The trim transfer at the five corners is plotted below (trim bench).

.. figure:: trim_transfer.png

   Follower offset move against the trim code at mid-supply (trim bench,
   all six blocks extracted, run of e25a48c)

The offset of each of the 30 samples before and after the trim search is
plotted below. The untrimmed offset is the offset bench's at the same seed
of each sample, and the codes found match it (sample 30 reads -5.71 mV
untrimmed and the search ends on code 40, sample 11 reads 4.13 mV and ends
on code -28).

.. figure:: trim_offsets.png

   Follower offset at mid-supply before the search (offset bench, typ) and
   after it (trim_search bench, typ and fast_cold), all six blocks
   extracted, run of e25a48c

11.4 Model of the trim
----------------------

The model takes each magnitude bit's current from operating points of the
trim block with the bias block, its folding nodes held at the summing
stage's voltage, and the input transconductance at mid-supply at -40 C,
27 C and 105 C from AC runs of the input stage. A code's current is the sum
of its bits' currents, and its offset move is that current over the input
transconductance. The model's figures are given in the following table
(model_blocks bench, run casrail).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (model)
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - Trim range, smaller sign (mV)
     - 9.17
     - 9.32
     - 8.60
     - 8.59
     - 9.36
   * - Largest step (mV)
     - 0.1455
     - 0.1481
     - 0.1365
     - 0.1363
     - 0.1487
   * - Largest residual after rounding, half a step (mV)
     - 0.0728
     - 0.0741
     - 0.0683
     - 0.0682
     - 0.0744
   * - Residual of a 2.3-sigma code from 0.3 V to vdd - 0.3 V (mV)
     - 0.547
     - 0.349
     - 0.418
     - 0.588
     - 0.471
   * - Drift of that code at -40 C and 105 C (mV)
     - 0.342
     - 0.166
     - 0.185
     - 0.399
     - 0.279

The range and step lie within 1.3 % of the trim bench's. The
residual is the part of a 2.3-sigma code that the input transconductance's
change across the common mode leaves, and the drift is that code's offset
move at -40 C and at 105 C against 27 C. The trim current follows the bench's
constant bias current while the input transconductance falls from -40 C to
105 C, so a code found at 27 C under-corrects when cold and over-corrects
when hot. A reference that tracks the transconductance against a stable
voltage would remove most of it and is left as a later improvement.

12 Logic
========

Casrail has no logic of its own. Enable is a static pin decoded by
transistors, and the trim code and cal come from the microcontroller's
calibration logic, which is not part of this block, so there is no logic
bench, flow or slack row.
