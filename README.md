# annbuf

annbuf is a unity-gain buffer IP on IHP SG13G2 for the telemetry front end of a processor. It drives the
on-die voltage and temperature ADC through that ADC's sampling switch into its 2 pF sampling capacitor, from
inputs between 0.25 and 0.45 V, on sg13_lv devices from 1.08 to 1.32 V and -20 to 105 C. The amplifier is a
folded cascode with a PMOS input pair, NMOS folding sources and a low-voltage cascode mirror load, so the output
is its only high-impedance node and the load sets the dominant pole. A speed pin scales the tail and folding
currents by four. A 5-bit current DAC at the folding nodes nulls the offset, and a small SystemVerilog search
sets its code while the amplifier runs open loop against an inverter slicer.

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
        |                      +----------->| folded cascode,          |  |
        |                      | inm        | speed legs, own MIM cap  |  |
        |          +-----------+---+        +--------------------------+  |
        +--------->| annbuf_fbsw   |<------------------------------------+
                   | out or in to  |<-- open                              |
                   | inm           |          +---------------+           |
                   +---------------+  trim -->| annbuf_slicer |<----------+
                                              | gated inverter|--> cmp
                                              +---------------+
   annbuf_trim (SystemVerilog): clk, rst_n, start, cmp -> trim, open, code[4:0], done
```

## Results

All figures below come from the schematic netlists (xschem leaf cells with estimated wire loads), in the
sign-off run of commit c3ea469 (`signoff run signoff/annbuf.toml`, 8 cores, 32 minutes of simulation); the
`.ci/run` of commit 44b58f3 in a fresh clone gave the same figures. Each is the worst over the typical (tt,
1.20 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 105 C) corners, and over 10 mismatch samples a
corner where the row has samples; a reported figure is given as its range.

| Figure | Specification | annbuf (schematic) | Where the worst is | Status |
|---|---|---|---|---|
| Settling to 0.1%, 100 mV step, fast range | at most 50 ns | 44.3 ns | slow, rising | met |
| Settling to 0.1%, 100 mV step, slow range | at most 400 ns | 135 ns | slow, rising | met |
| Phase margin, both ranges, switch closed and open | at least 60 deg | 67.1 deg | fast, fast range, switch open | met |
| DC open-loop gain, fast range, 0.25 to 0.45 V | at least 55 dB | 32.0 dB (43.1 dB at best) | fast, 0.25 V | open |
| Offset after trim, fast range | at most 1.0 mV | 1.18 mV (6 of 30 samples above 1.0 mV) | slow, sample 6 | open |
| Trim DAC span at the input | at least 8 mV | 9.93 mV | slow | met |
| Supply current, fast range | at most 400 uA | 259 uA | typical only | met |
| Tracking error at the sampling instant, whole buffer | at most 2.0 mV | 1.88 mV | slow | met |
| Start-up from a 1 us or 100 us supply ramp | at most 5 us | 0.10 us | slow, 1 us ramp | met |
| Input noise at 1 MHz (stretch, estimated from .noise) | at most 20 nV/rtHz | 15.6 nV/rtHz | fast | met |
| Offset after trim (stretch) | at most 0.5 mV | 1.18 mV | slow, sample 6 | missed |
| Offset before trim, code 16 | reported | 0.98 to 1.20 mV sigma, 10 samples a corner | over typ, slow and fast | |
| Offset shift from the fast to the slow range | reported | -4.8 to 5.3 mV (mean and 3 sigma) | typ and slow | |
| Static gain error, 0.25 to 0.45 V | reported | -0.83 to -1.18% | over typ, slow and fast | |
| Search started with speed = 0, offset after trim | at most 1.0 mV (own row) | 0.91 mV, the same codes as with speed = 1 | typical, 3 samples | met |

The Verilog-A model, the logic bench, the reset test, the OpenROAD flow of the trim logic, the drawn core and its
rule checks, the datasheet and the four planted faults are not built yet. They and the two open rows are listed in
`signoff/pending` with their reasons.

## Setting up and running

Everything builds from source on a machine with the tools of the chip kind (ngspice 45, xschem, Verilator,
the IHP SG13G2 kit under $PDK_ROOT). The two commands below set up the Python side, build everything and run
the whole sign-off, then run the tests:

```
python3 -m pip install pytest numpy && make all && signoff run signoff/annbuf.toml
make test
```

CI runs `.ci/run`, which does the same from a fresh clone, prints `signoff/pending` and fails unless the
verdict is SIGNOFF PASS or SIGNOFF OPEN.

| Target | What it does |
|---|---|
| make all | netlists the xschem leaf cells into build/xschem and builds the trim search for d_cosim (build/cosim) |
| make sim CORNER=slow SPEED=fast | runs the step and loop-gain benches at one corner and prints settling time, phase margin and gain |
| make trim CORNER=typ SEED=4 | runs the whole buffer with the trim search in ngspice through d_cosim and Verilator, and prints the chosen code and the residual offset (SEED=0 is the nominal run) |
| make test | the unit tests of the measurement code (pytest) |
| make signoff | the whole sign-off |
| make layout, make extract, make model-check, make datasheet | not built yet, listed in signoff/pending |

CORNER is one of the corners of `signoff/annbuf.limits.toml` (typ, slow, fast). Any other name stops with a
message before anything runs.

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip machines. `signoff run
signoff/annbuf.toml` simulates every bench at the corners and mismatch samples of the specification and holds
each figure to its row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list of open items, `signoff/pending`, which also names every part not built yet.
