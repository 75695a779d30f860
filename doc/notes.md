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
(see "Folding nodes that follow one resistor kind"). Covered by dc_gain at every corner.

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
cures both ("With the rebuilt DAC reference" below). The fast corner's rising edge at codes 0 and 31 had gone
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
