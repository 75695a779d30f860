# annbuf_ota layout

The drawn core is the whole amplifier of annbuf, gain booster included. One Magic Tcl script,
`annbuf_ota.tcl`, builds it: every transistor and the output capacitor come from the kit's own Magic
generators (the sg13g2 procedures that `ihp-sg13g2.magicrc` loads), and the script places them and draws
the wiring by hand. The device sizes sit in one table at the top of the script, in the schematic's terms
(total width, length, fingers), and the placement is computed from them, so a new sizing only needs new
numbers there.

![annbuf_ota layout](../doc/annbuf_ota_layout.png)

The picture is made by `make layout`, which runs
`klayout -zz -r layout/layout_png.py -rd gds=build/layout/annbuf_ota.gds -rd png=doc/annbuf_ota_layout.png`.

## Floorplan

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

## Ports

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

## Building and checking

`make layout` writes `build/layout/annbuf_ota.gds` and the picture. `signoff run signoff/annbuf_ota.toml`
checks the GDS with the kit's KLayout rules, matches Magic's extraction against
`build/xschem/annbuf_ota.spice`, and runs the ota bench (`benches/ota.sp`) on the extracted netlist for
the ota_dc_gain row. `make extract CORNER=slow` extracts the core with `signoff extract` and prints the
ota bench's gain, then the step and loop-gain figures of the whole buffer at that corner. Those two
benches take the drawn core only where `signoff/annbuf.toml` gives annbuf_ota its layout.
`make rules` measures LU.b and the wide-line spacing rules on the same GDS.

The planted fault `tests/faults/pair_well_tie_open.patch` leaves out the via stack on the input pair's
n-well tie, so the pair's well floats. LVS catches it.
