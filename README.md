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

RESULTS_TABLE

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
