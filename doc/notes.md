# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic and
name the run that gave them. Scratch runs were made outside CI with the kit's corner sections loaded by hand;
`signoff sim` runs name their bench and corner.

## Operating points and early risks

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

The loop-gain runs at the slow corner with the switch open reach their operating point only through
ngspice's transient fallback after gmin stepping fails (with the switch closed, source stepping now finds it).
The point they reach is the right one (out within 0.11 mV of in, with the bias running), and the figures
agree with the scratch runs.

## DC gain near 40 dB instead of 55 dB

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

## Trim decision biased by the slicer threshold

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

## Open-switch margin lost to the booster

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

## Settling, supply current and start-up with the booster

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

## Crossings of the gain-boosted amplifier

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

## Slow-range gain 23 dB

The replica that fixes the folding source's VDS sat at the fast-range current density, so in the slow range the
folding legs carried 47 uA and the cascodes 33 uA instead of 12.5 uA. The replica device is now a fifth of the
cascode.

## Folding current 20 to 50% above the tail at ss

vbn_fold came through its own PMOS and NMOS path and drifted from the tail current. It is now fed from vbp_tail
through a copy of a tail leg.

## Folding-source VDS spread over corners

A triode self-cascode device set the folding source's VDS and ran in strong inversion, so the VDS went from 0.12
to 0.21 V over the corners. It was replaced by an rppd I R replica whose segments the speed pin switches.

## Slow-corner settling of 84 to 100 ns

The 1 um PMOS passing vbp_tail to the switched legs had only 0.6 V of VSG at ss and -20 C, so the Cgd kick on
the leg gates took about 40 ns to decay. The pass devices are now 8 um PMOS with 4 um NMOS beside them, and
4 um on vbn_fold, which brought the step to 36 to 44 ns at the slow corner.

## Start-up of 5.06 us at the slow corner with a 100 us ramp

The beta multiplier's current followed vdd through the drains of MN1 and MNT. Cascodes MN3 and MNC, 4 um NMOS
lengths and a stronger start-up hold device with a weaker pull-up fixed it (0.34 us worst over five corners and
both ramps, scratch start-up runs).

## DAC span 4.1 to 11.2 mV over corners

Sink legs 0.47 um wide tracked MN2 badly. A diode of 16 repeated DAC units fed by 2.65 um by 8 um legs now
gives 10.0 to 15.5 mV (31 Iu / gm, scratch runs, fast range).

## Open-switch phase margin of 44 to 52 degrees

Long cascodes and mirror devices loaded the internal nodes. They went back to 0.5 um and the own capacitor grew
to 1.73 pF.

## Feedback gate PMOS nearly off at the slow corner

At ss, 1.08 V and -20 C the PMOS of the out-to-inm transmission gate has almost no overdrive at 0.45 V
(8.7 MOhm um), so the gate's conductance rests on the NMOS alone. The NMOS is now 16 um in 8 fingers, which
gives 0.81 kOhm at 0.45 V there (scratch DC sweep of annbuf_fbsw at the slow corner, against 1.08 kOhm for
12 um).

## Slicer drawing current while unpowered

A header and a pull-up on the first stage were not enough: the input NMOS still conducted from the pulled-up
node whenever out was above its threshold, 3.4 uA at typical with out at 0.45 V. A footer NMOS driven by trim
cuts it to 65 pA.

## Doubled instance prefix in xschem netlists

Instances named XUNIT came out as XXUNIT, because the kit's symbols add spiceprefix=X. Instances in the
schematics are named M..., so the netlist reads XM....

## Measures that ngspice left empty

A `.meas` in the netlist part of the step deck printed its value, but the vector was not there for `let` in the
control block, and ngspice has no `.meas noise`. Both figures are now computed from wrdata tables by
`annbuf.post`, the supply current over the 200 ns that end 50 ns before the input's 50% crossing.

## Trim runs of 300 to 580 CPU seconds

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

## Operating point of the extracted amplifier lost at the slow corner

With the drawn amplifier in place, the loopgain run at the slow corner with the switch open at 0.45 V stopped
with "Transient op failed, timestep too small" (`make sim CORNER=slow SPEED=fast`, extracted amplifier). The
deck's own `op` reached the point through the transient fallback, but the AC analysis after it computes its
operating point again and failed there, with every node at nan. Gmin stepping fails on these decks, and source
stepping failed too. With `rshunt=1e12` in the simulator options (1 TOhm from every node to ground, four
orders of magnitude above the output resistance of 2.5 MOhm) source stepping completes in each analysis, and
the run gives 66.97 dB and 73.7 degrees there (scratch copy of that run). The option is set for every bench in
`signoff/annbuf.toml` and `signoff/annbuf_ota.toml` and for `make trim`.

## Trim logic through the OpenROAD flow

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

## Logic bench decisions near a code boundary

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

## Verilog-A model and its fit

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

## Step size and source resistance through the model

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

## CI time with the model, the logic and the flow

The `.ci/run` of commit 6420075 in a fresh clone with an empty HOME took 14 minutes on 8 cores. The buffer's
rows took 506 s, with the model bench at three corners and the logic bench, the reset test and the flow once
each, and its three planted faults 289 s. The flow ran on 2 cores (FLOW_CORES in `.ci/run`).

## DAC step over temperature and the temperature hold

The trim code is found once at power-up, and the die then heats or cools with the code held. Until now the DAC
unit current was a copy of the beta multiplier's current, which is PTAT, while the pair's gm tracks 1/R1, so the
input-referred step grew in proportion to absolute temperature. The DAC reference in annbuf_bias now adds a CTAT
part to a PTAT part, weighted so that the step stays flat, and the legs that speed adds stay on.

### The reference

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

### Characterisation and sizing

Every step below is (offset at code 0 - offset at code 31) / 31, out - in from an operating point of the whole
buffer (extracted amplifier, other blocks on the schematic) at 0.35 V in, fast range, trim low and the loop
closed, with the code and speed on ideal sources. The temperature is swept with option temp in one ngspice
session a process. The processes are those of the limits file's corners (tt 1.20 V; ss 1.08 V with res, cap and
hbt wcs; ff 1.32 V with bcs), each at every temperature. These are the scratch runs /tmp/hold/char/char.py.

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

### Range change of the DAC reference

The scratch bench /tmp/hold/tran/tran.py holds the bias block and the DAC alone at the slow corner, foldl and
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

### The hold bench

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

### Figures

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
308.3 uA (289 before, 287.2 with the first sizing), which leaves 92 uA below the row for the drivers of the other
switched lines, and settling of 27.8 and 25.8 ns in the fast range. A first call with `--at speed=1,falling=0`
swept speed over 1 and a second, meaningless value, and its slow-range run was judged against settle_fast, so it
is not counted. `signoff sim signoff/annbuf.toml startup --corner typ,slow,fast -j 2` gives 0.206 us at worst
(slow, 1 us ramp), against 0.105 us with the first sizing, because the larger reference loads the beta
multiplier's start a little more. That row watches the tail current, so the CTAT loop's own start is shown
by the scratch range-change runs instead, which start from a supply ramp and reach the expected DAC current in
both ranges.

Not run here: phase_margin, dc_gain and the model rows, which the DAC reference does not enter, the
range-change bench that another branch is building, and any run of the drawn leaf
configurations.
