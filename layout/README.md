# Layout

Every leaf of annbuf is drawn by a short Magic Tcl script of its own (`annbuf_ota.tcl`, `annbuf_bias.tcl`,
`annbuf_dac.tcl`, `annbuf_fbsw.tcl`, `annbuf_slicer.tcl`). Every transistor, resistor and MIM comes from the
kit's own Magic generators (the sg13g2 procedures that `ihp-sg13g2.magicrc` loads), and each script places them
and draws the wiring itself. The few drawing procedures that the scripts share (rectangles, wires, vias and via
stacks, ties, port labels, a generator device placed as a row of fingers, one-sided switch rows) are in
`draw.tcl`, which each script sources. The device sizes sit in a table at the top of each script, in the
schematic's terms, and the placement is computed from them.

![drawn leaves](../doc/annbuf_layout.png)

The picture shows annbuf_ota on the left, then annbuf_bias, annbuf_dac, annbuf_fbsw and annbuf_slicer. It is
made by `make layout`, which runs `layout/layout_png.py` in KLayout on the five GDS files.

Each leaf is drawn with exactly the finger widths and counts of its schematic. LVS compares only the total
width of parallel fingers, but at long channels a narrow finger has a threshold tens of mV away from a wide
one, which moved the bias block's lines and the DAC's reference in an early drawing. `check_fingers.py`
compares the fingers of each model and length in the schematic and in Magic's extraction, and `make rules`
runs it on every leaf.

## annbuf_ota

The drawn amplifier, gain booster included.

### Floorplan

The rows are stacked from the top of the picture down as in the table. Every transistor row is one
generator device per group, its fingers on shared diffusion, and the script assigns a net to each source
or drain column and to each gate.

| Row | Devices | Arrangement |
|---|---|---|
| Booster's tail capacitor | MBC | One row of 26 fingers of 5 um by 1 um above the tail row, centred on it, gate on btail and source, drain and well on vdd. An n-well tie runs between the two rows. |
| Tail | MT0 to MT3, MBT0 to MBT3 | Two fingers per drain column, the four legs interleaved pair by pair and symmetric about the middle of the row. The booster's legs sit at the right end. |
| Input pair | M1 (A), M2 (B) | Two rows in units of four fingers, A B B A over B A A B, with a dummy finger at each end. The dummies have gate, source and drain on tail. The pair has its own n-well on tail. |
| Booster pair | MB1 (A), MB2 (B) | Right of the input pair in the same two rows, A B B A A B ... over B A A B B A ..., in an n-well on vdd joined to the tail row's. |
| Speed switches | MS1, MS2, MI1 over MS3, MS4, MS7, MI2 | Left of the pair, the PMOS in the upper n-well. |
| Folding sources | MFL0 to MFL3, MFR0 to MFR3 | One row, two fingers per drain column, drain columns in the order L0 R0 L1 R1 L2 R2 L3 R3 and back, so every left and right pair has a common centroid. |
| NMOS cascodes | MCL, MCR, MBN1, MBN2 | The booster's mirror sits right of MCR, whose gate it drives. |
| PMOS mirror | MML, MMR, MQL, MQR | The mirror is interdigitated A B B A between its cascodes. |
| Capacitor | C1 | The cap_cmim lies under the amplifier, its bottom plate on vss. |

Every source and drain column carries the generator's metal2 stripe. Metal3 tracks run across each device
and take the columns of one net each, with the gate buses on metal3 along the gate pads. Metal4 runs
vertically between the rows. The lanes at the left edge bring the bias lines and vdd, and lanes over the
booster pair take bmir and boost down across the folding sources to the NMOS mirror, and btail up to the
booster's legs and the gate bus of its capacitor. C1's top plate reaches the output on TopMetal1. A ring of
substrate ties surrounds the block, a second strip of them lies between the two NMOS rows, and each n-well
has ties 1 um wide.

### Ports

Each port is labelled on metal in the top cell.

| Port | Metal | Where |
|---|---|---|
| vdd | Metal4 | left lane, joining the ties of both vdd wells |
| vss | Metal1 | substrate ring |
| inp, inm | Metal4 | jumps joining the gate buses of the two pair rows |
| out | Metal4 | jump from MQR's drain to MCR's drain |
| speed | Metal3 | track between the two lines of switches |
| vbp_tail, vbn_fold | Metal4 | left lanes |
| vbn_casc | Metal3 | MCL's gate bus |
| vbp_casc | Metal3 | gate bus of MQL and MQR |
| foldl, foldr | Metal4 | trunks from the pair down to the cascodes |
| boost | Metal4 | lane from the booster pair's output columns down to MBN2 |
| casc | Metal3 | MCR's gate bus, joined to boost only in the top level |

## annbuf_bias

The bias block is a table of units, row by row: generator devices with a net for each source, drain and gate
column, the rppd resistors, the MIMs of the one-shot and the one-shot's kit cells (two sg13g2_dlygate4sd3_1, an
sg13g2_xor2_1 and three sg13g2_inv_1, read from the kit's GDS). Short rows share a band, and pairs of rows sit
back to back on one tie strip. Each terminal drops on metal4 to its net's metal3 track in the channel beside its
row. Tracks span only their own drops, nets whose spans don't overlap share a track height, and a net that runs
in more than one channel gets a metal4 lane near the middle of its drops. The script computes these from the
table; there is no general router.

The nets fall into groups that are kept apart, because a few fF between them shows on the output after a range
change. The one-shot's nets (timer, run, drive, hold and their kin) swing rail to rail, the amplifier's lines
(vbp_tail, vbn_fold, vbn_casc, vbp_casc, vbp_dac) and the copies' gates must stay quiet, and so must the
generators' reference nodes (nbias, pbias, rcb, rsrc and the rest). The copies' inner nodes swing when hold
releases them. In a row that holds both kinds, the one-shot's nets drop to the channel above and the lines to
the channel below. Each group has its own band of tracks in a channel, with empty tracks between bands, the
lines' lanes are placed first, and the one-shot's lanes keep 6 um from the lines' and the reference nodes'.

The beta multiplier's PMOS are in common centroid with dummies: MP1 is halved on either side of MP2 (1 to 4),
which sits in an n-well of its own on rsrc. Its NMOS MN1 and MN2, and the tail line's MNT, are single 8 um
fingers as in the schematic, side by side with a dummy at each end. The resistor segments of R1 to R5, RR1 to
RR4 and the DAC reference's RC1 to RC6 stand side by side in one orientation, RC1 to RC6 next to R1. Magic
writes rppd without the EXTBlock layer, so `extblock.py` adds it over each resistor's salicide block in the
GDS after Magic.

## annbuf_dac

The 31 current units (0.5 um by 4 um PMOS on vbp_dac) and the half-LSB unit fill an array of 8 by 4 at a
pitch of 5.2 um, with a full ring of 28 dummies whose gate, source and drain are joined to vdd, so LVS drops
them. A table at the top of `annbuf_dac.tcl` gives the group of each cell:

```
4 3 4 2 4 3 4 4
3 4 2 0 1 4 3 4
4 3 4 1 h 2 4 3
4 4 3 4 2 4 3 4
```

Here 4 is the group of 16 units, 3 of 8, 2 of 4, 1 of 2, 0 the single unit and h the half-LSB unit. Every
cell has a partner of its own group mirrored through the centre, so the groups of 16, 8, 4 and 2 sit exactly
on the array's centre. The single unit and the half-LSB unit take two of the four centre cells, mirrored through
the centre as well, so together they balance. The script computes each group's centroid and stops with an error
if one leaves the centre by more than 0.01 um (one centre cell for the two single units).

The steering pairs (two 0.15 um fingers on shared diffusion, foldl, unit and foldr columns) stand in a column on
each side of the array, one pair at the height of its unit row's drain track, so each track runs straight
across. foldl and foldr each take one outer and one inner metal2 trunk up the pair columns and a metal3 line
across, foldl's below the array and foldr's above it, so the two nets have the same length on the same layers
and never run side by side. The code inverters sit below the array, and their outputs reach the pairs' gates on
metal4 lanes outside each column.

## annbuf_fbsw and annbuf_slicer

Both are one NMOS row and one PMOS row facing each other. Every device has its gate contacts on the outer side
only (`sided_block` in draw.tcl), so its source and drain stripes run on metal2 into the channel between the
rows, where metal3 tracks join them. In annbuf_fbsw the feedback gate sits on the left, the open inverter in the
middle and the input gate on the right. The two gates are drawn alike, inm on their inner columns and the PMOS
over an NMOS column of the same net. The slicer has five columns from the left: header over footer, the sensing
pair, the output inverter, the pull-up and the trim inverter.

## Building and checking

`make layout` writes `build/layout/CELL.gds` for each leaf and the picture. Each leaf has a sign-off
configuration of its own (`signoff/CELL.toml`), which checks its GDS with the kit's KLayout rules, matches
Magic's extraction against `build/xschem/CELL.spice`, and runs the leaf's own row on extracted netlists of every
cell in its bench. `make extract CORNER=slow` extracts every leaf with `signoff extract` and prints the ota
bench's gain, then the step and loop-gain figures of the whole buffer at that corner. `make rules` measures LU.b
and the wide-line spacing rules on every GDS and compares every leaf's fingers with its schematic.

The planted fault `tests/faults/pair_well_tie_open.patch` leaves out the via stack on the input pair's n-well
tie, so the pair's well floats, and LVS in `signoff/annbuf_ota.toml` catches it. The feedback gate's fault
(`tests/faults/feedback_gate_narrow.patch`) narrows MFBN in the schematic of annbuf_fbsw and in its drawing
script alike, because the buffer's configuration simulates the extraction and runs no LVS.
