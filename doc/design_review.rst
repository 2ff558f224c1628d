.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings of the Casrail plan
.. ----------------------------------------------------------------------------

=======================
Casrail design review
=======================

1 Scope
=======

The plan of Casrail was reviewed twice before and during the first transistor
cut. Each finding below is a failing case worked through by hand or by a short
simulation, with its severity, the fix taken and the test or run that covers
it. A part that is not built yet is named with the run that will cover it, and
the case stands in ``signoff/pending`` until then. Figures are from the
schematic. Those in the covered-by column are from the last sign-off run
(``signoff run signoff/casrail.toml``), and those in a failing case of the
second review from the input bench deck run by ngspice outside signoff.

2 First review
==============

The first review covered headroom, range, stability, start-up and CI time.
Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Input devices held to gm/Id of at most 8 at every corner need an
       inversion coefficient near 17, and slow_hot then reaches only about
       4.8 MHz.
     - high
     - Inversion coefficient near 9 at 27 C only. Miller capacitance
       (2 x 0.65 pF) chosen for slow_hot, output quiescent current near
       300 uA for phase margin at fast_cold.
     - ``loop`` bench, rows ``ugb`` and ``phase_margin`` at every corner
   * - R2
     - A fold device at 60 uA refers its threshold mismatch to the input
       about 3.75 times, so small fold devices alone give about 4 mV of
       offset sigma.
     - high
     - Fold sinks of 6 x 76 um2 at 0.45 V overdrive, top mirror of
       6 x 48 um2 on the PMOS side.
     - ``offset`` bench, row ``offset_sigma`` (30 samples); the model's
       offset split is not built yet
   * - R3
     - With both current switches partly on, the two 1:3 mirrors form a
       positive loop of gain 9 an ap, and transitions closer than about
       0.3 V latch the input stage.
     - high
     - Transition centres at least 0.5 V apart at every corner and crossing.
     - ``input`` bench, rows ``switch_separation`` and ``switch_hysteresis``
       at every corner; crossing runs not built yet
   * - R4
     - A 1 mHz servo closes its own loop near 32 Hz, so v(out)/v(inp) reads
       about 60 dB on a good amplifier.
     - medium
     - Every loop figure is taken from v(out) / (v(inp) - v(inn)), gain read
       at 0.01 Hz.
     - ``tests/test_measure.py`` (known two-pole response)
   * - R5
     - A bottom signal mirror sized for offset puts its pole-zero pair near
       16 MHz and costs 15 to 18 degrees at the transition peak.
     - medium
     - Signal mirror on the PMOS side, bottom devices are plain sinks.
     - ``loop`` bench at fast_cold across the transition peaks
   * - R6
     - A disabled output is held at mid-supply by its load, inside the band,
       so a dead amplifier reads a start-up time near 0.
     - medium
     - Load returned to vss, time from the en 50 % point, run fails when the
       output never leaves the band.
     - ``startup`` bench; ``tests/test_measure.py`` (no response fails)
   * - R7
     - With enb alone, gp is pulled only to about vdd - 1.15 V and the output
       PMOS drives about 150 uA while disabled.
     - medium
     - en added to the fold; a PMOS gated by en pulls gp to vdd.
     - ``disabled`` bench, rows ``disabled_supply`` and ``disabled_leakage``
   * - R8
     - A 0.1 % band around the input level never closes when the follower is
       a few millivolts off.
     - medium
     - Band of 0.1 % of the step around the output's own final value, each
       edge timed from its own input edge.
     - ``tests/test_measure.py`` (first- and second-order responses)
   * - R9
     - A 1:3 mirror fault in the schematic alone does not reach the loop rows
       once the input stage is extracted.
     - medium
     - The fault patches the schematic and the layout script together.
     - planted faults, not built yet
   * - R10
     - A Miller capacitor at half area escapes once the clean margin exceeds
       about 63 degrees.
     - medium
     - Both Miller capacitors drawn with half their side.
     - planted faults, not built yet

3 Second review
===============

The second review read the plan and the specification again. Each case was
then checked with the shortest simulation that shows it, and its outcome is
given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One nb line feeds both the N tail (0.12 V overdrive) and the fold sinks
       (0.4 V). Set for the tail it triples the sink transconductance and the
       fold's offset. Set for the sinks it was expected to move the low
       transition up by 0.28 V. The input bench with the tail on a 0.45 V
       line moved it by 10 mV only, because swn sets the transition, but the
       tail then leaves saturation and the slow_hot transconductance ratio
       rose from 1.24 to 1.29.
     - high
     - A separate fold sink line nf from its own 10 uA diode at 0.45 V
       overdrive. nb keeps the tail at 0.12 V.
     - rows ``switch_separation`` (0.75 V at slow_cold), ``ugb_ratio`` and
       ``offset_sigma``
   * - S2
     - The binding loop rows are never run on the extracted input stage, so
       the layout's capacitance on tail, mirror and folding nodes is missed.
     - high
     - The loop bench will simulate the extracted casrail_input with the
       other blocks as schematic, at every corner, and fail when that netlist
       is missing or older than the layout.
     - drawn input stage, not built yet (pending ``loop_extracted``)
   * - S3
     - Step and start-up time settling around the output's own final value
       and never compare it with the input, so an output stuck at a wrong
       voltage passes.
     - high
     - Both measurements fail unless every final output is within 5 mV of
       the input, and step fails when the output never left the band.
     - rows ``function`` and ``startup``; ``tests/test_measure.py``
