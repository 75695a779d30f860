Design review
=============

The plan was read against the specification before design started, by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, the search's sequences, the run times). The
table keeps each fault that held, what was changed, and the row or run that covers it. A row named in the
last column is a row of ``signoff/annbuf.toml`` or of the locked limits file it includes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A search that only reads the sign ends on the last code that read low, so the residual can be a whole
       LSB (0.77 mV at 105 C). With the slicer's bias on top, the fast corner reaches 0.94 to 1.3 mV.
     - serious
     - One extra DAC unit is steered to foldr while trim is 1, which moves every decision by half an LSB,
       so the search rounds to the nearest code.
     - offset_after_trim (trim bench, 3 corners, 10 samples each); logic_bench and logic_cases (offsets on
       both sides of every code's centre, the slicer's threshold at both ends of its measured range)
   * - DR2
     - After a decision with an LSB of overdrive the output sits at a rail, and open loop it relaxes with a
       time constant of 2.4 to 2.9 us. In a 2 us bit a small residual never crosses the threshold and is read
       with the old sign.
     - serious
     - Each bit closes the loop for two clocks first, so the output restarts next to the threshold, and then
       opens it for a window sized from the slow corner's open-loop time constant.
     - offset_after_trim at the slow corner; logic_bench, whose reference takes the offset that the open
       window needs from the model's gain and time constant
   * - DR3
     - 31 units of 0.25 mV span 7.75 mV at 27 C and about 6.5 mV at -20 C, because the input-referred step
       follows gm/ID. A sample outside that ends at code 0 or 31.
     - serious
     - The unit current is set for at least 8 mV at -20 C, and the larger LSB at 105 C is carried in the
       residual budget.
     - dac_span (trim bench, nominal run at every corner); logic_bench with offsets beyond the span, which
       must end at code 0 or 31
   * - DR4
     - At 0.25 V out and 105 C the folding source and the NMOS cascode need 0.28 to 0.33 V together, so the
       cascode falls into triode and the gain below 55 dB.
     - serious
     - Both bottom devices are sized for gm/ID of 18 at 105 C, and the cascode gate comes from a replica at the
       cascode's own current density.
     - dc_gain at vcm 0.25 V, every corner; the operating-point and slow-hot runs in doc/notes.md
   * - DR5
     - Read at the sampling edge, the tracking error holds the switch's charge injection and feedthrough,
       2.4 to 4 mV on 2 pF, more than the 2.0 mV of the function rows.
     - serious
     - error_mv is read 0.5 ns before the switch driver's input changes, while the channel still conducts.
       The pedestal is printed apart as pedestal_mv.
     - function_typ and function (trim bench, nominal runs)
   * - DR6
     - Folding sources sized for a small offset put 0.2 to 0.3 pF on the folding node and pull its pole
       towards 0.6 GHz, which costs 11 to 15 degrees with the switch open at the fast corner.
     - moderate
     - The folding sources are sized only for an untrimmed sigma within a quarter of the DAC's range.
     - phase_margin with closed = 0 at the fast corner
   * - DR7
     - The run-time estimate of the trim runs rested on nothing measured, and a planted fault aimed at the
       sampled row would rerun every sample at every corner.
     - moderate
     - Every trim run prints its own CPU seconds (cpu_s). Circuit faults are aimed at short benches.
     - cpu_s in each trim run and the CI log; fault_circuit, aimed at phase_margin (loopgain bench), and
       fault_circuit_model, aimed at the model bench
   * - DR8
     - With speed taken to the bias alone the amplifier's legs had no control, and scaling shared gate lines
       would move the tail and folding devices across a 4:1 current density.
     - moderate
     - speed is a port of annbuf_ota, whose extra legs are switched at their gates. vbp_tail and vbn_fold
       stay per-leg voltages, and only the cascode lines and the DAC reference scale.
     - settle_fast, settle_slow, supply_current
   * - DR9
     - The code's polarity was checked only against a behavioural buffer, so a swapped steering pair would
       show only after every trim run, as a search stuck at code 0 or 31.
     - moderate
     - The trim bench prints the DAC span signed, positive when a higher code lowers out.
     - dac_span
   * - DR10
     - A search started with speed = 0 runs on one folding leg a side, whose offset differs from the four
       legs' mean (1.7 mV sigma for 1 mV of the four together), and with four times the open-loop time
       constant. The code found then nulls an offset that the fast range does not have.
     - serious
     - annbuf selects the fast range whenever speed or trim is 1 (a kit OR gate ahead of the bias and the
       amplifier), and the search waits for the bias to settle before its first bit.
     - offset_after_trim_slow_start (trim bench started with speed = 0, typical corner, 3 samples)

Second review: the gain booster
-------------------------------

The first cut reached only 32 to 43 dB of DC gain, and with that gain the search's decisions were biased by
the slicer's threshold. Before the fix was chosen, the kit's devices were characterised at the three corners
(gm/gds against VDS, L from 0.5 to 4 um), and the changed plan, with a gain booster on the output-side NMOS
cascode, was read again against the specification in the same way as the first plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - At ff, 1.32 V, 105 C and 0.25 V in, the plain folded cascode gives 32 dB against 55 dB. The
       sg13_lv_nmos has gm/gds of 8 to 10 at 0.12 V of VDS and 12 to 20 at 0.15 V, even at L = 4 um, so the
       folding source and the cascode sharing 0.25 V cap the NMOS side near 35 dB. The gm/ID target of DR4
       could not reach it.
     - serious
     - The output-side NMOS cascode is gain-boosted by a PMOS-input amplifier that holds foldr at foldl, so
       that side's resistance rises by the booster's gain.
     - dc_gain at every corner and input level; the three plain sizings recorded in doc/notes.md
   * - DR12
     - At the fast corner the booster's output sits at foldr plus the cascode's VGS (about 0.32 V). A pair in
       weak inversion has only 0.35 V of VSG there, so its output PMOS keeps 0.16 V of VSD, gm/gds near 20,
       and a booster gain near 10, which gives 53 dB. A cascoded load has no room.
     - serious
     - The booster's pair runs at about 0.5 V of VSG, so that its output device keeps about 0.3 V, with a
       2 um NMOS load. Its gain is budgeted at this case.
     - dc_gain at the fast corner and 0.25 V; the crossing at ss, 1.08 V, 105 C in doc/notes.md
   * - DR13
     - Moving the PMOS mirror and its cascode to 1 um or more multiplies their gate capacitance by four at the
       same W/L. The mirror pole falls from about 230 to 76 MHz, and the open-switch margin at the fast corner
       from 67 to about 57 degrees (52 at the worst crossing).
     - serious
     - The PMOS side keeps L = 0.5 um, which still gives about 70 dB from that side.
     - phase_margin with closed = 0 at the fast corner; the crossing runs in doc/notes.md
   * - DR14
     - A 10 uA booster has gm of only about 0.12 mS at 105 C, so its unity-gain frequency stays under 95 MHz,
       close to the main loop's 78 MHz crossover with the switch open. In the slow range the cascode's gm falls
       threefold while foldr keeps the parked legs' capacitance, so a booster of fixed current comes near the
       folding pole.
     - moderate
     - The booster takes 25 to 30 uA in the fast range, and its tail is switched with speed like the core's
       legs.
     - settle_fast and settle_slow at every corner (the doublet's tail); phase_margin in both ranges
   * - DR15
     - The residual budget took an LSB of 0.77 mV at 105 C, but the DAC as built spans up to 15.5 mV, so the
       LSB there is about 1.0 mV and half of it 0.5 mV. The 1.0 mV row still holds, but the 0.5 mV stretch row
       cannot at the fast corner.
     - moderate
     - The budget takes the LSB from the measured span. A span nearer 8 mV at -20 C is what the stretch row
       needs.
     - offset_after_trim and offset_after_trim_stretch; dac_span
   * - DR16
     - Referenced to foldl, the booster at the fast corner sees the I R replica put foldl at 0.18 V (0.085 V
       at the slow corner), so at 0.25 V out the output cascode keeps about 0.07 V and stays in triode. An
       ideal booster of gain 20 then gave 64 dB at the slow and typical corners but 50 dB at the fast corner.
     - serious
     - The folding nodes are held within about 0.09 to 0.14 V over the corners (0.12 to 0.14 V at the fast
       corner), and the booster's gain reaches 30 or more at the fast corner.
     - dc_gain at the fast corner and 0.25 V; the operating points and the crossing at ss, 1.08 V, 105 C in
       doc/notes.md

Third review: mode changes and temperature
------------------------------------------

Once the buffer signed off at its three corners, the built circuit was tried where the rows do not look, in short
runs of the extracted amplifier and by reading the netlists: a range change while buffering, a code found at 27 C
used at 105 C, the booster's own loop and the supply. The plan was changed and read again against the
specification and the netlists, and trial runs of the schematic with ideal elements tested the booster and
range-change fixes before they were built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - A code found at 27 C and then held (typical process, 1.20 V, fast range): the DAC's input-referred step
       is proportional to absolute temperature (0.664, 0.785 and 0.988 mV at -20, 27 and 105 C), so a 4.1 mV
       offset leaves -1.05 mV at 105 C and 0.76 mV at -20 C, and an 8 mV offset -2.08 mV at 105 C. The code is
       found once at power-up and the die then heats.
     - serious
     - The DAC reference is a PTAT part from the beta multiplier plus a CTAT part (a VGS across a resistor of
       R1's type), weighted so that the step stays flat within 5% over temperature.
     - offset_held (hold bench: search at 27 C, code held at -20 and 105 C, typical corner, 10 samples); the
       step against temperature at three processes in doc/notes.md
   * - DR18
     - speed raised while buffering 0.35 V into the closed switch: 58.3 mV on the sampling capacitor at the slow
       corner, back within 0.1 mV only after 205 ns (28.7 mV and 142 ns at typical). The parked legs' gates share
       their charge with vbn_fold and vbp_tail, which move by 0.2 to 0.26 V. The falling edge gives 5.7 mV and
       102 ns.
     - serious
     - The switched lines get more conductance during the change. With every switched line moved by ideal
       sources within 1 ns the same run gave 13.9 mV and 34 ns, the floor of this amplifier.
     - range_change (range bench: speed rising and falling, codes 0, 16 and 31, every corner, 100 ns);
       range_excursion reported; the crossings in doc/notes.md
   * - DR19
     - The booster's own loop has 23 to 30 degrees of margin in the fast range and 34 to 40 in the slow range,
       and no row showed it. Supply rejection peaks at -22 dB near its 158 MHz crossover.
     - serious
     - boost and casc become two ports of annbuf_ota, joined in the top level, so that a bench can break the
       booster's loop.
     - booster_margin (boostloop bench, every corner, both ranges, switch closed and open, three input
       levels); psrr_worst reported
   * - DR20
     - Half of the booster's signal passes its load mirror, whose pole near 100 MHz and zero near 200 MHz lag
       16 to 20 degrees around any crossover from 73 to 200 MHz, with the folding pole close above. Capacitance
       at boost that moved the crossover to 100 MHz cost the main loop 4 to 6 degrees.
     - serious
     - A capacitor from the booster's tail to vdd grounds the tail at the crossover, so the signal no longer
       passes the mirror there. A dominant pole at boost was left out, because it gave an 84 ns settling tail.
     - booster_margin with phase_margin, dc_gain and settle_fast at every corner
   * - DR21
     - Charge reservoirs on the switched lines: the integral of a line's error is Q / g whatever the reservoir,
       about 0.7 pC over 0.085 mS at the slow corner, so a few tens of pF make the recovery longer. Holding 2 mV
       at 100 ns would take about 350 pF.
     - serious
     - No reservoirs alone. The lines get more conductance during the change, within the supply current row.
     - range_change at the slow corner; supply_current
   * - DR22
     - The DAC reference in a range change: the speed-switched reference legs park about 64 um2 of gate that
       joins nbias (about 119 um2), so nbias drops by 0.10 to 0.15 V and everything fed from it starves, and
       vbp_dac must move about 0.1 V on 3.1 uA. At code 22, 0.1 mV is 2.4% of the DAC's correction.
     - serious
     - The reference legs that speed adds stay on and have their current steered, and vbp_dac gets the same
       low-impedance drive as the other lines.
     - range_change at codes 0 and 31
   * - DR23
     - Once annbuf_fbsw is drawn, the planted fault that narrows the feedback gate's NMOS in its schematic is no
       longer seen, because the buffer's configuration simulates the extraction and runs no LVS.
     - serious
     - A circuit fault in a drawn block patches its schematic and its drawing script alike and is built with
       both.
     - the faults check of signoff/annbuf.toml: tests/faults/feedback_gate_narrow.patch narrows MFBN in
       xschem/annbuf_fbsw.sch and layout/annbuf_fbsw.tcl, and its build draws the leaf again
   * - DR24
     - The hold over temperature claimed for any offset within the DAC's range: with the step flat only within
       10%, an 8 mV offset moves by 0.8 mV, and with half an LSB (0.39 mV) the error reaches 1.19 mV.
     - moderate
     - The step is flattened within 5%, the hold is claimed only for the offsets of the samples measured, and
       the drift of a code found at 27 C is reported.
     - offset_held and the hold table and plot of the datasheet

Fourth review: the repaired bias block
--------------------------------------

Once the repairs met their rows, the built circuit was read again and tried in short runs where the rows do
not look (extracted amplifier, other leaves on their schematics): the supply current of each block, the
resistor kinds behind the folding nodes, the DAC's span over mismatch samples and the slow range's step. The
plan was changed and read again with the netlists and the kit's model files. dac_span is now judged on every
mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - A search runs in the fast range only, so the slow range gets the fast code: sample 10 at typical keeps
       0.26 mV in the fast range and 4.16 mV in the slow range. In the slow range folding leg 0 refers 1.7 mV
       per mV of its mismatch to the input (0.54 in the fast range), and the slow step is 0.46 mV against
       0.53 mV, so the slow span is only 7.0 to 7.9 mV.
     - serious
     - The slow step is matched to the fast one in the bias block with one fixed ratio. Holding a code for
       each range is left to the logic, once every leaf is drawn.
     - slow_span, slow_step and step_match (trim bench, every corner and sample, reported); the slow range's
       offset after trim is not built yet
   * - DR26
     - The bias block takes 155.0 of 380.5 uA in the fast range and 114.5 of 175.7 uA in the slow range at
       typical, so the slow range saves 54%. Its line diodes run at three to four times their settled need in
       both ranges, although the drive matters only on the rising edge.
     - moderate
     - A one-shot drives the lines hard for about 150 ns after a range change, and their static currents
       return to the settled need.
     - supply_current_budget (320 uA) and supply_current_slow (135 uA) at typical; range_change at every corner
   * - DR27
     - The folding nodes follow rhigh over rppd, which the kit's statistics spread apart while its corners move
       them together. At ff, 1.08 V, 105 C and 0.25 V, rppd at 234 Ohm/sq with rhigh at 1530 Ohm/sq gives
       54.09 dB, and 1700 Ohm/sq 52.01 dB.
     - moderate
     - The replica and the resistor that sets its current are of one kind (DR29).
     - the loopgain bench at that crossing with rppd at 234 and 286 Ohm/sq, run once outside CI (doc/notes.md)
   * - DR28
     - dac_span was judged on the nominal run only (8.25 mV at worst), but over 10 samples at typical it is
       8.22 mV mean with 0.106 mV sigma, and one sample spans 7.98 mV. MH moves the span by 0.0625 mV per mV of
       its own offset.
     - moderate
     - The span is centred with room for mismatch (DR34), and the row is judged on every sample.
     - dac_span, every corner and mismatch sample
   * - DR29
     - One resistor kind alone removes the folding nodes' temperature compensation: an rppd replica put foldl
       at 0.085 V (slow, under the folding source's 0.101 V of saturation), 0.123 V and 0.18 V (fast). Making R1
       rhigh instead would slow settle_fast to about 56 ns.
     - serious
     - Both resistors are rppd, and the replica's current mixes PTAT and CTAT parts, weighted so that the
       folding nodes stay within 0.10 to 0.14 V at both temperature ends and both resistor corners.
     - dc_gain at every corner; the resistor and temperature runs in doc/notes.md
   * - DR30
     - A one-shot taken from the speed pin misses a change of range that a search makes, and a second edge
       100 ns after the first meets a swallowed or late pulse (181.7 ns and 50.2 mV at the slow corner with the
       old sizes). Its release comes after the 100 ns mark and must move out by under 0.1 mV.
     - serious
     - The one-shot takes the bias block's own range input, is retriggered by every edge, lasts about 150 ns
       after the last one and is released gradually with matched levels.
     - range_change with a second edge 100 ns after the first, both orders, every corner
   * - DR31
     - The slow pass of a two-range search cannot select the slow range, because the top level forces the fast
       range while trim is 1 and the logic has no range output.
     - moderate
     - The logic will drive the range select itself and take speed as an input.
     - not built yet (the logic's range select)
   * - DR32
     - With the slow step matched, half an LSB in the slow range takes about 5.2 us to decide at the slow
       corner, against a window of 2.6 us.
     - moderate
     - A window for each range, the slow one measured before it is kept, and CI's time estimated first.
     - not built yet (the logic's slow window)
   * - DR33
     - A slow-range budget of 120 uA cannot close: the stronger lines cost only 44.5 uA in the slow range, which
       leaves about 131 uA, with 19.1 uA of reference steered into vdd.
     - moderate
     - The slow range's own row is 135 uA, and the steered reference is the next current to recover.
     - supply_current_slow at typical
   * - DR34
     - A span centred at 8.7 mV raises the slow corner's half LSB from 0.282 to 0.298 mV, so the worst sample
       would miss the 0.5 mV stretch row by more, and the mismatch runs left out codes 0 and 31.
     - minor
     - The span is centred near 8.5 mV (8 mV plus 4.5 sigma), and every mismatch run takes codes 0 and 31.
     - dac_span on every sample; offset_after_trim_stretch

Fifth review: the drawn leaves
------------------------------

Once every leaf was drawn, its extraction was compared with its schematic in short runs of the range, dac and
step benches, and the extracted netlists were read for finger widths and for the couplings between the bias
block's nets. Probe netlists with chosen couplings moved to ground located each fault before the drawing was
changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR35
     - LVS compares only the total width of parallel fingers. MN1, MN2 and MNT drawn as 2 um fingers instead
       of one 8 um finger raised nbias by 23 mV, the DAC's span from 8.6 to 9.9 mV, and the range change to
       320 ns on the schematic with those finger counts.
     - serious
     - Every leaf is drawn with its schematic's finger widths and counts, and an own check compares them.
     - layout/check_fingers.py in make rules, on every leaf
   * - DR36
     - The one-shot's drive nets coupled 5.0 fF onto vbp_tail and 7 fF more onto the other lines, so the
       output stepped by 0.12 mV when the drive ended, 257 ns after a range change at typ.
     - serious
     - The one-shot's nets and the lines drop to opposite channels of their rows, their lanes stay 6 um apart,
       and the one-shot's drivers sit at the far end of their row (0.6 fF or less onto each line).
     - range_change at typ
   * - DR37
     - At the fast corner the copies' inner nodes couple to the reference nodes, and the wiring stretches the
       one-shot by about 40%, so the output dips 0.12 mV when hold releases the copies, 400 to 480 ns after the
       edge.
     - serious
     - Not fixed yet. The inner nodes need a group of their own in the drawing, and the one-shot's MIMs can
       give back the wiring's capacitance.
     - range_change and range_change_low_supply at fast, open in signoff/pending
   * - DR38
     - The DAC's foldl and foldr carry 20.5 and 21.0 fF of wiring against the 4 fF that the schematic
       estimated, which loads the folding nodes of both loops.
     - moderate
     - foldl's line runs below the unit array and foldr's above it, which took 6 fF off each and most of the
       coupling between them. Both margins were taken again with every leaf drawn.
     - phase_margin and booster_margin at every corner

   * - DR39
     - The ADC's switch closed on 2 pF during the search slows the open-loop output: at 0.25 V in (slow)
       over 1.0 mV remains.
     - serious
     - Datasheet: switch open from start to done.
     - no bench; offset_after_trim runs it open
