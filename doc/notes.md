# Design notes

The first part lists every design failure met so far, a few lines each: the case, its cause, the fix and the
row or run that now covers it. The records behind them (characterisations, attempt tables and the figures of
each change) follow under "Records", in the order they were made. Every figure there names the run that made
it and says whether the amplifier was extracted. Scratch runs were made outside CI with the kit's corner
sections loaded by hand, and `signoff sim` runs name their bench and corner.

## Failures

### Gain near 40 dB instead of 55 dB

The first cut reached 32 to 43 dB, because an sg13_lv NMOS has an intrinsic gain of only 8 to 16 at the 0.12 V
left at the bottom of the output range. A PMOS-input booster now drives the output cascode's gate, and the
folding nodes are held near 0.12 V. Covered by dc_gain at every corner and input level ("DC gain near 40 dB
instead of 55 dB" below).

### Trim decision biased by the slicer threshold

With 40 dB of gain the search nulled (threshold - input) / gain instead of zero, up to 0.91 mV at the slow
corner. The booster's gain removed the bias. Covered by offset_after_trim at every corner and sample.

### Open-switch margin lost to the booster

The first booster sizings took the open-switch margin at the fast corner down to 59 to 61 degrees, because
foldr gained a zero near the crossover. The own output capacitor grew from 1.73 to 2.4 pF. Covered by
phase_margin with the switch open.

### Booster's own loop at 23 to 40 degrees

The booster's load mirror carried half its signal and lagged near its crossover. A PMOS capacitor of 1.1 to
1.6 pF (MBC) now grounds the booster's tail at that frequency, and the booster pair was halved to 48 um, which
takes capacitance off the folding nodes. Covered by booster_margin at every corner, both ranges and both switch
states.

### Slow-range gain of 23 dB

The folding replica sat at the fast range's density, so the slow range's cascodes starved. The replica device
is now a fifth of the cascode. Covered by phase_margin and settle_slow in the slow range.

### Folding current 20 to 50% above the tail at ss

vbn_fold had its own path and drifted from the tail current. It is fed from vbp_tail through a copy of a tail
leg. Covered by dc_gain and settle_fast at the slow corner.

### Folding-source VDS spread over corners

A triode self-cascode device set the folding source's VDS (0.12 to 0.21 V over the corners). An rppd I R
replica replaced it, later rhigh for its temperature coefficient and now rppd again with a PTAT plus CTAT feed
(see "Folding nodes on one resistor kind"). Covered by dc_gain at every corner.

### Slow-corner settling of 84 to 100 ns

The 1 um PMOS that passed vbp_tail to the switched legs had only 0.6 V of VSG at ss and -20 C, so the Cgd kick
on the leg gates took about 40 ns to decay. The pass devices are now 8 um PMOS with 4 um NMOS beside them.
Covered by settle_fast at the slow corner.

### Start-up of 5.06 us with a 100 us ramp

The beta multiplier's current followed vdd through the drains of MN1 and MNT. Cascodes MN3 and MNC, 4 um NMOS
lengths and a stronger start-up hold device fixed it. Covered by startup with 1 us and 100 us ramps.

### DAC span of 4.1 to 11.2 mV over corners

Sink legs 0.47 um wide tracked MN2 badly. A diode of 16 repeated DAC units fed by wide legs replaced them.
Covered by dac_span at every corner and sample.

### Open-switch margin of 44 to 52 degrees

Long cascodes and mirror devices loaded the internal nodes. They went back to 0.5 um and the own capacitor grew.
Covered by phase_margin with the switch open.

### Feedback gate PMOS nearly off at the slow corner

At ss, 1.08 V and -20 C the PMOS of the out-to-inm gate has almost no overdrive at 0.45 V. The NMOS is now
16 um in 8 fingers (0.81 kOhm there). Covered by phase_margin and the planted fault that narrows that NMOS.

### Slicer drawing current while unpowered

The slicer's input NMOS conducted from its pulled-up node (3.4 uA at typ). A footer NMOS driven by trim cuts
it to 65 pA. Covered by supply_current.

### Doubled instance prefix in xschem netlists

Instances named XUNIT came out as XXUNIT, because the kit's symbols add spiceprefix=X. Instances are named
M... in every schematic.

### Measures that ngspice left empty

A `.meas` in the netlist part printed its value, but the vector was missing in the control block, and there is
no `.meas noise`. Every figure is now computed by annbuf.post from wrdata tables, with unit tests.

### Trim runs of 300 to 580 CPU seconds

A pulse clock through kit inverters forced small time steps, and the phases waited far longer than needed. The
clock is a digital oscillator into d_cosim, and the window is 1.4 times the measured decision time. A trim run
now takes under 70 CPU seconds. Covered by CI's time.

### Operating point of the extracted amplifier lost at the slow corner

Gmin and source stepping failed on the extracted amplifier, and the AC analysis redid the operating point and
got nan. rshunt = 1e12 lets source stepping finish. Set for every bench in the configurations.

### Loop-gain operating point with the switch open

The sampling capacitor floated with the switch open and kept ngspice's stepping from converging. bench_adc_held
discharges it through a kit NMOS while the switch is open, as the converter does in use. Covered by the loopgain
and boostloop benches at the slow corner.

### Flow traps

The stock report gives one setup slack and no hold slack, and the flow exits 0 with routing violations left.
flow/slack.tcl and flow/flow.py read each corner's slacks and count the violations, and a missing report fails.
Covered by flow_violations, flow_setup and flow_hold.

### Logic bench decisions near a code boundary

The model's open-loop ramp in the window needs 0.150 mV of offset at the high end of the slicer's range, so
the search nulls to that decision offset. The bench's reference takes it from the model's parameters. Covered
by logic_bench.

### Model slower than the transistors on the falling edge

The booster's ringing near 150 MHz is not in the model's single second pole (7.5% slow at typ). A pole pair made
it worse, so the single pole matched at the crossover was kept. Covered by model_settling and the own row
model_settle_fast, which also catches the planted fault on C1.

### Smallest model-sweep step refused

A 10 mV step measured just under the settling measure's 10 mV floor. The smallest step of `make model-sweep`
is 20 mV.

### Range change of 205 ns

speed rising while buffering shared the parked legs' gate charge with the bias lines (58.3 mV on the sampling
capacitor at the slow corner). The lines were first driven at three to four times their current in both
ranges, and are now driven hard only while the range changes (see "Lines driven only while the range
changes"). Covered by range_change at every corner, codes 0, 16 and 31, single and double edges.

### DAC step proportional to absolute temperature

A code found at 27 C left 1.05 mV at 105 C, because the DAC current was PTAT while the pair's gm tracks 1/R1.
The DAC reference mixes PTAT and CTAT currents for a step flat within 1.2 to 3.5%. Covered by offset_held.

### vbp_dac slow after a range change

The reference legs' gates joined nbias, and the long unit diode alone could not move vbp_dac (190 ns at codes
0 and 31). The legs that speed adds now stay on and are steered, and a short diode MH drives the line. Covered
by range_change at codes 0 and 31.

### Held codes written as supply squared

ngspice read > in a control line as a redirection, so the hold bench's bit levels were supply squared. The
comparison is written gt. Covered by the hold bench's tests.

### Bias block taking 41% of the supply

The range-change repair ran every switched line's diode and feed at three to four times its settled need in
both ranges, so the fast range drew 380.5 uA and the slow range 175.7 uA at typ (155.0 and 114.5 uA in the bias
block). The lines are back at their settled currents, and a retriggerable one-shot on the block's own range
input joins a driven copy of each line for 175 to 480 ns after the last edge. Covered by supply_current_budget,
supply_current_slow and range_change with single and double edges ("Lines driven only while the range changes").

### Driven copies kicking the lines on release

Copies with their gates on the lines or on nbias moved vbp_tail, vbn_fold and nbias by 2 to 4 mV when their
current stopped, and the range change then took about 500 ns. Every copy's gates now sit on their own nodes,
joined to the lines only while driven and held near them by weak keepers. Covered by range_change at codes 0
and 31.

### Folding nodes set by two resistor kinds

The cascode line's I R product took its current from R1 (rppd) and its replica was rhigh, which the kit's
statistics spread apart. At ff, 1.08 V, 105 C a ratio 2.8 sigma high gave 54.09 dB. The replica is rppd and its
current a PTAT plus CTAT mix, so the folding nodes sit at 0.119 to 0.137 V at every process, both resistor
sections and both temperature ends. Covered by dc_gain and the resistor runs in "Folding nodes on one resistor
kind".

### Operating point lost with the idle copies

With the driven copies idle, the boostloop and loopgain benches at the slow corner lost their operating point
in 2 of 24 cases ("Transient op failed"), first on the lines' copies alone and then with the cascode line's
copy, whose resistor string floated while idle. rshunt is now 100 GOhm instead of 1 TOhm, 7000 times the
amplifier's highest output resistance, and the floating copy is gone (next note). Covered by booster_margin
and phase_margin at the slow corner.

### Cascode line copy released at the fast corner

A driven copy of vbn_casc at twice the line, joined through a small link, was stopped while the link's gate
still sat near 0.3 V at ff, 105 C, so vbn_casc dipped by 17 mV and every falling edge at the fast corner took
about 300 ns. A sharper link gate moved the kick to the slow corner (533 ns). The line now runs at twice its
settled current with no copy, which costs about 10 uA at typ in the fast range. Covered by range_change at the
fast corner.

### DAC span held only on the nominal devices

The span was judged on the nominal run (8.25 mV), but MH's mismatch moved it by 0.0625 mV per mV and one sample
of ten spanned 7.98 mV. MH now carries about what the units carry, the span is centred near 8.6 mV with 0.0685 mV
sigma, and every mismatch run takes codes 0 and 31. Covered by dac_span on every sample at every corner.

### Slow range's DAC step 13% short

In the slow range the DAC current fell to 0.294 of its fast value while the pair's gm fell to 0.338, because one
leg of four stayed on and MH took a smaller share. Each kind of leg is split 5 to 11 in equal fingers. Covered by
the reported rows slow_span, slow_step and step_match.

### vbp_dac drive that moved nbias

The first vbp_dac drive switched the drains of PTAT legs whose gates sat on nbias, so each switch moved the
channel charge under 453 um2 of gate onto nbias, and the range change took 520 to 900 ns at the slow corner.
The slow range's steered legs, which used to run into vdd, now feed a copy diode (dac_copy) at vbp_dac's
density, and drive only joins that copy to the line. No drive gate sits on nbias, cb or ca, and nothing
switches on or off at the release. Covered by range_change at codes 0 and 31.

### Range change at ff, 1.08 V, 105 C (open)

At the fast process and 105 C with the supply at 1.08 V, code 31 with speed falling takes 130.4 ns, where the
fast corner at 1.32 V takes 96.6 ns. The cause is not isolated yet. The case is an own row,
range_change_low_supply, open in signoff/pending ("Runs of the merged bias block outside CI").

### Shift between ranges twice a DC deck's

The trim bench reported a 3 sigma shift of about 8.4 mV where a DC deck gave about 1.4 mV sigma. On the same die
the two agree within 0.01 mV. The ten samples of the trim bench happen to hold two dies with -4.3 and -4.6 mV,
and 30 seeds give 1.8 mV sigma in either deck. Neither bench was wrong, and the datasheet says how many samples
the figure rests on ("Shift between ranges in the trim bench and in a DC deck").

### Finger widths that LVS does not compare

The first drawing of annbuf_bias split MN1, MN2 and MNT (one 8 um finger each at L = 4 um) into 2 um fingers,
MBT and MPF into 6.4 um fingers, and later many switches and line copies into narrower fingers. LVS passed,
because it merges parallel fingers and compares total widths. The narrow fingers raised nbias by 23 mV for the
same current, so the DAC's span grew from 8.6 to 9.9 mV (typ), and the range change took 150 to 310 ns. The
schematic with the drawn finger counts gives 320 ns where the original gives 47.7 ns (typ, code 16, speed
rising), so the copies and their lines must keep the schematic's fingers. Every leaf is now drawn with the
schematic's finger widths, and `layout/check_fingers.py` compares them in `make rules` ("Drawing the leaves").

### Bias block drawn over 87,000 um2

The first drawing of annbuf_bias gave every net one metal3 track per channel from lanes at the left edge, so
the tracks crossed the whole block and its rows were long and mostly empty: 87,111 um2, 13 times the amplifier,
with 210 to 340 fF on each bias line. Tracks now span only their own drops and share heights where they don't
overlap, lanes sit near their drops, long rows are folded and short ones share a band ("Drawing the leaves").

### foldl and foldr side by side in the DAC

The first drawing of annbuf_dac ran the foldl and foldr lines side by side under the unit array, with 11.1 fF
between them and 27.6 fF on each. foldr's line now runs above the array, which gives 2.5 fF between them and
20.5 and 21.0 fF on each.

### Generator traps at narrow fingers

The kit's Magic generators break several rules at fingers under 1 um, all found by the kit's DRC: the gate
contact runs the full length of a short finger within 0.15 um of the column contacts (M1.b, fixed with polycov),
column metal below the minimum area (M1.d, M2.d, lengthened stripes), a via at the end of a metal3 or metal4
wire without an end cap (M3.c1, M4.c1), gate pads 0.08 um apart on adjacent 0.13 um fingers (M1.b, joined on
metal1), and extra tie strips beside the kit cells' own ties (Act.b, pSD.b). With gate contacts on one side
only, the generator moves the channel 0.095 to 0.135 um off the cell's centre, and a 0.15 um finger has a pitch
of 0.57 um, so those devices are placed from the generated cell.

### Feedback-gate fault hidden by the extraction

Once annbuf_fbsw was drawn, the planted fault that narrows MFBN in its schematic would no longer have been seen,
because the buffer's configuration simulates the extraction and runs no LVS (DR23). The patch now narrows MFBN
in the schematic and in the drawing script alike, and the fault's build draws the leaf again.

### Range change with the drawn bias block (open)

With every leaf drawn, the range change first took 400 to 480 ns at the fast corner in half its cases. A few fF
from the one-shot's nets onto the lines and the reference nodes, and from the copies' inner nodes onto the
reference nodes, stepped the output by about 0.12 mV as the drive ended and as hold let the copies go. Three
drawings, each keeping another group of nets apart, brought the worst fast case to 106.1 ns (124.0 ns at
1.08 V), and typ is met at 53.3 ns. range_change and range_change_low_supply are open in signoff/pending
("Drawing the leaves").

### Operating points lost with KLU

KLU ran the benches 10 to 20% faster with the same figures, but it lost the slow corner's operating point in 7
of 12 loop-gain runs, 6 of 12 booster-loop runs and all 3 gain runs (`signoff sim signoff/annbuf.toml loopgain
boostloop --corner slow`, extracted leaves). The configurations keep the Sparse solver.


## Records

Each record below keeps the characterisation, attempts and figures of one change.

### Operating points and early risks

The operating points below come from the schematic of the gain-boosted amplifier, printed once outside CI
from the loopgain bench's operating point (switch closed, fast range) in copies of the runs of `signoff sim
signoff/annbuf.toml loopgain --corner slow` and `--corner fast`.

| Device | ss, 1.08 V, -20 C, 0.45 V in (VDS / VDSAT, V) | ff, 1.32 V, 105 C, 0.25 V in (VDS / VDSAT, V) |
|---|---|---|
| tail leg MT0 | 0.181 / 0.102 | 0.742 / 0.160 |
| input device M2 | 0.80 / 0.10 | 0.44 / 0.16 |
| folding source MFR0 | 0.096 / 0.101 | 0.136 / 0.159 |
| NMOS cascode MCR, output side | 0.354 / 0.098 | 0.114 / 0.155 (triode) |
| booster tail leg MBT0 | 0.484 / 0.102 | 0.780 / 0.160 |
| booster output device MB2 (VSD) | 0.160 / 0.095 | 0.194 / 0.147 |
| booster load MBN2 | 0.436 / 0.130 | 0.346 / 0.236 |

| Node or figure | ss, 1.08 V, -20 C, 0.45 V in | ff, 1.32 V, 105 C, 0.25 V in |
|---|---|---|
| foldl, foldr | 0.098 V, 0.096 V | 0.137 V, 0.136 V |
| boost (MCR's gate), btail | 0.436 V, 0.596 V | 0.346 V, 0.540 V |
| booster current, one side | 9.4 uA | 22.8 uA |
| MB2 gm/ID and gm/gds, MBN2 gm/gds | 30.2, 70.3, 36.2 | 18.4, 50.5, 26.8 |
| booster gain gm / (gds of MB2 + gds of MBN2) | 34.8 | 27.8 |

The output cascode still works below its VDSAT at the fast corner and 0.25 V, because it shares 0.25 V with
the folding source, and the booster makes up for it. In the first cut the folding source had only 0.078 V at
the slow corner and the cascode 0.108 V at the fast corner, with foldl at 0.086 V (slow) and 0.18 V (fast).
The bottom devices reach gm/ID of 15.2 (folding source) and 16.6 (cascode) at the fast corner, short of the 18
first aimed at, because the constant-gm bias raises their current by about 60% when hot.

Phase margin with the switch open at the fast corner, fast range: 65.8 degrees at 0.25 V (66.7 and 67.1 degrees
at 0.35 and 0.45 V), the lowest of all phase_margin cases at the three corners (`signoff sim
signoff/annbuf.toml loopgain --corner fast -j 4 --samples 0 --schematic`, schematic). The first cut had 67.1
degrees there, and 62.2 degrees at its worst scratch crossing. The crossings of the boosted amplifier are in
"Crossings of the gain-boosted amplifier" below.

One trim run at the slow corner took 308 CPU seconds alone (`signoff sim signoff/annbuf.toml trim --corner
slow --samples 0`, cpu_s), and 340 to 410 s each while eight runs shared the machine in the sign-off run of
commit c3ea469. That run's spec check took 1933 s on 8 cores, most of it the 36 trim runs. The `.ci/run` of
commit 3117eef in a fresh clone with an empty HOME, on another machine of the same kind, took 46 minutes in all,
2746 s of it the spec check; its 36 trim runs took 421 to 584 CPU seconds each (512 s mean). The `.ci/run` of
commit 44b58f3, the same way, took 35 minutes in all, 2086 s of it the spec check, with trim runs of 341 to 427 CPU
seconds (382 s mean). Both are well inside CI's 120 minutes but above the 30 minutes aimed at. The trim runs
set the time, and "Trim runs of 300 to 580 CPU seconds" below tells how they were shortened.

The loop-gain runs at the slow corner with the switch open and 0.25 V in used to reach their operating point
only through ngspice's transient fallback, after gmin and source stepping failed. "Loop-gain operating point
with the switch open" below gives the cause and the fix.

### DC gain near 40 dB instead of 55 dB

The gain comes mostly from the output resistance of the NMOS side, the cascode's intrinsic gain times the
resistance at the folding node. At the 0.12 V VDS left at the bottom of the output range, an sg13_lv NMOS has an
intrinsic gain of only 8 to 16, even at 4 um length (scratch characterisation, typical corner). That caps the
NMOS side near 100 to 150 kOhm, and with 1 mS of gm the gain stays near 40 dB. Three sizings were tried:

1. Every cascoded device at 0.5 um: 40.8 dB at typical.
2. Cascodes at 0.7 um, folding sources and mirror at 1 um: 44.6 dB at typical, but 46 degrees with the switch
   open at the fast corner.
3. The first cut's sizing, kept since (cascodes and mirror at 0.5 um, folding sources at 0.8 um, a larger
   own capacitor): 41.2 dB at typical and 32.1 dB at the fast corner at 0.25 V.

The fix is a gain booster on the output-side cascode MCR, after the design review's DR11 to DR16. A PMOS pair
(MB1 on foldl, MB2 on foldr, n-well on vdd) with an NMOS mirror load (MBN1, MBN2) drives MCR's gate (boost),
so foldr is held at foldl and MCR's output resistance grows by the booster's gain. Its tail has one leg on
vbp_tail and three on tail_sw, like the core's, so it draws 28 uA at typical in the fast range and a quarter
of that in the slow range.

We characterised the devices that set the booster's gain first, at the case that decides it: ff, 1.32 V,
105 C, 22.7 uA (one side there), the PMOS with its gate at foldr (0.139 V) and its bulk on vdd. The figures
are gm/gds against VSD or VDS (scratch characterisation deck, run once outside CI, the kit's models):

| Device | 0.15 V | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | gm/ID | VSG or VGS |
|---|---|---|---|---|---|---|---|---|
| PMOS 96 um / 0.5 um (MB2 as built) | 26.7 | 53.6 | 77.1 | 96.9 | 114.7 | 131.2 | 18.4 | 0.40 V |
| PMOS 32 um / 0.5 um | 11.7 | 27.8 | 43.8 | 57.4 | 69.8 | 81.3 | 13.6 | 0.46 V |
| PMOS 32 um / 1 um | 6.1 | 20.2 | 42.0 | 63.2 | 82.1 | 99.7 | 10.8 | 0.50 V |
| NMOS 8 um / 2 um (MBN2 as built) | | 6.1 | 16.1 | 23.7 | 27.3 | 29.7 | 8.0 | 0.33 V |
| NMOS 16 um / 2 um | | 15.6 | 23.8 | 26.9 | 28.9 | 30.8 | 10.4 | 0.25 V |
| NMOS 8 um / 4 um | | 1.9 | 4.9 | 13.8 | 25.4 | 32.0 | 5.9 | 0.42 V |

The NMOS load limits the booster. It sits at boost, 0.35 V at that corner, where its ID/gds is only about
3.4 V at L = 2 um and hardly more at 4 um. A narrow pair keeps more VSD for MB2 but loses gm/ID, and a long
one loads foldr, so the single stage ends near a gain of 28 (27.8 in the operating point above), short of the
30 the plan asked for. We made up the rest with the level of foldr. The folding nodes follow vbn_casc, whose
I R replica in rppd put foldl at 0.085 V (slow), 0.123 V (typ) and 0.18 V (fast), because the constant-gm
current is about PTAT. The replica's four segments (R2 to R5) are now rhigh, 1 um by 6 um, whose -2300 ppm/K
and wider process spread cancel most of that, and foldl lies at 0.098 V (slow, 0.45 V in), 0.120 V (typ,
0.35 V) and 0.137 V (fast, 0.25 V). A scratch sweep of the replica's length with an ideal booster of gain 30
(a VCVS from foldl and foldr to MCR's gate) gave 57.8, 59.0, 59.6 and 59.3 dB at the fast corner and 0.25 V
for foldr at 0.100, 0.113, 0.129 and 0.140 V, so the optimum is broad around 0.13 V.

Sizing attempts for the booster, in scratch copies of the loopgain deck at the fast corner (the gain at 0.25 V
with the switch closed, the margin at 0.45 V with it open), each with 18 um tail legs and the rhigh replica:

| Attempt | Gain, dB | Open-switch margin, deg |
|---|---|---|
| Pair 16 um / 0.5 um, load 4 um / 2 um, own capacitor 1.73 pF | 54.6 | 61.3 |
| Pair 32 um / 0.5 um, load 8 um / 2 um, 1.73 pF | 56.5 | 60.6 |
| Pair 64 um / 1 um, load 4 um / 2 um, 1.73 pF | 57.3 | 50.9 |
| Pair 32 um / 0.5 um, load 8 um / 2 um, 100 to 400 fF added at boost | 56.5 | 54.2 to 56.4 |
| Pair 96 um / 0.5 um, load 8 um / 2 um, 2.4 pF (as built) | 58.2 | 67.1 (65.8 at 0.25 V) |

The built amplifier gives, on the schematic (`signoff sim signoff/annbuf.toml loopgain --corner CORNER -j 4
--samples 0 --schematic`, fast range, switch closed):

| Corner | 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|
| typ | 67.4 dB | 68.3 dB | 68.1 dB |
| slow | 68.6 dB | 68.1 dB | 67.0 dB |
| fast | 58.2 dB | 64.3 dB | 64.9 dB |

The row holds by 3.2 dB at its worst case, and the 58 dB aimed at is just met there.

The booster's offset sigma, from the kit's coefficients, is about 0.75 mV: 0.32 mV a device for the pair
(2.2 mV um over the root of 96 um by 0.5 um) and 0.98 mV a device for the load, which reaches the pair's gates
divided by gm of MB2 over gm of MBN2 (2.3 at the fast corner). That is well inside the 3 mV the plan allows,
and the DAC trims it with the rest.

### Trim decision biased by the slicer threshold

With about 40 dB of gain, the open-loop output at the end of a bit still depends on where the closed-loop level
sits against the slicer's threshold. The search then nulls the offset at (threshold - input) / gain rather than
at zero. At the slow corner the threshold is 0.468 V against 0.35 V of input, and the nominal run ended at code
16 with 0.91 mV left, where the half-LSB unit alone would have left under 0.35 mV. Over the sign-off run of
commit c3ea469 the nominal residuals were 0.79 mV (typ), 0.91 mV (slow) and 0.28 mV (fast, threshold 0.348 V),
and 6 of the 30 mismatch samples ended above 1.0 mV, the worst 1.18 mV at the slow corner. Either more gain or
a slicer that compares the open-loop output with the closed-loop level it started from (an inverter
auto-zeroed during the closed phase) removes the bias.

The gain booster took the first way. With 67 to 69 dB at the slow corner the bias there falls to about 0.05 mV,
and every nominal run now ends at code 16 with its residual equal to the small offset left at that code. The
figures come from the schematic, with the shorter trim timeline (`signoff sim signoff/annbuf.toml trim --corner
CORNER -j 1 --samples 0 --schematic`, and `-j 4 --samples 10` for the mismatch samples):

| Corner | Nominal residual | Samples 1 to 10, residual | Code | dac_span | error_mv |
|---|---|---|---|---|---|
| typ | 0.089 mV | 0.020 to 0.402 mV | 15 to 17 | 12.2 mV | 0.134 mV |
| slow | 0.009 mV | 0.274 to 0.529 mV | 14 to 17 | 10.0 mV | 0.102 mV |
| fast | 0.172 mV | 0.161 to 0.538 mV | 15 to 17 | 15.7 mV | 0.239 mV |

The worst of the 30 samples is 0.54 mV against the row's 1.0 mV, and the searches started in the slow range ended
with the same residuals. Three samples (two at slow, one at fast) stay above the 0.5 mV stretch row, which is
about half an LSB of the DAC, so a DAC span nearer 8 mV is what that row still needs (DR15).

### Open-switch margin lost to the booster

The first booster sizings took the open-switch margin at the fast corner from 67.1 down to 59 to 61 degrees
and moved the crossover from 78 to 92 to 95 MHz. Within its bandwidth the booster drives foldr after foldl,
which carries half the signal, so the output side gains a zero near twice the folding pole and the loop gain
rises around the crossover. The booster's own loop is also poorly damped, because its mirror pole at bmir (near
100 MHz with the 2 um load) and the folding node lie close to its 150 to 180 MHz crossover. In scratch runs
an ideal booster of gain 30 (a transconductor with one pole) kept 67 degrees with its crossover at 450 MHz but
only 61 degrees at 160 MHz, and adding 100 to 400 fF at boost to slow the real one cost 4 to 6 degrees more. A
capacitor from btail to vdd (0.3 to 1.2 pF) cancels part of the mirror's doublet and lifted the booster loop's
own margin to 32 to 48 degrees, but cost the main loop 1 to 3 degrees, so it was left out.

The fix is a larger own capacitor, C1 40 um by 40 um (2.4 pF instead of 1.73 pF). The open-switch crossover at
the fast corner is now 72 to 73 MHz and the margin 65.8 degrees at its worst. The slow corner's settling in the
fast range went from 36.2 to 42.6 ns (a scratch copy of the step run with C1 back at 34 um, against the step
bench).

The booster's own loop was measured by a Middlebrook injection between boost and MCR's gate, in scratch copies
of the loopgain runs of the schematic with the main loop closed and the switch open:

| Corner | Fast range: crossover, margin, gain margin | Slow range: crossover, margin, gain margin |
|---|---|---|
| typ | 161 to 167 MHz, 23 to 24 deg, 11.5 to 11.6 dB | 63 to 65 MHz, 34 deg, 12.5 to 13.1 dB |
| slow | 142 to 144 MHz, 25 deg, 11.7 to 11.8 dB | 53 to 54 MHz, 34 deg, 12.7 to 13.2 dB |
| fast | 159 to 176 MHz, 24 to 30 deg, 12.2 to 14.1 dB | 67 to 71 MHz, 38 to 40 deg, 13.8 to 14.6 dB |

The booster's crossover lies 2.2 to 3.6 times above the main loop's open-switch crossover at the same corner and
range, as the plan asks, but its phase margin is low. The step responses show no ringing or slow tail from it (next
section), and the main loop's margins include its effect, but the booster loop has less room than we would
like.

### Settling, supply current and start-up with the booster

From the schematic (`signoff sim signoff/annbuf.toml step startup --corner CORNER -j 4 --samples 0
--schematic`):

| Corner | Fast range, rising and falling | Slow range, rising and falling | Supply current, fast range | Start-up, 1 us and 100 us ramps |
|---|---|---|---|---|
| typ | 27.5 and 26.6 ns | 95.4 and 93.8 ns | 288.7 uA | 0 and 0 us |
| slow | 42.6 and 36.9 ns | 137.5 and 132.5 ns | 189 uA | 0.106 and 0 us |
| fast | 17.6 and 16.2 ns | 69.5 and 69.1 ns | 459 uA | 0 and 0 us |

The worst settling leaves 7.4 ns of the 50 ns (slow corner, fast range, rising) and 262 ns of the 400 ns. The
supply current row, at the typical corner, leaves 111 uA. The booster's doublet would show as a slow tail in
step.txt. At the slow corner in the fast range the error on the capacitor is 0.30 per mille of the step at 50
ns and below 0.02 per mille from 60 ns on, and at the fast corner in the slow range 0.40 per mille at 80 ns and
below 0.05 per mille from 100 ns on, so no tail is left.

The input noise at 1 MHz is 14.2 (typ), 14.0 (slow) and 15.3 nV/rtHz (fast), against 15.6 nV/rtHz in the first
cut (`signoff sim signoff/annbuf.toml noise --corner CORNER -j 4 --samples 0 --schematic`, schematic), so the
booster's own noise does not show.

### Crossings of the gain-boosted amplifier

Each crossing ran the step bench (both ranges, both directions), the loopgain bench with the switch open at
0.25 and 0.45 V (both ranges), the start-up bench (both ramps) and one nominal trim run, on the schematic, once
outside CI. The first three use `signoff sim signoff/annbuf.toml step startup loopgain trim --corner slow --at
temp=105` (and `--corner fast --at vdd=1.08`, `--corner fast --at temp=-20`), with `--at closed=0 --at
vcm=0.25,0.45` for loopgain. The other four use a scratch configuration with the same cells and benches and its
own corners (sf and fs at 1.20 V and 27 C, ss at 1.08 V and -20 C with res and cap at bcs, ff at 1.32 V and
105 C with res and cap at wcs).

| Crossing | Settling, fast and slow range (worst) | Open-switch margin (worst) | Gain at 0.25 V, fast range, switch open | Start-up | Trim: code, residual, error_mv |
|---|---|---|---|---|---|
| ss, 1.08 V, 105 C | 36.9 ns, 118.0 ns | 72.7 deg | 58.8 dB | 0.013 us | 16, 0.164 mV, 0.241 mV |
| ff, 1.08 V, 105 C | 20.0 ns, 72.8 ns | 65.5 deg | 56.8 dB | 0 us | 16, 0.383 mV, 0.488 mV |
| ff, 1.32 V, -20 C | 22.0 ns, 74.2 ns | 69.8 deg | 70.3 dB | 0.100 us | 16, 0.061 mV, 0.098 mV |
| sf, 1.20 V, 27 C | 27.1 ns, 95.4 ns | 71.8 deg | 65.5 dB | 0 us | 16, 0.025 mV, 0.076 mV |
| fs, 1.20 V, 27 C | 28.0 ns, 95.4 ns | 72.3 deg | 68.2 dB | 0 us | 16, 0.126 mV, 0.169 mV |
| ss, 1.08 V, -20 C, res and cap bcs | 26.8 ns, 88.8 ns | 68.2 deg | 65.8 dB | 0.015 us | 16, 0.008 mV, 0.061 mV |
| ff, 1.32 V, 105 C, res and cap wcs | 30.7 ns, 105.4 ns | 71.5 deg | 57.8 dB | 0 us | 16, 0.022 mV, 0.072 mV |

Every crossing holds the rows' limits. The lowest margin, 65.5 degrees, and the lowest gain, 56.8 dB, are both
at ff, 1.08 V and 105 C. The lower supply takes body effect off the booster's pair, whose n-well is on vdd, so
its VSG falls to 0.37 V and MB2 keeps only 0.17 V of VSD (gm/gds 38). The gain there stays 1.8 dB above the
row but below the 58 dB aimed at.

### Trim runs of 300 to 580 CPU seconds

The 36 trim runs set the length of CI. Two things made them slow, both in the trim bench. The 10 MHz clock
came from a pulse source through two kit inverters, and every edge forced the simulator into small steps. A
12 us slice of the slow-corner nominal deck took 69 CPU seconds with that clock and 13 s with the clock held
still (scratch runs of the trim deck, first cut's schematic). The clock reaches only the search in Verilator,
so it is now a digital oscillator (d_osc) that feeds d_cosim directly. The 33 us run also waited much longer
than the circuit needs, in the DC phases and in each bit of the search.

The open phase was sized from the time that out needs to carry a residual of half an LSB (0.26 mV, with the
0.52 mV LSB at -20 C) across the slicer's threshold. This was measured in scratch runs at the slow corner, on
the whole buffer with trim high and code 16: the loop is closed for 2 us, then open rises. A DC source in
series with the trim gate's input sets the residual, which is the closed-loop offset (out - in) minus that
source. The time runs from open rising to cmp changing. Out starts at 0.35 V and cmp changes near 0.47 V.

| Amplifier (scratch copy, slow corner) | Decision time for +0.26 mV |
|---|---|
| First cut, output cascode driven by an ideal booster of gain 30 (foldr against foldl) | 1.22 us |
| The same, with out at the top or bottom rail for the previous bit and two closed clocks | 1.22 us |
| Gain-boosted schematic with its 40 um by 40 um own capacitor (2.4 pF) | 1.71 us |
| First cut without a booster | none, out rises only 29 mV |

The larger own capacitor of the boosted amplifier slows the ramp, so the window is sized from 1.71 us. The
search now opens the loop for 26 clocks and decides on cmp as it was 2.4 us after open rose, 1.4 times the
longest decision time. It waits 6 clocks instead of 20 after trim rises, because the offset settles within
30 uV of its final value 0.3 us after the range changes from slow to fast (same scratch runs). A bit takes
2.8 us instead of 3.4 us.

The run's phases are now shorter. A mismatch sample needs only code, before_mv, residual_mv and shift_mv, so
its run leaves out the span's two codes and the ADC samples.

| Phase | Nominal run | Mismatch sample |
|---|---|---|
| Supply ramp | 0 to 1 us | 0 to 1 us |
| Code 16 (before_mv) | to 2.0 us | to 2.0 us |
| Codes 0 and 31 (span_mv) | 0.5 us each | left out |
| Search, from start to the check of done | 3.2 to 18.4 us | 2.2 to 17.4 us |
| Fast range, trimmed (residual_mv) | 0.6 us | 0.6 us |
| Slow range (shift_mv) | 0.8 us | 0.8 us, then 0.1 us to the end |
| ADC samples (error_mv, pedestal_mv, gain_error_pct) | 0.5 us, then 3 of 0.4 us, to 21.5 us | left out |

The slow-corner runs below used the first cut's schematic (`signoff sim signoff/annbuf.toml trim --corner slow
--samples 0 --schematic -j 1`, and `--samples 2 -j 2` for the samples). The nominal figures agree within
0.01 mV with the first cut's sign-off run, where one such run alone took 308 CPU seconds.

| Run, slow corner | cpu_s | code | before_mv | residual_mv | shift_mv | span_mv | error_mv | pedestal_mv | gain_error_pct |
|---|---|---|---|---|---|---|---|---|---|
| Nominal | 33.5 | 16 | 0.911 | 0.911 | 0.389 | 9.93 | 1.87 | -3.34 | -0.908 |
| Samples 1 and 2 | 25.1 to 27.0 | 14 to 16 | -0.166 to 0.937 | 0.937 to 1.079 | 0.725 to 2.257 | | | | |
| Samples 1 and 2, search started with speed = 0 | 29.7 to 32.3 | 14 to 16 | -0.166 to 0.937 | 0.937 to 1.079 | 0.725 to 2.257 | | | | |

The 36 trim runs of a sign-off should therefore take about 1000 CPU seconds in all, against 14000 to 18000
before (an estimate from the runs above and the CI runs of commits 3117eef and 44b58f3).

The `.ci/run` of commit 3e6785f in a fresh clone with an empty HOME, with the gain-boosted amplifier taken from
its extraction, took 9 minutes in all, 442 s of it the buffer's spec check on 8 cores. Its 36 trim runs took 45
to 69 CPU seconds each, and the nominal run at the slow corner 68.6 s (code 16, residual 0.009 mV, span
10.0 mV).

Note that a mismatch sample's draw follows the order of the deck's device instances, so the clock's inverters
leaving the deck give every sample number a new draw. Sample figures are therefore not comparable one by one
with the first cut's sign-off run. With the clock's inverters put back in a scratch copy, the new timeline and
window gave the old codes and residuals for samples 1 and 2 at the slow corner (code 16, 1.170 and 1.080 mV,
within 0.02 uV), in 132 instead of 208 CPU seconds.

### Operating point of the extracted amplifier lost at the slow corner

With the drawn amplifier in place, the loopgain run at the slow corner with the switch open at 0.45 V stopped
with "Transient op failed, timestep too small" (`make sim CORNER=slow SPEED=fast`, extracted amplifier). The
deck's own `op` reached the point through the transient fallback, but the AC analysis after it computes its
operating point again and failed there, with every node at nan. Gmin stepping fails on these decks, and source
stepping failed too. With `rshunt=1e12` in the simulator options (1 TOhm from every node to ground, four
orders of magnitude above the output resistance of 2.5 MOhm) source stepping completes in each analysis, and
the run gives 66.97 dB and 73.7 degrees there (scratch copy of that run). The option is set for every bench in
`signoff/annbuf.toml` and `signoff/annbuf_ota.toml` and for `make trim`.

### Loop-gain operating point with the switch open

With the switch open, the sampling capacitor's node cs has no DC path but the switch's leakage and the 1 TOhm
of rshunt. At the slow corner and 0.25 V in (both ranges) every method of ngspice's own failed on it, and the
operating point came from the transient fallback, at cs = 0.041 V. A .nodeset of every node of the deck at
the fallback's solution did not help, and neither did itl1 = 1000. A 1 GOhm resistor from cs to ground, or a
tighter vntol and abstol, let source stepping complete, so the floating node was the cause (scratch copies
of the run of `signoff sim signoff/annbuf.toml loopgain --corner slow`, extracted amplifier).

In use, the ADC's converter holds its capacitor while the switch is open, so the loop-gain and boostloop benches
now do the same: bench_adc_held in benches/bench_env.spice adds a kit NMOS (1 um by 0.13 um) from cs to ground,
gated by the buffered hold signal. Source stepping then finds the operating point in all 12 slow-corner runs of
the loop-gain bench, with no transient fallback, and the figures move by less than 0.01 dB and 0.01 degrees
(same command, before and after).

### Trim logic through the OpenROAD flow

`make flow` takes annbuf_trim through the kit's stock OpenROAD flow with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty, and flow/constraint.sdc derates every delay by 5% (0.95 early, 1.05 late). Yosys reads
the RTL with its built-in slang front end. The figures below come from `FLOW_CORES=2 make flow` on the RTL of
this commit, and were the same through `signoff sim signoff/annbuf.toml flow`.

| Figure | Value |
|---|---|
| Cells after synthesis | 121 (2190 um2, 27 flip-flops, the state machine recoded one-hot) |
| Cells after the flow | 146 (2433 um2), with 22 repair and port buffers and 5 clock buffers, plus 904 fill cells |
| Die and core | 160.32 by 160.02 um, core 120 by 117.18 um (31 rows), 17% utilisation |
| Worst setup slack | 9.723 ns (slow), 9.887 ns (fast) |
| Worst hold slack | 0.381 ns (slow), 0.129 ns (fast) |
| Routing and antenna violations | 0 |
| Run time | under a minute on 2 cores |

The platform's power ring sets the die, because it needs a core of at least 100 um. The worst setup path is
the 10 ns bound from start and cmp to their first synchroniser flop. Register-to-register paths keep 97.6 ns,
and the outputs 18.9 ns of the 20 ns that the SDC gives them. The worst hold path is the open register feeding
back to itself at the fast corner, and hold repair added four delay buffers on the removal paths of rst_n.

rst_n is an asynchronous reset with no synchroniser of its own, so the SDC times its recovery and removal as
released on a clock edge. The processor's reset logic must release it synchronously to clk.

A few traps were met on the way. The stock final report gives one setup slack over both corners and no hold
slack, so flow/slack.tcl adds each corner's worst slacks to 6_finish.rpt. The flow exits 0 with violations
left (with DETAILED_ROUTE_END_ITERATION = 1 it finished with 4 in 5_route_drc.rpt), so flow/flow.py counts the
entries of the router's DRC report and the antenna report and treats a missing report as a failure. Inputs
bounded only by set_max_delay show as unconstrained endpoints, so start and cmp also get an input delay of 0.
The router's DRC report is written before fill, and KLayout's DRC of the flow's GDS is not run.

### Logic bench decisions near a code boundary

The logic bench runs annbuf_trim in Verilator against the Verilog-A model (typical fit, LSB set to 0.516 mV,
the least that an 8 mV span allows), with the slicer's threshold at both ends of its measured range. A DC sweep
of the slicer's schematic put that threshold at 0.4257 V (typ), 0.4680 V (slow) and 0.3478 V (fast), in
`make logic`.

In the first cases, with the threshold at 0.468 V and an offset 0.25 LSB below a code's centre, the search
ended one code low. Open loop, the model's output leaves the input level with the time constant rout cout
(6.7 us) towards 68 dB times the offset, and the search reads cmp two clocks before open falls, so within the
2.4 us it carries only 30% of the way. A kept bit therefore needs about 0.150 mV (0.29 LSB) to lift out by the
0.118 V from the input to that threshold, and the search nulls the input to that decision offset, not to zero.
This is the decision bias of the trim, which the transistor trim runs hold within the offset row. The bench's
reference now takes the decision offset from the model's own parameters (decision_offset in annbuf/logic.py:
-0.003 mV at the low end of the threshold range and 0.150 mV at the high end), and the cases sit evenly on both
sides of each code's centre (-0.35 to 0.35 LSB). Where an offset lies within 0.1 LSB of a decision point,
either code beside it is accepted. `make logic` then gave 0 failures in 40 cases at both thresholds.

### Verilog-A model and its fit

model/annbuf.va is fitted at each corner by `python3 -m annbuf.model`, in sign-off and in `make model-check`.
Every parameter comes from a block run of the whole buffer at that corner with out and fb held by sources:
gm and Gm(f), rout and cout, the slewing currents, the offsets at codes 16, 0 and 31 and at 16 with trim high,
the slicer's threshold, the output swing, the input capacitance and the supply current, in both ranges. The
second pole is the single pole that gives Gm the phase lag it has at the loop crossover of benches/loopgain.sp,
and the fit stops where gm rout differs from that run's DC gain by more than 1 dB. The figures below come from
`signoff sim signoff/annbuf.toml model --corner CORNER`, with the amplifier extracted and the other blocks on
the schematic.

| Figure | typ | slow | fast |
|---|---|---|---|
| Model settling, rising / falling | 28.20 / 27.62 ns | 41.98 / 39.97 ns | 18.25 / 17.91 ns |
| Transistor settling, rising / falling | 27.84 / 25.70 ns | 42.50 / 36.76 ns | 18.48 / 16.85 ns |
| settle_error_pct (worse edge, falling at each corner) | 7.48 | 8.74 | 6.28 |
| gm | 981.6 uS | 805.8 uS | 1161 uS |
| rout | 2.653 MOhm | 3.139 MOhm | 1.442 MOhm |
| gm rout, and the loop-gain run's DC gain | 68.31 / 68.29 dB | 68.06 / 68.06 dB | 64.47 / 64.34 dB |
| islew, rising / falling | 87.0 / 98.4 uA | 57.6 / 62.2 uA | 132.6 / 158.0 uA |
| cout / cin | 2.515 pF / 62 fF | 2.750 pF / 63 fF | 2.291 pF / 63 fF |
| fp2 (phase lag of Gm at the crossover, deg) | 191.3 MHz (32.75) | 169.9 MHz (24.71) | 181.4 MHz (42.26) |
| Slow range: gm, rout, islew, fp2 | 332 uS, 9.96 MOhm, 24.2 / 24.9 uA, 102.1 MHz | 265 uS, 12.74 MOhm, 15.7 / 15.8 uA, 87.2 MHz | 401 uS, 3.77 MOhm, 40.3 / 39.9 uA, 108.7 MHz |
| lsb / lsb_slow | 785 / 599 uV | 647 / 509 uV | 1016 / 772 uV |
| vth | 425.7 mV | 467.9 mV | 347.8 mV |
| vos / vshift | -89 / +181 uV | -9 / +94 uV | -173 / +489 uV |
| Supply, fast / slow range | 288.6 / 104.9 uA | 189.2 / 68.4 uA | 458.5 / 175.7 uA |

The LSBs agree with the trim bench's spans (12.2, 10.0 and 15.7 mV) and the thresholds with the slicer's DC
sweep. The half-LSB unit fits at +0.50 LSB at typ, the sign that xschem/annbuf_dac.sch gives (the unit goes to
foldr, which raises out).

The model follows the rising edge within 1.3% at typ but is 7.5% (typ), 8.7% (slow) and 6.3% (fast) slower
than the transistors on the falling edge, which misses the 5% we aimed at and holds the 15% row. During the step
foldr moves by 50 to 60 mV and the booster's loop makes the output current ring near 150 MHz, which the single
second pole does not reproduce. A pole pair fitted to the peaking of Gm (1.38 times at 141 MHz) made the model
slower instead (30.4 and 29.9 ns at typ, 9.0% and 16.3% off), so the single pole matched at the crossover was
kept.

A planted fault moves the model and the transistors alike, so model_settling cannot catch it. The own row
model_settle_fast holds the model's own prediction of the fast-range settling to 50 ns at every corner (41.98 ns
at worst, slow). With C1 drawn 56 um square instead of 40 um (about 4.7 pF, tests/faults/output_cap_drawn_large.patch),
cout_pf reads 4.82, 5.29 and 4.37 pF, and the model settles in 45.1, 64.0 and 31.9 ns (typ, slow, fast) against
45.9, 65.5 and 32.6 ns on the transistors, so the row fails at the slow corner (scratch fault run of a copy of
signoff/annbuf.toml). The same slip in the schematic is not caught, because every bench simulates the extracted
amplifier.

### Step size and source resistance through the model

`make model-sweep CORNER=...` runs the fitted model in the step bench, fast range, with the source a 1 um wide
rppd scaled from the 1 kOhm source. Each of the 96 cases (three corners) settles within 50 ns, the tightest 49.4 ns
for the full-range rising step at the slow corner. The source barely matters, because the model's input
capacitance in closed loop is only 62 fF. The model does not hold the pair's capacitance while it slews, so the
10 kOhm rows are the least certain. No case failed.

| Step | Direction | Source | typ | slow | fast |
|---|---|---|---|---|---|
| 0.34 to 0.36 V | rising | 0.3 to 3 kOhm / 10 kOhm | 26.9 / 27.1 ns | 39.0 / 39.2 ns | 17.5 / 17.7 ns |
| 0.36 to 0.34 V | falling | 0.3 to 10 kOhm | 26.8 to 27.0 ns | 38.6 to 38.8 ns | 17.5 to 17.7 ns |
| 0.325 to 0.375 V | rising | 0.3 to 10 kOhm | 27.2 to 27.4 ns | 39.8 to 39.9 ns | 17.7 to 17.8 ns |
| 0.375 to 0.325 V | falling | 0.3 to 10 kOhm | 27.0 to 27.2 ns | 38.9 to 39.0 ns | 17.6 to 17.7 ns |
| 0.30 to 0.40 V | rising | 0.3 to 10 kOhm | 28.2 to 28.3 ns | 42.0 ns | 18.2 to 18.4 ns |
| 0.40 to 0.30 V | falling | 0.3 to 10 kOhm | 27.6 to 27.7 ns | 40.0 ns | 17.9 to 18.0 ns |
| 0.25 to 0.45 V | rising | 0.3 to 10 kOhm | 31.2 to 31.3 ns | 49.3 to 49.4 ns | 20.0 to 20.1 ns |
| 0.45 to 0.25 V | falling | 0.3 to 10 kOhm | 29.8 to 29.9 ns | 44.0 to 44.1 ns | 19.1 ns |

A first smallest step of 0.345 to 0.355 V failed at the slow corner with 10 kOhm, because the settling measure
refuses steps under 10 mV and that step measured just under 10 mV. The smallest step is now
20 mV.

The tables above come from the design before the booster's tail capacitor, the stronger bias lines and the new
DAC reference. On the merged design `make model-sweep CORNER=typ` (fresh clone of commit 9b44304) settles all 32
typical cases within 26.5 to 31.0 ns, the slowest again the full-range rising step. The slow and fast corners
were not swept again.

### CI time with the model, the logic and the flow

The `.ci/run` of commit 6420075 in a fresh clone with an empty HOME took 14 minutes on 8 cores. The buffer's
rows took 506 s, with the model bench at three corners and the logic bench, the reset test and the flow once
each, and its three planted faults 289 s. The flow ran on 2 cores (FLOW_CORES in `.ci/run`).

### Phase margin of the booster's own loop

The booster's loop had only 23 to 40 degrees ("Open-switch margin lost to the booster" above), and the locked
row booster_margin asks for 45 degrees at every corner, in both ranges, with the switch closed and open and at
0.25, 0.35 and 0.45 V. We now take it in sign-off. annbuf_ota brings the booster's output and the output
cascode's gate out as two ports, which only the top level joins, the same way as fb and out:

| Port of annbuf_ota | Direction | Net inside | Joined in annbuf to |
|---|---|---|---|
| boost | out | drains of MB2 and MBN2 | casc |
| casc | in | gate of MCR | boost |

annbuf_core has both as ports too, and every bench and deck of the Python code that instantiates annbuf_core or
annbuf_ota ties them together. benches/boostloop.sp is the loopgain bench with fb tied to out and the
Middlebrook injection moved between boost and casc (a voltage run, then a current run). `python3 -m
annbuf.post boostloop` gives pm_deg and ugf_mhz through the same loop_gain and loop_figures as the main loop.
Its tests feed it a two-pole loop of 30 / ((1 + s / 5 MHz)(1 + s / 200 MHz)), which must read 59.9 degrees at
126.6 MHz, the same loop with its sign swapped, and a garbled table, both of which must fail.

Through the new bench the booster as it was read 22.7 to 27.4 degrees in the fast range at 164 to 172 MHz and
33.0 to 36.1 degrees in the slow range at 64 to 67 MHz, at typ on the schematic (`signoff sim
signoff/annbuf.toml boostloop --corner typ --schematic --samples 0 -j 2`), as in the scratch runs before.

#### Attempts

The trial runs of the design review put a capacitor from btail to vdd, so that the booster's tail is grounded
at its crossover and the half of the signal that passes the load mirror leaves the loop. That gave about 3
degrees to spare. We probed it again, then the folding node, which limits next, in scratch copies of the
schematic netlist with the capacitor as an ideal element (`signoff sim signoff/annbuf.toml boostloop loopgain
--corner typ,fast --at speed=1 --schematic --samples 0 -j 2` in a copy of the project). The last line ran at
all three corners and in both ranges. The main loop's margin is the worst of phase_margin's cases at that
corner and range, and its gain that of dc_gain.

| Change | Booster's margin, typ | Booster's margin, fast | Main loop, fast | Gain, fast, 0.25 V |
|---|---|---|---|---|
| 2 pF from btail to vdd (slow corner: 48.6 deg) | 48.4 deg | 51.0 deg | 62.7 deg | 58.2 dB |
| 4 pF from btail to vdd | 47.0 deg | 49.8 deg | 62.7 deg | 58.2 dB |
| 2 pF, booster's tail legs 12 um instead of 18 um | 50.0 deg | 51.9 deg | 60.6 deg | 58.2 dB |
| 2 pF, booster pair 64 um instead of 96 um | 52.3 deg | 55.4 deg | 63.9 deg | 57.7 dB |
| 1 pF, booster pair 64 um | 51.5 deg | 53.3 deg | 64.7 deg | 57.7 dB |
| 2 pF, booster pair 48 um | 55.1 deg | 58.4 deg | 64.5 deg | 57.3 dB |
| 126 um by 1 um PMOS from btail to vdd, pair 48 um (slow corner: 54.7 deg) | 55.6 deg | 58.6 deg | 64.6 deg | 57.3 dB |

More capacitance on the tail gives nothing past 2 pF. A smaller tail current lowers the booster's crossover,
but that brings it nearer the main loop's and costs the main loop 2 degrees. The booster pair's gates are the
part of the folding node's capacitance that we can take away without touching the main signal path, and
halving the pair raised both margins. Halving it costs 0.9 dB of gain at the fast corner and 0.25 V, where the
row still holds by 2.3 dB. The pair's offset grows to 0.45 mV sigma a device (2.2 mV um over the root of 48 um
by 0.5 um), which the DAC trims with the rest.

#### The tail capacitor as a MOS device

A MIM capacitor of 1 to 2 pF takes 670 to 1330 um2, so the tail capacitor is a PMOS with its gate on btail and
its source, drain and n-well on vdd, in inversion at VSG = vdd - btail. btail sits at 0.606 V (typ), 0.618 V
(slow) and 0.575 V (fast) in the fast range (operating point of the boostloop bench with the pair at 48 um,
schematic, switch open), so VSG is lowest at the slow corner. We characterised the device at those points, with
the gate driven at 100 MHz (scratch deck, the kit's corner models, run once outside CI):

| Device | typ, VSG 0.594 V | slow, VSG 0.462 V | fast, VSG 0.745 V |
|---|---|---|---|
| PMOS 10 um by 10 um | 1.15 pF (11.5 fF/um2) | 0.88 pF (8.8 fF/um2) | 1.22 pF (12.2 fF/um2) |
| NMOS 10 um by 10 um, gate on btail, the rest on vss, for comparison | 1.18 pF | 1.15 pF | 1.20 pF |
| MBC as built, PMOS 130 um by 1 um in 26 fingers | 1.50 pF | 1.13 pF | 1.59 pF |

The PMOS keeps 76% of its capacitance at the slow corner, where it is only just inverted, and the slow corner
still gets 1.1 pF, about what the 1 pF trial had. The models are quasi-static and show no channel resistance,
so the fingers are 1 um long. The channel of 130 um by 1 um then has about 100 Ohm at 0.1 V of overdrive (a
square-law estimate, fed from both ends), against the 800 Ohm reactance of 1.1 pF at 180 MHz. The trial's
126 um in 14 fingers became 130 um in 26 fingers of 5 um, so that MBC fills a row of its own above the tail
row. An n-well tie runs between the two rows, because the new row moved the top tie more than LU.a's 20 um
from the booster's legs. The drawn amplifier grew from 6342 to 6831 um2.

#### Results on the extracted amplifier

`signoff run signoff/annbuf_ota.toml` ends with SIGNOFF OPEN: DRC, LVS, extraction and the planted layout fault
pass, and the only open row is ota_dc_gain, at 57.4 dB worst (fast, 0.25 V). Both layout faults still apply.
The figures below come from `signoff sim signoff/annbuf.toml boostloop loopgain --corner CORNER --samples 0
-j 2`, the amplifier extracted and the other blocks on their schematics (signoff calls the rows "met on the
schematic" for that reason):

| Corner | Booster, fast range: margin, crossover | Booster, slow range: margin, crossover | booster_margin (worst) | phase_margin (worst) | dc_gain (worst) |
|---|---|---|---|---|---|
| typ | 56.4 to 60.1 deg, 153 to 164 MHz | 61.3 to 63.5 deg, 65 to 68 MHz | 56.4 deg | 70.7 deg | 66.4 dB |
| slow | 54.8 to 58.1 deg, 132 to 137 MHz | 60.1 to 62.3 deg, 54 to 56 MHz | 54.8 deg | 73.6 deg | 66.3 dB |
| fast | 58.8 to 66.1 deg, 146 to 171 MHz | 67.4 to 70.8 deg, 68 to 73 MHz | 58.8 deg | 63.7 deg | 57.3 dB |

The worst booster case is the switch open in the fast range at every corner. The worst main-loop case is
still the fast corner, fast range, switch open, at 0.25 V. It has 63.7 degrees against 64.9 before, so the
tail capacitor costs the main loop 1.2 degrees on the extracted amplifier. The booster's crossover is 13 to 18%
lower on the extracted amplifier than on the schematic, because of the wiring at boost.

| Figure | Run | Result |
|---|---|---|
| settle_fast, slow corner | `signoff sim signoff/annbuf.toml step --corner slow --samples 0 -j 2` | 43.3 ns rising, 37.5 ns falling (42.5 ns before) |
| settle_slow, slow corner | same run | 138.6 ns rising, 133.1 ns falling |
| settle_fast and settle_slow, typ and fast | `signoff sim signoff/annbuf.toml step --corner CORNER --samples 0 -j 2` | 29.3 and 96.6 ns (typ), 20.2 and 70.9 ns (fast), rising the worse |
| supply_current, typ | same run at typ | 288.5 uA (459 uA at fast, where the row does not apply) |
| startup, both ramps | `signoff sim signoff/annbuf.toml startup --corner CORNER --samples 0 -j 2` | 0.100 us (typ), 0.107 us (slow), 0 us (fast), all from the 1 us ramp |
| noise_1mhz, fast | `signoff sim signoff/annbuf.toml noise --corner fast --samples 0 -j 2` | 15.4 nV/rtHz |
| Nominal trim run, typ | `signoff sim signoff/annbuf.toml trim --corner typ --samples 0 -j 2` | code 16, residual 0.042 mV, span 12.2 mV, error_mv 0.090 mV |
| model_settling, typ | `signoff sim signoff/annbuf.toml model --corner typ -j 2` | 3.7% (model 28.2 ns, transistors 29.3 ns rising, 27.2 ns falling) |
| model_settle_fast, typ | same run | 28.2 ns |
| booster_margin at ss, 1.08 V, 105 C | `signoff sim signoff/annbuf.toml boostloop --corner slow --at temp=105 --samples 0 -j 2` | 59.2 deg (fast range, switch open, 0.45 V, 134 to 140 MHz) |
| booster_margin at ff, 1.08 V, 105 C | `signoff sim signoff/annbuf.toml boostloop --corner fast --at vdd=1.08 --samples 0 -j 2` | 59.0 deg (fast range, switch open, 0.35 V, 119 to 159 MHz) |
| phase_margin and dc_gain at ff, 1.08 V, 105 C, fast range | `signoff sim signoff/annbuf.toml loopgain --corner fast --at vdd=1.08 --at speed=1 --samples 0 -j 2` | 63.4 deg (switch open, 0.25 V), 56.4 dB (0.25 V) |

The model is closer to the transistors than before (7.5% at typ). The transistors' falling edge now takes
27.2 ns instead of 25.7 ns, nearer the model with its single second pole, which fits a better-damped booster,
although we did not look at the waveform. At the ff, 1.08 V, 105 C crossing the gain is 56.4 dB, 0.4 dB
below what the schematic had there before and 1.4 dB above the row.

The booster's row holds by 9.8 degrees at its worst and the main loop's by 3.7, so the few fF that the drawn
DAC adds at foldl and foldr should leave both rows met, but both must be taken again once it is drawn. If
the main loop needs more room, a smaller MBC is the lever: with the 64 um pair, 1 pF instead of 2 pF gave the
main loop 0.8 degrees and cost the booster 0.8 to 2.1.

Not run for this change: the trim runs at the slow and fast corners and the mismatch samples of
offset_after_trim, noise at typ and slow, and the planted faults of signoff/annbuf.toml. MBC is a new device in the amplifier's netlist, so the mismatch samples draw anew, as noted for
the trim runs above.

### Recovery after a range change

When speed rises while the buffer drives the closed switch, three of the four tail legs and three of the four
folding legs join their gate lines from the rails, with the booster's tail legs and the legs of the bias block's
cascode lines. Their gates take their charge from vbp_tail and vbn_fold, whose diodes carried only a few uA, so
the lines sagged for a few hundred ns and out followed them. The range bench (benches/range.sp, `range`
in signoff/annbuf.toml) holds the input at 0.35 V, closes the switch on 2 pF, forces the code through the bench
logic and changes speed 3 us after the supply ramp. annbuf.post prints recovery_ns, from speed's 50% crossing to
the last exit of v(cs) from 0.1 mV around its value over the last 50 ns of the run, and excursion_mv, the largest
distance from that value after the edge. The own row range_change holds recovery_ns to 100 ns in both directions
at codes 0, 16 and 31 at every corner, and range_excursion prints the excursion.

The fix gives every switched line more conductance by running its diode and the current that feeds it at three
to four times the old current in both ranges, with the diode widened by the same factor, so each line keeps its
level:

| Line | Devices | Change | Current at typ, fast range, from the mirror ratios |
|---|---|---|---|
| vbp_tail | MBT fed by MNC and MNT | three times | 30 uA |
| vbn_fold | MBF and MBC fed by MPF | four times | 20 uA |
| vbn_casc | MCS0 to MCS3 into MCR and the rhigh replica | three times, R2 to R5 3 um wide | 30 uA |
| vbp_casc | MQS0 to MQS3 out of MQR and MQT | three times | about 27 uA |

This change left the DAC reference (then MD0 to MD15, MDS0 to MDS3, MS5, MS6 and nbias_sw) and annbuf_ota as
they were. It took the supply current at typ in the fast range from 289 uA to 361 uA.

#### Conductance and charge of the lines

We characterised the lines at the slow corner, which decides the row, in scratch copies of the range run with
speed held and an AC current injected into each line (ss, 1.08 V, -20 C, schematic of the bias block with the
extracted amplifier, old sizes). The conductance is the real part of the admittance at 1 kHz, the capacitance
its imaginary part at 100 MHz.

| Line | Slow range: level, g, C | Fast range: level, g, C |
|---|---|---|
| vbp_tail | 0.627 V, 0.162 mS, 0.45 pF | 0.627 V, 0.162 mS, 0.66 pF |
| vbn_fold | 0.320 V, 0.086 mS, 0.46 pF | 0.318 V, 0.091 mS, 1.45 pF |
| vbn_casc | 0.392 V, 0.014 mS, 0.20 pF | 0.436 V, 0.053 mS, 0.18 pF |
| vbp_casc | 0.485 V, 0.017 mS, 0.14 pF | 0.339 V, 0.035 mS, 0.14 pF |
| vbp_dac | 0.586 V, 0.019 mS, 0.62 pF | 0.481 V, 0.043 mS, 0.71 pF |

The parked gates hold 0.45 pF on the amplifier's tail_sw and 0.52 pF on its fold_sw, and 0.05 and 0.03 pF on the
bias block's own, while off. Switched on, fold_sw and the line behind it read 1.75 pF and tail_sw 0.96 pF, so the
parked gates hold about 1.3 pF (folding) and 0.5 pF (tail) once on. Taken between the two ends, the charge moved
onto vbn_fold is about 0.3 pC (0.32 V across 0.5 to 1.3 pF) and out of vbp_tail about 0.2 to 0.3 pC (0.45 V
across 0.5 pF), less than the 0.7 pC estimated from the gate area, because the legs sit in weak inversion. The
time constant of vbn_fold once the legs have joined is 16 ns (1.45 pF on 0.091 mS), and the cascode lines and
the DAC reference take 8 to 33 ns in the slow range, where the falling edge leaves them.

The same characterisation of the built lines (scratch, slow corner) gives the conductance the change bought.
The levels of vbp_tail, vbn_fold and vbp_casc moved by under 3 mV, and vbn_casc by 5 mV (0.387 and 0.431 V),
because the wider rhigh segments lose a little to their ends.

| Line | Slow range: g, C, time constant | Fast range: g, C, time constant |
|---|---|---|
| vbp_tail | 0.487 mS, 0.75 pF, 1.5 ns | 0.487 mS, 1.03 pF, 2.1 ns |
| vbn_fold | 0.340 mS, 0.59 pF, 1.7 ns | 0.361 mS, 1.66 pF, 4.6 ns |
| vbn_casc | 0.044 mS, 0.29 pF, 6.6 ns | 0.164 mS, 0.30 pF, 1.8 ns |
| vbp_casc | 0.051 mS, 0.18 pF, 3.5 ns | 0.104 mS, 0.18 pF, 1.8 ns |

#### Before the change

With the old sizes the row missed everywhere (`signoff sim signoff/annbuf.toml range --corner CORNER -j 2`,
extracted amplifier, other blocks on the schematic):

| Corner | Rising, codes 0 / 16 / 31 | Falling, codes 0 / 16 / 31 |
|---|---|---|
| typ | 164.1 / 141.4 / 119.0 ns (20.5 / 28.9 / 31.6 mV) | 172.1 / 86.7 / 173.0 ns (16.5 / 5.6 / 22.7 mV) |
| slow | 211.8 / 205.5 / 199.6 ns (27.2 / 57.0 / 71.1 mV) | 191.7 / 102.0 / 192.5 ns (11.6 / 4.9 / 15.9 mV) |
| fast | 154.4 / 94.7 / 149.5 ns (5.4 / 5.7 / 7.9 mV) | 162.0 / 79.0 / 162.6 ns (22.9 / 7.6 / 32.5 mV) |

At code 16 the slow corner's rising edge reproduces the review's 58.3 mV and 205 ns. At codes 0 and 31 the
falling edge also takes about 190 ns, which is vbp_dac (33 ns time constant in the slow range) and nbias after
the reference legs' gates leave it.

#### Attempts

Each attempt was run at the slow corner, code 16, in scratch copies of the range run (ss, 1.08 V, -20 C,
extracted amplifier, schematic bias). In these copies the DAC reference was emulated as it was rebuilt later
("DAC step over temperature and the temperature hold" below): two
fixed copies of it sit on nbias (one and four sink legs), so nbias shares no charge, and vbp_dac follows the
copy of the present range through an ideal source that switches with the range select.

| Attempt | Rising | Falling | Supply, slow corner, fast range |
|---|---|---|---|
| Old sizes, DAC reference emulated | 181.7 ns, 50.2 mV | 75.7 ns, 4.0 mV | 190 uA |
| Old sizes with an ideal conductance of three times the line's own added on vbp_tail and vbn_fold (a current g (v - level) towards the line's level) | 35.0 ns, 3.5 mV | 71.5 ns, 3.5 mV | 190 uA |
| The same on all four lines, the cascode lines' levels switched with the range | 32.3 ns, 3.9 mV | 57.1 ns, 1.9 mV | 190 uA |
| Transistors: vbp_tail twice, vbn_fold four times, cascode lines three times | 81.0 ns, 18.4 mV | 63.8 ns, 3.4 mV | 230 uA |
| Transistors: vbp_tail four times, vbn_fold four times, cascode lines three times | 63.0 ns, 15.4 mV | 64.3 ns, 3.4 mV | 243 uA |
| Transistors as built: vbp_tail three times, vbn_fold four times, cascode lines three times | 67.6 ns, 16.7 mV | 64.1 ns, 3.4 mV | 236 uA |

Conductance on the two gate lines is what the rising edge needs, and the cascode lines then set the falling edge.
The transistors stay short of the ideal conductance on the rising edge (63 to 81 ns against 35 ns). We think
the reason is that the current feeding vbn_fold's diode comes from vbp_tail through MPF and sags with it, while
the ideal source pulled towards a fixed level. vbp_tail at three times was taken as the balance between the rising edge and the supply
current.

#### With the old DAC reference

The figures below come from the built schematic of the bias block, before the DAC reference was rebuilt, with
the extracted amplifier. The first column of each pair is the sign-off bench with the old DAC reference (`signoff sim signoff/annbuf.toml
range --corner CORNER -j 2`), the second a scratch copy of the same runs with the DAC reference emulated as
above. Each cell gives recovery_ns and, in parentheses, excursion_mv, for codes 0, 16 and 31.

| Corner | Rising, old DAC reference | Rising, emulated | Falling, old DAC reference | Falling, emulated |
|---|---|---|---|---|
| typ | 170.6 / 80.6 / 175.2 ns (13.9 / 8.9 / 11.2 mV) | 51.6 / 48.2 / 48.8 ns (6.6 / 11.9 / 25.4 mV) | 171.6 / 86.8 / 172.3 ns (16.6 / 4.8 / 22.5 mV) | 36.5 / 53.4 / 57.9 ns (9.2 / 3.8 / 4.7 mV) |
| slow | 181.7 / 99.5 / 188.4 ns (12.4 / 13.1 / 16.4 mV) | 71.7 / 67.6 / 76.5 ns (7.8 / 16.7 / 25.1 mV) | 191.1 / 100.2 / 191.9 ns (11.8 / 4.3 / 15.9 mV) | 41.8 / 64.1 / 72.1 ns (7.3 / 3.4 / 3.2 mV) |
| fast | 171.8 / 63.8 / 173.8 ns (8.9 / 4.3 / 10.5 mV) | 39.1 / 35.9 / 34.0 ns (14.4 / 8.5 / 7.0 mV) | 161.5 / 79.4 / 162.0 ns (23.3 / 6.9 / 32.4 mV) | 44.3 / 46.8 / 48.1 ns (9.3 / 5.2 / 8.3 mV) |

With the DAC reference emulated every case recovers within 76.5 ns (slow, rising, code 31), so the four lines of
this change hold the row with 23 ns to spare. With the old DAC reference the row was still missed at
codes 0 and 31 in both directions (160 to 192 ns), where vbp_dac sets the recovery, and just missed at code 16
falling at the slow corner (100.2 ns), most likely because the reference legs' gates leaving nbias disturb the
tail reference MNT (the same case takes 64.1 ns with the reference emulated). The rebuilt DAC reference
cures both ("Range change of the DAC reference" below). The fast corner's rising edge at codes 0 and 31 had gone
from 154 and 150 ns to 172 and 174 ns, because MNT put three times its gate on nbias, which recovered through
MN2 alone after the reference legs shared their charge with it.

On the rising edge with the DAC reference emulated, out dips by 17 mV at code 16 and by 25 mV at code 31 about
40 ns after the edge at the slow corner, and rises by 8 mV at code 0. The dependence on the code suggests that
part of it is the DAC's current, which the emulated reference switches within a nanosecond while the legs join
over tens of ns. We have not separated the two.

The other rows, from `signoff sim signoff/annbuf.toml step startup --corner CORNER -j 2` and `signoff sim
signoff/annbuf.toml loopgain --corner slow --at closed=0 -j 2` (and `--corner fast --at speed=1` for the gain and
the open-switch margin), extracted amplifier:

| Row | typ | slow | fast | Before |
|---|---|---|---|---|
| settle_fast, rising / falling | 28.5 / 28.4 ns | 43.0 / 38.8 ns | 18.7 / 18.0 ns | 42.5 ns worst (slow, rising) |
| settle_slow, rising / falling | 95.0 / 93.0 ns | 137.2 / 131.6 ns | 68.7 / 68.0 ns | 138 ns worst |
| supply_current, fast range | 361.1 uA | 235.2 uA | 575.4 uA | 289 uA at typ |
| startup, 1 us and 100 us ramps | 0 and 0 us | 0 and 0 us | 0 and 0 us | 0.11 us worst |
| phase_margin, switch open, slow range / fast range | | 79.4 to 79.8 / 73.4 to 74.6 deg | 64.5 to 65.6 deg (fast range) | 64.9 deg worst (fast, open, 0.25 V) |
| dc_gain, 0.25 / 0.35 / 0.45 V | | | 58.3 / 63.9 / 64.5 dB | 58.2 dB worst |

The nominal trim runs (`signoff sim signoff/annbuf.toml trim --corner CORNER --samples 0 -j 1`) ended at code 16
with residuals of 0.097, 0.007 and 0.209 mV, spans of 12.2, 10.0 and 15.7 mV and error_mv of 0.135, 0.079 and
0.273 mV (typ, slow, fast), as before.

The supply current at typ left 39 uA of the 400 uA for the rebuilt DAC reference. The fast corner draws
575 uA, which no row bounds. Not run for this change alone: the mismatch samples of the trim bench, the noise and
model benches, phase_margin at typ and with the switch closed at the slow corner, and booster_margin.

The two crossings ran once outside CI (`signoff sim signoff/annbuf.toml range --corner slow --at temp=105 -j 2`
and `--corner fast --at vdd=1.08`), and again in scratch copies with the DAC reference emulated:

| Crossing | Rising, codes 0 / 16 / 31 | Falling, codes 0 / 16 / 31 |
|---|---|---|
| ss, 1.08 V, 105 C, old DAC reference | 199.3 / 80.6 / 202.4 ns (11.5 / 6.3 / 8.9 mV) | 197.2 / 105.6 / 197.8 ns (19.4 / 4.6 / 25.0 mV) |
| ss, 1.08 V, 105 C, emulated | 54.4 / 53.6 / 51.2 ns (10.0 / 9.4 / 15.5 mV) | 50.5 / 66.5 / 72.5 ns (8.9 / 3.3 / 5.0 mV) |
| ff, 1.08 V, 105 C, old DAC reference | 175.4 / 34.6 / 175.7 ns (8.6 / 3.8 / 9.5 mV) | 165.6 / 81.9 / 166.1 ns (22.6 / 5.9 / 30.4 mV) |
| ff, 1.08 V, 105 C, emulated | 40.1 / 37.3 / 35.6 ns (13.7 / 7.7 / 6.4 mV) | 44.2 / 47.5 / 49.1 ns (8.6 / 4.2 / 8.1 mV) |

The emulated runs hold 100 ns at both crossings (72.5 ns worst). With the old DAC reference the crossings missed
the same cases as the corners, and code 16 falling at ss, 1.08 V, 105 C as well (105.6 ns).

### DAC step over temperature and the temperature hold

The trim code is found once at power-up, and the die then heats or cools with the code held. Until now the DAC
unit current was a copy of the beta multiplier's current, which is PTAT, while the pair's gm tracks 1/R1, so the
input-referred step grew in proportion to absolute temperature. The DAC reference in annbuf_bias now adds a CTAT
part to a PTAT part, weighted so that the step stays flat, and the legs that speed adds stay on.

#### The reference

The reference current flows into the diode of 16 DAC units (MD0 to MD15) and a short diode beside them (MH).
It comes from two kinds of sink legs, four of each:

| Device | Size | Purpose |
|---|---|---|
| MDS0 to MDS3 | 9.6 um by 13.7 um, gate nbias | PTAT legs |
| MCG | 2 um by 2 um, fed 0.68 uA by MCI from pbias | weak-inversion VGS (0.274, 0.255 and 0.223 V at -20, 27 and 105 C, tt) |
| RC1 to RC6 | rppd, 1 um by 22.3 um each, 134 squares in all (about 35 kOhm at typ) | carries VGS(MCG), the CTAT current |
| MCD0 to MCD3 | 10 um by 1 um, gate cb, source ca | CTAT legs, a quarter of VGS / RC each |
| MSP1, MSP2, MSC1, MSC2 | 1 um by 0.13 um | steer three legs of each kind to vbp_dac (fast range) or vdd (slow range) |
| MH | PMOS diode, 8 um by 0.5 um | takes most of the reference and drives vbp_dac through a range change |

RC is of R1's type, so the resistor corner scales the CTAT current as it scales the pair's gm. MDS0 and MCD0
always feed the diodes. The other three legs of each kind stay on in both ranges, and speed steers their current,
so the diodes' current still changes by four while nbias, ca and cb see no switched gate. MS5, MS6 and the parked
nbias_sw line are gone.

#### Characterisation and sizing

Every step below is (offset at code 0 - offset at code 31) / 31, out - in from an operating point of the whole
buffer (extracted amplifier, other blocks on the schematic) at 0.35 V in, fast range, trim low and the loop
closed, with the code and speed on ideal sources. The temperature is swept with option temp in one ngspice
session a process. The processes are those of the limits file's corners (tt 1.20 V; ss 1.08 V with res, cap and
hbt wcs; ff 1.32 V with bcs), each at every temperature, in scratch runs outside the project.

| Step (mV), before | -20 C | 0 C | 27 C | 50 C | 80 C | 105 C | Spread |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V | 0.664 | 0.715 | 0.785 | 0.844 | 0.922 | 0.988 | 48.9% |
| ss, 1.08 V | 0.647 | 0.697 | 0.766 | 0.824 | 0.901 | 0.966 | 49.3% |
| ff, 1.32 V | 0.686 | 0.738 | 0.809 | 0.869 | 0.949 | 1.015 | 48.0% |

The spread is (largest - smallest) / smallest. A run with the old PTAT legs alone and one with CTAT legs alone
(230 squares of rppd, no MH) gave the two parts. The PTAT part rises by 0.33 mV over the range at every process.
The CTAT part falls by 0.128 (ff), 0.156 (tt) and 0.195 mV (ss), and its size follows the NMOS threshold (0.468,
0.547 and 0.645 mV at 27 C). No one weight flattens all three processes, so the weight was chosen to tilt ss
down and ff up by the same share. The first sizing, without MH (PTAT legs 1.3 um by 13.7 um, 371 squares of RC,
MCD 2 um wide), gave:

| Step (mV), first sizing | -20 C | 0 C | 27 C | 50 C | 80 C | 105 C | Spread |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V | 0.573 | 0.571 | 0.570 | 0.570 | 0.571 | 0.574 | 0.8% |
| ss, 1.08 V | 0.642 | 0.634 | 0.626 | 0.622 | 0.619 | 0.618 | 3.9% |
| ff, 1.32 V | 0.522 | 0.524 | 0.527 | 0.531 | 0.537 | 0.542 | 3.9% |

Its spans at the limit file's corners were 8.83 (typ), 9.95 (slow, ss at -20 C) and 8.41 mV (fast, ff at 105 C),
against 12.2, 10.0 and 15.7 mV before, but it failed the range change (below). MH takes a share of the reference
that moves with its own threshold, so the legs were weighted again with MH in place, in three rounds at the
three processes (PTAT legs 6.5, 9.75 and 11.7 um wide against RC of 12.4, 16.5 and 18.3 um a segment; the last
was flat within 2.0, 4.5 and 0.9% with spans near 10.2 to 10.9 mV), and then scaled by 0.82 to the sizes in the
table above:

| Step (mV), after | -20 C | 0 C | 27 C | 50 C | 80 C | 105 C | Spread |
|---|---|---|---|---|---|---|---|
| tt, 1.20 V | 0.540 | 0.536 | 0.533 | 0.532 | 0.532 | 0.534 | 1.5% |
| ss, 1.08 V | 0.565 | 0.558 | 0.551 | 0.548 | 0.545 | 0.545 | 3.5% |
| ff, 1.32 V | 0.533 | 0.531 | 0.530 | 0.531 | 0.533 | 0.536 | 1.2% |

MH also narrows the spread over process, so the spans at the corners are now 8.26 (typ), 8.75 (slow) and
8.31 mV (fast). The supply current at typ in these operating points is 308.2 uA, against 287.1 uA with the first
sizing and 288.6 uA before, because the reference is four times larger.

#### Range change of the DAC reference

A scratch bench outside the project holds the bias block and the DAC alone at the slow corner, foldl and
foldr at 0.12 V on sources, code 31 or 0, and speed through two kit inverters. It takes the DAC's differential
output current and the time after each edge of speed at which that current last leaves 0.5% of its final value.
Codes 0 and 31 give the same times with opposite signs.

| Slow corner, code 31 | Slow range | Fast range | Speed rises | Speed falls |
|---|---|---|---|---|
| Before (gated legs on nbias_sw) | -2.08 uA | -8.06 uA | 202 ns | 194 ns |
| 1: legs steered (first sizing) | -2.14 uA | -8.00 uA | 98 ns | 181 ns |
| 2: probe, an ideal unity buffer from the diode to the DAC's gates | -2.14 uA | -8.00 uA | 27 ns | 48.5 ns |
| 3: probe, MH 4 um by 0.5 um beside the units | -0.71 uA | -2.35 uA | 52 ns | 99.5 ns |
| 4: probe, the same with every leg scaled by 3.4 | -2.36 uA | -7.92 uA | 33 ns | 52.6 ns |
| 5: probe, MH 8 um by 0.5 um, legs scaled by about 5 | -2.20 uA | -7.17 uA | 35 ns | 39.6 ns |
| After (MH 8 um by 0.5 um, weighted again) | -2.08 uA | -7.04 uA | 26.3 ns | 38.5 ns |

With the legs steered, nbias stays within 0.2 mV through both edges, where it fell by 58 mV after speed rose in
the same bench before, so the rising edge settled twice as fast. What was left was vbp_dac itself. It must move
by 0.10 V (0.584 V in the slow range, 0.482 V in the fast), and its only drive was the 16-unit diode, whose gm at
the unit density is small against the gates of 48 units of 4 um length (about 1.5 pF, from the initial slope
after the rising edge). The line settled with a time constant near 20 ns after speed rose and 25 to 30 ns after
it fell, where 0.5% in 50 ns needs about 9 ns, because 0.5% of the unit current is only 0.15 mV on the gate.

Probe 2 (a scratch copy of the bias netlist in which the 16 diode units sit on their own node and an ideal
voltage-controlled source copies it onto vbp_dac) showed that even with the DAC's gates taken off its hands the
long diode needs 48.5 ns after speed falls, so a buffer alone could not do it. A short diode has far more gm for
its gate capacitance, and MH is such a diode whose own current follows speed, since it shares the steered
reference. Alone (probe 3) it took two thirds of the current and slowed the line. With the reference scaled up to
restore the DAC current (probes 4 and 5), the line became fast enough with MH 8 um wide, and the weighting above
restored the flat step. The cost is 21 uA at typ, fast range, and MH's share sets the DAC's gain, so its mismatch
moves the step of every sample a little.

#### The hold bench

`python3 -m annbuf.hold` (bench hold, `make hold CORNER=typ SEED=4`) runs the trim bench's deck for a mismatch
sample's timeline at the corner's process and vdd, but at 27 C whatever the corner's temperature. After the
search it reads the code the search left, puts it on the forced code inputs with alter, and runs three short
passes of 2 us from a supply ramp, at 27, -20 and 105 C (option temp), with the code forced, fast range, trim low,
the loop closed and the ADC switch closed. Each offset is out - in over the last 200 ns of its pass.

| Figure | Meaning |
|---|---|
| code | code found by the search at 27 C |
| search_mv | signed offset after the search, in the search pass |
| offset_mv, offset_cold_mv, offset_hot_mv | signed offset of the held code at 27, -20 and 105 C |
| residual_mv | the larger magnitude of offset_cold_mv and offset_hot_mv |

The bench fails when ngspice fails, when a table is missing or garbled, when a held pass holds another code
than the search found, or when a pass ends elsewhere than at the handover. The row offset_held bounds
residual_mv to 1.0 mV at typ with 10 samples.

All passes run in one ngspice session, and neither option temp nor alter parses the deck again, so the agauss
draws of the mismatch models are made once. The check is the pass at 27 C: in each of the 30 samples at
the three corners it repeats search_mv within 0.04 uV, while the offsets before trim spread 1.2 mV (sigma) from sample to sample, so a new
draw would show at once. The temperature does act: ngspice logs each pass at its own temperature, and the
operating points above move with option temp as expected.

A first cut wrote the level of each found bit as `supply * (found > 0.5 * supply)`. ngspice took the > as a
redirection (it left an empty file named 0.5 in the run folder), so the level was supply squared. The codes
were still held right through the bench's inverters, and the comparison is now written with gt.

#### Figures

All figures below are from the extracted amplifier with the other blocks on their schematics (signoff labels
them "on the schematic"), on the final sizing with MH. The hold rows at slow and fast were run once, outside CI.

| Hold, code found at 27 C | Run | Nominal: code, offset at -20 / 27 / 105 C | Samples: codes | Samples: worst residual_mv |
|---|---|---|---|---|
| typ (tt, 1.20 V) | `signoff sim signoff/annbuf.toml hold --corner typ -j 2` | 16, 0.032 / 0.044 / 0.013 mV | 13 to 20 | 0.377 (sample 8) |
| slow (ss, 1.08 V) | `signoff sim signoff/annbuf.toml hold --corner slow -j 2` | 16, 0.035 / 0.064 / 0.058 mV | 13 to 20 | 0.482 (sample 8) |
| fast (ff, 1.32 V) | `signoff sim signoff/annbuf.toml hold --corner fast -j 2` | 16, 0.021 / 0.019 / 0.057 mV | 13 to 20 | 0.386 (sample 8) |

The nominal runs are `python3 -m annbuf.hold --corner X`, because the row has samples and signoff runs only
those. Before the new reference, the nominal run at typ held code 16 at -0.034 / -0.089 / -0.221 mV (the same
bench on the previous bias block). The row offset_held is met at typ with 0.377 mV against 1.0 mV. The samples at typ:

| Sample | code | offset_cold_mv | offset_mv | offset_hot_mv | residual_mv |
|---|---|---|---|---|---|
| 1 | 16 | 0.182 | 0.174 | 0.113 | 0.182 |
| 2 | 16 | -0.125 | -0.131 | -0.195 | 0.195 |
| 3 | 20 | 0.049 | -0.015 | -0.247 | 0.247 |
| 4 | 14 | 0.213 | 0.222 | 0.231 | 0.231 |
| 5 | 19 | 0.087 | 0.078 | -0.026 | 0.087 |
| 6 | 15 | 0.008 | -0.060 | -0.211 | 0.211 |
| 7 | 14 | -0.140 | -0.160 | -0.219 | 0.219 |
| 8 | 13 | 0.284 | 0.315 | 0.377 | 0.377 |
| 9 | 18 | -0.097 | -0.042 | -0.041 | 0.097 |
| 10 | 15 | 0.359 | 0.319 | 0.209 | 0.359 |

Most of what moves between 27 C and the two ends is the amplifier's own offset drift and the search's residual,
not the DAC. With the step flat within 3.5%, a code 4 away from mid-scale (2.1 mV of correction) moves by at
most 0.08 mV. The first sizing (without MH) gave 0.395, 0.355 and 0.388 mV at typ, slow and fast in the same
runs, with other draws.

The trim bench at the three corners (`signoff sim signoff/annbuf.toml trim --corner X -j 2`, 10 samples each,
and 3 samples with speed = 0):

| Row | typ | slow | fast | Limit |
|---|---|---|---|---|
| dac_span | 8.26 mV | 8.75 mV | 8.31 mV | at least 8 mV |
| offset_after_trim (worst of 10) | 0.319 mV (sample 10) | 0.424 mV (sample 9) | 0.255 mV (sample 10) | at most 1.0 mV |
| offset_after_trim_stretch | met | met | met | at most 0.5 mV |
| function (error_mv, nominal) | 0.085 mV | 0.058 mV | 0.141 mV | at most 2.0 mV |
| offset_after_trim_slow_start (3 samples) | 0.174 mV | 0.324 mV | 0.249 mV | at most 1.0 mV |
| offset_before_trim (sigma) | 1.19 mV | 1.21 mV | 1.16 mV | reported |
| offset_shift (3 sigma) | -3.85 mV | -4.14 mV | -3.13 mV | reported |

Before, the spans were 12.2, 10.0 and 15.7 mV and 2 of 30 samples missed the stretch row (0.547 mV at fast).
With the first sizing one slow sample still missed it (0.522 mV, span 9.95 mV). Now every sample at every corner
is under 0.5 mV. Note that the new devices in annbuf_bias change the order of the mismatch draws, so sample
numbers are not comparable with earlier runs.

`signoff sim signoff/annbuf.toml step --corner typ --at speed=1 --samples 0 -j 2` gives supply_current
308.3 uA (289 before, 287.2 with the first sizing) without the drivers of the other switched lines, and settling of 27.8 and 25.8 ns in the fast range. A first call with `--at speed=1,falling=0`
swept speed over 1 and a second, meaningless value, and its slow-range run was judged against settle_fast, so it
is not counted. `signoff sim signoff/annbuf.toml startup --corner typ,slow,fast -j 2` gives 0.206 us at worst
(slow, 1 us ramp), against 0.105 us with the first sizing, because the larger reference loads the beta
multiplier's start a little more. That row watches the tail current, so the CTAT loop's own start is shown
by the scratch range-change runs instead, which start from a supply ramp and reach the expected DAC current in
both ranges.

These runs of the new reference were made without the stronger line drivers and the booster's tail capacitor.
"Figures of the merged design" below gives the sign-off run of the whole.

### Figures of the merged design

The booster's tail capacitor, the stronger bias lines and the new DAC reference were first measured apart
(the three sections above), each on the design without the other two. The figures below come from the
sign-off run of all three together, `signoff run signoff/annbuf.toml` on commit c91ffb9 (2026-12-26 00:36 UTC,
SIGNOFF PASS), with the amplifier extracted and the other blocks on their schematics. The datasheet was written
from the same run.

| Row | Worst | Where |
|---|---|---|
| booster_margin | 57.0 deg | slow, fast range, switch open, 0.25 V |
| phase_margin | 64.0 deg | fast, fast range, switch open, 0.25 V |
| dc_gain | 57.2 dB | fast, 0.25 V |
| settle_fast, settle_slow | 43.7 ns, 138 ns | slow, rising |
| range_change | 86.0 ns (range_excursion 4.3 to 17.4 mV) | slow, code 31, speed falling |
| supply_current | 380.6 uA | typ |
| offset_after_trim | 0.505 mV (the stretch row misses by 5 uV in 1 of 30 samples) | slow, sample 3 |
| offset_held | 0.398 mV | typ, sample 2 |
| dac_span | 8.25 mV (8.75 mV at slow) | typ |
| model_settling | 7.7% (model 27.9 ns, transistors 30.2 ns) | typ |
| startup | 0.24 us | slow, 1 us ramp |

Together they add up as the separate runs said, with two exceptions. The supply current at typ is 380.6 uA,
the sum of both changes (289 uA before, 361 uA with the bias lines alone, 308 uA with the DAC reference alone),
which leaves 19 uA below the row. The offset before trim grew from 1.2 to 1.6 mV (sigma, 10 samples a corner)
and the 3 sigma shift between the ranges from about 4 to 8.8 mV. The booster's pair at half its width (0.45 mV
sigma a device) and the new devices of the bias block both enter, and we have not separated them. The DAC's
8.25 mV span still covers the offsets of the samples, and no row bounds the shift, which the datasheet reports.

Supply rejection of the closed-loop buffer (psrr bench, fast range, switch closed) is -80.6 dB (typ), -94.9 dB
(slow) and -60.6 dB (fast) at 1 kHz, -59 to -64 dB at 1 MHz, and -24.2, -26.8 and -22.0 dB at its worst, near
the booster's crossover (224 to 266 MHz). Before the tail capacitor the same bench gave -85.9, -62.0 and -22.8 dB
at typ, with the worst at 150 MHz (`signoff sim signoff/annbuf.toml psrr --corner typ` on commit 7244633's
design).

The crossings of what changed ran once outside CI on the merged design (`signoff sim signoff/annbuf.toml range
boostloop --corner slow --at temp=105 --samples 0`, the same with `--corner fast --at vdd=1.08`, and loopgain at
the second crossing):

| Crossing | booster_margin | range_change (excursion) | phase_margin, dc_gain |
|---|---|---|---|
| ss, 1.08 V, 105 C | 61.8 deg | 81.8 ns (4.3 to 10.7 mV) | not run |
| ff, 1.08 V, 105 C | 62.1 deg | 61.4 ns (5.3 to 11.8 mV) | 63.8 deg, 56.0 dB |

The gain at ff, 1.08 V and 105 C keeps only 1.0 dB above the row (56.8 dB before the booster's pair was halved).

The `.ci/run` of commit 9b44304 in a fresh clone with an empty HOME took 21 minutes on 8 cores and exited 0:
187 tests passed, the rule check found no violation, signoff/annbuf_ota.toml ended SIGNOFF OPEN (ota_dc_gain
only) and signoff/annbuf.toml SIGNOFF PASS, with 828 s for the buffer's rows (now with the boostloop, range,
hold and psrr benches) and 366 s for its planted faults. Its figures were the same as those of the sign-off run
of c91ffb9 above.

### Lines driven only while the range changes

vbp_tail, vbn_fold and vbp_casc are back at the sizes they had before the range-change repair (MBT 25.6 um with
MNC and MNT at 8 um, 10 uA; MPF, MBC 12.8 um and MBF 8.8 um, 5 uA; MQT 1 um, MQR 6.4 um and MQS0 to MQS3
4 um, 2.5 uA a leg). For 175 to 480 ns after every edge of the bias block's range input, each line gets a
driven copy of its own diode and feed beside it, two copies each: vbp_tail gets MBTD, MNCD and MNTD,
vbn_fold gets MPFD, MBCD and MBFD, and vbp_casc gets MQTD, MQRD, MQSD0 and, in the fast range only, MQSD1.
The copies run at the lines' own densities, so each line keeps its level while its conductance triples, and
they draw nothing once the drive is over.

#### The one-shot

| Net | Behaviour |
|---|---|
| edge | high for two delay cells (XOD1, XOD2) after every edge of speed, from XOX |
| timer | pulled to vss by MOR while edge is high, then charged by MOC from a local 0.5 uA bias into COT |
| run, run_b | timer below XOI1's threshold, so high while the timer runs |
| drive | rises within 2 ns of the edge (MVP), falls over 50 to 100 ns through MVS once the timer has run out |
| drive_b | its complement, falls at once (MWN) and rises through MWS at the same current as drive falls |
| hold | rises with drive, falls over about 150 ns through MLS once drive is below half the supply (XOI4) |

At the fast corner drive falls 175 ns after the last edge, at the slow corner 480 ns after it (from
half-supply crossings in the scratch runs v9 below), because the timer's current follows the beta
multiplier.

Every edge restarts the timer, so a second edge while drive is high extends the drive to the full time after
that edge. The local bias (MOB1 to MOB4, 0.5 uA from pbias into a local NMOS diode and 0.5 uA back into a local
PMOS diode) feeds MOC, MVS, MWS and MLS, so the devices that switch kick only these two local nodes and
never pbias or nbias. Idle, the timer sits at vdd and every stage rests at a rail, so the one-shot draws only
its local bias: 0.57 uA in MOB1 and 0.69 uA in MOB4 at typ, 0.93 and 1.15 uA at the fast corner (ammeters in
scratch copies of the operating point, `python3 tools/levels.py BASE levels/v9-ammeters-CORNER
bias/v9-ammeters.spice 31`; the same run at the slow corner lost its operating point and is not counted).

#### The copies and their release

Each copy's drain meets its line through a switch on drive (MTP and MTN, MFN, MCN and MCP), and its current
path is broken by a switch on hold (MTH, MFH, MCH0, MCH1). MTH sits under MNCD, so its drop does not move
the copy's current. MFH sits between MPFD and the copy's diode, so that when it opens fold_copy falls by its
own level (0.2 V) instead of rising to vdd and pushing 1.1 V through the overlap of MBCD onto vbn_casc. The gates of the copies do not sit on the lines.
They sit on their own nodes (tail_gate, sink_gate, cascode_gate, fold_gate, ncasc_gate, casc_gate), joined to
vbp_tail, nbias, ncg, vbn_fold, vbn_casc and vbp_casc by switches on drive, and held near them while idle by
keepers (0.15 um by 60 um devices, several MOhm).

The release then runs in order: drive falls and cuts every copy off its line and its gates off the lines,
and hold falls later and stops the copies' current. When a copy's current stops, the channels of its
devices change from saturation to zero drain voltage, and that charge (about 20 fC on MBTD alone) lands on the
isolated gate nodes. The keepers return it to the lines over microseconds, which moves vbp_tail by a few
tens of uV.

#### Failures met on the way

**Release kicked vbp_tail by 2 to 3 mV.** The first copies had their gates on the lines themselves, and
switched only their drains and current. When hold stopped the copies' current, the charge of their channels
went onto the lines: vbp_tail rose by 2.8 mV, vbn_fold fell by 2.4 mV and nbias by 3 mV, about 400 ns after
the edge, and out at code 31 moved by 0.33 mV, so recovery took 487 ns (rising) and 505 ns (falling) at the
slow corner. Slowing hold five times only halved the disturbance (0.26 mV), because a switch cuts its
current over a few tens of mV of its gate whatever the slope. Runs with the copies' gates held by ideal
sources showed that vbp_tail and nbias decide it (0.06 mV left with only those two held). The copies'
gates now sit on their own nodes behind switches and keepers. range_change at codes 0 and 31, both edges,
single and double, covers it: the release now moves out by at most 0.076 mV from 150 ns after the last edge on.

**nbias moved by the tail copy's sink.** With MNTD's gate on nbias, nbias rose by 4 mV when the copy turned
on and fell by 3 mV when it turned off, and recovered with the beta multiplier's own time constant (about
150 ns), which moves the DAC reference and the tail current alike. MNTD's gate is now sink_gate, joined to
nbias only while driven. The same range runs cover it.

**Release before the 100 ns mark at the fast corner.** The timer's current follows the beta multiplier, so
the first timer (COT 10 um square) ran out 265 ns after the edge at the slow corner but 97 ns after it at the
fast corner. The release then fell inside the recovery, and the fast corner's falling edges took 233 to
267 ns. COT is now 12 um square, and drive falls 175 ns (fast) to 480 ns (slow) after the last edge.
range_change at the fast corner covers it.

**Hold started while the copies were still joined.** hold was first started from drive_b at half the
supply. At the fast corner drive_b rose three times faster than drive fell, so hold began to cut the copies'
current while drive still held them on the lines, and out moved by 0.13 mV 200 ns after a falling edge.
XOI4 now takes drive itself, and MWS runs at the same current as MVS. range_change at the fast corner covers
it.

**fold_copy swung to vdd when its current stopped.** With MFH under MBCD, MPFD pulled fold_copy from 0.2 V
to 1.3 V within 20 ns, which coupled through MBCD's overlap into vbn_casc (2.6 mV down, then 2.8 mV up, in
the slow range at the fast corner) and moved out by 0.23 mV. MFH now sits between MPFD and the diode, so
fold_copy falls to vss instead. range_change at the fast corner, speed falling, covers it.

**Operating point of the booster's loop bench lost at the slow corner.** `signoff sim
signoff/annbuf.toml boostloop --corner slow --at speed=1 --at closed=0 --at vcm=0.25 --samples 0 -j 1` stopped
with "Transient op failed, timestep too small" on this design, where the design before it found its operating
point. In scratch copies the operating point was found with v4 and v6 and lost with v5, v7, v8 and v9, and v7
differs from v6 only in the number of vbn_fold copies, so we took it for a fragile convergence of the nodes
that the idle copies hold weakly. Once merged with the other lines, a keeper on the cascode copy's string and
rshunt at 100 GOhm mended it ("Operating point lost with the idle copies").

**Timer not reset by a short edge pulse.** With one delay cell and a 2 um reset device, the rising edge left
the timer at 0.22 V at the slow corner, so the drive lasted 142 ns after that edge and 216 ns after the
falling one. Two delay cells and a 4 um MOR reset it fully. The double-edge range runs cover it, because a
partial reset shortens the drive after the second edge.

**Drive of opposite polarity in the first draft.** The timer's inverters were named the wrong way round, so
the copies were on while idle and off during a range change (347 uA at the slow corner, fast range). Covered
by supply_current_budget and supply_current_slow, and by the idle current that every range run shows.

**Copy of vbp_tail at half width.** The first draft gave MBTD 25.6 um, one copy of MBT, for two copies of its
sink, which pulled vbp_tail 17 mV low while driven. Covered by the level check below.

#### Characterisation

Lines with their static sizes at the slow corner (ss, 1.08 V, -20 C), from an AC current injected into each
line with speed held, in scratch copies of the range run (amplifier extracted, other blocks on the
schematic). g is the real part of the admittance at 1 kHz, C its imaginary part at 100 MHz.

| Line | Slow range: level, g, C, time constant | Fast range: level, g, C, time constant |
|---|---|---|
| vbp_tail | 0.6266 V, 0.162 mS, 0.49 pF, 3.0 ns | 0.6266 V, 0.162 mS, 0.78 pF, 4.8 ns |
| vbn_fold | 0.3204 V, 0.085 mS, 0.47 pF, 5.5 ns | 0.3178 V, 0.090 mS, 1.36 pF, 15.1 ns |
| vbp_casc | 0.4838 V, 0.017 mS, 0.14 pF, 8.1 ns | 0.3383 V, 0.035 mS, 0.14 pF, 3.9 ns |
| vbn_casc (today's strong line) | 0.3866 V, 0.044 mS, 0.24 pF, 5.5 ns | 0.4309 V, 0.164 mS, 0.25 pF, 1.5 ns |
| vbp_dac (today's reference) | 0.5855 V, 0.117 mS, 0.65 pF, 5.6 ns | 0.4946 V, 0.257 mS, 0.74 pF, 2.9 ns |

Command: `python3 tools/charac.py BASE charac/static-slow-sS build/xschem/annbuf_bias.spice S` with S = 0
and 1, where BASE is the slow corner's code 31 run folder of `signoff sim signoff/annbuf.toml range --corner
slow --at rising=0,1 --at code=31 --samples 0 -j 2`. These agree with the characterisation of the old sizes
above (0.162, 0.086 and 0.017 mS).

#### Attempts

Slow corner, code 31, single edge, scratch copies of the range run with the bias netlist swapped (amplifier
extracted, other blocks on the schematic, vbn_casc and vbp_dac as today). Recovery and excursion as
annbuf.post prints them, and the largest distance of out from its final value after 200 ns, which is what
the release moves.

| Attempt | Rising | Falling | out after 200 ns | Idle at slow, fast / slow range |
|---|---|---|---|---|
| Today's strong lines (sign-off bench) | 57.8 ns, 17.4 mV | 86.0 ns, 6.0 mV | | |
| Static sizes, no drive | 186.1 ns, 35.8 mV | 87.9 ns, 6.2 mV | | |
| Static sizes, ideal conductance of 2, 3 and 2 times the line's own towards its level, for 150 ns and released over 30 ns | 39.8 ns, 4.4 mV | 86.8 ns, 5.9 mV | | |
| v1: drive of opposite polarity, MBTD at half width | 170.7 ns, 23.9 mV | 245.8 ns, 11.4 mV | | 346.7 / 149.2 uA |
| v2: copies with their gates on the lines | 487.2 ns, 13.6 mV | 505.2 ns, 7.3 mV | 0.51 / 0.64 mV | 222.2 / 95.0 uA |
| v2 with MNTD and MNCD on ideal copies of nbias and ncg | 471.2 ns, 13.6 mV | | 0.48 mV | |
| v2 with hold falling five times slower | 665.3 ns, 13.6 mV | | 0.26 mV | |
| v2 with every gate on vbp_tail, nbias and ncg held by ideal sources | 89.0 ns, 37.9 mV | | 0.06 mV | |
| v2 with every copy gate held by ideal sources | 162.8 ns, 15.4 mV | | 0.09 mV, still the edge's own tail | |
| v3: gates of MBTD, MPFD, MNCD and MNTD on switched nodes with keepers | 234.6 ns, 12.8 mV | 499.7 ns, 13.2 mV | 0.10 / 0.22 mV | 221.4 / 94.7 uA |
| v4: every copy gate on a switched node with a keeper, slower drive | 55.0 ns, 12.6 mV | 63.8 ns, 14.0 mV | 0.03 / 0.06 mV | 221.4 / 94.7 uA |

Command: `python3 tools/tryrun.py BASE/slow_code_31.0_rising_R try/NAME-slow-rR-c31 bias/NAME.spice`, and
`python3 tools/probe.py BASE/slow_code_31.0_rising_R probe/NAME-slow-rR-c31 BIAS R 2,3,2` for the ideal probe.
The runs with ideal sources show what held the release back: v2's copies kicked vbp_tail and nbias when their
current stopped, and nothing else mattered much (0.06 mV with those two held). The runs with every copy gate
held show that the conductance is what the rising edge needs (162.8 ns with the copies reduced to fixed
current sources). v3 moved only the vbp_tail, nbias and ncg gates, and its falling edge showed that in the
slow range the weak vbn_casc line takes MBCD's kick (9 mV) and moves out as well, so v4 moves every gate.

Fast corner (ff, 1.32 V, 105 C), code 31, speed falling, single edge, same scratch runs; the drive and hold
columns give the half-supply crossings after the edge. The slow corner's double edge (speed rising, then
falling 100 ns later, code 31) was run beside each to check that nothing there moved.

| Attempt | Fast, falling | out, 100 to 200 / 200 to 400 ns | drive, hold | Slow, double edge |
|---|---|---|---|---|
| v4 | 260.3 ns, 14.8 mV | 0.19 / 0.19 mV | 97, 154 ns | 79.3 ns (sign-off bench) |
| v5: COT 12 um square, keepers 60 um long | 246.0 ns, 12.7 mV | 0.17 / 0.25 mV | 130, 188 ns | 81.2 ns |
| v6: v5 with MVS 1.5 um, MWS 3 um, COV and COW 10 um square | 266.9 ns, 13.2 mV | 0.10 / 0.24 mV | 172, 208 ns | |
| v7: v6 with two copies of vbn_fold instead of three | 268.7 ns, 9.9 mV | 0.06 / 0.23 mV | 172, 208 ns | |
| v8: v7 with MFH above the diode | 212.4 ns, 9.6 mV | 0.10 / 0.13 mV | 172, 208 ns | 82.2 ns |
| v9: v8 with hold started from drive and MWS 1.5 um (committed) | 60.5 ns, 9.6 mV | 0.06 / 0.06 mV | 175, 239 ns | 82.2 ns |

#### Figures of the committed design

From the sign-off bench runner on commit bb09322, amplifier extracted, other blocks on the schematic, with
vbn_casc and vbp_dac as they are today (three times and the rebuilt DAC reference). Every range case is a
single run of benches/range.sp with the given parameters.

`signoff sim signoff/annbuf.toml range --corner fast,slow,typ --samples 0 -j 2`, recovery_ns (excursion_mv):

| Corner | Code | Rising | Falling | Rising, then falling 100 ns later | Falling, then rising 100 ns later |
|---|---|---|---|---|---|
| typ | 0 | 52.5 (9.3) | 51.0 (7.8) | 56.8 (9.2) | 53.9 (9.9) |
| typ | 16 | 51.7 (11.8) | 54.5 (5.1) | 53.6 (12.0) | 53.3 (12.8) |
| typ | 31 | 51.1 (13.8) | 65.2 (7.3) | 68.6 (14.9) | 53.0 (14.9) |
| slow | 0 | 80.0 (10.1) | 60.5 (6.0) | 63.9 (10.9) | 77.1 (10.1) |
| slow | 16 | 59.4 (15.3) | 65.3 (4.0) | 66.9 (15.3) | 61.1 (15.4) |
| slow | 31 | 62.7 (18.0) | 76.4 (5.2) | 82.2 (18.9) | 63.6 (18.2) |
| fast | 0 | 32.6 (7.8) | 48.4 (6.8) | 52.4 (8.4) | 37.3 (10.9) |
| fast | 16 | 34.7 (10.0) | 31.8 (4.9) | 29.7 (9.4) | 37.9 (11.8) |
| fast | 31 | 37.9 (12.0) | 60.5 (9.6) | 56.6 (12.0) | 38.7 (12.7) |

The worst is 82.2 ns (slow, code 31, rising then falling), against 86.0 ns before with the strong lines and
a single edge. Out stays within 0.076 mV of its final value from 150 ns after the last edge on, in every case
(fast, code 0, falling, is the largest, then 0.068 mV at the slow corner and 0.044 mV at typ), so the release
of the drive keeps a quarter of the 0.1 mV band.

`signoff sim signoff/annbuf.toml step --corner typ,slow,fast --at falling=0 --samples 0 -j 2`:

| Corner | Fast range: settle_ns, idd_ua | Slow range: settle_ns, idd_ua |
|---|---|---|
| typ | 29.3 ns, 330.3 uA | 96.2 ns, 136.7 uA |
| slow | 43.3 ns, 222.2 uA | 138.2 ns, 95.0 uA |
| fast | 20.7 ns, 515.9 uA | 70.7 ns, 217.7 uA |

At typ the fast range draws 330.3 uA against 380.5 uA before, and the slow range 136.7 uA against 175.7 uA.
Both still include vbn_casc at three times its settled current and the 19.1 uA of DAC reference that the slow
range steers into vdd, so supply_current_budget (320 uA) and supply_current_slow (135 uA) are not met by
these lines alone.

Start-up from a supply ramp, `signoff sim signoff/annbuf.toml startup --corner typ,slow,fast --samples 0 -j 2`
(speed high, the row's condition) and the same with `--at speed=0`: the one-shot fires at power-up, because
COT starts discharged, and the supply current settles once the drive is released.

| Corner | Speed high: 1 us, 100 us ramp | Speed low: 1 us, 100 us ramp |
|---|---|---|
| typ | 0.347, 0 us | 0.360, 0 us |
| slow | 0.588, 0 us | 0.599, 0 us |
| fast | 0, 0 us | 0, 0 us |

The worst, 0.60 us at the slow corner with a 1 us ramp, was 0.24 us before: the drive lasts about 480 ns
there and the copies' current counts until it is released. Every case is within the row's 5 us.

#### Driven and static levels

Operating points of the whole buffer with drive, drive_b and hold forced by ideal sources in scratch copies
(`python3 tools/levels.py BASE levels/v9-CORNER-cCODE build/xschem/annbuf_bias.spice CODE`, where BASE is the
corner's run folder of the range runs above; amplifier extracted, other blocks on the schematic). The levels
do not depend on the code (codes 0 and 31 agree to the last printed digit), because the DAC's units are
steered and their sum is fixed.

| Corner | Range | vbp_tail static, driven minus static | vbn_fold, driven minus static | vbp_casc, driven minus static | Supply, static and driven |
|---|---|---|---|---|---|
| typ | slow | 0.79973 V, +0.066 mV | -0.066 mV | +2.66 mV | 137 and 173 uA |
| typ | fast | 0.79972 V, +0.066 mV | -0.075 mV | +2.43 mV | 330 and 377 uA |
| slow | slow | 0.62656 V, +0.061 mV | -0.059 mV | +3.04 mV | 95 and 118 uA |
| slow | fast | 0.62656 V, +0.061 mV | -0.062 mV | +2.25 mV | 222 and 251 uA |
| fast | slow | 0.99375 V, -0.106 mV | -0.077 mV | +8.16 mV | 218 and 276 uA |
| fast | fast | 0.99356 V, +0.021 mV | -0.192 mV | +3.33 mV | 516 and 592 uA |

vbp_tail keeps its level within 0.11 mV when driven, against the 0.35 mV (1% of the tail current at the slow
corner) that a release after the 100 ns mark allows at code 0 or 31. vbp_casc rises by 2 to 8 mV while driven,
because MQSD0 and MQSD1 sit behind their switches with no cascode and MQRD's drain sits behind MCN and MCP.
The range runs show that this does not reach out by more than the 0.076 mV above, since the mirror's
cascode gate barely moves out.

#### Other rows

`signoff sim signoff/annbuf.toml loopgain --corner fast --at speed=1 --at closed=0 --at vcm=0.25 --samples 0
-j 1`, the case that decides phase_margin: 64.6 deg (64.0 deg before). The same call of the boostloop bench at the slow corner (speed 1, switch open, 0.25 V) gave no figure, see the open failure above.

Not run on this design: settle_fast and settle_slow with the falling step, phase_margin and booster_margin
at the other corners and conditions, dc_gain, the trim, hold, noise, psrr and model benches, the crossings
(ss, 1.08 V, 105 C and ff, 1.08 V, 105 C), and the mismatch samples. The static lines are those that met
these rows before the range-change repair, and the copies' gates sit behind open switches and MOhm keepers
when idle, so we expect them to hold, but that is not shown here.

#### Figures that depend on today's vbn_casc and vbp_dac

Every range figure above was run with vbn_casc at three times its settled current and the DAC reference as
it is today, and both lines move out during a range change. The idle currents include both at today's
sizes, so the 320 and 330 uA comparison will change once they are driven too. The characterisation rows
for vbn_casc and vbp_dac describe today's lines. The release margins (0.076 mV at worst) were measured with
those two lines static, and their own driven copies will add their own release to the same band.

### Folding nodes on one resistor kind

The folding nodes sit one VGS below vbn_casc, and vbn_casc is the VGS of the replica cascode MCR plus the
line's current times the replica resistor. The current used to be a copy of the beta multiplier's, which
follows R1 (rppd), while the replica was rhigh, so the level followed the ratio of two sheets that the kit's
statistics move apart. The replica R2 to R5 is now rppd like R1, and the line's current is a mix of a PTAT
part (MCS0 to MCS3 on vbp_tail and tail_sw, as before) and a CTAT part, the VGS of MRG across RR1 to RR4
(rppd), mirrored into the line by MRP and MRC. Both parts are ratios of rppd against rppd, so a resistor corner
or a sheet drawn apart moves the level only through MCR's density.

Once merged with the one-shot, the copy described under "Drive during a range change" was removed, and the
line now runs at twice the sizes in the tables below, at the same densities ("The cascode line without its
copy").

#### Failures met on the way

**Folding nodes outside 0.10 to 0.14 V at the resistor corners.** With the rhigh replica the level moved with
the resistor corner as well as with temperature: foldl was 0.079 V at ss, 1.08 V, -20 C with res_bcs and 0.152 V
at ff, 1.32 V, 105 C with res_wcs (0.0945 V at the slow corner itself). rhigh moves by 25% between its corners
and rppd by 10%, so the ratio of the two set the level. Both are rppd now, and the level table below covers it.

**Supply current at typ over 400 uA.** A cut that kept the line at three times its settled current ran the CTAT
loop at the line's full share and mirrored it 1 to 1, so the CTAT part was paid twice and the fast range drew
400.6 uA at typ (step bench, variant final of commit fbcaf9f). Mirroring MRP three times brought it to 388.2 uA
(commit 93f48d4), and the line at its settled current with the drive copy draws 366.95 uA (380.6 uA before the
change). Covered by supply_current.

**Driven copy one finger short.** A drive copy built from single-finger devices of twice the width delivered 6 to
7% less than twice the static legs (MRC's copy 3.32 uA against 3.56 uA at ss, 1.08 V, -20 C), so the driven level
sat 3.6 to 6.5 mV below the static one. Copies made of the same finger width agree within 1.1 mV. Covered by the
drive level check below.

**Release of a copy switched at the line.** A copy whose feed and diode each joined vbn_casc through their own
switch (8 um by 0.13 um) dropped vbn_casc by 107 mV when drive fell, because the feed switch, whose source sits
on vbn_casc, turns off before the diode's. Its feed node, precharged to vdd, lifted vbn_casc by 135 mV when drive
rose. out moved by 8 mV after the release, and recovery took 207 to 280 ns at the slow corner. A copy balanced
on its own node and joined by one small switch released cleanly (vbn_casc within 0.6 mV until drive fell to
0.44 V), but its shutdown then pulled vbn_casc down by 10 to 15 mV (179 to 231 ns). The copy's drains swing to
vdd as it switches off, and their overlap capacitance kicks the gate lines that the copy shares. The copy's gates
are now on their own nodes, joined to the lines only while drive is high, and recovery takes 37.0 to 80.2 ns.
Covered by range_change once the one-shot is merged.

#### The line

| Device | Size | Purpose |
|---|---|---|
| MCS0 to MCS3 | 2.4 um by 0.5 um | PTAT part, about 1.1 uA a leg at typ, MCS1 to MCS3 join through tail_sw |
| MCR | 12.8 um by 0.5 um, 2 fingers | replica cascode, a fifth of the amplifier's cascode at its current |
| R2 to R5 | rppd, 1 um by 39.5 um each | replica, MCB shorts R3 to R5 in the fast range |
| MRI | 1.6 um by 0.5 um on pbias | 0.7 uA into MRG |
| MRG | 2 um by 2 um | weak-inversion VGS (0.31, 0.26 and 0.20 V at the slow, typical and fast corners) |
| MRD | 10 um by 1 um | follower, carries VGS / RR into MRP |
| RR1 to RR4 | rppd, 1 um by 156 um each | CTAT resistor, MRB (6 um by 0.13 um) shorts RR2 to RR4 in the fast range |
| MRP, MRC | 8 um by 1 um | CTAT mirror, 1 to 1 |

The line runs at its settled current, 10.6 uA in the fast range at typ (about 6.4 uA of CTAT part and 4.2 uA of PTAT
part), a third of the strengthened line. MRB scales the CTAT part with speed as tail_sw scales the PTAT part, so
the line's I R is the same in both ranges and no gate of the CTAT branch is switched. The CTAT loop has its own
zero-current state (rca at 0 V, MRG off), which MRI leaves as soon as the beta multiplier runs, because it pulls
rcb up and turns MRD on. The DAC reference's CTAT loop (MCI, MCG, RC1 to RC6) is untouched.

#### Drive during a range change

While drive is high, a copy of the line at twice the static line helps it through the range change. The copy
is a line of its own: feed legs MCXS0 to MCXS3 and MCXC, diode MCXR and replica RX2 to RX5 (MCXB shorting RX3 to
RX5 in the fast range), every device at twice the static one's width with the same finger width, so its own node
copy_casc sits at the level of vbn_casc. A small switch MCXL (1 um by 0.13 um) joins the two, so it carries only
the copy's mismatch and the extra conductance, and opening it moves no charge. MCXE returns the copy to vss.
Its source sits on vss, so it opens only after MCXL when drive falls, and the copy then switches off on its own
side. The copy's gates (copy_tail, copy_tail_sw, copy_ctat) are joined to vbp_tail, tail_sw and vbp_ctat by
transmission gates (MJP1 and MJP2, MJT1 and MJT2, MJC1 and MJC2) while drive is high and parked at vdd by MKP, MKT
and MKC otherwise. Without this, the copy's drains swinging to vdd as it switched off kicked the shared gate lines
through their overlap capacitance (see below).

The figures below were taken before the one-shot was merged, with drive held low and drive_b high by ideal
sources, or with the one-shot emulated, in scratch netlists. With drive and drive_b left floating the copy
half conducts (foldl 0.068 V and 50.2 dB at the fast corner), so the copy must never land without the
one-shot that drives it.

#### Characterisation before the change

Operating points of the whole buffer (extracted amplifier, other blocks on the schematic) at 0.35 V in, fast
range, switch closed, code 16, from the loopgain deck with its control section replaced by op at -20, 27 and
105 C (option temp), one process and resistor section a session, in scratch runs (`python3 base.py 1` in
/work/runs/replica/char). VGS of the cascode is vbn_casc - foldl, and ca is the DAC reference's CTAT node, the
VGS of MCG (2 um by 2 um at 0.68 uA) across rppd.

| Process, resistor section | foldl at -20 / 27 / 105 C (V) | VGS of MCR at -20 / 105 C (V) | VGS of the cascode at -20 / 105 C (V) | ca at -20 / 27 / 105 C (V) |
|---|---|---|---|---|
| tt 1.20 V, typ | 0.1007 / 0.1140 / 0.1309 | 0.3085 / 0.2485 | 0.2906 / 0.2216 | 0.2753 / 0.2568 / 0.2251 |
| tt 1.20 V, bcs | 0.0909 / 0.1029 / 0.1188 | 0.3125 / 0.2544 | 0.2941 / 0.2265 | 0.2806 / 0.2632 / 0.2335 |
| tt 1.20 V, wcs | 0.1082 / 0.1225 / 0.1403 | 0.3050 / 0.2433 | 0.2871 / 0.2169 | 0.2707 / 0.2513 / 0.2179 |
| ss 1.08 V, bcs | 0.0794 / 0.0913 / 0.1077 | 0.3554 / 0.2978 | 0.3432 / 0.2773 | 0.3166 / 0.2990 / 0.2687 |
| ss 1.08 V, wcs | 0.0945 / 0.1087 / 0.1272 | 0.3478 / 0.2866 | 0.3364 / 0.2679 | 0.3068 / 0.2871 / 0.2532 |
| ff 1.32 V, bcs | 0.1021 / 0.1141 / 0.1287 | 0.2717 / 0.2138 | 0.2480 / 0.1804 | 0.2468 / 0.2298 / 0.2007 |
| ff 1.32 V, wcs | 0.1213 / 0.1355 / 0.1515 | 0.2644 / 0.2029 | 0.2410 / 0.1714 | 0.2368 / 0.2178 / 0.1853 |

MCR's current rose from 25.3 to 41.6 uA between -20 and 105 C (tt), so the beta multiplier's copy is steeper
than absolute temperature, and the difference of the two VGS (MCR's minus the cascode's) grows from 16 to 26 mV
over temperature by itself. A fit of foldl = a (I R per square of rppd) + b ca + (VGS of MCR - VGS of the
cascode) over the twelve ends put the weights near 1.8 squares of PTAT and 0.33 of ca, so the CTAT part carries
most of the I R and the PTAT part about a sixth. That fit took MCR's current as the PTAT copy alone. Once MCR
carries the flatter mix, the VGS difference loses part of its rise with temperature, and the built line needed
about 40% of PTAT current.

The gain against the level was taken with a voltage source in series with MCR's source (scratch netlists,
`signoff sim /work/runs/replica/cfg/scratch.toml loopgain --corner fast,ffcross,slow --at speed=1 --at closed=1
--at vcm=0.25,0.45 -D variant=shift_X`, where ffcross is ff, 1.08 V, 105 C with res_bcs):

| foldl at 0.25 V (V), fast / ff 1.08 V 105 C / slow | dc_gain at 0.25 V (dB), fast / ff 1.08 V 105 C / slow |
|---|---|
| 0.116 / 0.107 / 0.082 | 56.67 / 55.19 / 65.52 |
| 0.129 / 0.119 / 0.095 (as it was) | 57.15 / 55.97 / 67.19 |
| 0.143 / 0.133 / 0.109 | 56.76 / 56.04 / 68.02 |
| 0.157 / 0.146 / 0.123 | 55.45 / 55.30 / 68.22 |

The fast corner's gain peaks near 0.13 V and the crossing's is flat from 0.12 to 0.133 V, so 58 dB is not
reachable by the level alone. The slow corner gains from a higher level.

out against vbn_casc, from an op at the slow corner with vbn_casc moved by -5.5 mV through the same source
(`python3 sens.py`): 0.0010 to 0.0017 mV per mV in the fast range and 0.0046 to 0.0052 mV per mV in the slow
range (codes 0, 16 and 31). In a transient the coupling is far larger: the 107 mV dip above moved out by 8 mV.

#### Sizing

A scratch netlist with the mix in transistors (PTAT legs, the MRG loop, a 1 to 1 mirror) was swept at seven
process and resistor sections, both temperature ends and both ranges (`python3 try1.py NAME '{...}' SPEED`):

| Attempt | PTAT legs, RR segment, R2 to R5 segment | foldl and foldr, fast range | slow range |
|---|---|---|---|
| 1 | 1.92 um, 35 um, 41 um | 0.291 to 0.385 V (RR a quarter of the intended length) | not run |
| 2 | 1.92 um, 141 um, 41 um | 0.122 to 0.138 V | 0.115 to 0.140 V |
| 3 (built) | 2.4 um, 156 um, 39.5 um | 0.122 to 0.134 V | 0.119 to 0.136 V |

For commit 93f48d4 (no drive copy) attempt 3 was scaled by three, with R2 to R5 at 3 um by 38.5 um and the loop
at a third; it gave 0.117 to 0.137 V at the same ends.

#### Level of the built line

Operating points as above on the schematic of commit ac5d3b2 with drive held low and drive_b high by ideal
sources (`python3 levels_tip0.py` in /work/runs/replica/char, table in tip0_levels.txt):

| Process, resistor section | Fast range, foldl / foldr (V), -20 C | 27 C | 105 C | Slow range, -20 C | 27 C | 105 C |
|---|---|---|---|---|---|---|
| tt 1.20 V, typ | 0.130 / 0.127 | 0.131 / 0.128 | 0.132 / 0.131 | 0.130 / 0.126 | 0.131 / 0.128 | 0.130 / 0.127 |
| tt 1.20 V, bcs | 0.132 / 0.129 | 0.133 / 0.131 | 0.135 / 0.134 | 0.132 / 0.128 | 0.134 / 0.131 | 0.134 / 0.131 |
| tt 1.20 V, wcs | 0.128 / 0.125 | 0.129 / 0.126 | 0.130 / 0.129 | 0.128 / 0.125 | 0.129 / 0.126 | 0.127 / 0.124 |
| ss 1.08 V, typ | 0.131 / 0.128 | 0.131 / 0.128 | 0.133 / 0.131 | 0.132 / 0.128 | 0.133 / 0.129 | 0.134 / 0.130 |
| ss 1.08 V, bcs | 0.133 / 0.129 | 0.133 / 0.131 | 0.135 / 0.134 | 0.133 / 0.130 | 0.135 / 0.132 | 0.137 / 0.133 |
| ss 1.08 V, wcs | 0.130 / 0.126 | 0.130 / 0.127 | 0.130 / 0.129 | 0.130 / 0.126 | 0.131 / 0.127 | 0.131 / 0.128 |
| ff 1.32 V, typ | 0.128 / 0.125 | 0.129 / 0.128 | 0.131 / 0.130 | 0.128 / 0.124 | 0.129 / 0.126 | 0.125 / 0.122 |
| ff 1.32 V, bcs | 0.130 / 0.127 | 0.132 / 0.130 | 0.134 / 0.134 | 0.130 / 0.127 | 0.132 / 0.129 | 0.129 / 0.126 |
| ff 1.32 V, wcs | 0.126 / 0.123 | 0.127 / 0.125 | 0.128 / 0.127 | 0.126 / 0.123 | 0.126 / 0.123 | 0.121 / 0.119 |
| ff 1.08 V, bcs | 0.120 / 0.118 | 0.122 / 0.120 | 0.123 / 0.123 | 0.121 / 0.118 | 0.123 / 0.120 | 0.119 / 0.117 |
| ff 1.08 V, wcs | 0.117 / 0.115 | 0.118 / 0.116 | 0.118 / 0.118 | 0.118 / 0.115 | 0.118 / 0.115 | 0.113 / 0.110 |

At the three processes, both temperature ends and both resistor sections the folding nodes sit at 0.119 to
0.137 V (0.079 to 0.152 V before), and the ff, 1.08 V crossing adds 0.110 to 0.123 V. At the limits file's
corners (typ is tt with res_typ, slow is ss with res_wcs, fast is ff with res_bcs) the fast range gives
0.130 / 0.127, 0.130 / 0.126 and 0.130 / 0.127 V at -20 C and 0.132 / 0.131, 0.130 / 0.129 and 0.134 / 0.134 V at
105 C. These operating points take cap_typ and hbt_typ, which move no DC level. The supply current at typ is
366.9 uA in the fast range and 171.1 uA in the slow range (380.5 and 175.7 uA before).

The driven copy's level against the static one, the same operating points with drive and drive_b on ideal
sources (/work/runs/replica/char/tip_drive_levels.txt):

| Case | vbn_casc, driven - static, slow / fast range | out - in moved by, slow / fast range |
|---|---|---|
| ss 1.08 V, wcs, -20 C | +0.52 / +0.45 mV | +0.7 / +1.0 uV |
| ss 1.08 V, wcs, 105 C | +0.65 / +0.93 mV | -3.0 / +3.4 uV |
| tt 1.20 V, typ, 27 C | +0.58 / +0.84 mV | -0.1 / +1.7 uV |
| ff 1.32 V, bcs, -20 C | +0.55 / +0.81 mV | +0.6 / +1.9 uV |
| ff 1.32 V, bcs, 105 C | +0.78 / +1.07 mV | -4.4 / +7.5 uV |

#### Rows

Extracted amplifier, other blocks on the schematic, scratch configuration /work/runs/replica/cfg/scratch.toml
(the project's benches and corners, plus ffcross and ffcrossw, ff, 1.08 V, 105 C with res_bcs and res_wcs),
run from the worktree. Commit 15bc46d only moves symbols, and its netlist is the same as ac5d3b2's. Variant
drv0 is the netlist of commit ac5d3b2 with drive held low, drvr the same netlist
with the one-shot emulated on xdut.xcore.xbias.drive and drive_b (rise in 2 ns at the edge of speed, high for
150 ns, fall over 30 ns) in a copy of the range deck, and final the netlist of commit 93f48d4.

| Row | Command | ac5d3b2 (drv0, drvr) | 93f48d4 (final) | Before |
|---|---|---|---|---|
| dc_gain, switch closed, 0.25 / 0.35 / 0.45 V, typ | `signoff sim /work/runs/replica/cfg/scratch.toml loopgain --corner typ,slow,fast,ffcross,ffcrossw --at speed=1 --at closed=1 --at vcm=0.25,0.35,0.45 --samples 0 -j 2 -D variant=V` | 66.32 / 67.63 / 67.43 dB | 66.32 / 67.64 / 67.44 dB | |
| the same, slow | same run | 68.17 / 67.72 / 66.52 dB | 68.16 / 67.72 / 66.52 dB | |
| the same, fast | same run | 57.11 / 63.01 / 63.60 dB | 57.10 / 63.09 / 63.68 dB | 57.2 dB at 0.25 V |
| the same, ff 1.08 V 105 C, rppd at 234 Ohm/sq | same run, ffcross | 56.08 / 60.00 / 58.87 dB | 56.10 / 60.14 / 58.98 dB | 55.97 dB at 0.25 V |
| the same, rppd at 286 Ohm/sq | same run, ffcrossw | 57.84 / 60.91 / 60.50 dB | 57.87 / 60.99 / 60.57 dB | not run |
| phase_margin, switch open, 0.25 V | `... loopgain --corner slow,fast --at speed=1 --at closed=0 --at vcm=0.25 ...` | 63.11 deg (fast), 74.75 deg (slow) | 63.99 deg, 75.00 deg | 64.0 deg (fast) |
| booster_margin, switch open, 0.25 V, fast range | `... boostloop --corner slow,typ --at speed=1 --at closed=0 --at vcm=0.25 ...` | 55.05 deg (slow), 57.97 deg (typ) | 55.82, 58.24 deg | 57.0 deg (slow) |
| settle_fast, rising / falling | `... step --corner slow,typ --at speed=1 --at falling=0,1 ...` | slow 44.48 / 40.13 ns, typ 30.78 / 29.62 ns | slow 44.26 / 39.72 ns, typ 30.56 ns | 43.7 ns (slow) |
| supply_current, fast range, typ | the step run | 366.95 uA | 388.2 uA | 380.6 uA |
| startup, 1 us / 100 us ramps | `... startup --corner typ,slow,fast ...` (a copy of the deck that also prints rca) | 0.184 / 0, 0.232 / 0, 0.052 / 0 us | 0.180 / 0, 0.227 / 0, 0.052 / 0 us | 0.24 us (slow, 1 us) |
| range_change, slow corner, codes 16 / 31, rising | `... range_drv --corner slow --at rising=0,1 --at code=16,31 ...` (drvr), `range` for final | 61.1 / 54.7 ns | 66.5 / 65.9 ns | 57.8 ns |
| the same, falling | same runs | 37.0 / 80.2 ns | 75.2 / 91.7 ns | 86.0 ns (code 31) |

The booster's margin at the slow corner lost 2 deg and settle_fast 0.8 ns, mostly because the folding nodes
there moved from 0.095 to 0.130 V. The same settling run with the copy held on gave 44.26 ns, so the line's
conductance accounts for 0.2 ns of it. The open-switch margin lost 0.9 deg at the fast corner against the line
at three times its current.

The CTAT loop starts with the beta multiplier: in the start-up runs rca is within 5.3 mV of its final value at
the end of the 1 us ramp and within 0.1 mV of it 0.5 us later, at every corner (0.3057, 0.2554 and 0.1985 V at
the slow, typical and fast corners).

With the one-shot emulated, out moves by at most 0.032 mV from its final value between 149 and 400 ns after the
edge (the release falls between 150 and 182 ns), and vbn_casc by +0.58 to -0.89 mV. Excursions were 2.4 and
5.9 mV (falling) and 13.5 and 18.0 mV (rising) at codes 16 and 31.

#### Drive attempts

Range bench at the slow corner, codes 16 and 31, the one-shot emulated, scratch netlists (variants in
/work/runs/replica/cfg, `signoff sim /work/runs/replica/cfg/scratch.toml range --corner slow --at rising=0,1
--at code=16,31 --samples 0 -j 2 -D variant=V`):

| Attempt | Static line | Copy | Recovery, rising, codes 16 / 31 | Falling, codes 16 / 31 |
|---|---|---|---|---|
| Before (rhigh, three times, no drive) | 30 uA at typ | none | 52.4 / 57.8 ns | 59.6 / 86.0 ns |
| Switched copy (variant commit) | settled, one third | feed and diode each switched onto vbn_casc (8 um switches) | 208.0 / 207.2 ns | 277.7 / 279.6 ns |
| No copy (variant s3) | three times, 1 to 1 CTAT mirror | none | 66.0 / 65.2 ns | 70.3 / 89.6 ns |
| Balanced copy (variant d2) | settled | own diode, one 1 um link, return switch, half-size dummy on drive_b | 179.0 / 180.1 ns | 229.7 / 231.3 ns |
| Balanced copy, own gates (variant d3) | settled | as d2 without the dummy, copy gates joined to their lines while driven | 61.0 / 54.5 ns | 40.7 / 79.1 ns |
| ac5d3b2, drawn (drvr, range_drv) | settled | as d3 | 61.1 / 54.7 ns | 37.0 / 80.2 ns |

### DAC reference at the units' need and the slow step

The DAC reference now carries what the DAC units need. MH is a 4.6 um by 1 um diode that takes about as much
current as the 31.5 DAC units (7.6 uA at typ), the legs carry 11.9 uA instead of 25.7 uA in the fast range, and
5 of every 16 leg fingers stay in the slow range, so the slow range's step matches the fast one. While drive is
high, MHD (3.1 MH widths) joins the line through a transmission gate and 2.15 times the reference joins it as
well, so vbp_dac is driven hard and its level stays put. All figures below are from the extracted amplifier with
the other blocks on their schematics.

#### Failures met on the way

**Slow step 13% short.** In the slow range the DAC current fell to 0.294 of its fast value while the pair's gm
fell to 0.338. One leg of four stays on in the slow range, and MH took a smaller share there (MH over the 16
diode units 4.50 against 5.14 at typ), so the units got 0.294 and not 0.25. Each kind of leg is now split 5 to 11
in equal fingers and MH's share is smaller, so the units get 0.32 to 0.33. Slow and fast span are measured with
the scratch DC deck below. The reported rows for the slow span and step come from the trim bench.

**Legs of unequal width do not split by width.** A first split with MDS0 5.0 um and MDS1 to MDS3 3.7 um wide
(13.7 um long) gave a current ratio of 1.45 instead of 1.35, and MCD0 5.2 um against MCD1 3.87 um (1 um long)
gave 1.69. The CTAT legs' drains sit at different levels (vbp_dac and csteer), and at 1 um the drain moves a
leg in weak inversion by several percent. Every leg is now built of equal fingers (0.96 um for PTAT, 1.15 um
for CTAT), and the CTAT legs are 2 um long.

**Steering to vdd through a PMOS starves the vbp_dac leg.** With MSP2 and MSC2 as PMOS switches to vdd, psteer
and csteer sat at vdd, the steered CTAT legs took more of VGS / RC than their share and the slow-range ratio fell
from 0.317 to 0.293. MSP2 and MSC2 stay NMOS and are 4 um wide, so psteer and csteer sit near vdd - VT, close to
vbp_dac, at every corner. At 1 um wide the drive's extra current pulled csteer down at the slow corner and moved
the slow-range level by 0.50 mV while drive was high.

**MH's share moves between the ranges, so one drive ratio does not fit both.** MH over the 16 diode units is
1.73 in the fast range and 1.64 in the slow range at typ (1.69 and 1.56 at fast). MHD must carry exactly the
drive's extra current at the static level, so with the same ratio in both ranges the slow range's level moved
by up to 0.16 mV at codes 0 and 31 when drive rose. The PTAT drive leg that stays in the slow range (MDSD0) is
5% narrower than 2.15 times MDS0, so the slow range gets 2% less drive current.

#### Characterisation of the reference before the change

`python3 dcspan.py CORNER FOLDER - -20 27 105` (run folder /work/runs/dacref/dc): an operating point of the
whole buffer at 0.35 V in, unity gain through the feedback gate, trim low, codes 0 and 31 forced on every bit
together, speed 0 and 1. The span is half of out - in at code 0 minus code 31. r is MH's current over that of
the 16 diode units (MD0 to MD15), so MH's share of the reference is r / (1 + r).

| Corner, temp | Fast span | Slow span | Slow / fast | r fast | r slow | Unit current fast / slow |
|---|---|---|---|---|---|---|
| typ, -20 C | 8.362 mV | 7.507 mV | 0.898 | 4.89 | 4.20 | 256.5 / 77.2 nA |
| typ, 27 C | 8.254 mV | 7.189 mV | 0.871 | 5.14 | 4.50 | 261.8 / 76.9 nA |
| typ, 105 C | 8.277 mV | 6.993 mV | 0.845 | 5.51 | 4.92 | 271.2 / 77.5 nA |
| slow, -20 C | 8.748 mV | 7.919 mV | 0.905 | 5.24 | 4.68 | 227.2 / 67.3 nA |
| slow, 105 C | 8.452 mV | 7.167 mV | 0.848 | 5.78 | 5.30 | 241.0 / 68.1 nA |
| fast, -20 C | 8.259 mV | 7.486 mV | 0.906 | 4.48 | 3.62 | 298.5 / 93.1 nA |
| fast, 105 C | 8.310 mV | 7.112 mV | 0.856 | 5.17 | 4.42 | 314.0 / 92.4 nA |

MH took 21.5 uA at typ and carried 85% of the line's gm (210 of 248 uS). The units' gm over current is 9.0 /V
and MH's 9.8 /V, so the two sit at a similar inversion level, and a mismatch of MH moves the unit current by
9.0 x 0.85 = 7.6% per V, 0.063 mV of span per mV, as measured before. The slow-to-fast ratio of the pair's gm,
from the unit currents and spans, is 0.335 to 0.338 at typ.

#### Attempts

Each attempt is a parameter file of `ref.py` (run folder /work/runs/dacref/ref), which writes the bias block's
netlist in a scratch copy and runs the DC deck above, with drive forced low (d0) and high (d1) through the
block's own nets. `python3 ref.py FILE CORNER FOLDER [temps]`. Spans in mV, fast range unless marked.

| Attempt | Change | typ fast span at -20 / 27 / 105 C | Slow / fast at the corners' own temperatures (typ, slow, fast) | Notes |
|---|---|---|---|---|
| c1 | MH 4.8 by 1 um, legs 0.42 times, split 0.31 by width | 6.56 / 6.75 / 7.15 | 1.049 at typ | r 1.79, the split gave 0.34 |
| c2, c2b | 3 equal legs a kind, split 1 to 2, RC 6 x 36.5 and 6 x 24.3 um | 7.76 / 7.78 / 7.95 and 9.49 / 9.30 / 9.18 | 1.057 and 1.058 at typ | the two CTAT weights bracket a flat step |
| c3 | 7 to 15 fingers, RC 6 x 30.7 um | 7.49 / 7.55 / 7.80 | 1.013, 1.050, 0.997 | narrow fingers lowered the PTAT part |
| c4 | 5 to 11 fingers, RC 6 x 23.5 um | 8.83 / 8.74 / 8.77 | 0.998, 1.035, 0.982 | slow 9.39 / 9.05, fast 8.58 / 8.72 at -20 / 105 C |
| c5 | c4 scaled 0.98, drive: MHD 3.13 MH, legs and RCD 2 times | 8.67 (d0), 8.61 (d1) | 0.998, 1.035, 0.980 | drive moves code 0 by -0.06 fast, +0.07 / +0.50 / +0.15 mV slow (typ, slow, fast) |
| c6 | MSP2, MSC2 PMOS to vdd | 8.67 | 0.906, 0.868, 0.940 | dropped, see above |
| c7 | MSP2, MSC2 NMOS 4 um | 8.67 | 0.979, 1.003, 0.971 | drive moves code 0 by -0.06 / -0.06 / -0.04 fast, +0.08 / +0.03 / +0.16 mV slow |
| c8 | MHD 3.10 MH, slow drive leg 0.967 | 8.67 | as c7 | drive -0.01 / -0.01 / +0.01 fast, +0.05 / +0.01 / +0.11 mV slow |
| c9 | scaled to MH 4.6 um, PTAT fingers 0.96 um, RC 6 x 24.5 um, slow drive leg 0.95 | 8.69 / 8.61 / 8.65 | 0.979, 1.003, 0.970 | drive at typ +0.09 (-20 C) to -0.06 mV (105 C), at fast -20 C +0.23 / +0.37 mV |
| c10, c11 | drive's PTAT part 2.13 then 2.155 times, RCD 6 x 13.4 then 13.27 um | as c9 | as c9 | drive at typ -0.09 at every temperature (c10), tilt gone |
| committed | c11 drawn in xschem/annbuf_bias.sch | 8.61 at 27 C | 0.979 at typ | drive -0.037 fast, -0.026 mV slow at typ |

The committed sizing at the corners (c9 and c11, which differ only in the drive):

| Corner, temp | Fast span | Slow span | Slow / fast | r fast / slow | Static reference, fast range |
|---|---|---|---|---|---|
| typ, -20 C | 8.695 mV | 8.642 mV | 0.994 | 1.69 / 1.59 | |
| typ, 27 C | 8.610 mV | 8.430 mV | 0.979 | 1.73 / 1.64 | 11.91 uA |
| typ, 105 C | 8.648 mV | 8.358 mV | 0.967 | 1.80 / 1.72 | |
| slow, -20 C | 9.244 mV | 9.274 mV | 1.003 | 1.79 / 1.73 | |
| slow, 105 C | 8.919 mV | 8.648 mV | 0.970 | 1.88 / 1.83 | |
| fast, -20 C | 8.457 mV | 8.415 mV | 0.995 | 1.56 / 1.39 | |
| fast, 105 C | 8.609 mV | 8.352 mV | 0.970 | 1.69 / 1.56 | |

The fast span is flat within 1.0% (typ), 3.6% (slow) and 1.8% (fast) from -20 to 105 C, and the slow range's
step is within 3.3% of the fast range's everywhere. The slow-to-fast current ratio of the units is 0.316 to
0.330 against the pair's 0.329 to 0.345.

Static current at typ (same deck): the reference and MH take 11.9 uA in both ranges (25.7 uA before), of which
8.1 uA is steered into vdd in the slow range (19.1 uA before). The buffer draws 366.7 uA fast and 161.9 uA slow
in these operating points, against 380.5 and 175.7 uA. While drive is high it draws 23.2 uA more (fast range).

#### Trim bench at typ

`signoff sim signoff/annbuf.toml trim --corner typ --samples 10 -j 2 --out /work/runs/dacref/trim-typ-s10`, on
the committed sizing with drive held low and drive_b high in a scratch copy of the built bias netlist:

| Row | Nominal | 10 samples | Before |
|---|---|---|---|
| dac_span | 8.61 mV | 8.47 to 8.68 mV, sigma 0.0685 mV (sample 1 lowest) | 8.25 mV nominal, sigma 0.106 mV, 7.98 mV lowest |
| offset_after_trim | 0.072 mV | 0.349 mV worst (sample 1) | 0.319 mV worst |
| offset_after_trim_stretch | met | met, 0.349 mV | met at typ |
| offset_after_trim_slow_start | | 0.349 mV worst | 0.174 mV (3 samples) |
| offset_before_trim | | sigma 1.23 mV | 1.19 mV |
| function (error_mv) | 0.117 mV | | 0.085 mV |

The span's spread fell from 0.106 to 0.0685 mV, so 8 mV plus 4.5 sigma is 8.31 mV, and the nominal span at the
worst corners (8.61 mV at typ and at fast, 8.46 mV at the fast process and -20 C) keeps 6.8 sigma or more.

#### First drive of vbp_dac, with the one-shot emulated

`python3 rangedrive.py slow RISING 31 FOLDER [nodrive]` (run folder /work/runs/dacref/range): benches/range.sp
in a scratch copy, slow corner, code 31, with PWL sources on xdut.xcore.xbias.drive and drive_b (rise in 2 ns at
the edge of speed, high for 150 ns, fall over 30 ns). NOPTATDRIVE=1 holds MSPD0 and MSPD1 off.

| Case | Speed falls | Speed rises |
|---|---|---|
| committed sizing, drive emulated | 571.5 ns (3.9 mV) | 520.1 ns (15.2 mV) |
| committed sizing, drive held low | 112.9 ns (7.9 mV) | not run |
| drive emulated, PTAT drive legs held off | 197.6 ns (4.2 mV) | not run |
| before (sign-off run of c91ffb9) | 86.0 ns | 57.8 ns |

With the drive, out sits 0.4 to 1.0 mV from its final value from 50 to 150 ns and drifts back slowly, and the
release at 152 to 182 ns kicks it by -2.1 mV (falling) and -3.4 mV (rising), followed by a tail of about 130 ns.
The DC level of the driven line agrees with the static one within 0.04 mV at typ, so the kick is a transient of
the switched parts, not a level error. Most of it comes from the PTAT drive legs: MDSD0 and MDSD1 put 453 um2 of
gate on nbias, and closing or opening their drain switches moves the channel charge under that gate, which
nbias shares with the tail reference. Holding them off cuts the recovery from 571 to 198 ns. The drive's PTAT
part must therefore come from legs whose channel does not change state, or from another source than nbias,
and the release of MHD and RCD still needs its own look. Without any drive the smaller MH leaves vbp_dac too
slow for the falling edge (112.9 ns against 86.0 ns before).

### vbp_dac during a range change

In the slow range the PTAT and CTAT legs that speed adds (MDS1 to MDS3 and MCD1 to MCD3, 11 of 16 fingers)
used to be steered into vdd. They now feed a diode of their own, dac_copy, built as MH and the sixteen MD units
times 11/5 (MXH and MXD). dac_copy therefore runs at the density of vbp_dac in the slow range and draws nothing
that the reference did not draw before. While drive is high, MXLN and MXLP join dac_copy to vbp_dac, so the
line carries all 16 fingers' current through 3.2 times its diode, at the same level. In the fast range MXS
opens the copy's source and MXPN and MXPP park dac_copy on vbp_dac, so that at the next falling edge the copy
starts from the line's own level.

No gate of the drive sits on nbias, cb or ca, and nothing switches on or off at the release. drive falls and
opens the link while both sides carry their own current at the same level, and the copy then keeps running as
the steered path of the slow range. hold is not needed. The old drive (MHD, MHDN, MHDP, MDSD0, MDSD1, MSPD0,
MSPD1, RCD1 to RCD6, MSCD) is gone.

| Device | Size | Purpose |
|---|---|---|
| MXH | 10.21 um by 1 um, 2 fingers | MH times 11/5, 0.9% up, sets the driven level |
| MXD | 17.76 um by 4 um, 35 fingers | MD0 to MD15 times 11/5, 0.9% up |
| MXS | 16 um by 0.13 um, PMOS on speed | copy's source, on in the slow range |
| MXLN, MXLP | 8 um by 0.13 um on drive, drive_b | the link, wide enough to pass 0.58 V at ss, 1.08 V, -20 C |
| MXPN, MXPP | 2 um by 0.13 um on speed, speedb | park dac_copy on vbp_dac in the fast range |
| MSP2, MSC2 | 16 um by 0.13 um (4 um before) | steer into dac_copy, wide so psteer and csteer sit near it |

Because psteer and csteer now sit at the copy's level (about 0.56 V at the slow corner) instead of near vdd
less a VT, the steered legs take a little more of the CTAT current, and the slow range's vbp_dac sits 0.42 mV
higher at the slow corner (0.57662 V against 0.57620 V, code 31). That moves the slow range's DAC current by
about 0.4%.

#### Failures met on the way

**Every bench stopped on a duplicate device.** The merge left two devices named MKP (the cascode line copy's
park switch and the tail copy's cascode gate switch), and ngspice stops with "device already exists". The tail
copy's switch is now MKG. Every row covers it, range_change gave no value at all before.

**The old PTAT drive legs moved nbias.** MDSD0 and MDSD1 had their gates on nbias and were switched at the
drain. At the slow corner, code 31, range_change was 931 ns (speed falling), 879 ns (rising), 902 and 952 ns
(double edge). They are removed. range_change at the slow corner covers it.

**A stronger static reference is slower on a single falling edge.** The reference doubled (MH, the MD units,
the legs and RC, supply +11.9 uA) helped the double edge (95.6 ns against 106.4 ns) but took 126.3 ns on a
single falling edge (80.5 ns before), because the doubled CTAT legs kick cb harder (43 mV against 38 mV) and
out then overshoots by 0.1 mV. Doubling MCI and MCG as well gave 133.5 ns. Not used.

**A copy with its own feed kicked cb.** A copy with PTAT legs on an own diode fed from tail_gate and CTAT legs
whose gate node joins cb while driven pulled cb down by 30 mV at the edge, when the copy's channels formed,
and the keepers leaked the release charge into nbias for microseconds (730 and 818 ns). cb is a high-impedance
node (0.7 uA into MCG), so no copy's gate can join it. Not used.

**A narrow link leaves the copy apart from the line.** With 2 um switches, and a series pair on speed, the link
passes 0.58 V poorly at ss, 1.08 V, -20 C, and vbp_dac and dac_copy stayed 1.6 mV apart while joined. With
MSP2 and MSC2 at 4 um, psteer sat 55 mV below the copy and the copy on its own sat 2.2 mV above vbp_dac, so
the driven level was 0.3 mV off and a single falling edge took 171 to 184 ns. The link is 8 um and MSP2 and
MSC2 are 16 um.

**A copy left near vdd in the fast range kicks vbp_dac.** With no current in the fast range, dac_copy floated to
0.87 V, and joining it at a falling edge lifted vbp_dac by 3.4 mV and out by 0.88 mV 40 ns after the edge
(143.5 ns). MXS now opens the copy's source in the fast range and MXPN and MXPP hold dac_copy on vbp_dac, so the
copy starts from the line's level. range_change at the slow corner, speed falling, covers it.

**The driven level sets how the nbias tail shows.** The lines' drive leaves nbias 6 mV high at a single edge,
decaying over about 150 ns, and out follows it by up to +0.1 mV near 100 ns. Without a drive, the slow
settling of vbp_dac happened to pull out the other way. With the copy at exactly 11/5 plus 1.8% (the driven
level equal to the static one) a single falling edge took 103.8 ns at code 31, and with the copy at exactly
11/5 (driven level 0.45 mV low) it took 60.7 ns but out sat 0.069 mV from its final value until the release. The committed copy sits
between the two (0.9% up). range_change at codes 0 and 31 at every corner covers it, and the release must stay
under 0.1 mV at both codes.

**The cascode line copy's park switches fought its join switches.** MKP, MKT and MKC parked copy_tail,
copy_tail_sw and copy_ctat at vdd from drive, while the transmission gates MJP1 and MJP2, MJT1 and MJT2, MJC1 and
MJC2 joined them to vbp_tail, tail_sw and vbp_ctat from drive and drive_b. The one-shot lets drive fall over 50
to 100 ns, so both were on together for tens of ns. The park devices then pulled vbp_tail up by 6 mV and
vbp_ctat up as well, and vbn_casc fell by 100 mV about 320 ns after the edge at typ. out moved by 8.5 mV and
range_change at typ, code 0, speed falling, took 409.2 ns without any vbp_dac drive and 420.7 ns with it (fast
corner 360.8 ns, 49.6 mV). The slow corner hides it, because drive falls there 510 ns after the edge. MKP, MKT
and MKC are now driven by hold, which falls after the join switches are off, and the same typ case takes
54.7 ns. range_change at typ and fast covers it.

**vbn_casc dipped when the cascode line copy stopped at the fast corner.** With the park on hold, the fast
corner, code 0, speed falling, still took 295.9 ns. When hold fell (about 250 ns after the edge) the copy's
feed turned off and copy_casc collapsed while the gate of MCXL (drive) was still near 0.3 V, which at ff,
105 C does not keep it off, so vbn_casc dipped by 17 mV and out moved by 0.68 mV. The copy was then removed
("The cascode line without its copy").

#### Attempts

Slow corner, code 31, scratch copies of the range run with the bias netlist swapped (extracted amplifier,
other blocks on the schematic). Recovery as annbuf.post prints it. "Driven level" is vbp_dac 300 ns after the
edge, while joined, minus its level 700 ns after the edge, once released (without a drive this is the nbias
tail alone). "Out after 250 ns" is the largest distance of out (cs) from its final value from 250 ns after
the edge on, which is what the release moves (`python3 tools/release.py FOLDER`).

| Attempt | Single edge, falling | Double edge, ending falling | Driven level | Out after 250 ns |
|---|---|---|---|---|
| merged design (old drive) | 931.0 ns | 952.2 ns | | |
| old drive removed | 80.5 ns | 106.4 ns | -0.06 mV | 0.021 mV |
| static2: reference doubled | 126.3 ns | 95.6 ns | -0.11 mV | 0.038 mV |
| static2b: static2 with MCI and MCG doubled | 133.5 ns | | -0.11 mV | 0.038 mV |
| d1: copy with its own PTAT diode and CTAT gates joined to cb | 730.1 ns | 818.0 ns | +0.14 mV | 0.171 mV |
| s1: steered legs into a copy diode, 2 um link in series with a speed switch | 184.4 ns | 92.5 ns | +0.37 mV | 0.081 mV |
| s2: s1 with MXH 1% narrower | 171.1 ns | 93.2 ns | +0.32 mV | 0.073 mV |
| s3: s1 with a 6 um link | 365.7 ns | | +0.93 mV | 0.157 mV |
| s4: 8 um link, MSP2 and MSC2 16 um | 143.5 ns | 82.6 ns | +0.27 mV | 0.050 mV |
| s5a: s4 with MXS and the park switches, copy at 11/5 | 60.7 ns | | -0.45 mV | 0.069 mV |
| s5b: s5a with the copy 2% smaller | 360.2 ns | | -1.04 mV | 0.159 mV |
| s5c: s5a with the copy 1.8% larger | 103.8 ns | 93.1 ns | +0.08 mV | 0.021 mV |

Commands (run folder /work/runs/vdac): the bias netlists come from `python3 tools/variant.py nodrive|static2`,
`python3 tools/copy.py d1`, `python3 tools/steer.py NAME 'ARGS'` and `python3 tools/s5.py NAME 'ARGS'`, and each
run is `python3 tools/tryrun.py base-slow-c31/spec/range/slow_code_31.0_double_D_rising_R try/NAME-slow-c31-double_D_rising_R bias/NAME.spice`,
with D=0, R=0 for the single falling edge and D=1, R=1 for the double edge ending falling. The base folder is
`signoff sim signoff/annbuf.toml range --corner slow --at code=31 -j 2 --samples 0 --out /work/runs/vdac/base-slow-c31`
on commit b270e44, which also gives the merged design's row. The ideal probes (nbias and cb held by a source
stepped from their fast-range to their slow-range level at the edge, `EXTRA='Vprobe_nb ...'` in tryrun.py)
gave 105.0 ns with nbias held and 76.3 ns with cb held, on the design without drive.

#### Figures of the committed design

These runs still had the cascode line's driven copy, which was removed afterwards (next section).

Commit 0512272, from the sign-off bench runner (extracted amplifier, other blocks on the schematic), one run
of benches/range.sp per case. recovery_ns, and out's largest distance from its final value from 250 ns after
the last edge on (`python3 tools/outtail.py FOLDER`), which is what the release moves.

`signoff sim signoff/annbuf.toml range --corner slow -j 2 --samples 0 --out /work/runs/vdac/range-slow-c1`:

| Code | Rising | Falling | Rising, then falling 100 ns later | Falling, then rising 100 ns later |
|---|---|---|---|---|
| 0 | 81.2 ns, 0.014 mV | 62.7 ns, 0.038 mV | 70.7 ns, 0.039 mV | 72.5 ns, 0.013 mV |
| 16 | 59.4 ns, 0.008 mV | 43.2 ns, 0.019 mV | 89.6 ns, 0.019 mV | 60.0 ns, 0.008 mV |
| 31 | 85.2 ns, 0.015 mV | 57.8 ns, 0.029 mV | 99.98 ns, 0.030 mV | 62.5 ns, 0.015 mV |

range_change is met at the slow corner, but code 31, rising then falling, has no margin left (99.98 ns): out
is 0.098 mV from its final value 100 to 150 ns after the last edge. Without any drive the same case took
106.4 ns in the scratch runs above.

Typ and fast corners on commit 0512272 (before the park fix), `signoff sim signoff/annbuf.toml range --corner
typ --at code=0,31 -j 1 --samples 0 --out /work/runs/vdac/range-typ-c1` and the same with `--corner fast`
(stopped after the first cases): typ, code 0, falling 420.7 ns and rising 366.4 ns, fast, code 0, falling
360.8 ns and rising 299.0 ns. All four move out by 2.4 to 49.6 mV after 250 ns, from the release of the cascode
line copy described above.

The park fix in scratch copies of those runs (bias netlist of commit c4e39a2, `python3 tools/tryrun.py
range-typ-c1/spec/range/typ_code_0.0_double_0_rising_0 try/c2-typ-c0-double_0_rising_0 bias/c2.spice`, and the
same at fast): typ, code 0, falling 54.7 ns (409.2 ns without the vbp_dac drive and before the fix), fast, code
0, falling 295.9 ns.

Slow corner on commit c4e39a2 (park on hold), `signoff sim signoff/annbuf.toml range --corner slow --at
code=0,31 -j 2 --samples 0 --out /work/runs/vdac/range-slow-c2`, recovery_ns and out after 250 ns:

| Code | Rising | Falling | Rising, then falling 100 ns later | Falling, then rising 100 ns later |
|---|---|---|---|---|
| 0 | 81.5 ns, 0.010 mV | 53.8 ns, 0.037 mV | 70.7 ns, 0.038 mV | 72.5 ns, 0.011 mV |
| 31 | 84.2 ns, 0.015 mV | 63.7 ns, 0.029 mV | 99.97 ns, 0.030 mV | 62.5 ns, 0.015 mV |

Supply current, from the idle windows of the typ range runs (tryrun.py prints them): 303.0 uA in the fast range
and 118.3 uA in the slow range, the same with and without the vbp_dac drive, because the copy carries only the
current that used to be steered into vdd. At the slow corner 207.1 and 81.6 uA, likewise unchanged.

Typ corner on commit c4e39a2, `signoff sim signoff/annbuf.toml range --corner typ --at code=0,31 -j 2 --samples 0
--out /work/runs/vdac/range-typ-c2`, recovery_ns and out after 250 ns:

| Code | Rising | Falling | Rising, then falling 100 ns later | Falling, then rising 100 ns later |
|---|---|---|---|---|
| 0 | 59.7 ns, 0.012 mV | 54.7 ns, 0.028 mV | 53.9 ns, 0.033 mV | 59.3 ns, 0.013 mV |
| 31 | 43.4 ns, 0.014 mV | 44.8 ns, 0.041 mV | 76.9 ns, 0.040 mV | 47.0 ns, 0.013 mV |

### The cascode line without its copy

Once the three changes were merged, the range bench at the fast corner failed every case that ends with speed
falling (293.9 to 301.9 ns, codes 0, 16 and 31) and code 31 rising (244.0 ns), where the lines' branch alone
had kept 60.5 ns there. The cause was the release of the cascode line's driven copy ("vbn_casc dipped when the
cascode line copy stopped at the fast corner" above). Three ways were tried, each in a scratch copy of the
merged design's netlist (extracted amplifier, other blocks on the schematic):

| Attempt | Fast, code 0, falling | Slow, code 31, rising then falling | Worst of the runs made | Supply at typ, fast / slow range |
|---|---|---|---|---|
| Copy as merged, link gate on drive | 295.9 ns | 99.97 ns | 301.9 ns (fast, 12 cases) | 303.0 / 118.3 uA |
| Link gate from an inverter on drive, so it opens sharply | 219.1 ns | 533.4 ns | 533.4 ns | not run |
| No copy, static line at three times its settled current | 56.2 ns | 90.7 ns | 93.4 ns (fast, code 31, falling; slow and fast, codes 0 and 31) | about 324 uA fast, over the 320 uA budget (estimate from the line's share) |
| No copy, static line at twice its settled current (built) | 61.3 ns | 91.5 ns | 96.6 ns (fast, code 31, falling; every case at typ, slow and fast) | 313.9 / 121.3 uA |

The sharp link moved the problem to the slow corner, where its charge injection lands on vbn_casc with the
line at its weakest. The static lines need no release at all, and twice the settled current is the least that
holds the row: at three times the fast range would miss its 320 uA budget. The line's devices (MCS0 to MCS3,
MCR, R2 to R5 and MRC) are twice as wide as the settled sizing, at the same densities, so the folding nodes keep
the levels of "Level of the built line" above. The first two rows come from scratch copies of the range
run with the bias netlist swapped, the last two from `signoff sim
signoff/annbuf.toml range --corner fast,slow --at code=0,31 -j 3 --samples 0`, `range --corner typ`, `range step
--corner slow,fast --at code=16` and `step --corner typ` with the bias netlist swapped.

### Shift between ranges in the trim bench and in a DC deck

The trim bench reported the offset shift from the fast to the slow range as about 8.4 mV at 3 sigma at typ, while
a DC deck of the buffer gave about 1.4 mV sigma, half as much. We checked both ways on the design of commit
99cd63a (extracted amplifier, other blocks on the schematic, typ, scratch runs outside CI).

A mismatch sample's draw follows the order of the deck's device instances, so the same seed gives another die in
another deck ("Trim runs of 300 to 580 CPU seconds"). One bench inverter added before the buffer moved the DC
deck's offset at code 12 from 3.75 to 3.19 mV. To compare the two on the same die, we took the trim deck of a
sample, put every source on its DC value (the search held in reset, the code forced) and ran two operating
points in one session, fast and slow range. For samples 5 and 7 they gave 0.175 and -4.080 mV (sample 5, code
16) and -0.071 and -4.690 mV (sample 7, code 17), against 0.175 and -4.080 mV, and -0.071 and -4.691 mV, in the
trim bench's transient. Within a trim run, the shift at mid-scale before the search (from the codes 0 and 31
of both ranges) and the shift after it agree within 0.3 mV in all 10 samples, the difference being the slow
step's deficit times the distance from mid-scale.

The two benches agree, so neither was wrong. The difference is the draw. Over 30 seeds at code 16:

| Deck | Fast range, sigma | Slow range, sigma | Shift, mean and sigma | Shift sigma, first 10 seeds |
|---|---|---|---|---|
| Trim deck with DC sources | 1.17 mV | 1.94 mV | -0.15 mV, 1.79 mV | 2.80 mV |
| Plain DC deck | 1.40 mV | 1.65 mV | 0.02 mV, 1.59 mV | 1.63 mV |

The trim bench's first 10 samples hold two dies with -4.3 and -4.6 mV of shift, which give 2.74 mV sigma where
30 samples of the same deck give 1.79 mV. Ten samples estimate a sigma only to about 25%, so the datasheet takes
the trim bench's figure and says how many samples it rests on.

### Runs of the merged bias block outside CI

These runs use the design of commit c594e4c (extracted amplifier, other blocks on the schematic), once each,
outside CI.

The resistor runs of the folding replica, at ff, 1.08 V, 105 C with rppd at 234 and 286 Ohm/sq (the kit's
res_bcs and res_wcs sections, as two extra corners of a scratch configuration that includes
signoff/annbuf.toml), fast range, switch closed: `signoff sim CONFIG loopgain --corner ffcross,ffcrossw --at
speed=1 --at closed=1 --at vcm=0.25,0.35,0.45 --samples 0 -j 3`.

| rppd sheet | dc_gain at 0.25 / 0.35 / 0.45 V | Before, with the rhigh replica |
|---|---|---|
| 234 Ohm/sq | 56.10 / 60.21 / 59.05 dB | 55.97 dB at 0.25 V (56.0 dB in the sign-off crossing of c91ffb9) |
| 286 Ohm/sq | 57.89 / 61.07 / 60.63 dB | not run |

The kit's statistics can no longer move the level by a ratio of two sheets, so these two runs bound it.

The folding nodes' level, from operating points of the loopgain deck with the final netlist (scratch decks,
option temp swept in one session, 0.35 V in, switch closed, cap and hbt at typ), is 0.112 to 0.138 V over the
three processes, both resistor sections, both ranges and -20, 27 and 105 C, and at the ff, 1.08 V crossing.
The ss, -20 C points failed to converge with rshunt at 1 TOhm in these decks and were taken again at 100 GOhm,
as the benches now run. At the limits file's corners, fast range:

| Corner | foldl / foldr at -20 C | 27 C | 105 C |
|---|---|---|---|
| typ (tt, 1.20 V, res typ) | 0.131 / 0.128 V | 0.132 / 0.130 V | 0.134 / 0.133 V |
| slow (ss, 1.08 V, res wcs) | 0.131 / 0.128 V | 0.132 / 0.129 V | 0.133 / 0.131 V |
| fast (ff, 1.32 V, res bcs) | 0.132 / 0.129 V | 0.134 / 0.132 V | 0.136 / 0.135 V |

The lowest point is 0.112 V (ff, 1.08 V, res wcs, slow range, 105 C) and the highest 0.138 V (ss, 1.08 V, res
bcs, fast range, 105 C).

The crossings of the specification's ranges, with the bias block's shortest benches:

| Run | Result |
|---|---|
| `signoff sim signoff/annbuf.toml startup --corner slow -j 2 --samples 0` (ss, 1.08 V, -20 C) | 0.537 us (1 us ramp), 0 us (100 us ramp) |
| `signoff sim signoff/annbuf.toml startup --corner fast --at vdd=1.08 -j 2 --samples 0` (ff, 1.08 V, 105 C) | 0 and 0 us |
| `signoff sim signoff/annbuf.toml range --corner fast --at vdd=1.08 --at code=0,31 -j 3 --samples 0` | 44.5 to 77.6 ns, except code 31, speed falling, single edge: 130.4 ns |
| `signoff sim signoff/annbuf.toml boostloop loopgain --corner slow -j 2 --samples 0` | booster_margin 55.2 deg, phase_margin 74.2 deg, dc_gain 66.6 dB, all 24 operating points found |

The slow corner is itself the slow and cold crossing. The range change at ff, 1.08 V, 105 C misses 100 ns in
one case, so that crossing is now an own row, range_change_low_supply, open in signoff/pending with this
figure.

### Figures of the reworked bias block

The figures below come from the sign-off run inside the `.ci/run` of commit ab5e648 in a fresh clone with an
empty HOME (2026-12-26, amplifier extracted, other blocks on the schematic). The datasheet and the README were
written from the same run.

| Row | Worst | Where | Before (sign-off run of c91ffb9) |
|---|---|---|---|
| supply_current_budget, supply_current | 313.9 uA | typ, fast range | 380.6 uA |
| supply_current_slow | 121.3 uA | typ, slow range | 175.7 uA |
| range_change, single and double edges | 96.6 ns | fast, code 31, speed falling | 86.0 ns (single edges only) |
| range_change_low_supply (open) | 130.4 ns | ff, 1.08 V, 105 C, code 31, speed falling | not run |
| dac_span, every sample | 8.37 mV | typ, sample 6 | 8.25 mV (nominal runs only) |
| slow_span, every sample | 8.06 mV | typ, sample 6 | 7.0 to 7.9 mV |
| step_match | 4.1% | typ, sample 10 | 13 to 14% |
| offset_after_trim, and its stretch row | 0.277 mV | typ, sample 7 | 0.505 mV |
| offset_held | 0.353 mV | typ, sample 9 | 0.398 mV |
| dc_gain | 57.0 dB | fast, 0.25 V | 57.2 dB |
| phase_margin | 64.5 deg | fast, fast range, switch open, 0.25 V | 64.0 deg |
| booster_margin | 55.2 deg | slow, fast range, switch open, 0.25 V | 57.0 deg |
| settle_fast, settle_slow | 44.3 ns, 138.7 ns | slow, rising | 43.7 ns, 138 ns |
| startup | 0.54 us | slow, 1 us ramp | 0.24 us |
| model_settling | 4.9% | typ | 7.7% |

The supply current at the fast corner is 481 uA in the fast range (596 uA before), and the slow corner's slow
range draws 84 uA. The offset before trim is 0.91 to 0.95 mV sigma (1.55 to 1.61 mV before), and the shift
between ranges -4.2 to 5.2 mV at 3 sigma over 10 samples a corner. Each new device in annbuf_bias changes the
order of the mismatch draws, so sample numbers do not match earlier runs, and the drop of the offset's sigma has
not been traced to a device. Start-up takes longer because the one-shot fires at power-up and the copies' current
counts until it is released.

That `.ci/run` took 34 minutes on 8 cores: 23 minutes for the buffer's rows and 10 minutes for its three planted
faults, above the 30 minutes aimed at (21 minutes before). The range bench now runs 48 cases (36 for
range_change with its second edge, 12 for the low-supply crossing) against 18, each about 64 CPU seconds, and a
trim run takes about 86 CPU seconds against about 50, because the bias block's one-shot and copies add nodes and
fire at every change of range in the run. The model bench (about 340 CPU seconds a corner) sets the faults' time.

### Drawing the leaves

Every leaf is now drawn by a Magic script of its own, with the drawing procedures that annbuf_ota.tcl had
moved into layout/draw.tcl (the amplifier's GDS came out unchanged, layer by layer). Each leaf has a
configuration of kind analog with its locked row on a bench whose cells are all drawn, and the buffer's
configuration takes every leaf and the four kit cells of the top level and the benches from their extractions.

First runs of the leaf configurations (`signoff run signoff/LEAF.toml -j 6`, all five leaves drawn, the bias
block in its first drawing):

| Configuration | Verdict | Row | Worst |
|---|---|---|---|
| annbuf_ota | PASS | ota_dc_gain | 57.0 dB (fast, 0.25 V) |
| annbuf_bias | PASS | bias_startup | 0.469 us (slow, 1 us ramp) |
| annbuf_dac | PASS | dac_span_drawn | 9.58 mV (fast) |
| annbuf_fbsw | PASS | fbsw_phase_margin | 64.7 deg (fast, fast range, switch open, 0.25 V) |
| annbuf_slicer | PASS | slicer_offset_after_trim | 0.0805 mV (typ) |

The DAC's span of 9.58 to 10.86 mV against 8.6 mV on the schematic gave away the first fault. An operating
point of the dac bench with the extracted and the schematic bias block side by side (scratch decks, typ) showed
nbias 23 mV higher on the extraction (0.3763 against 0.3529 V) and every other line within 3 mV. MN1, MN2 and
MNT, one 8 um finger each at L = 4 um in the schematic, had been drawn as four 2 um fingers to put them in
common centroid, and at that length a 2 um finger needs 23 mV more gate drive for the same current. LVS
compares only the total width of parallel fingers, so it passed. The schematic with the drawn finger counts
gave the extraction's span exactly (9.896, 10.859 and 9.577 mV), and its range change took 320.3 ns where the
original finger counts give 47.7 ns (`signoff sim signoff/annbuf.toml range --corner typ --schematic --at
code=16 --at rising=1 --at double=0`, both). The schematic stays as it was, and the drawing follows it:
layout/check_fingers.py now compares, for every leaf, the fingers of each model and length in the schematic
netlist and in Magic's extraction, and make rules runs it.

The bias block went through four drawings. Area and the range bench at typ (code 16, speed rising, single
edge, extracted leaves; schematic 47.7 ns):

| Drawing | Area | Total wiring on vbp_tail | Range change, typ |
|---|---|---|---|
| First, one track per net across the block | 87,111 um2 | 337.5 fF | 162 ns (`signoff run signoff/annbuf.toml -j 6` with that drawing) |
| Compacted: tracks span their drops and share heights, rows folded and packed | 24,711 um2 | 115.1 fF | not run |
| Schematic finger widths everywhere | 30,489 um2 | 130.5 fF | 257.4 ns |
| One-shot nets kept apart from the lines | 30,867 um2 | | 52.6 ns |
| Copies' inner nodes and the reference nodes apart as well | 33,090 um2 | | 53.3 ns |

With the finger widths right, the line levels of the extraction agreed with the schematic within 0.6 mV, and the
range change still missed. Probe netlists with chosen coupling capacitors moved to ground (scratch copies of one
range run, typ) traced the output's step at about 257 ns to the drive nets' coupling onto the amplifier's four
lines: 5.0 fF onto vbp_tail, 3.0 onto vbp_casc, 1.8 onto vbn_fold and 1.7 onto vbn_casc, with 53.5 ns when only
those were grounded. Dropping the one-shot's nets to the channel above their row and the lines to the one below,
keeping their lanes 6 um apart and moving the one-shot's drivers to the far end of their row brought these to
0.58, 0.51, 0.14 and 0.25 fF, and the typ case to 52.6 ns (55.1 ns at 1.08 V).

At the fast corner the drawn block still misses. With the one-shot's nets apart, every speed-falling single
edge and every rising double edge takes 400 to 480 ns (`signoff sim signoff/annbuf.toml range --corner fast`,
in three runs over the 24 cases):

| Code, speed | single, 1.32 V | double, 1.32 V | single, 1.08 V | double, 1.08 V |
|---|---|---|---|---|
| 0, falling | 465.9 | 162.1 | 401.2 | 72.1 |
| 0, rising | 147.7 | 478.1 | 65.0 | 411.9 |
| 16, falling | 467.8 | 35.8 | 405.5 | 37.8 |
| 16, rising | 29.7 | 480.0 | 34.8 | 415.8 |
| 31, falling | 469.5 | 158.4 | 407.8 | 144.5 |
| 31, rising | 143.9 | 481.6 | 64.6 | 418.0 |

The output is within 0.2 mV 80 ns after the edge and then dips about 0.12 mV near 460 ns, when hold releases
the copies and their inner nodes (fold_top, casc_sink0, tail_sink) swing to the rails. Those nodes couple to the
reference nodes (fold_top to rcb 3.6 fF, casc_sink0 to rcb 1.9 fF, tail_sink to rsrc 1.8 fF), and grounding
their couplings in a probe gave 187.7 ns. The wiring also slows the one-shot: timer, drive, drive_b and hold
carry 46, 97, 71 and 71 fF of wiring beside MIMs of 216, 150, 150 and 96 fF, so drive ends near 413 ns instead
of 297 ns (typ). MIMs reduced by the wiring in a probe netlist took the worst fast case from 469.5 to 350.1 ns.

The third attempt gave the copies' inner nodes (tail_sink, tail_cascode, fold_top, fold_sink, casc_sink0,
casc_fast, casc_sink, casc_top) a band of tracks of their own, with empty tracks on either side and lanes kept
apart from every other group. That removed the dip at hold's release (fold_top to rcb 3.61 to 0.05 fF, the inner
nodes to the reference nodes 8.2 to 1.1 fF), but code 16 with speed falling still took 278.5 ns, now set by the
end of the drive pulse. Probes moving chosen couplings to ground pointed at the one-shot's nets against the
reference nodes (85.2 ns with those grounded): the one-shot's lanes ran 90 um beside the vbp_ctat lane, 2 to
3 um away. The reference nodes became a group too, with lanes kept 6 um from the one-shot's, which took
vbp_ctat's coupling from 5.05 to 1.92 fF and cb's from 1.68 to 0.13 fF. The range bench at fast on that
drawing (`signoff sim signoff/annbuf.toml range --corner fast --at code=31` and the code 16 case, extracted
leaves):

| Case, fast corner | Recovery, 1.32 V | Recovery, 1.08 V |
|---|---|---|
| code 16, speed falling, single edge | 83.3 ns | 79.8 ns |
| code 31, speed falling, single edge | 106.1 ns | 124.0 ns |
| code 31, speed rising, single edge | 56.9 ns | 60.8 ns |
| code 31, speed falling, and back 100 ns later | 66.2 ns | 68.0 ns |
| code 31, speed rising, and back 100 ns later | 79.9 ns | 88.6 ns |

The worst case is now within 6% of the row, and the schematic takes 128.6 ns in the same case at 1.08 V. What
couples into it was not probed yet. The largest couplings left are inside the rows: drive_b onto cascode_gate
(2.6 fF) and tail_gate (2.5 fF), the one-shot's bias nodes (bias_n 3.5 fF, bias_p 2.8 fF), and fold_sink onto
vbn_casc (1.27 fF). Giving the one-shot's MIMs back the wiring's capacitance is the other lever.

The sign-off run in the `.ci/run` of d78aefe, with that drawing and every leaf and kit cell extracted, ended
OPEN on the two range rows and PASS on the five leaves. Its range bench shows that code 0 was never looked at
during the three attempts, which ran code 16 at typ and codes 16 and 31 at fast:

| Range case | Worst recovery | Cases over 100 ns |
|---|---|---|
| typ | 655 ns (code 0, speed rising and back) | 5 of 12: the four of code 0, and code 31 falling and back |
| slow | 1010 ns (code 0, speed rising and back) | 8 of 12: the four of code 0 and four of code 31 |
| fast, 1.32 V | 171.3 ns (code 0, speed rising and back) | 5 of 12: the four of code 0, and code 31 falling |
| fast, 1.08 V | 159.8 ns (code 0, speed rising and back) | 3 of 12: two of code 0, and code 31 falling |

In all, 18 of the 36 cases of range_change and 3 of the 12 of range_change_low_supply exceed 100 ns. Code 16 holds
100 ns everywhere. The
drawing before the third attempt gives 613 ns in the typ case of code 0 with speed falling, single edge, as well
(`signoff sim signoff/annbuf.toml range --corner typ --at code=0 --at double=0 --at rising=0` on e6b965e), and
the first drawing of the block gave 103 to 174 ns for code 0 at typ, so code 0 grew worse with the compaction or
the finger widths and not with the last attempt. With all units of the DAC steered one way, vbp_dac and the steered reference legs
are the likely path, and they have not been probed.

Every other row of the buffer holds with all leaves extracted. Against the schematics (doc/schematic_figures.csv,
nominal runs) the extraction gives:

| Row | Schematics | Extracted, CI | Change |
|---|---|---|---|
| settle_fast | 44.1 ns | 44.2 ns | +0.1 ns |
| settle_slow | 137.8 ns | 138.7 ns | +0.9 ns |
| phase_margin | 65.1 deg | 64.1 deg | -1.0 deg |
| booster_margin | 54.8 deg | 54.7 deg | -0.1 deg |
| dc_gain | 57.0 dB | 57.0 dB | 0 |
| startup | 0.54 us | 0.75 us | +0.21 us |
| dac_span_drawn | 8.59 mV | 8.59 mV | 0 |

phase_margin and booster_margin were taken again with the DAC drawn: its 20.5 and 21.0 fF at foldl and foldr
(against 4 fF estimated) cost the main loop 1.0 degree at its worst case (fast, fast range, switch open, 0.25 V)
and the booster 0.1 degree, both from the same corners as on the schematic. The start-up is slower because the
one-shot, which fires at power-up, is stretched by its wiring.

The spec check of signoff/annbuf.toml took 2684 s in that run, with the five leaf configurations beside it on
two cores. The range bench alone is 48 runs of about 95 s, the trim bench 36 runs of about 130 s, and the hold
bench 10 of about 170 s. KLU would save 10 to 20% of each run but loses operating points at the slow corner,
and the range bench's 4 us before the edge is needed, because v(cs) still moves 0.05 mV at 2.5 us at the slow
corner (scratch run with the output saved from 0 s). CI therefore takes well over the 30 minutes aimed at.

