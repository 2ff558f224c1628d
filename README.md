# Casrail

Casrail is a rail-to-rail input, class-AB output operational amplifier on IHP SG13G2. It buffers the ADC input of a general-purpose microcontroller and drives an output pin, alone or as a programmable-gain stage. Its input stage holds the total transconductance nearly constant across the common-mode range with two current switches and two 1:3 mirrors, so one Miller network compensates every region and the unity-gain bandwidth moves by at most 1.3 to 1 from 0 V to the supply.

The amplifier is hand-written SPICE using only the kit's sg13_hv_nmos, sg13_hv_pmos, rsil and cap_cmim. It runs from 3.0 V to 3.6 V over -40 C to 105 C and takes a 10 uA bias current from its user. A 7-bit sign-magnitude offset trim with a calibration mode is driven from the microcontroller's 1.2 V core.

## 1 Block diagram

The signal path runs left to right, and the bias block feeds every other block.

```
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
```

The trim and calibration blocks sit beside the signal path. The trim DAC
injects its current into the folding nodes, and the calibration gates sit
between the inn pin and the pairs' inverting gates (inm).

```
 trim6..trim0, cal -->+------------------+  dp_p dp_m, trim current
 vddd --------------->| casrail_trim     |--------------------------> casrail_fold
 pb, en ------------->| DAC, shifters    |
                      +------------------+
 inn ---------------->+------------------+  inm, the pairs' inverting gates
 inp, out, cal, en -->| casrail_cal      |--------------------------> casrail_input
 calout <-------------| gates, readout   |
                      +------------------+
```

## 2 Results

The [Casrail datasheet](doc/datasheet.rst) gives every row of the specification and of the project with its netlist and run, the figures that no row bounds (common-mode and supply rejection, output short-circuit current, slew rate, supply current and offset at every corner, start-up overshoot) and the curves. The short table below gives the rows of the specification from the sign-off run of the five corners (`.ci/run` of commit 6d213b0 on a clean clone, 2026-12-26), with the trim and calibration blocks in the amplifier, the code at 0 and cal low. Every bench simulates all six blocks extracted: Magic's extraction of each drawn block, with the junctions of the wells on signal nets added (the ptail well of the input stage, the lt, gp and lb wells of the summing stage and the z2 and z4 wells of the bias block); only the wire loads between blocks are still estimated, at 15 fF a net. The typ column is the typical corner (3.3 V, 27 C), and the worst column is the worst of the five corners, with its corner.

| Row | Limit | typ | Worst over corners |
|-----|-------|-----|--------------------|
| Unity-gain bandwidth ratio over common mode | at most 1.3 | 1.196 | 1.229 (fast_cold) |
| Phase margin, every common mode | at least 55 deg | 65.8 deg | 61.9 deg (fast_cold) |
| Unity-gain bandwidth, worst common mode | at least 5 MHz | 8.26 MHz | 6.34 MHz (slow_hot) |
| DC open-loop gain, every common mode | at least 75 dB | 92.2 dB | 80.7 dB (fast_hot) |
| Input offset sigma, 30 samples | at most 3 mV | 2.15 mV | typ only |
| Follower swing from the low rail, 10 kOhm | at most 0.2 V | 3.1 mV | 4.4 mV (slow_hot) |
| Follower swing from the high rail, 10 kOhm | at most 0.2 V | 5.8 mV | 8.2 mV (slow_hot) |
| Supply current, mid-supply, load included | at most 700 uA | 629 uA | typ only |
| Follower tracking error, 0.2 V to vdd - 0.2 V | at most 5 mV | 0.055 mV | typ only |
| Step settling to 0.1 %, each edge | at most 1 us | 0.18 us | 0.19 us (slow_hot) |
| Overshoot of 100 mV steps | at most 25 % | 3.7 % | 8.2 % (fast_hot) |
| Start-up from enable | at most 10 us | 2.51 us | 2.56 us (slow_hot) |
| Model bandwidth against the transistors, largest difference (model) | at most 10 % | 4.52 % | 6.52 % (slow_cold) |
| Stretch: bandwidth ratio | at most 1.15 | 1.196 | 1.229 (fast_cold), unmet |
| Stretch: systematic offset shift | at most 1 mV | 0.09 mV | typ only |

Every loop figure above is extracted in the full sense, with every block in its run extracted. The plan's margins for the drawn amplifier were a bandwidth ratio of 1.25, a phase margin of 60 deg, a bandwidth of 6 MHz, a DC gain of 78 dB and an offset sigma of 2.5 mV, and all are met. The offset sigma is 2.15 mV on the seed of CI, 1.73 mV with `--seed 2` and 1.48 mV with `--seed 3` (`signoff sim` of the offset bench, with the trim and calibration blocks as schematic, an earlier run). Drawing the trim and calibration blocks moved no loop row by more than its last digit. The project's own rows, which hold the switch separation, the hysteresis of the input stage, the disabled state, the latch states, the trim and each drawn block alone, are all met (datasheet, section 11). Every operating point of the run converged without ngspice's transient fallback except in 2 of its runs, which signoff notes: vddd_absent at slow_cold and fast_cold, at its point with vddd at 0 V, where the calibration block's vddd detector still rests on a diode that carries no current. Their row is met, but a figure from such a point is not trusted, so the runs stand in signoff/pending. The run of 0c67760 had 13 such runs. Since then the trim block's hold detector pulls up from vdd without a diode, the trim, trim_dac, trim_search and model benches reach their points above -40 C by temperature sweeps from a solved point (design note 47), and the input and follower_margin benches take gmin steps of a factor 2 (design note 48). signoff reports those runs as notes, not failures. In that run all seven configurations ended in SIGNOFF PASS.

Outside CI, `make crossings` ran the input, startup, loop, swing, trim_dac, follower_margin and latch_state benches at six crossings of the specified ranges (slow and cold at 3.6 V, fast and hot at 3.6 V, and slow or fast transistors with the opposite passives), with all six blocks extracted (doc/crossings.rst, run of commit 6d213b0 on 2026-12-26, 8.0 min of wall time and 41.6 min of CPU time). Every binding row measured there was met, the worst being a bandwidth ratio of 1.222 (ff_wcs_cold), a DC gain of 80.7 dB (ff_wcs_hot) and a follower phase margin of 57.5 deg (ss_bcs_hot), and every project row was measured and met. Two benches still needed ngspice's transient fallback at one crossing each: latch_state at ff_hot_3v6 for one start of its state with en high and every pin high, where the DAC carries its full-scale code at 105 C, and the disabled amplifier at the start of the startup bench at ss_cold_3v6. The run of design note 45 needed it in four benches at ten runs. Those runs are listed in signoff/pending.

The Python model in `model/` takes its parameters from block simulations at each corner (the input stage driven as the loop bench drives it, and the summing and output stages fed with its pair currents). Its bandwidth across the common mode lies within 6.6 % of the transistors' at every corner (6.52 % at slow_cold), and it predicts a bandwidth ratio of 1.134 to 1.206 against the transistors' 1.164 to 1.229. It also gives an offset sigma of 1.84 mV at typ, the gain error of a non-inverting gain of 4, and the input noise from ngspice .noise (model bench of the same run, datasheet section 9).

The unity-gain bandwidth and phase margin across the common mode are plotted below for the five corners, from the same run.

![Loop across the common mode](doc/loop_vs_vcm.png)

The two current switches hand the tail current from one pair to the other at two transitions, which stay apart at every corner. The pair currents are metered at the drain ports of the extracted stage.

![Pair currents](doc/pair_currents.png)

### Offset trim

A 7-bit sign-magnitude trim (trim6 the sign, trim5 to trim0 the magnitude) injects up to about 0.8 uA into one of the two folding nodes, and a calibration mode (cal) opens the loop and returns the sign of the amplified offset on calout, so the calibration logic of the microcontroller finds the code by successive approximation with a half-step unit that rounds to the nearest code when every trial has settled. Every row above is run with the code at 0 and cal low, so every offset above is untrimmed. The table below gives the trim rows of the project from the same run, with all six blocks extracted.

| Row | Limit | typ | Worst |
|-----|-------|-----|-------|
| `trim_range`, offset move from code 0 to full scale, each sign, signed | at least 7 mV | 9.28 mV | 8.60 mV (fast_cold) |
| `trim_step`, largest step between neighbouring codes | at most 0.25 mV | 0.148 mV | 0.150 mV (fast_hot) |
| `trim_monotonic`, smallest step, every step of the same sign | above 0 mV | 0.147 mV | 0.136 mV (fast_cold) |
| `trim_step_mismatch`, largest step, 30 samples | at most 0.25 mV | 0.182 mV | typ only |
| `trim_monotonic_mismatch`, smallest step, 30 samples | above 0 mV | 0.114 mV | typ only |
| `trim_additivity`, code -63 against the sum of its bits | at most 0.025 mV | 0.00333 mV | 0.00333 mV (typ) |
| `trim_leakage`, DAC output at code 0 | at most 1 nA | 4.7e-05 nA | 0.014 nA (fast_hot) |
| `trim_half_step`, half-step unit over one step | 0.4 to 0.6 | 0.495 | 0.494 to 0.497 |
| `trim_hold`, DAC output with vddd at 0 V | at most 1 nA | 4.7e-05 nA | 0.014 nA (fast_hot) |
| `trim_disabled_supply`, trim block vdd current, en low | at most 10 nA | 0.26 nA | 1.47 nA (fast_hot) |
| `trimmed_offset`, follower offset after the search, one operating point a trial, 30 samples at typ and at fast_cold | at most 0.2 mV | 0.0727 mV | 0.0727 mV (typ) |
| `trimmed_drift`, offset at -40 C and 105 C with the 27 C code, 30 samples | at most 1.5 mV | 0.463 mV | typ only |
| `latch_states`, largest difference of two solutions from either latch state, six pin states | at most 1 mV | 0.0010 mV | 0.028 mV (fast_hot) |
| `latch_states_solved`, pin states with both solutions found | at least 6 | 6 | 6 |
| `follower_phase_margin`, follower broken at the inn pin, 0.3 V, vdd / 2, vdd - 0.3 V | at least 55 deg | 64.2 deg | 60.4 deg (fast_hot) |
| `cal_gate_resistance`, series gate, 0 V to vdd | at most 3 kOhm | 0.97 kOhm | 1.52 kOhm (slow_hot) |
| `vddd_absent`, offset move with vddd at 0 V and rising 10 us after vdd | at most 0.1 mV | 0.00127 mV | 0.043 mV (fast_cold, a fallback point) |
| `cal_recovery`, cal falling to within 1 mV | at most 5 us | 0.252 us | 0.336 us (slow_hot) |
| `cal_edge_current`, peak current into inp as cal rises | at most 150 uA | 5.01 uA | 7.31 uA (fast_cold) |
| `cal_edge_current_fall`, the same as cal falls | at most 150 uA | 45.8 uA | 66.9 uA (fast_cold) |
| `calout_idle`, calout while cal is low | at most 0.1 V | 1.2e-10 V | 1.3e-08 V (fast_hot) |

With the mid-supply code, the residual offset at 0.3 V and at vdd - 0.3 V of common mode lies between -1.88 mV and 1.95 mV over the 30 samples (no row), and the codes found lie between -28 and 40. The DAC's output at code 0 is 0.014 nA at fast_hot. The datasheet, section 11, gives the pins, the code format, the calibration sequence and what sets its wait, the trim transfer and the offsets before and after trim, and the model's trim figures.

![Offset before and after trim](doc/trim_offsets.png)

## 3 Drawn blocks

Each block is drawn by its own Magic Tcl script in `layout/` from the kit's device generators, and the six scripts share the unit, via and label procedures of `layout/casrail_units.tcl`. The level shifter is drawn once by `layout/casrail_shift.tcl` and placed by the trim and calibration blocks. Each block has a configuration of its own with DRC, LVS, its area and one row on the block alone, whose bench simulates that block extracted and the others as schematic. The runs of `.ci/run` of commit 0c67760 give the figures below.

| Block | Size | Area | DRC, LVS | Own row (worst corner) |
|-------|------|------|----------|------------------------|
| casrail_input | 44.7 um by 67.3 um | 3007 um2 | no violation, match | transconductance ratio 1.219 (slow_cold), at most 1.3 |
| casrail_fold | 333.4 um by 112.0 um | 37494 um2 | no violation, match | phase margin at mid-supply 62.0 deg (fast_cold), at least 55 deg |
| casrail_output | 101.0 um by 30.0 um | 3033 um2 | no violation, match | phase margin at mid-supply 62.2 deg (fast_cold), at least 55 deg |
| casrail_bias | 44.0 um by 153.1 um | 6741 um2 | no violation, match | bias lines within 2 % 3.26 us after enable (slow_hot), at most 5 us |
| casrail_trim | 186.3 um by 97.1 um | 18085 um2 | no violation, match | smallest trim step 0.136 mV (fast_cold), every step of the trim's sign; every bit's centroid 0 um from the array's centre and a midscale error of 0 steps under a 1 % gradient |
| casrail_cal | 134.5 um by 16.0 um | 2189 um2 | no violation, match | follower phase margin 61.0 deg (fast_hot), at least 55 deg; series gate 1.52 kOhm (slow_hot), at most 3 kOhm |

The input stage has both pairs as cross-quads, the 1:3 mirrors as common-centroid rows of half units and the P pair with the high switch in an n-well of its own on ptail. The summing stage places its sinks and top mirror as two rows of six in A B B A A B over B A A B B A, splits each cascode in two as A B B A, and gives the floating source, the class-AB PMOS and the start-up clamp wells of their own. The output stage has one row of each output device with out on a Metal2 and Metal3 bus between the rows, and its out, vdd and vss wires are sized for the 46.3 mA short-circuit current at ff, 3.6 V and 105 C at the DC current-density limits of the SG13G2 Process Specification, section 2.15. The bias block has its references at the centres of the tail rows and draws every replica unit with the size and orientation of the device it copies. Every row ends in a dummy tied whole to its well's net.

`make extract` also checks that the two drains of each pair match within 1 % of their wiring capacitance: 0.04 % and 0.07 % in the input stage and 0.11 % and 0.02 % on the same nets of the summing stage. The project's own rule script finds no LU.b or wide-metal spacing violation in any of the four layouts. Four planted faults are caught in the fault runs of `make test`, each a patch in tests/faults/ that signoff applies to a copy of the project. One N pair unit of the input stage on the other input fails its LVS. The 1:3 NMOS mirror drawn 1:1 in the schematic and the layout script together fails the input stage's transconductance ratio (1.70 to 1.81 over the corners, block bench, extracted) and the model's predicted ratio (1.60 to 1.70, model). Both Miller capacitors drawn with half their side in the schematic and the layout script fail the overshoot row (64.9 % at slow_hot, extracted). The sign bit's level-shifter outputs exchanged in the trim block's schematic and layout script together make the signed trim range -9.29 mV at typ (`signoff sim` of the trim bench on a patched copy, extracted). In the CI run of 0c67760 that fault patched the schematic alone, which no longer reaches the drawn block, so it was not caught and that run failed; the patch now edits both files, and in the clean-clone runs of e25a48c and 6d213b0 it failed `trim_range` at every corner (-9.45 mV at fast_hot), so signoff's fault check passed. In the trim block the 63 DAC units stand on a 7 by 9 grid inside a ring of dummies, bit 0 at the centre and each other bit in point-symmetric pairs, and `scripts/dac_centroid.py` reads each unit's position and bit from the drawn GDS. `make extract` finds dp_p and dp_m of the trim block at 0.443 fF each. The calibration block puts its series and shunt gates at the edge that faces the input stage, and its drawn gate with inm's routing moves the follower's phase margin by at most 0.09 deg against the schematic. The level shifter is one drawn cell, placed eight times in the trim block and once in the calibration block.

![Input stage layout](doc/casrail_input_layout.png)

![Summing stage layout](doc/casrail_fold_layout.png)

![Output stage layout](doc/casrail_output_layout.png)

![Bias block layout](doc/casrail_bias_layout.png)

![Trim block layout](doc/casrail_trim_layout.png)

![Calibration block layout](doc/casrail_cal_layout.png)

## 4 Pins

The top cell `casrail` in `ip/casrail.spice` has the pins below, in this order.

| Pin   | Direction | Description |
|-------|-----------|-------------|
| inp   | in        | non-inverting input, 0 V to vdd |
| inn   | in        | inverting input, 0 V to vdd |
| out   | out       | output, class AB, high impedance while disabled |
| en    | in        | static enable, active high, vdd logic level |
| ibias | in        | 10 uA reference current flowing into the pin |
| vdd   | supply    | 3.0 V to 3.6 V |
| vss   | supply    | ground |
| vddd  | supply    | core supply of the trim interface, 1.08 V to 1.32 V |
| cal   | in        | calibration mode, active high, vddd level |
| trim6 to trim0 | in | offset trim code, sign in trim6 and magnitude in trim5 to trim0, vddd level |
| calout | out      | sign of the amplified offset during calibration, vddd level, low otherwise while vdd is present, and high while vdd is at 0 V and vddd is present |

While en is low every bias line is clamped to its rail, the ibias current is sunk to vss, both output devices are off and only leakage flows. The trim and calibration blocks then draw nothing from vdd, and while vddd is absent every shifted code bit and cal are held low, so the amplifier stays closed loop and untrimmed.

## 5 Use

The project needs ngspice, Magic with the kit's setup, Python 3 with numpy, scipy, pytest, matplotlib and klayout, and `signoff`, the sign-off command installed on the design machines. `signoff` runs every bench at every corner and judges each figure against the limits of the specification, and for each drawn block it also runs DRC, LVS and the extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet are listed in `signoff/pending`, and a run with open items ends in SIGNOFF OPEN.

The commands below cover daily work.

| Command | What it does |
|---------|--------------|
| `make sim` | runs every bench at the typical corner and prints the results table |
| `make layout` | draws the six blocks and the level shifter into build/layout/ |
| `make extract` | extracts them, adds the junctions of the wells on signal nets and checks the match of each pair's drains, giving the netlists that the benches simulate |
| `make rules` | measures LU.b and the wide-metal spacing rules on the seven layouts |
| `make test` | runs the tests, builds and checks the layouts, then the whole sign-off of the seven configurations as CI does, the six block configurations beside the main one |
| `make crossings` | runs each block's shortest bench at the crossings of the specified ranges and writes doc/crossings.rst |
| `make plots` | redraws the datasheet curves from the last sign-off run and the six layout plots, and fails naming any run file that is missing |
| `make stretch` | predicts with the model, from the last sign-off run, the bandwidth ratio of changed mirrors, pair inversion and switch transfer |

CI runs `.ci/run`, which installs the Python packages and calls `make test`, in which the six block configurations run beside the main one. The last run of `.ci/run` on a clean clone with an empty HOME, on 8 cores (commit 6d0cb49, 2026-12-26, under `/usr/bin/time -v`), took 30.7 minutes of wall time and 182.4 minutes of CPU time (10762.4 s of user and 183.3 s of system time), outside both the 30 minutes and the 180 minutes that CI is held to (signoff/pending, row ci_time); it exited 0, and all seven configurations ended in SIGNOFF PASS. The run of 98c11f0 before it took 31.9 minutes and 187.9 minutes, and the run of 6d213b0, in an earlier session, 24.3 minutes and 140.2 minutes (8261.0 s of user and 151.7 s of system time); the commits between them change only documents, so the same benches took 30 % to 34 % more CPU time in the later runs (design note 49). On a machine with 2 cores the CPU time of the run of 6d0cb49 would take at least 91 minutes, an estimate from the CPU time that was not run, inside CI's limit of 120 minutes. The run of 0c67760 had taken 60.3 minutes and 400.7 minutes; KLU with no initial Newton attempt in the benches of the enabled amplifier, fewer operating points from scratch and one model bench in place of two brought it down, with no corner, sample or row dropped (design note 48, which gives the share of every bench). The loop bench (about 15 % of the run time), the model bench (12 %), the trim search (11 %) and the bias block's start-up bench (6 %) take most of it, because every operating point from scratch needs gmin stepping.

## 6 Layout of the repository

| Folder | Contents |
|--------|----------|
| ip/ | one subcircuit per block and the top level, hand-written except the trim DAC's 63 unit sources, which scripts/trim_units.py types out between two marker lines |
| layout/ | the Magic Tcl scripts of the six drawn blocks and the level shifter, their shared unit procedures and the extraction configuration |
| benches/ | ngspice decks and the measurement script that turns their waveforms into figures |
| model/ | the Python model, its command bench and the block-simulation decks that it runs |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, outside CI |
| tests/ | tests of the scripts, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, crossing results and plots |
| scripts/ | the rule, well-capacitance, drain-match, DAC-centroid, crossing-table, plot and trim-unit scripts |

The design review, with the test or run that covers each finding, the design notes, which keep each failure met during design with its cause and fix, and the crossing results are in doc/.
