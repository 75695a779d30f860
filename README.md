# annbuf

annbuf is a unity-gain buffer IP on IHP SG13G2 for the telemetry front end of a processor. It drives the
on-die voltage and temperature ADC through that ADC's sampling switch into its 2 pF sampling capacitor, from
inputs between 0.25 and 0.45 V, on sg13_lv devices from 1.08 to 1.32 V and -20 to 105 C. The amplifier is a
folded cascode with a PMOS input pair, NMOS folding sources and a low-voltage cascode mirror load, so the output
is its only high-impedance node and the load sets the dominant pole. The kit's NMOS has little intrinsic gain at
the 0.1 to 0.15 V left at the bottom of the output range, so the output-side NMOS cascode is gain-boosted by a
small PMOS-input amplifier that holds foldr at foldl. A speed pin scales the tail, folding and booster currents
by four. A 5-bit current DAC at the folding nodes nulls the offset, and a small SystemVerilog search sets its
code while the amplifier runs open loop against an inverter slicer. The ADC's sampling switch must be held open
from start to done of a search (the datasheet's "Using the buffer").

```
   speed --+-----------------------------------------+
           |  (OR trim)      trim   code[4:0]        |
   +-------v-----------+       |       |             |
   | annbuf_bias       | vbp_dac+------v--------+    |
   | beta multiplier,  |------->| annbuf_dac    |--> foldl, foldr
   | start-up, cascode |        | 5-bit steering|        |
   | bias stage        |        | + half LSB    |        |
   +-------------------+        +---------------+        |
        | vbp_tail, vbn_fold, vbn_casc, vbp_casc          v
        v                                   +-------------v------------+
  in ---+---------------------------------->| annbuf_ota               |--+--> out
        |                      +----------->| folded cascode, speed    |  |
        |                      | inm        | legs, booster on the     |  |
        |                      |            | output cascode, own MIM  |  |
        |          +-----------+---+        +--------------------------+  |
        +--------->| annbuf_fbsw   |<------------------------------------+
                   | out or in to  |<-- open                              |
                   | inm           |          +---------------+           |
                   +---------------+  trim -->| annbuf_slicer |<----------+
                                              | gated inverter|--> cmp
                                              +---------------+
   annbuf_trim (SystemVerilog): clk, rst_n, start, cmp -> trim, open, code[4:0], done
```

Inside annbuf_ota the booster is a PMOS pair (MB1 on foldl, MB2 on foldr) with an NMOS mirror load and a tail of
one fixed and three switched legs. Its output (boost) drives the gate of the output-side cascode MCR (casc), while
the mirror-side cascode MCL keeps vbn_casc. boost and casc are separate ports of the amplifier, joined only in the
top level, so that the boostloop bench can break the booster's own loop. A PMOS capacitor from the booster's tail
to vdd keeps that loop above 45 degrees of phase margin. The I R replica behind vbn_casc is rppd like the beta multiplier's
resistor, and its current mixes a PTAT and a CTAT part, so the folding nodes stay between 0.12 and 0.14 V over the
processes, both resistor corners and both temperature ends.

The gate lines that the speed pin's legs switch onto (vbp_tail, vbn_fold and vbp_casc) run at the current that
their settled levels need. A retriggerable one-shot on the bias block's own range input joins a driven copy of
each line's diode and feed for 175 to 480 ns after the last edge, so a range change while buffering recovers
within 100 ns without paying for the drive the rest of the time. The DAC's vbp_dac is joined during the drive
to a copy diode that the slow range's steered reference current feeds anyway, and vbn_casc runs at twice its
settled current. Every leaf is drawn in Magic from a script of its own, described in
[layout/README.md](layout/README.md), and every bench simulates the extracted leaves. The design notes are in
[doc/notes.md](doc/notes.md).

![drawn leaves](doc/annbuf_layout.png)

The drawn leaves, from the left: annbuf_ota, annbuf_bias, annbuf_dac, annbuf_fbsw and annbuf_slicer.

## Results

The full table of rows, the reported figures and the main curves are in the datasheet,
[doc/datasheet.md](doc/datasheet.md), written by `make datasheet` from the sign-off run inside the `.ci/run` of
commit 1d7ee7f in a fresh clone (2026-12-27 00:35 UTC, 91 minutes in all on 8 cores, of which 74 for the
buffer's rows and 16 for its planted faults). Every figure below comes from that run, and every leaf and kit
cell in every bench was its extracted layout (Magic, capacitance only). The stretch offset row's miss at 0.25 V
in comes from trim runs on the schematics at that input, outside the sign-off. Each figure is the worst over
the typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 105 C) corners, and over 10
mismatch samples a corner where the row has samples. `signoff/annbuf.toml` ended with SIGNOFF OPEN, because
the own rows range_change and range_change_low_supply miss with the drawn bias block and are open (see below).
The five leaf configurations ended with SIGNOFF PASS.

| Figure | Specification | annbuf | Where the worst is | Status |
|---|---|---|---|---|
| Settling to 0.1%, 100 mV step, fast range | at most 50 ns | 44.2 ns | slow, rising | met |
| Settling to 0.1%, 100 mV step, slow range | at most 400 ns | 139 ns | slow, rising | met |
| Phase margin, both ranges, switch closed and open | at least 60 deg | 64.1 deg | fast, fast range, switch open, 0.25 V | met |
| Phase margin of the booster's own loop, same cases | at least 45 deg | 54.7 deg | slow, fast range, switch open, 0.25 V | met |
| DC open-loop gain, fast range, 0.25 to 0.45 V | at least 55 dB | 57.0 dB | fast, 0.25 V | met |
| Offset after trim, fast range | at most 1.0 mV | 0.451 mV | slow, sample 5, 0.35 V in, switch open during the search | met |
| Trim DAC span at the input, every mismatch sample | at least 8 mV | 8.50 mV | typ, sample 8 | met |
| Supply current, fast range | at most 400 uA | 314 uA | typical only | met |
| Verilog-A model against the transistors, fast-range settling | within 15% | 4.6% | typical only | met |
| Tracking error at the sampling instant, whole buffer | at most 2.0 mV | 0.16 mV | fast | met |
| Start-up from a 1 us or 100 us supply ramp | at most 5 us | 0.75 us | slow, 1 us ramp | met |
| Trim search around the model: failed checks, offsets tried | 0, at least 32 | 0 failures in 40 offsets | both ends of the slicer's threshold range | met |
| Reset test in Icarus: outputs unknown after reset | 0 | 0 | 13 scenarios | met |
| Trim logic through the OpenROAD flow: violations, setup and hold slack | 0, at least 0 ns | 0, 9.72 ns, 0.129 ns | the flow's slow and fast corners, 5% derate | met |
| Input noise at 1 MHz (stretch, estimated from .noise) | at most 20 nV/rtHz | 15.5 nV/rtHz | fast | met |
| Offset after trim (stretch) | at most 0.5 mV | 0.451 mV | slow, sample 5, 0.35 V in, switch open during the search | met at 0.35 V in, missed at 0.25 V in (slow) |
| Supply current, fast range, idle (own row) | at most 320 uA | 314 uA | typical only | met |
| Supply current, slow range, idle (own row) | at most 135 uA | 121 uA | typical only | met |
| Recovery to 0.1 mV after speed rises or falls, and back 100 ns later, codes 0, 16 and 31 | at most 100 ns (own row) | 1010 ns | slow, code 0, speed rising and back | open |
| The same at ff, 1.08 V, 105 C (own row) | at most 100 ns | 160 ns | code 0, speed rising and back | open |
| Search started with speed = 0, offset after trim | at most 1.0 mV (own row) | 0.36 mV | typical, 3 samples | met |
| Code found at 27 C, offset held at -20 and 105 C | at most 1.0 mV (own row) | 0.46 mV | typical, 10 samples | met |
| Model's own fast-range settling, fitted at each corner | at most 50 ns (own row) | 42.2 ns | slow | met |
| Slow range's DAC span, every mismatch sample (stretch) | at least 8 mV | 8.21 mV | typ, sample 5 | met |
| Slow range's DAC step against the fast range's (stretch) | within 5% | 3.5% | typ, sample 5 | met |
| Offset before trim, code 16 | reported | 0.86 to 0.95 mV sigma, 10 samples a corner | over typ, slow and fast | |
| Offset shift from the fast to the slow range | reported | -3.8 to 3.8 mV (mean and 3 sigma, 10 samples a corner) | slow and fast | |
| Static gain error, 0.25 to 0.45 V | reported | -0.03 to -0.08% | over typ, slow and fast | |
| Supply rejection at 1 kHz, 1 MHz and its worst frequency | reported | -61.6, -59.4 and -22.4 dB at worst | fast | |

Each drawn leaf passes DRC, LVS and extraction in its own configuration, and its own row holds on a bench whose
cells are all drawn:

| Leaf | Row | Limit | Worst | Area |
|---|---|---|---|---|
| annbuf_ota | DC gain of the amplifier alone, fed by the drawn bias block and DAC | at least 55 dB | 57.1 dB (fast, 0.25 V) | 6,831 um2 |
| annbuf_bias | Start-up from a 1 us or 100 us supply ramp, loaded by the drawn amplifier and DAC | at most 5 us | 0.38 us (slow, 100 us ramp) | 33,090 um2 |
| annbuf_dac | DAC span with the amplifier in unity feedback | at least 8 mV | 8.59 mV (fast) | 5,390 um2 |
| annbuf_fbsw | Phase margin through the drawn feedback gate | at least 60 deg | 64.1 deg (fast, switch open, 0.25 V) | 147 um2 |
| annbuf_slicer | Offset after trim, nominal run, on the drawn slicer | at most 1.0 mV | 0.119 mV (slow, 0.35 V in) | 159 um2 |

Every planted fault is caught. A feedback-gate NMOS entered at an eighth of its width in the schematic and the
drawing fails phase_margin, C1 drawn 56 um square instead of 40 um fails the model's own settling row at the
slow corner, a search that never applies its last decision fails the logic bench, and a via stack left out of
the input pair's well tie fails LVS. Our own rule check finds no LU.b or wide-line spacing violation and no
finger width that differs from the schematic, on every leaf.

The range change is the one row that drawing the leaves lost. On the schematics it recovers within 93.3 ns at
every corner, and the drawn bias block adds a few fF between the one-shot that drives the lines during a range
change and the quiet nets, which steps the output by about 0.1 mV long after the edge. Three drawings of the bias
block have kept more of its nets apart, and the work goes on ([doc/notes.md](doc/notes.md), "Drawing the
leaves"). The datasheet gives every binding row beside the same row on the schematics.

The design notes ([doc/notes.md](doc/notes.md)) open with a short note on every design failure met so far, and
keep the figures behind each change below them.

## Setting up and running

Everything builds from source on a machine with the tools of the chip kind (ngspice 45, xschem, Verilator,
Icarus Verilog, OpenVAF, Magic, KLayout's Python module, Yosys and OpenROAD with OpenROAD-flow-scripts in
$FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT). The first command sets up the Python side, builds everything,
draws the core, runs the whole sign-off and writes the datasheet from that run. The second runs the tests:

```
python3 -m pip install pytest numpy klayout matplotlib && make signoff datasheet
make test
```

CI runs `.ci/run`, which does the same from a fresh clone, runs our own rule checks on the drawn leaves, prints
`signoff/pending` and fails unless the verdict of each configuration is SIGNOFF PASS or SIGNOFF OPEN.

| Target | What it does |
|---|---|
| make all | netlists the xschem leaf cells into build/xschem, builds the trim search for d_cosim (build/cosim) and compiles the Verilog-A model with OpenVAF (build/model/annbuf.osdi) |
| make sim CORNER=slow SPEED=fast | runs the step and loop-gain benches at one corner in one range and prints settling time, phase margin and gain |
| make trim CORNER=typ SEED=4 | runs the whole buffer with the trim search in ngspice through d_cosim and Verilator, and prints the chosen code and the residual offset (SEED=0 is the nominal run) |
| make hold CORNER=typ SEED=4 | runs the search at 27 C, holds the code it found and prints the offset at -20, 27 and 105 C (SEED=0 is the nominal run) |
| make layout | draws every leaf with its script layout/CELL.tcl in Magic into build/layout, and renders doc/annbuf_layout.png |
| make extract CORNER=typ | extracts every leaf, then prints the ota bench's gain and the step and loop-gain figures of the whole buffer on the extracted leaves |
| make rules | our own check of LU.b and the wide-line spacing rules on every leaf's GDS, and of every leaf's finger widths against its schematic |
| make test | the unit tests of the measurement code and the rule check (pytest) |
| make signoff | builds everything and runs the whole sign-off of all six configurations |
| make model-check CORNER=typ | fits the Verilog-A model to block runs of the buffer at that corner (extracted amplifier), then prints the fitted parameters and the fast-range settling of the model and of the transistors |
| make model-sweep CORNER=typ | the same fit, then sweeps the step size and the source resistance through the model (table in build/model/typ/sweep.md) |
| make logic | runs the trim search in Verilator against the model for 40 offsets, at both ends of the slicer's threshold range, and prints the failed checks |
| make reset-test | runs the reset test of annbuf_trim in Icarus and prints the outputs left unknown |
| make flow | takes annbuf_trim through the kit's OpenROAD flow (build/flow) and prints its violations and worst slacks |
| make schematic-figures | runs every binding row with each leaf on its schematic, nominal runs at the three corners (about 30 minutes on 6 cores, outside CI), into doc/schematic_figures.csv for the datasheet |
| make datasheet | writes [doc/datasheet.md](doc/datasheet.md) and its plots from the last make signoff and doc/schematic_figures.csv |

CORNER is one of the corners of `signoff/annbuf.limits.toml` (typ, slow, fast). Any other name stops with a
message before anything runs.

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip machines. Only a last line of SIGNOFF
PASS is signed off. There are six configurations. `signoff run signoff/annbuf.toml` simulates every bench of
the whole buffer at the corners and mismatch samples of the specification, with every leaf and the kit cells
taken from their extracted layouts, and holds each figure to its row. Each drawn leaf has its own configuration
(`signoff/annbuf_ota.toml`, `annbuf_bias.toml`, `annbuf_dac.toml`, `annbuf_fbsw.toml`, `annbuf_slicer.toml`):
the kit's DRC, LVS against the schematic, extraction, and the leaf's own row on a bench whose cells are all
drawn. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.
