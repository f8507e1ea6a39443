Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation, so the figures in the
failing cases are estimates. A second review of the plan added DR-11 to DR-14. The review of the first loop added DR-15 to DR-21, and the
review of the changed plan DR-22 to DR-26, and the review of the first ring's CI run DR-27 to DR-42 (those this
round covers are listed). Each row gives the failing case, its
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
     - Rows bandwidth_n5, bandwidth_n10, peaking_n5, peaking_n10 from the ``model`` bench, which also logs 5 + 31/63
       and 5 + 32/63 (present, unmet through the ring's Kvco, see DR-15); C test of the pump code at both ends of N
       (to come); C1 of 40 pF in the filter cell (present).
   * - DR-2
     - At the fast corner a 500 MHz target reads too fast in every trial, so band 0 is chosen uncounted and
       ``cal_fail`` is set on a reachable bin.
     - high
     - A nearest-band trial, then an end check at the window edge on the target's side; ``cal_fail`` only when the
       end band can't reach.
     - Logic bench cases at 500 MHz with the fast corner's band edges, with band 0 above the target but reachable
       at the low edge, and with an unreachable band 0, which sets ``cal_fail`` once (present).
   * - DR-3
     - The integer and fractional runs in one deck would take 20 to 50 minutes a corner.
     - high
     - ``fracloop`` is its own bench. Once the whole transistor loop took 37 to 42 CPU minutes a corner, both
       benches turned to the specification's two runs under the same figure names: a settling run with the ring and
       divider fitted at the corner, and ten reference cycles on transistors started in lock.
     - ``loop`` and ``fracloop`` log each run's CPU time at each corner (present): 13 to 17 CPU minutes a bench
       without the preset search, of which 6 to 9 for the settling run (runs ``loop_tt``, ``loop_slow``,
       ``loop_fast``, ``fracloop_tt``).
   * - DR-4
     - At ff, -40 C and 1.71 V the ring runs 1.43 times typical, so a 360 MHz floor misses 500 MHz.
     - medium
     - The band floor at typical is 330 MHz; the range rows run at 1.71 and 1.89 V at every corner.
     - Rows range_low, range_high and band_overlap from the ``tuning`` bench (present); at the crossing corners
       (``make crossings``, nominal devices) range_low holds with 396 MHz worst at ff, 125 C, 1.89 V (present).
   * - DR-5
     - The search residual and the resistor's temperature drift push vctrl out of the window after 24 to 53 K of
       warming.
     - medium
     - Nearest-band trial; a ring current whose temperature slope cancels the resistor's; 0.1 V of window left after
       a full temperature sweep.
     - Drift of each serving band from -40 to 125 C printed by the ``tuning`` bench (present; 1.6 to 9.7%, the plan's
       2% unmet at slow and fast) and a logic bench case that ramps temperature in lock on the tt table (present).
   * - DR-6
     - Band search runs the ring at 1.19 to 1.23 GHz, above the 1100 MHz the divider is benched for.
     - medium
     - The divider is designed to 1400 MHz; the row search_margin compares the divider's fmax with the highest trial.
     - Row divider_fmax from the ``divider`` bench (present); row search_margin from the ``model`` bench with the
       divider chain measured at the corner (present); a logic bench case whose divider counts only to 1100 MHz
       (present); fault ``prescaler_mc_swapped_search``, the mc slip failing search_margin (dropped: the same patch
       is caught by the divider bench's fault ``prescaler_mc_swapped`` in its first fixed run).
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
     - Logic bench cold starts at 6 + 2/3 and 5 + 62/63 that check the final vctrl (present).
   * - DR-12
     - Half a band step, one count (15.6 MHz at N = 10) and 3% drift do not fit the half window less 0.1 V. The ring
       as built confirms it: the step from band 28 to 29 at tt is 86 to 95 MHz, so about 90 MHz is needed where
       0.255 V at 261 MHz/V (slow, 1.71 V) gives 67 MHz.
     - medium
     - Bands sized so that half a step, the count error and drift fit the half window less 0.1 V.
     - The project's row band_margin from the ``tuning`` bench (present, unmet at five of seven corner and supply
       points, pending).
   * - DR-13
     - Kvco collapses at one edge of the control window, so bandwidth leaves 2 to 5 MHz away from vmid. In the ring
       as built it does not collapse (the follower and degenerated V-I stage conduct from 0.5 V), but it falls 1.4 to
       1.7 times from 0.5 V to 1.3 V at every corner (377 to 258 MHz/V at tt in the band holding 1 GHz).
     - medium
     - A voltage-to-current stage that conducts over the whole window (present); bandwidth and peaking from the local
       Kvco over the window in each serving band.
     - Local Kvco over the window printed by the ``tuning`` bench (present); the ``model`` bench takes bandwidth and
       peaking at the worst local Kvco in each serving band (present).
   * - DR-14
     - The end check needs vctrl at a window edge, but the pump can only preset vmid, so a reachable 500 MHz bin
       reads too fast and sets ``cal_fail``.
     - medium
     - Edge preset voltages in bias and a preset select from the logic to the pump.
     - ``pump`` bench offset and settling at all three levels (present); the model's ``psel`` and the logic bench's
       end-check cases (present).
   * - DR-15
     - The as-built Kvco (302 MHz/V at tt, 211 to 477 over the corners and the window) with Iu = 5 uA puts the
       closed-loop bandwidth at 4.6 MHz at tt and about 7 MHz at the fast corner's window bottom.
     - high
     - Iu = 3.3 uA (present). A V-I stage linear over the window: not achieved, the six-bit ring's local Kvco falls
       2 to 3 times across the window because the ring runs near its natural speed at the top (four attempts in
       ``doc/notes/vco.md``).
     - Rows bandwidth_n5, bandwidth_n10, peaking_n5, peaking_n10 from the ``model`` bench at the worst local Kvco
       over the window in each serving band (present, unmet, pending); ``kvco_min_mhz_per_v`` and
       ``kvco_max_mhz_per_v`` from the ``tuning`` bench (present).
   * - DR-16
     - vmid through a transmission gate and an 80 kOhm divider settles C1 in 16 to 21 us, or not at all when cold.
     - high
     - A buffered rail-to-rail preset driver in the pump sets vc1 and vctrl to vlo, vmid or vhi by ``psel``, with a
       gate across R1 while ``preset`` is high.
     - ``preset_lo_us``, ``preset_mid_us``, ``preset_hi_us`` from the ``pump`` bench at every corner with 20 samples
       (present); the ``model`` bench measures the settling itself and the cold starts use it (present).
   * - DR-17
     - 3 fF a ring node and 1 fF a group are not credible wire loads; with 15 fF the top band at slow, 1.71 V falls
       under 1000 MHz.
     - high
     - 15 fF on each ring node and 3 fF on each capacitor group, band set resized.
     - Rows range_low, range_high and band_overlap from the ``tuning`` bench (present).
   * - DR-18
     - Odd moduli divide by D + 1 from 580 to 620 MHz at tt, because ``mc`` is caught in two prescaler states.
     - high
     - ``mc`` acts in exactly one prescaler cycle: see ``doc/notes/prescaler.md`` for the cause found in simulation
       and the fix.
     - The ``divider`` bench's alternating-moduli sweep every 25 MHz from 450 to 1400 MHz, rows divider_fmax and
       divider_fmin (present).
   * - DR-19
     - The replica amplifier and dump follower use lvt PMOS pairs with no headroom at vdd - 0.5 V at -40 C.
     - high
     - Complementary input pairs in both.
     - Row pump_offset at vctrl 0.5 V, vdd/2 and vdd - 0.5 V into the filter cell with 20 samples (present); the
       development pump bench's up and down match at -40 and 125 C (present).
       The crossing corners' pump runs, nominal devices only: 12.2 to 32.1 ps (present); mismatch samples at the
       crossings (to come).
   * - DR-20
     - The lock decision never checks the divide ratio or drift, and averages a decaying tail.
     - medium
     - Output edges counted against the reference cycles times N + F/M, drift bounded by a fitted slope, static
       phase error only once the tail has decayed.
     - Measurement tests with a loop locked at the wrong ratio, a drifting fractional loop and a decaying offset
       (present); rows lock, lock_fractional and static_phase_error (present).
   * - DR-21
     - A gap between two bands that straddles 500 MHz passes every range row.
     - medium
     - Every adjacent pair whose facing edges touch 500 to 1000 MHz counts.
     - Row band_overlap through ``quefrac/bands.py``, with tests on made-up band tables (present).
   * - DR-22
     - With Iu = 3.3 uA the slow corner's R1 C1 tail after a 1 ns step is still 7 ps at 2 us.
     - high
     - A 0.3 ns phase step; the settling run lasts twice the model's tail past 2.5 ps plus the 0.5 us window (the
       transistor loop at slow outlasted the model's 1.94 us tail in a 2.5 us run and failed its settling check).
     - Rows lock, static_phase_error and model_agreement at every corner (present).
   * - DR-23
     - The prescaler's configuration would print none of its locked figures.
     - medium
     - Bench ``divide`` on the extracted prescaler alone.
     - ``signoff run`` on ``signoff/prescaler.toml`` (to come).
   * - DR-24
     - A divider sweep as planned costs about 27 CPU minutes a corner.
     - medium
     - Fixed moduli at five frequencies, then one run stepping every 25 MHz with alternating moduli.
     - The ``divider`` bench's logged CPU time (present).
   * - DR-25
     - The end check counts before the preset driver has settled, so a reachable 500 MHz bin gets ``cal_fail``.
     - medium
     - A 1 us wait after a ``psel`` change before the count.
     - Logic bench cases at 500 MHz with the fast corner's band edges and with band 0 above the target (present).
   * - DR-26
     - A fixed-delay ``mc`` path must cross some retiming edge between 200 and 1400 MHz.
     - medium
     - ``mc`` meets setup and hold at the edge that ends the A = 1 state it extends.
     - The ``divider`` bench's logged ``mc`` margins at 200, 450, 1100 and 1400 MHz and its sweep (present).
   * - DR-27
     - The first ring's mains, not its current, set the delay at the top of the window: local Kvco 64 to 494 MHz/V,
       bandwidth 0.36 to 5.46 MHz, band margin down to -560 mV.
     - high
     - The second ring: three stages on one current-fed rail, so the feed current sets the delay to the top of the
       window; a linear native V-I for tuning.
     - The tuning bench's Kvco range and the rows bandwidth_n5, bandwidth_n10, peaking_n5, peaking_n10 and
       band_margin (present; met at tt and fast, bandwidth and band margin at slow, 1.71 V in ``signoff/pending``).
   * - DR-28
     - One small foot diode (XMB1) set 76 to 85% of the ring's phase noise and 20 to 23 ps of jitter.
     - high
     - The fixed path's diode P0 is 16 um2 (XMB1 1.5 um2) behind an 8 kHz filter; the tuning diode is 144 um2.
     - Row jitter from the ``noise`` bench, with each device's share logged (present; 3.9 to 5.8 ps).
   * - DR-29
     - ``model_error_pct`` compared the model with the settling run, whose ring and divider are fitted to the model's
       own curves, so it tested only the pump and filter model and the ring's gate estimate.
     - high
     - The model against the difference of two 300 ns transistor runs from one start, with and without the 0.3 ns
       step (DR-38); the loop gain fitted to that difference is logged beside the model's bandwidth.
     - Row model_agreement from the ``loop`` bench (present): 8.3, 7.6 and 9.0% at tt, slow and fast in runs
       loop-tt, loop-slow, loop-fast of d43c2cb (schematic, nominal devices), fitted loop gain 1.03 to 1.07.
   * - DR-30
     - Ring runs were kept in ``build/ring`` and read back by later benches and fault copies.
     - medium
     - No bench keeps or reads another run's results; every run and fault copy simulates its own decks.
     - Reading the tree: ``benches/`` writes only into its own run folder (present).
   * - DR-31
     - Figures that depend on matching were taken at nominal devices: pump offset 41.5 to 66 ps at the worst of 20,
       Vref 1.12 to 1.48 V over 16 bias draws, the spur bench with no sample and an ideal supply.
     - medium
     - Pump: lvt nmos steering switches W 2 L 0.3, a replica of eight units a side and a larger follower. Bias:
       the amplifier on the emitter nodes, an lvt pair of 320 um2 a side, grouped devices with ``mult`` (the kit
       draws one unit's mismatch for ``m`` alone). Spur bench at the pump's worst sample with the ring's supply
       pushing times 1 mV of 100 MHz added; the model bench logs the bandwidth at the extreme Icp of the bias draws.
     - Rows pump_offset (pump bench, 20 samples), vref_spread and bias_startup (``bias`` bench, 16 samples),
       ref_spur (``spur`` bench) (present). The plan's 40 ps for the pump is not met (57.2, 58.2 and 63.4 ps at
       tt, slow and fast, seed 9, runs g2_* of dffab33) and stands in ``signoff/pending``; the replica's units, the
       pmos steering pair and the PFD share the rest. Vref within 1.35% of the nominal copy at every corner. The bias's
       output mirrors still spread Icp 0.90 to 1.08 over the 16 draws.
   * - DR-32
     - The routed logic at ss_n40C_1v60 (max RC, 5% derate) had -0.091 ns of setup slack on the edge counter's
       9-bit increment in the ``div`` domain; the flow timed the slow corner at ss_100C_1v60 only (+0.331 ns).
     - high
     - A registered carry between the count's low five bits and its high four; the flow repairs at ss_n40C_1v60
       and times ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95, printing the worse slow file and the enable latches'
       borrow left.
     - Rows slack_setup, slack_hold from the ``flow`` bench (present; ``div`` domain +0.815 ns at ss_n40C_1v60 and
       +0.969 ns at ss_100C_1v60, enable latch borrow left 0.976 ns, flow run at 0ba0d15); the edge counter's own
       Icarus test against a plain count in ``make test``.
   * - DR-33
     - Locked at 1 GHz with the ring slowing 30% over 120 us, vctrl left the window and reached the rail with
       ``lock`` high; lock fell only with 3.17 ns of phase error.
     - medium
     - The vctrl monitor (``cells/vcmon.spice``) and ``vc_edge`` in the logic (DR-41).
     - Logic bench case drift_vc_edge: ``vc_edge`` before the phase error reaches 1 ns, then the bring-up code's new
       search locks (present).
   * - DR-34
     - The logic bench passed with the count-based loss of lock disabled, with ``quiet == 64`` dropped, with lock
       accepted within 6 counts, and with an accumulator modulus of M - 1 (600.0 MHz against 598.41).
     - medium
     - Cases that assert the ring's rate within 0.05%, step the ring 4% with ``wide`` low, toggle ``wide`` during
       detection and hold the ring 2 to 3 counts off.
     - Logic bench cases ring_step_wide_low, wide_toggle_detect, ring_counts_off and the rate check of every locked
       case; each slip applied to a scratch copy and caught (present; table in ``doc/notes/logic.md``).
   * - DR-35
     - Two ``le`` pulses 50 ns apart after a valid word left ``word_err`` high on an applied word, and the bring-up
       code returned ``QF_WORD_ERR``.
     - medium
     - An ``le`` with no bits since the last changes nothing, the ``le`` toggle included, whose second flip would
       have refused the next word.
     - Logic bench case double_le, through the bring-up code on a board that pulses ``le`` twice (present).
   * - DR-36
     - The buffer bench drove the output buffer with ideal 50% pulses, where the datasheet says the ring's phases.
     - low
     - The ring, its output stage and the bias drive the buffer at 1 GHz, all under mismatch. Under mismatch the
       ring's level shifter set the spread (contended pull-downs and slow pull-ups), so it now has lvt pull-downs,
       weak keepers and a pull-up path closed by a latch; the buffer's pair flips on the falling phase.
     - Row duty (``buffer`` bench, 20 samples, present): 48.83 to 51.29% over the corners in runs d3_* (schematic,
       outbuf notes); the CI runs of a6c1108 and 8521712 missed it (45.91% at tt) before the change.
   * - DR-37
     - A static phase error from ten cycles started at a fitted lock point reads the fit's own frequency error.
     - high
     - The static phase error stays the settling run's; the ten cycles (now the step run's first ten) judge count
       and sign.
     - Row static_phase_error (present). The gap to the whole transistor loop is traced in the loop notes: at tt
       on the cells of 9c4f068 a 2.2 us whole transistor loop gave -24.43 ps against the settling run's -42.15 ps;
       13.4 ps of the 17.7 ps was the settling run's 50 ps step (-28.74 ps at 20 ps, -29.18 at 10 ps), so it
       now steps at 20 ps; a second bias cell for the ring and the ring's input buffered moved the whole loop by
       0.02 ps; div's edge and the start's tail account for at most about 5 ps of the rest (hand decks, schematic,
       nominal).
   * - DR-38
     - One transistor run from a fitted start carries a start transient of 7 to 25% of the step.
     - high
     - Two 300 ns transistor runs from one pre-rolled start, with and without the step; their difference is the
       step response. The step run's first ten cycles replace the separate ten-cycle run.
     - Row model_agreement (present), see DR-29. CPU about 27 minutes a corner with the preset search.
   * - DR-39
     - A 240 to 420 MHz/V window can't hold over the corners: res_high_po, MIM and the supply spread Kvco 1.6 to 2
       times.
     - high
     - Tuning fingers switched with the band groups, so Kvco is about the same in every band; a window of 225 to 450
       MHz/V.
     - The tuning bench's Kvco range (present): 248 to 315 MHz/V at tt, 345 to 419 at fast, 178 to 235 at slow,
       so the item stays in ``signoff/pending``.
   * - DR-40
     - The fixed path's filter resistor could add 4 to 8 ps.
     - medium
     - 1 MOhm and 19.7 pF of MIM (pole 8 kHz), output fingers degenerated to a gm/I of about 4.
     - The ``noise`` bench's share of each device with the line taken by its static sensitivity (present; at tt R_f
       is not among the eight largest devices, the smallest of which gives 2.7%).
   * - DR-41
     - Restarting the search when vctrl reaches the window's edge would send the PHY's clock through the trial
       frequencies for about 12 us.
     - medium
     - The monitor sets ``vc_edge`` only; ``qf_check`` reports it and ``qf_recalibrate`` writes the word again when
       the PHY can stop its clock; every search holds ``fast`` high from its bias wait.
     - Logic bench case drift_vc_edge (lock, preset and band held 2 us after ``vc_edge``); the bypass check of every
       case; C tests of ``qf_check`` and ``qf_recalibrate`` (present).
   * - DR-42
     - CI's CPU time (about 300 CPU minutes) would not fit a machine of 2 cores.
     - high
     - Bands measured over the window only where they serve a row's rate, three control points, no kept runs.
     - The CPU time ``.ci/run`` prints at its end (present).
   * - DR-43
     - At ss, -40 C, 1.71 V ``wide`` is never clocked, so lock is never declared.
     - high
     - Resistor-referenced delay mirror, lvt sense pfet with feedback, flop keeper at L 2.
     - Rows wide_flag, wide_margin, wide_flag_mismatch (present).
