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

The table below gives the figures of the sign-off run of the first transistor cut (`make test`, 2026-12-25). Every figure is from the schematic with estimated wire loads; nothing is extracted yet. The typ column is the typical corner (3.3 V, 27 C), and the worst column is the worst of the four corners, with its corner.

| Row | Limit | typ | Worst over corners |
|-----|-------|-----|--------------------|
| Unity-gain bandwidth ratio over common mode | at most 1.3 | 1.245 | 1.285 (fast_cold) |
| Phase margin, every common mode | at least 55 deg | 64.4 deg | 61.0 deg (fast_cold) |
| Unity-gain bandwidth, worst common mode | at least 5 MHz | 8.08 MHz | 6.25 MHz (slow_hot) |
| DC open-loop gain, every common mode | at least 75 dB | 90.1 dB | 79.5 dB (slow_hot) |
| Input offset sigma, 30 samples | at most 3 mV | 2.88 mV | typ only |
| Follower swing from the low rail, 10 kOhm | at most 0.2 V | 3.1 mV | 4.5 mV (slow_hot) |
| Follower swing from the high rail, 10 kOhm | at most 0.2 V | 6.0 mV | 9.0 mV (slow_hot) |
| Supply current, mid-supply, load included | at most 700 uA | 633 uA | typ only |
| Follower tracking error, 0.2 V to vdd - 0.2 V | at most 5 mV | 0.07 mV | typ only |
| Step settling to 0.1 %, each edge | at most 1 us | 0.18 us | 0.20 us (slow_hot) |
| Overshoot of 100 mV steps | at most 25 % | 5.1 % | 6.8 % (fast_cold) |
| Start-up from enable | at most 10 us | 0.58 us | 0.65 us (slow_hot) |
| Stretch: bandwidth ratio | at most 1.15 | 1.245 | 1.285 (fast_cold), unmet |
| Stretch: systematic offset shift | at most 1 mV | 0.13 mV | typ only |

The project's own rows hold the input stage and the disabled state. They come from the same run.

| Row | Limit | typ | Worst over corners |
|-----|-------|-----|--------------------|
| Switch transition separation | at least 0.5 V | 1.17 V | 0.75 V (slow_cold) |
| Switch hysteresis, up against down sweep | at most 0.1 uA | 0.007 uA | 0.007 uA (typ) |
| Supply current with en low | at most 1 uA | 0.2 nA | 1.7 nA (slow_hot) |
| Output leakage with en low | at most 100 nA | 0.04 nA | 0.79 nA (slow_hot) |

The unity-gain bandwidth and phase margin across the common mode are plotted below for the four corners, from the same run.

![Loop across the common mode](doc/loop_vs_vcm.png)

The two current switches hand the tail current over at two transitions, which stay apart at every corner.

![Switch currents](doc/switch_currents.png)

## 3 Pins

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

## 4 Use

The project needs ngspice, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the sign-off command installed on the design machines. `signoff` runs every bench at every corner and judges each figure against the limits of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet are listed in `signoff/pending`, and a run with open items ends in SIGNOFF OPEN.

Two commands cover daily work.

| Command | What it does |
|---------|--------------|
| `make sim` | runs every bench at the typical corner and prints the results table |
| `make test` | runs the tests of the measurement code, then the whole sign-off as CI does |

`make plots` redraws the two plots from the last sign-off run. CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## 5 Layout of the repository

| Folder | Contents |
|--------|----------|
| ip/ | one hand-written subcircuit per block and the top level |
| benches/ | ngspice decks and the measurement script that turns their waveforms into figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement script, with their inputs in tests/cases/ |
| doc/ | design review, design notes and plots |
| scripts/ | the plot script |

The design review of the plan, with the test or run that covers each finding, and the design notes, which keep each failure met during design with its cause and fix, are in doc/.
