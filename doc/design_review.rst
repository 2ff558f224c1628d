.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings of the Casrail plan
.. ----------------------------------------------------------------------------

=======================
Casrail design review
=======================

1 Scope
=======

The plan of Casrail was reviewed twice before and during the first transistor
cut, again with the first cut and the plan for the drawn input stage, and
again with the landed amplifier and the plan for the drawn summing, output
and bias stages and the offset trim, and again with the trim landing and
the plan for the drawn trim blocks and the assembled cell.
Each finding below is a failing case worked through by hand or by a short
simulation, with its severity, the fix taken and the test or run that covers
it. Every test and run named there exists and runs in CI unless the row
says otherwise. A figure in a failing case comes from a hand calculation or
from a run of the schematic of the version that was reviewed, and those of
the second review from the input bench deck run by ngspice outside signoff.
A figure in the covered-by column is from the last sign-off run (``make
test``), with all four blocks extracted, unless the row names its own run.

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
     - ``offset`` bench, row ``offset_sigma`` (30 samples, 1.76 mV); the
       model bench splits its 1.84 mV by group at typ, and the fold mirror
       gives 1.49 mV of it
   * - R3
     - With both current switches partly on, the two 1:3 mirrors form a
       positive loop of gain 9 an ap, and transitions closer than about
       0.3 V latch the input stage.
     - high
     - Transition centres at least 0.5 V apart at every corner and crossing.
     - ``input`` bench, rows ``switch_separation`` and ``switch_hysteresis``
       at every corner; ``make crossings`` (input bench at six crossings)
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
     - The fault patches the schematic and the layout script together. It
       leaves the NMOS mirror xmn with one output unit, the rest drawn as
       dummies, because that fails the ratio more clearly than the PMOS
       mirror (1.659 against 1.526 at typ, extracted).
     - fault ``mirror_one_to_one`` in ``signoff/casrail_input.toml``, row
       ``gm_ratio`` of the block bench: 1.70 to 1.81 over the five corners
       against 1.16 to 1.22 without the patch (fault run of ``make test``,
       extracted). Fault ``mirror_one_to_one_model``, row
       ``model_ugb_ratio``: the model predicts 1.60 to 1.70 from the patched
       stage's block simulations (fault run of ``make test``). The fault was
       moved from the loop rows to the block bench for CI time (N6).
   * - R10
     - A Miller capacitor at half area escapes once the clean margin exceeds
       about 63 degrees.
     - medium
     - Both Miller capacitors drawn with half their side. The fault is
       judged on the stability bench, the shortest bench that catches it.
     - fault ``miller_half_side``, row ``stability``: largest overshoot
       62.9 % (slow_hot) against at most 7.8 % without the patch, with all
       four blocks extracted (fault run of ``make test``). The patch changes
       the schematic and the output stage's layout script together, so LVS
       still matches.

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
     - rows ``switch_separation`` (0.77 V at slow_cold), ``ugb_ratio`` and
       ``offset_sigma``
   * - S2
     - The binding loop rows are never run on the extracted input stage, so
       the layout's capacitance on tail, mirror and folding nodes is missed.
     - high
     - The loop bench will simulate the extracted casrail_input with the
       other blocks as schematic, at every corner, and fail when that netlist
       is missing or older than the layout.
     - every bench of ``signoff/casrail.toml`` on the extracted stage (the
       ``extracted`` key), which signoff builds from the layout
   * - S3
     - Step and start-up time settling around the output's own final value
       and never compare it with the input, so an output stuck at a wrong
       voltage passes.
     - high
     - Both measurements fail unless every final output is within 5 mV of
       the input, and step fails when the output never left the band.
     - rows ``function`` and ``startup``; ``tests/test_measure.py``

4 Review of the first cut
=========================

The first transistor cut was read as netlists and waveforms, with short runs
at the crossings and on more mismatch seeds. Its findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ff, 3.0 V, 105 C the DC gain is 65.1 dB, with 41 of 61 common-mode
       points below 75 dB. None of the four corners was fast and hot.
     - high
     - Fifth corner fast_hot (ff, 3.0 V, 105 C, passives bcs) in the locked
       limits. The fold's sinks, top mirror and cascodes were resized for
       headroom there (Casrail design notes, section 14).
     - row ``dc_gain`` at fast_hot; crossing runs (Casrail crossings)
   * - R12
     - The bandwidth ratio is 1.285 at fast_cold against 1.3, and extraction,
       the ptail well and the fifth corner each take part of the margin.
     - medium
     - Current switches and their replicas in strong inversion (2 um by 3 um
       and 4 um by 3 um), which spreads each hand-over and lowers the
       common-mode part of the transition peaks (Casrail design notes,
       section 8).
     - row ``ugb_ratio`` at five corners, extracted
   * - R13
     - Offset sigma is 2.88 mV on the CI seed, and 1.92 and 2.18 mV on two
       other seeds, so the CI seed sits high in a wide spread.
     - medium
     - Longer and wider fold sinks, and a top mirror of the same area at
       higher W/L (Casrail design notes, section 16).
     - row ``offset_sigma``; runs with ``--seed 2`` and ``--seed 3`` in the
       design notes
   * - R14
     - After en rises the follower output overshoots to about 2.3 V before it
       settles at 1.65 V.
     - low
     - A clamp on lb holds the left branch near its operating point until
       nf has settled (Casrail design notes, section 17).
     - ``startup`` bench, which prints the overshoot at every corner (17 mV
       to 38 mV); design notes; Casrail datasheet, section 8
   * - R15
     - The input bench reads device probes, which the extracted netlist
       renumbers, so its rows fail on the drawn stage.
     - high
     - The bench meters the four drain nets between casrail_input and
       casrail_fold with 0 V sources, and the transitions are taken from the
       pair currents.
     - ``input`` bench on the extracted stage; ``tests/test_measure.py``

5 Review of the layout and model plan
=====================================

The layout and model plan was read with the first cut's netlists and
benches and short runs of its schematic. Its first finding was R15. The
others are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The loop bench drives inp alone, so half of its drive is common mode,
       which adds 6 to 8 % to the transition peaks. A model whose
       transconductance is the differential drain current alone is that much
       low at the peaks.
     - high
     - The model's block simulation drives the input stage as the loop
       bench does and keeps the common-mode share of the drain currents at
       every frequency. The loop bench keeps its drive.
     - row ``model_agreement`` at every corner. With the share the model is
       1.3 % to 2.7 % low at the peaks of fast_cold and fast_hot, and 4.6 %
       to 5.9 % low without it, less than the 6 to 8 % of the case (model
       runs of ``signoff sim``)
   * - L2
     - Magic's extraction gives a well no junction capacitance, and the
       ptail well carries 50 to 90 fF to the substrate, which moves the
       fast_cold ratio by about 0.008.
     - medium
     - The signed-off netlist is Magic's extraction with the ptail well's
       junction capacitance added from the drawn area and perimeter
       (``scripts/well_cap.py``), at zero bias.
     - loop rows on that netlist; ``tests/test_well_cap.py``
   * - L3
     - Dummies with only the gate on a rail stay in LVS as extra devices,
       and tied whole to vdd inside the ptail well they forward-bias it.
     - medium
     - Every dummy has gate, source, drain and bulk on the net of its own
       well.
     - LVS of casrail_input; ``input`` bench at slow_hot

6 Review of the drawing and trim plan
=====================================

The plan for the drawn summing, output and bias stages and for the offset
trim was read with the specification, the lock and the landed amplifier,
and three short runs were made: a follower at fast_cold and at slow_hot with
an ideal trim current and a resistor for the series gate, and single hv
devices at ss, -40 C and 3.6 V. N6 to N8 come from the review of the landed
amplifier, and N9 and N10 were found afterwards by working the readout and
the gates through normal use and mode changes. The rows of N1 to N5, N9 and
N10 are those of the trim and calibration blocks, from the sign-off run of
``.ci/run`` with the four amplifier blocks extracted and the trim blocks as
schematic. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - An ideal 0.5 uA full scale moves the offset by 4.9 mV at fast_cold
       and 6.7 mV at slow_hot, against a trim range of 7 mV.
     - high
     - Full scale of about 0.8 uA sized at fast_cold, with six magnitude
       bits, so the step is 0.12 mV to 0.19 mV.
     - rows ``trim_range`` (at least 8.6 mV, fast_cold) and ``trim_step``
       (at most 0.15 mV, fast_hot) at every corner, trim bench
   * - N2
     - The trim current follows the constant bias current while the input
       transconductance falls 15 % to 105 C and rises 22 % to -40 C, so a
       code found at 27 C is off by 0.6 mV to 1.3 mV at the ends for a
       sample at 2.3 sigma.
     - high
     - The DAC stays on pb, and the drift row is set at 1.5 mV from this
       analysis. A reference that tracks the transconductance is left as a
       later improvement.
     - row ``trimmed_drift``, 30 samples at -40 C and 105 C with the 27 C
       code (at most 0.393 mV), trim_search bench
   * - N3
     - A resistor between the inn pin and the pair gates sits inside a
       follower's loop but outside the loop bench, which drives the pins.
       30 kOhm gives 53.0 deg at fast_cold.
     - high
     - The series gate is sized for at most 3 kOhm at every common-mode
       level and corner.
     - row ``follower_phase_margin`` at 0.3 V, mid-supply and vdd - 0.3 V
       (at least 60.4 deg, fast_hot), and ``cal_gate_resistance`` (at
       most 1.61 kOhm, slow_hot), follower_margin bench
   * - N4
     - A successive approximation leaves up to one step of residual of one
       sign, and a readout inverter on vddd adds about 0.1 mV. A step row on
       nominal devices cannot find a non-monotonic ladder.
     - medium
     - A half-step unit during the search, the first readout inverter on
       vdd, and units sized for a current sigma of about 2.5 %, with the
       step row also run on 30 mismatch samples.
     - rows ``trimmed_offset`` (at most 0.0669 mV at typ and
       0.0648 mV at fast_cold, 30 samples each), ``trim_step_mismatch``
       (at most 0.177 mV) and ``trim_monotonic_mismatch`` (at least
       0.106 mV), 30 samples at typ
   * - N5
     - With vddd absent or rising after vdd, no level shifter pulls down, so
       the code and cal power up in any state.
     - medium
     - Every shifted bit and cal are held low by a vdd-domain signal that an
       hv NMOS gated by vddd pulls down against a weak pull-up.
     - row ``vddd_absent`` (at most 0.023 mV, fast_cold), vddd_absent
       bench, and ``trim_hold`` of the trim_dac bench
   * - N6
     - Both mirror faults reran long benches at every corner. A clean-clone
       CI run took 30 min of wall time and 162 min of CPU time, 53 min of it
       in the two faults, before three more configurations were added.
     - medium
     - The 1:1 mirror fault fails ``gm_ratio`` of casrail_input, the block
       bench. The model's predicted ratio came from the model_blocks bench,
       which ran the block simulations alone, and the model bench kept the
       loop sweep and the agreement row; since commit 8968c31 one model bench
       runs the block simulations once a corner and prints both (design
       note 48).
     - wall and CPU time of the last CI run, in the README (``.ci/run`` on a clean clone on 8 cores, 30.8 min of wall time and 196 min of CPU time, with the trim rows)
   * - N7
     - The plan asked for the four drain nets of the input stage within
       5 % of each other, although the N and P drains meet different fold
       nodes, so 6.1 % stood as a pending row with nothing wrong.
     - low
     - Each pair's two drains match within 1 % of their wiring capacitance.
     - ``make extract``, ``scripts/drain_match.py`` on the input and summing
       stages (0.04 % and 0.07 % in the input stage, 0.11 % and 0.02 % in
       the summing stage); ``tests/test_drain_match.py``
   * - N8
     - The datasheet gave no supply rejection and no output short-circuit
       current, and the output stage's metal is to be sized from the latter.
     - low
     - The swing bench measures both at every corner, and the output rails
       are sized for the short-circuit current at 105 C.
     - ``swing`` bench, every corner (supply rejection 76 dB to 102 dB at DC and 65 dB to 67 dB at 10 kHz, short-circuit current 18 mA to 62 mA); Casrail datasheet, section 8
   * - N9
     - The readout inverter on vdd has its input on out, which rests near
       mid-supply, so it conducts from rail to rail in normal use.
     - high
     - The readout is powered only while cal and en are both high, and
       calout is held low otherwise while vdd is present.
     - rows ``supply_current`` (628.5 uA at typ) and
       ``disabled_supply`` (at most 0.011 uA, fast_hot) with the trim
       blocks in, and ``calout_idle`` (at most 2.7e-08 V)
   * - N10
     - The series and shunt gates can conduct together while cal changes,
       and a half-step unit added to the magnitude would leave 0.5 to 1.5
       steps of residual.
     - medium
     - The gates break before they make, and the half-step unit takes half a
       step off the magnitude during the search only.
     - ``cal_recovery`` bench, the peak current into inp at each edge of
       cal (rows ``cal_edge_current`` and ``cal_edge_current_fall``, at most
       7.62 uA and 79.4 uA) and the recovery (at most 0.314 us),
       and ``trimmed_offset`` over 30 samples


7 Review of the trim landing and of the assembly plan
=====================================================

The trim landing was read as netlists and run logs, and ``.ci/run`` was
repeated on a clean clone with an empty HOME (T1 to T5). The plan for
operating points that always solve, for the drawn trim and calibration
blocks and for the assembled cell was then read with the specification and
the lock, and cases were worked by hand (A1 to A8). A1, A2 and A5 belong to
the assembled cell, which is not built yet, and stand open with it. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With the trim and calibration blocks in, every operating point needed
       gmin stepping, five benches needed the transient fallback, and 13 of
       30 input samples at slow_cold and the trim_dac bench at fast_cold
       found no point.
     - high
     - The cause was found first (design note 38): the trim detector's
       pull-up from pb, latches cut by vddd alone and readout nodes between
       two off devices, and gmin steps that the PSP devices cannot follow.
       The circuits were mended (note 39), and the sign-off options carry
       itl2=200 and gminfactor=1.5. The trim block's hold detector pulls up
       from vdd without its diode, and the trim, trim_dac, trim_search and
       model benches reach their points above -40 C by temperature sweeps
       from a solved point (note 47).
     - ``latch_state`` bench and rows ``latch_states`` and
       ``latch_states_solved`` at every corner; the clean-clone run of
       ``.ci/run`` of 6d213b0, in which vddd_absent at slow_cold and
       fast_cold are the two runs still noted for the fallback, against 13
       in the run of 0c67760 (design notes 47 and 48, signoff/pending)
   * - T2
     - The clean-clone CI took 45 min 37 s of wall time and 293 min of CPU
       time on 8 cores.
     - high
     - Operating points from scratch were replaced by DC sweeps in the loop,
       input and disabled benches, the mended operating points take fewer
       iterations, and the block configurations run beside the main one.
       Sweeps over trim codes were tried and dropped (design note 46). KLU
       with no initial Newton attempt in the benches of the enabled
       amplifier, the supply read from its source, one model bench with one
       stage sweep and common-mode runs at every fourth loop point followed
       (design note 48).
     - README, section 5, and design notes 48 and 49: the clean-clone run
       of ``.ci/run`` of 6d213b0 took 24.3 min of wall time and 140.2 min
       of CPU time on 8 cores, and those of 98c11f0 and 6d0cb49, with the
       same benches, 31.9 min and 187.9 min and 30.7 min and 182.4 min, over
       both limits (open, pending row ci_time)
   * - T3
     - switch_separation_mismatch had lost its typ corner to save time.
     - medium
     - The row runs at typ and slow_cold again.
     - ``switch_separation_mismatch``, 60 samples
   * - T4
     - The calculated wait of about 0.4 ms a trial omits the output leaving
       the rail, so a search can end one code from the nearest.
     - medium
     - The datasheet (11.2) calls it too short.
     - open, with the calibration logic
   * - T5
     - With the mid-supply code the residual offset at 0.3 V and vdd - 0.3 V
       of common mode spans about -1.9 mV to 1.9 mV, ten times the trimmed
       offset.
     - medium
     - None now. A trim of each pair is a later mode.
     - residual figures of ``trim_search``, printed with no row
   * - A1
     - A behavioural view with fixed poles shows about 60 deg at 50 pF,
       where the transistors fall to about 33 deg.
     - medium
     - Two-stage macromodel with a load-dependent output pole.
     - open, with the assembled cell's views
   * - A2
     - Supply straps on Metal5 join or break around the Miller capacitors.
     - medium
     - Straps on TopMetal2 with via stacks outside the capacitors.
     - open, with the assembled cell
   * - A3
     - An extraction cannot see a gradient across the DAC array, nor a
       folding-node imbalance that moves no DC current.
     - medium
     - A script reads each unit's position from the drawn DAC and prints
       each bit's centroid distance and the midscale step error under a
       1 % gradient. The folding pairs are matched on the extraction.
     - rows ``dac_centroid`` (0 um for every bit) and
       ``dac_midscale_gradient`` (0 steps) of the trim block's
       configuration; ``make extract``, dp_p against dp_m in the trim block
       (0.443 fF each); the assembled cell's match is open with it
   * - A4
     - The follower's 60.4 deg minus 1 deg for assembly and 2 deg for the
       drawn gate would leave 57.4 deg, under the 58 deg target.
     - medium
     - Assembly takes at most 1 deg, and the drawn gate with all of inm's
       routing at most 1.4 deg more.
     - ``follower_phase_margin`` of the calibration block's configuration,
       extracted, at every corner: at most 0.09 deg from the schematic,
       61.0 deg worst (fast_hot); the assembled cell is open
   * - A5
     - Once the wire loads between blocks leave the top level, a block's own
       bench would simulate the others without them.
     - low
     - The block benches keep the loads from a netlist that only they use.
     - open, with the assembled cell; until then ip/casrail.spice keeps the
       loads between blocks
   * - A6
     - The drift estimate used 15 % where 18 % is right.
     - low
     - The plan was restated, and the row stays at 1.5 mV.
     - ``trimmed_drift``, 30 samples
   * - A7
     - With en low and vddd absent both vddd detectors' pull-ups and
       pull-downs were off, so hold and every latch rested on leakage.
     - low
     - The detectors' pull-down is gated by en, the pull-up is always on,
       and hold rests high with no current while en is low (design note 39).
       The trim block's pull-up now has its source on vdd without a diode, so
       hold is held by a conducting channel; the calibration block keeps its
       diode, because without it the disabled amplifier at slow_cold found no
       operating point (design note 47).
     - ``latch_state`` bench at en low with vddd at 0 V, every corner;
       ``disabled_supply`` and ``trim_disabled_supply``
   * - A8
     - The DAC node carries six bit switches and the array's wiring, the
       half-step node one switch.
     - low
     - Five off dummy switches and matched tracks on the half-step node.
     - ``make extract``, dp_p against dp_m in the drawn trim block, 0.000 %;
       the dac and half tracks 18.51 fF and 17.72 fF (design note 43)
