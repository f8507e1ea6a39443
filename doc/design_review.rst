Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation, so the figures in the
failing cases are estimates. A second review of the plan added DR-11 to DR-14. Each row gives the failing case, its
severity, the fix, and the test or run that covers it. "Present" means the covering test or run is in the repository
and runs in CI; "to come" means it is not built yet and its row or part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At the fast R and C corner at N = 10, and at 5 + 62/63 with the pump code at N - 3, peaking reaches 1.6 dB.
     - high
     - C1 is 40 pF (zero at 0.28 MHz). The pump code is round(N + F/M) - 3, as the loop bench applies it.
     - Rows bandwidth_n5, bandwidth_n10, peaking_n5, peaking_n10 from the model (to come); C test of the pump code
       at both ends of N (to come); C1 of 40 pF in the filter cell (present).
   * - DR-2
     - At the fast corner a 500 MHz target reads too fast in every trial, so band 0 is chosen uncounted and
       ``cal_fail`` is set on a reachable bin.
     - high
     - A nearest-band trial, then an end check at the window edge on the target's side; ``cal_fail`` only when the
       end band can't reach.
     - Logic bench cases at the fast corner's band edges and with an unreachable band 0 (to come).
   * - DR-3
     - The integer and fractional runs in one deck would take 20 to 50 minutes a corner.
     - high
     - ``fracloop`` is its own bench; runs are 2 us at 50 steps a cycle; the two-run form stays ready under the same
       figure names.
     - ``loop`` and ``fracloop`` log their transient CPU time at each corner (present). In a whole sign-off run on
       eight cores the transient took 16.4 to 18.0 CPU minutes a corner and 20.2 for ``fracloop``.
   * - DR-4
     - At ff, -40 C and 1.71 V the ring runs 1.43 times typical, so a 360 MHz floor misses 500 MHz.
     - medium
     - The band floor at typical is 330 MHz; the range rows run at 1.71 and 1.89 V at every corner.
     - Rows range_low, range_high and band_overlap from the ``tuning`` bench (present).
   * - DR-5
     - The search residual and the resistor's temperature drift push vctrl out of the window after 24 to 53 K of
       warming.
     - medium
     - Nearest-band trial; a ring current whose temperature slope cancels the resistor's; 0.1 V of window left after
       a full temperature sweep.
     - Drift of each band printed by the tuning bench and a logic bench case that ramps temperature in lock (to come).
   * - DR-6
     - Band search runs the ring at 1.19 to 1.23 GHz, above the 1100 MHz the divider is benched for.
     - medium
     - The divider is designed to 1400 MHz; the row search_margin compares the divider's fmax with the highest trial.
     - Row divider_fmax from the ``divider`` bench (present); row search_margin from the model (to come).
   * - DR-7
     - An accumulator clocked by ``div`` misses timing at 246 MHz, and a multi-bit modulus can load 0 or 15.
     - medium
     - The accumulator runs on the falling edge of ``ref_clk``; the counter takes static ``n[3:0]`` and the one bit
       ``ovf``.
     - Row lock_fractional on transistors with the accumulator in d_cosim (present); rows slack_setup and slack_hold
       (to come).
   * - DR-8
     - One configuration of kind models never runs DRC, LVS or an extracted simulation of the drawn prescaler.
     - medium
     - ``signoff/prescaler.toml`` of kind analog, and the prescaler's layout key in ``signoff/quefrac.toml``.
     - ``signoff run`` on that configuration (to come).
   * - DR-9
     - About 100 flip-flops on running clocks take 0.55 to 0.6 mW against the 0.5 mW logic row.
     - low
     - The applied word stays in the ``le`` domain; search and timer registers are clock-gated once locked.
     - Row logic_power (to come).
   * - DR-10
     - 28 pF of cap_mim_m3_1 needs about 15,700 um2, 12% over its area line.
     - low
     - The area budget follows the array, about 22,000 um2 for 40 pF.
     - Area of C1 in the datasheet (to come).
   * - DR-11
     - Band search divides by N alone, so at 6 + 2/3 the chosen band is centred on 600 MHz and the loop needs
       0.33 V of the 0.355 V half window; at 5 + 62/63 no lock in the window is possible.
     - high
     - The accumulator runs during every search trial, so a count of 64 means N + F/M.
     - Logic bench cold starts at 6 + 2/3 and 5 + 62/63 that check the final vctrl (to come).
   * - DR-12
     - Half a band step, one count (15.6 MHz at N = 10) and 3% drift do not fit the half window less 0.1 V. The ring
       as built confirms it: the step from band 28 to 29 at tt is 86 to 95 MHz, so about 90 MHz is needed where
       0.255 V at 261 MHz/V (slow, 1.71 V) gives 67 MHz.
     - medium
     - Bands sized so that half a step, the count error and drift fit the half window less 0.1 V.
     - A margin row from the tuning bench and the model (to come).
   * - DR-13
     - Kvco collapses at one edge of the control window, so bandwidth leaves 2 to 5 MHz away from vmid. In the ring
       as built it does not collapse (the follower and degenerated V-I stage conduct from 0.5 V), but it falls 1.4 to
       1.7 times from 0.5 V to 1.3 V at every corner (377 to 258 MHz/V at tt in the band holding 1 GHz).
     - medium
     - A voltage-to-current stage that conducts over the whole window (present); bandwidth and peaking from the local
       Kvco over the window in each serving band.
     - Local Kvco at five points of the window printed by the tuning bench (present); model bench over the window
       (to come).
   * - DR-14
     - The end check needs vctrl at a window edge, but the pump can only preset vmid, so a reachable 500 MHz bin
       reads too fast and sets ``cal_fail``.
     - medium
     - Edge preset voltages in bias and a preset select from the logic to the pump.
     - Pump bench at all three preset levels and the model's select (to come).
