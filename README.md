# Casrail

Casrail is a rail-to-rail input, class-AB output operational amplifier on IHP SG13G2. It buffers the ADC input of a general-purpose microcontroller and drives an output pin, alone or as a programmable-gain stage. Its input stage holds the total transconductance nearly constant across the common-mode range with two current switches and two 1:3 mirrors, so one Miller network compensates every region and the unity-gain bandwidth moves by at most 1.3 to 1 from 0 V to the supply.

The amplifier is hand-written SPICE using only the kit's sg13_hv_nmos, sg13_hv_pmos, rsil and cap_cmim. It runs from 3.0 V to 3.6 V over -40 C to 105 C and takes a 10 uA bias current from its user.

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

## 2 Results

The [Casrail datasheet](doc/datasheet.rst) gives every row of the specification and of the project with its netlist and run, the figures that no row bounds (common-mode rejection, slew rate, supply current and offset at every corner, start-up overshoot) and the curves. The short table below gives the rows of the specification from the sign-off run of the five corners (`make test`, 2026-12-25). Every bench simulates the drawn input stage extracted, as the project's own netlist (Magic's extraction with the ptail well's junction capacitance added), and the bias, summing and output stages as schematic with estimated wire loads. The typ column is the typical corner (3.3 V, 27 C), and the worst column is the worst of the five corners, with its corner.

| Row | Limit | typ | Worst over corners |
|-----|-------|-----|--------------------|
| Unity-gain bandwidth ratio over common mode | at most 1.3 | 1.196 | 1.230 (fast_cold) |
| Phase margin, every common mode | at least 55 deg | 66.1 deg | 62.0 deg (fast_cold) |
| Unity-gain bandwidth, worst common mode | at least 5 MHz | 8.20 MHz | 6.32 MHz (slow_hot) |
| DC open-loop gain, every common mode | at least 75 dB | 91.5 dB | 80.5 dB (fast_hot) |
| Input offset sigma, 30 samples | at most 3 mV | 1.76 mV | typ only |
| Follower swing from the low rail, 10 kOhm | at most 0.2 V | 3.1 mV | 4.4 mV (slow_hot) |
| Follower swing from the high rail, 10 kOhm | at most 0.2 V | 5.8 mV | 8.2 mV (slow_hot) |
| Supply current, mid-supply, load included | at most 700 uA | 628 uA | typ only |
| Follower tracking error, 0.2 V to vdd - 0.2 V | at most 5 mV | 0.06 mV | typ only |
| Step settling to 0.1 %, each edge | at most 1 us | 0.18 us | 0.19 us (slow_hot) |
| Overshoot of 100 mV steps | at most 25 % | 3.5 % | 7.8 % (fast_hot) |
| Start-up from enable | at most 10 us | 2.30 us | 2.34 us (slow_hot) |
| Model bandwidth against the transistors, largest difference (model) | at most 10 % | 4.44 % | 6.48 % (slow_cold) |
| Stretch: bandwidth ratio | at most 1.15 | 1.196 | 1.230 (fast_cold), unmet |
| Stretch: systematic offset shift | at most 1 mV | 0.10 mV | typ only |

Outside CI, `make crossings` ran the input, startup, loop and swing benches at six crossings of the specified ranges (slow and cold at 3.6 V, fast and hot at 3.6 V, and slow or fast transistors with the opposite passives), and every binding row was met there (doc/crossings.rst). The offset sigma is 1.76 mV on the seed of CI, 1.76 mV with `--seed 2` and 1.72 mV with `--seed 3` (`signoff sim` of the offset bench, same netlists). The project's own rows, which hold the switch separation, the hysteresis of the input stage and the disabled state, are met and listed in the datasheet.

The Python model in `model/` takes its parameters from block simulations at each corner (the input stage extracted and driven as the loop bench drives it, and the summing and output stages fed with its pair currents). Its bandwidth across the common mode lies within 6.5 % of the transistors' at every corner, and it predicts a bandwidth ratio of 1.136 to 1.211 against the transistors' 1.160 to 1.230. It also gives an offset sigma of 1.84 mV at typ against the transistors' 1.76 mV, the gain error of a non-inverting gain of 4, and the input noise from ngspice .noise (model bench of the same run, datasheet section 9).

The unity-gain bandwidth and phase margin across the common mode are plotted below for the five corners, from the same run.

![Loop across the common mode](doc/loop_vs_vcm.png)

The two current switches hand the tail current from one pair to the other at two transitions, which stay apart at every corner. The pair currents are metered at the drain ports of the extracted stage.

![Pair currents](doc/pair_currents.png)

## 3 Drawn input stage

The input stage casrail_input is drawn by the Magic Tcl script `layout/casrail_input.tcl` from the kit's device generators. Both pairs are cross-quads, the 1:3 mirrors are common-centroid rows of half units, every row ends in a dummy, and the P pair sits with the high switch in an n-well of its own on ptail. The run of `signoff run signoff/casrail_input.toml` in `make test` gives the figures below.

| Check | Result |
|-------|--------|
| DRC, kit deck | no violation |
| LVS, netgen | match, 47 devices, dummies dropped |
| Area | 3007 um2 (44.7 um by 67.3 um) |
| Transconductance ratio, drains held at the fold's voltages (project row, at most 1.3) | 1.158 to 1.211 over the five corners (extracted) |
| LU.b and wide-metal spacing, own script | no violation |
| Planted fault: one N pair unit on the other input | caught by LVS |

Two more planted faults are entries of `signoff/casrail.toml`, each a patch in tests/faults/ that signoff applies to a copy of the project. One leaves the 1:3 NMOS mirror with a single output unit in the schematic and the layout script together, and it fails the bandwidth ratio of the transistors (1.627 to 1.731, extracted) and that predicted by the model (1.597 to 1.691). The other draws both Miller capacitors with half their side, and it fails the overshoot row (61.9 % at slow_hot, extracted). These are the fault runs of `make test`, over the five corners.

Magic gives the ptail well (344.5 um2, 75.0 um around) no junction capacitance, so `scripts/well_cap.py` adds 65.1 fF, its zero-bias value from the kit's diode models, to the extraction before any bench simulates it.

![Input stage layout](doc/casrail_input_layout.png)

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

While en is low every bias line is clamped to its rail, the ibias current is sunk to vss, both output devices are off and only leakage flows.

## 5 Use

The project needs ngspice, Magic with the kit's setup, Python 3 with numpy, scipy, pytest, matplotlib and klayout, and `signoff`, the sign-off command installed on the design machines. `signoff` runs every bench at every corner and judges each figure against the limits of the specification, and for the drawn stage it also runs DRC, LVS and the extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet are listed in `signoff/pending`, and a run with open items ends in SIGNOFF OPEN.

The commands below cover daily work.

| Command | What it does |
|---------|--------------|
| `make sim` | runs every bench at the typical corner and prints the results table |
| `make layout` | draws the input stage into build/layout/casrail_input.gds |
| `make extract` | extracts it and adds the ptail well, the netlist that the benches simulate |
| `make rules` | measures LU.b and the wide-metal spacing rules on the built layout |
| `make test` | runs the tests, builds and checks the layout, then the whole sign-off of both configurations as CI does |
| `make crossings` | runs each block's shortest bench at the crossings of the specified ranges and writes doc/crossings.rst |
| `make plots` | redraws the datasheet curves from the last sign-off run and the layout plot, and fails naming any run file that is missing |
| `make stretch` | predicts with the model, from the last sign-off run, the bandwidth ratio of changed mirrors, pair inversion and switch transfer |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## 6 Layout of the repository

| Folder | Contents |
|--------|----------|
| ip/ | one hand-written subcircuit per block and the top level |
| layout/ | the Magic Tcl script of the drawn input stage |
| benches/ | ngspice decks and the measurement script that turns their waveforms into figures |
| model/ | the Python model, its command bench and the block-simulation decks that it runs |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, outside CI |
| tests/ | tests of the scripts, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, crossing results and plots |
| scripts/ | the rule, well-capacitance, crossing-table and plot scripts |

The design review, with the test or run that covers each finding, the design notes, which keep each failure met during design with its cause and fix, and the crossing results are in doc/.
