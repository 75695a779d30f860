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
     - offset_after_trim (trim bench, 3 corners, 10 samples each); the logic bench, not built yet
   * - DR2
     - After a decision with an LSB of overdrive the output sits at a rail, and open loop it relaxes with a
       time constant of 2.4 to 2.9 us. In a 2 us bit a small residual never crosses the threshold and is read
       with the old sign.
     - serious
     - Each bit closes the loop for two clocks first, so the output restarts next to the threshold, and then
       opens it for a window sized from the slow corner's open-loop time constant.
     - offset_after_trim at the slow corner; the logic bench, not built yet
   * - DR3
     - 31 units of 0.25 mV span 7.75 mV at 27 C and about 6.5 mV at -20 C, because the input-referred step
       follows gm/ID. A sample outside that ends at code 0 or 31.
     - serious
     - The unit current is set for at least 8 mV at -20 C, and the larger LSB at 105 C is carried in the
       residual budget.
     - dac_span (trim bench, nominal run at every corner)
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
     - cpu_s in each trim run and the CI log; the planted faults, not built yet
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
