# Logic through the stock flow

`flow/run.py` takes the logic (`rtl/`, top `quefrac_logic`) through the stock OpenROAD flow scripts on sky130hd:
Yosys synthesis through `read_slang`, floorplan, placement, clock trees, global and detailed routing, fill and the
flow's final report. It calls `$FLOW_HOME/Makefile` with `flow/config.mk` and `flow/quefrac_logic.sdc`, and the
flow works in `build/flow/orfs`. We then sign off the routed database ourselves, in OpenROAD sessions that each
load one Liberty file (`flow/sta.tcl`), and print the bench's figures. The bench is `flow` in
`signoff/quefrac.toml`; `make flow` runs the script alone, and `make flow-plot` draws the picture below from the last
run and `make layout`.

![routed logic beside the drawn prescaler](../plots/flow_layout.png)

The routed logic (173.9 x 174.1 um die) beside the drawn prescaler (44.6 x 45.9 um), at one scale.

## Flow settings

| variable | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNERS | slow fast | the flow repairs both corners in one session |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60 | the kit has no Liberty at the slow corner's 1.71 V and 125 C; of its two files at 1.60 V this is the slower for this logic (cell delays 2 to 12% higher), so a miss there is repaired, not only reported |
| SLOW_HOT_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | the other slow file, timed by `flow/run.py` only; not a flow variable |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | 0.06 V above the fast corner's 1.89 V, at its -40 C |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| ADDER_MAP_FILE | empty | the kit's full and half adders put the count of `wide` on a ripple chain, 2.4 ns slower at slow when that count still fed the search clock gate's enable |
| DIE_AREA, CORE_AREA | 173.88 x 174.08 um, core 162.84 x 163.2 um | six met4 stripe pitches wide, so the outer stripes lie 13.57 um inside the core edge; 34% of the core holds cells |
| PLACE_DENSITY | 0.60 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1 | abutting OAI cells left met1 shorts at their inputs |
| CTS_ARGS | clusters of up to 40 sinks in 300 um, sink buffer cap derate 0.5, no dummy loads, no insertion delay buffers, no default rule on the roots, clkbuf_2 and clkbuf_4 | power in lock, and a short at the search clock's AND gate under the root rule |
| OR_SEED | 7 | the router's seed |
| NUM_CORES | 2 | |

The flow is run whole every time; `--skip-flow` signs off the last run again while working on the script.

## Constraints

| clock or port | constraint |
|---|---|
| ref_clk | 10 ns |
| div | 3.5 ns, the band search at 1400 MHz with D = 5 |
| sclk | 50 ns |
| le | 50 ns, rising at 25 ns: the word is applied half an sclk period from any rising sclk, so the shift register to the word and le's toggle to the bit count each get 25 ns |
| clock groups | asynchronous: ref_clk, div, and sclk with le. Every path between them goes through a synchroniser or is held data read after a synchronised flag (the word, the edge count) |
| search and watch clock gates | each enable latch borrows 3 ns at most, since the AND takes ref_clk from an earlier branch than the latch; no path from div through the search gate's D |
| derate | 0.95 early and 1.05 late, on cells and nets, clock and data |
| inputs | driven by sky130_fd_sc_hd__buf_4; sdata 0 to 5 ns after falling sclk; rst_n 0 to 2 ns after rising ref_clk; wide, vc_low and vc_high at most 10 ns to their synchronisers, no hold |
| outputs | 10 fF each; preset, psel, band, lock, cal_fail and vc_edge 2 ns of setup outside on rising ref_clk (0 for hold); ovf still 2.5 ns either side of rising ref_clk, where the counter loads; n, cp, del and word_err 10 ns on le |

The reset is timed against ref_clk only. At its release sclk and le are idle and the edge counter's gate is low, so
the registers of the other clocks only load their reset values again.

OpenSTA passes an arrival launched by div through the open enable latch, in spite of the clock groups, and gives the
latch all the borrow it may take: the flow's own last report showed -0.99 ns at the AND's gating check, while the
enable itself arrived 6.7 ns after the reference edge at slow. The false path through the latch's D removes only
that, and the count is held data there as at every other register of the reference domain.

## Sign-off of the routed design

| step | how |
|---|---|
| timing | `6_final.odb`, the committed SDC, extraction by OpenRCX with the kit's rules, clocks propagated; one session for each Liberty file: ss_n40C_1v60 and ss_100C_1v60 with max RC, ff_n40C_1v95 with min RC. `check_setup` must print nothing. The output says in one line that the kit has no Liberty at 1.71 V and 125 C |
| setup_slack_ns, hold_slack_ns | `report_worst_slack`, the worst of the three files; the slow corner's line gives the worse of its two |
| latch_borrow_left_ns | the enable latches of the search and watch clock gates: the SDC's max borrow (3 ns) less the largest borrow of the latest rising and falling paths to their D, from `report_checks -format full`; the least of the three files. OpenSTA gives a latch that borrows within its limit zero slack, so this is its margin |
| derate_pct | the worst register path's data segment, from the launching Q to the endpoint, with the SDC's derate and again after `unset_timing_derate`, late and early; the smaller of the two factors |
| route_violations | the detailed router's count after its last iteration (its log and its report must agree), plus the nets that `check_antennas` flags in the final database |
| power_mw | the routed netlist `6_final.v` in Icarus with the kit's functional cell models (0.1 ns from clock to output in the registers, none in the gates, so the zero-delay clock tree can't race the data) and `flow/lock_tb.sv`; a trace of 5 us in lock read by `read_vcd` at typical (tt_025C_1v80, nominal RC), div redefined at 10 ns and the idle serial clocks removed. Every pin must get its activity from the trace, except the antenna diodes', which the simulated netlist leaves out. The larger of two words is printed |
| area_um2, cells | standard cells (LEF class CORE), without taps and fill |

The testbench resets the logic, writes the word at 20 MHz and runs a plant whose ring follows a straight band curve
(500 MHz + 12.5 MHz a band at vmid, 100 MHz less or more at vlo or vhi) while `preset` is high. A microsecond after
`preset` falls the ring is on (N + F/M) x 100 MHz and div's edges follow from the divider's n + ovf, starting 0.3 ns
after a reference edge, as the loop holds them in lock; `wide` is raised for a cycle when the nearest div edge is over
3 ns from the reference edge. The trace starts 1 us after `lock` rises, and the run fails if it is lost. The two
words are 1 GHz in integer mode and 5 + 1/3 (533.33 MHz), where the accumulator runs.

Tests of the readers, on short report texts in `tests/cases/flow_*`, are `tests/test_flow_reports.py`.

## Results

From the extracted routed layout: `python3 flow/run.py` at commit 0ba0d15, 4 min 19 s wall and 6.7 CPU minutes on
2 cores, meeting the rows slack_setup, slack_hold, route_violations, derate and logic_power. The logic then has the
window-edge flag and its two synchronisers, the wide history on the watch clock, and nearest-band counts of 256.

| figure | ss_n40C_1v60, max RC | ss_100C_1v60, max RC | ff_n40C_1v95, min RC | limit |
|---|---|---|---|---|
| setup slack | 0.000 ns, where the search gate's enable latch borrows | 0.000 ns, as at ss_n40C_1v60 | 1.926 ns | 0 ns |
| setup slack, every other check | 0.782 ns | 0.871 ns | 1.926 ns | |
| setup slack, `div` domain | 0.815 ns | 0.969 ns | 2.733 ns | |
| enable latch borrow left, of 3 ns | 0.976 ns | 1.690 ns | 3.000 ns (no borrow) | |
| hold slack | 0.508 ns | 0.496 ns | 0.155 ns | 0 ns |
| derate, early and late | 5.00% | 5.00% | 5.00% | 5% |

| figure | value | limit |
|---|---|---|
| route violations | 0: none after detailed routing, no antenna violations | 0 |
| power in lock, typical | 0.426 mW at 5 + 1/3, 0.383 mW at 1 GHz | 0.5 mW (budget 0.35 mW) |
| standard cells | 1138 cells, 10574 um2 | |
| lock of the routed netlist in Icarus | 15.00 us (1 GHz) and 17.62 us (5 + 1/3) from reset | |

| power in lock (report_power groups) | 5 + 1/3 | 1 GHz |
|---|---|---|
| sequential | 0.281 mW | 0.271 mW |
| clock tree | 0.065 mW | 0.065 mW |
| combinational | 0.079 mW | 0.046 mW |

The registers decide the power row. The kit's Liberty gives a dfrtp_1 about 41 fJ at its clock pin each cycle at
typical (16.2 fJ rising, 24.8 fJ falling), so each register still clocked in lock costs about 4.3 uW. The sequencer's
lock count (3 bits) and its quiet count (7 bits) only serve DETECT, so they run on the search clock, which stops in
lock. The lock detector's 16-cycle history of `wide`, its registered count and the window-edge count run on the watch
clock, which runs only while one of them would change: the history is all zeros in lock. With the window-edge flag,
its synchronisers and the watch clock together, the power in lock fell from 0.494 mW (cc5283f, the history on
ref_clk, no window-edge flag) to 0.421 mW (425f7e5); the two changes were not run apart. The timing also gained: the
count of `wide` no longer reaches the search gate's enable, whose borrow left at ss_n40C_1v60 went from 0.453 to
1.112 ns (flow run at 425f7e5, before the nearest-band counts of 256 widened the window count, which left 0.976 ns
here).

An earlier try put the history and the window-edge count on the search clock, opened in lock by the same work
term: at ss_n40C_1v60 the enable latch then needed 1.384 ns beyond its 3 ns (the history launched from the gated
clock's later edge and its count in the state logic), with -0.040 ns at psel (flow run at 588d7e0 with that
change, not committed).

## Failures met

| attempt | change | result | cause |
|---|---|---|---|
| 1 | stock flow settings, core by 40% utilisation | a short between the search clock and VSS on met1 that 21 stubborn router iterations left (run stopped) | the tree's default rule on its root net at the AND gate |
| 2 | tree without the rule | routed; -0.83 ns at the gating check at slow, -0.99 ns in the flow's report | the div arrival through the enable latch, above |
| 3 | adders left to ABC; the router's own pin access skipped, as global routing had done it (100 s less) | still -0.99 ns; a met3 spacing fault from band[4] to VSS at the die edge kept the router 5.5 min | a power stripe about 1 um inside the core edge |
| 4 | borrow limit and false path through the latch; core fixed at six stripe pitches | timing met, routed clean, flow 5.4 min | |
| 5 | the power attempts below | at the last, 9 met1 shorts the router never cleared (run stopped) | as in 6 |
| 6 | pin access kept in the router, since cells that repair adds after global routing's pin access would have none | the same 9 shorts, at an o21ai_1 abutting an o31ai_2 | both cells' inputs reached on met1 at the shared edge |
| 7 | a site of padding | routed clean, flow 5.6 min | |

Logic power, scratch runs of `flow/run.py` with the settings named (the stock tree of clkbuf_16 gave 0.776 mW at
1 GHz, from the same power session run by hand on the database of attempt 4 above):

| attempt | change | power in lock, 5 + 1/3 and 1 GHz | cause |
|---|---|---|---|
| 1 | trees of clkbuf_2, 4 and 8 | 0.665 and 0.627 mW | the tree took clkbuf_8 throughout, 17 uW a leaf buffer |
| 2 | clkbuf_2 and 4 in clusters of 40, no dummy loads or delay buffers, with the padding above (kept; clkbuf_2 and 4 alone gave 0.585 and 0.547 mW) | 0.511 and 0.473 mW | the registers' 0.35 mW |
| 3 | core five pitches by 55 rows, half full | 0.513 and 0.474 mW | wires are a small part; dropped |
| 4 | RTL: the lock count and the quiet count on the search clock (10 registers stopped in lock) | 0.469 and 0.429 mW | met; kept |

Both slow files, scratch runs of `flow/run.py` with the timing scripts of cc5283f and the RTL and SLOW_LIB_FILES
named (the other slow file timed alongside). Slack is the `div` domain's, then every check but the latch's:

| attempt | edge counter, repaired at | ss_n40C_1v60 | ss_100C_1v60 | borrow left at ss_n40C_1v60 | power in lock, 5 + 1/3 | cells, area |
|---|---|---|---|---|---|---|
| 1 | one 9-bit increment, ss_100C_1v60 (as at d59abd7) | -0.241 ns (arrival 4.015, required 3.774), -0.241 ns | 0.329 ns, 0.329 ns | 0.806 ns | 0.4795 mW | 1066, 9834 um2 |
| 2 | low five bits and a carry registered one edge ahead for the high four, ss_100C_1v60 | 0.769 ns, 0.583 ns | 1.035 ns, 0.704 ns | 0.517 ns | 0.4875 mW | 1035, 9567 um2 |
| 3 | as 2, ss_n40C_1v60 (kept) | 0.915 ns, 0.619 ns | 1.092 ns, 0.746 ns | 0.453 ns | 0.4941 mW | 1066, 9977 um2 |

The carry costs one register in lock (4.3 uW) and the split increment a little more; the repair at ss_n40C_1v60
cost 31 cells and 6.6 uW against attempt 2, where every check already met there. Repair leaves a latch that borrows
within its limit alone (its slack is zero), so the borrow left moves with placement: one run each, no spread
measured.
