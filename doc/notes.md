# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic and
name the run that gave them. Scratch runs were made outside CI with the kit's corner sections loaded by hand;
`signoff sim` runs name their bench and corner.

## Operating points and early risks

These were run once outside CI on the first cut.

| Device | ss, 1.08 V, -20 C, 0.45 V in (VDS / VDSAT, V) | ff, 1.32 V, 105 C, 0.25 V in (VDS / VDSAT, V) |
|---|---|---|
| tail leg | 0.181 / 0.102 | 0.739 / 0.160 |
| input device | 0.82 / 0.10 | 0.43 / 0.16 |
| folding source | 0.078 / 0.101 | 0.147 / 0.159 |
| NMOS cascode, output side | 0.372 / 0.098 | 0.108 / 0.157 (triode) |

The folding source sits below its VDSAT at the slow corner and the output cascode is in triode at the fast
corner and 0.25 V. At the fast corner the bottom devices reach gm/ID of 15.4 (folding source) and 15.9
(cascode), and 16.7 and 17.9 at ss, 1.08 V, 105 C, short of the 18 we aimed at, because the constant-gm bias
raises their current by about 60% when hot. Widening them 1.6 times would cost open-switch phase margin.

Phase margin with the switch open at the fast corner, fast range: 67.1 degrees on the loopgain bench (closed:
78.5 degrees), the lowest of the sign-off run of commit c3ea469. The lowest margin over 60 scratch cases (five
corners and crossings, both ranges, switch open and closed, three input levels) was 62.2 degrees, at the fast corner with the switch open.

One trim run at the slow corner took 308 CPU seconds alone (`signoff sim signoff/annbuf.toml trim --corner
slow --samples 0`, cpu_s), and 340 to 410 s each while eight runs shared the machine in the sign-off run of
commit c3ea469. That run's spec check took 1933 s on 8 cores, most of it the 36 trim runs. The `.ci/run` of
commit 3117eef in a fresh clone with an empty HOME, on another machine of the same kind, took 46 minutes in all,
2746 s of it the spec check; its 36 trim runs took 421 to 584 CPU seconds each (512 s mean). The `.ci/run` of
commit 44b58f3, the same way, took 35 minutes in all, 2086 s of it the spec check, with trim runs of 341 to 427 CPU
seconds (382 s mean). Both are well inside CI's 120 minutes but above the 30 minutes aimed at; the trim runs set
the time, and shortening the trim bench's transient is the lever.

The loop-gain runs at the slow corner reach their operating point only through ngspice's transient fallback
after gmin stepping fails. The point they reach is the right one (out within 1 mV of in, with the bias
running), and the figures agree with the scratch runs.

## DC gain near 40 dB instead of 55 dB

The gain comes mostly from the output resistance of the NMOS side, the cascode's intrinsic gain times the
resistance at the folding node. At the 0.12 V VDS left at the bottom of the output range, an sg13_lv NMOS has an
intrinsic gain of only 8 to 16, even at 4 um length (scratch characterisation, typical corner). That caps the
NMOS side near 100 to 150 kOhm, and with 1 mS of gm the gain stays near 40 dB. Three sizings were tried:

1. Every cascoded device at 0.5 um: 40.8 dB at typical.
2. Cascodes at 0.7 um, folding sources and mirror at 1 um: 44.6 dB at typical, but 46 degrees with the switch
   open at the fast corner.
3. The present sizing (cascodes and mirror at 0.5 um, folding sources at 0.8 um, a larger own capacitor):
   41.2 dB at typical and 32.1 dB at the fast corner at 0.25 V.

The row stays open. The likely fix is a gain-boosted NMOS cascode, which changes the architecture and goes
through the design review first.

## Trim decision biased by the slicer threshold

With about 40 dB of gain, the open-loop output at the end of a bit still depends on where the closed-loop level
sits against the slicer's threshold. The search then nulls the offset at (threshold - input) / gain rather than
at zero. At the slow corner the threshold is 0.468 V against 0.35 V of input, and the nominal run ended at code
16 with 0.91 mV left, where the half-LSB unit alone would have left under 0.35 mV. Over the sign-off run of
commit c3ea469 the nominal residuals were 0.79 mV (typ), 0.91 mV (slow) and 0.28 mV (fast, threshold 0.348 V),
and 6 of the 30 mismatch samples ended above 1.0 mV, the worst 1.18 mV at the slow corner. Either more gain or
a slicer that compares the open-loop output with the closed-loop level it started from (an inverter
auto-zeroed during the closed phase) removes the bias. Both change the architecture, so the row stays open.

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
