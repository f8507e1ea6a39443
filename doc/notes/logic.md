# Logic

The logic holds the serial register, the accumulator, the start-up sequencer with band search, the lock
detector and the window-edge flag. It lives in four clock domains. The serial word shifts in on `sclk` and is applied on `le`, and it stays
in the `le` domain as static data for the rest of the chip. The sequencer, the search control and the lock
detector run on the rising edge of `ref_clk`, and the accumulator on its falling edge. One edge counter runs on
`div`, and it is the only logic there. `rtl/quefrac_logic.sv` is the top; below it are `serial_word`,
`sequencer`, `edge_counter`, `accumulator`, `clock_gate` and `synchroniser`.

After a valid word the sequencer holds vctrl at vmid for the bias wait, then finds the band by successive
approximation over the six band bits. Each trial counts `div` against the reference with the accumulator running,
so a count of 64 over 64 reference cycles means the ring runs at (N + F/M) x 100 MHz whatever the fraction. The
chosen band and its neighbour on the target's side are then counted over 256 cycles and the closer one is kept.
Each count is within one edge, so the kept band is within one count of 128 of the nearer of the two, as the tuning
bench's band margin assumes; counts of 128 could keep one almost two counts farther. An end band that still reads
on the outside gets one more count with vctrl preset to the window edge, and `cal_fail` is set only if it can't
reach the target there. The pump then takes over, and lock is declared after four good count windows with no wide
phase error.

## Ports

| port | dir | width | domain | description |
|---|---|---|---|---|
| ref_clk | in | 1 | | 100 MHz reference |
| rst_n | in | 1 | | asynchronous reset, low active |
| sclk, sdata, le | in | 1 each | | serial word, MSB first on rising `sclk`, applied on rising `le` |
| div | in | 1 | | divider output, counted on its rising edge |
| wide | in | 1 | synchronised | `wide` flags the reference leading `div` by more than the PFD's delay line (its delay at each corner as the PFD notes give it); `div` leading is flagged only beyond 10 ns less that delay |
| vc_low, vc_high | in | 1 each | synchronised | vctrl below vlo or above vhi, from the vctrl monitor |
| preset | out | 1 | ref_clk | high: the preset driver holds vctrl and C1 at the `psel` level and the pump is steered away |
| fast | out | 1 | ref_clk | high: the ring's fixed-current filter is bypassed, from reset or a new word until acquisition |
| psel | out | 2 | ref_clk | 00 vmid, 01 vlo, 10 vhi |
| band | out | 6 | ref_clk, gated | ring band, 0 slowest |
| n | out | 4 | le | integer part N |
| ovf | out | 1 | ref_clk falling | accumulator overflow, the divider loads n + ovf |
| cp | out | 3 | le | pump code |
| del | out | 2 | le | PFD reset delay |
| lock | out | 1 | ref_clk | in lock |
| cal_fail | out | 1 | ref_clk | the end band can't reach the target, held until a new word |
| word_err | out | 1 | le | the last word was refused, held until a good one |
| vc_edge | out | 1 | ref_clk | in lock, `vc_low` or `vc_high` held 16 cycles; held until the next valid word |

## Serial word

| bits | field | rule | after reset |
|---|---|---|---|
| 22:21 | DEL | 0 to 3 | 1 |
| 20:18 | CP | 0 to 7 | 7 |
| 17:12 | M | 1 to 63 | 1 |
| 11:6 | F | 0 to M - 1 | 0 |
| 5:0 | N | 5 to 10, and F = 0 when N is 10 | 10 |

A word is applied only when exactly 23 bits were shifted since the last `le`. The bit count restarts on the first
`sclk` after each `le`, which the shift domain sees as a change of a toggle from the `le` domain. A refused word
sets `word_err` and leaves the applied word, and so the running loop, untouched. An `le` with no `sclk` since the
last one (or since reset) changes nothing: not the word, not `word_err`, and not the `le` toggle, whose second flip
would let the next word's bits count on from the last one's and refuse it. Each applied word flips a toggle
that `ref_clk` synchronises, and its edge restarts the sequencer from the bias wait. The `n`, `cp` and `del`
outputs change at `le` itself, a few reference cycles before the sequencer raises `preset`. After reset the
sequencer waits in idle, with `preset` high at vmid, until the first good word.

## Sequencer

| step | outputs | action | cycles |
|---|---|---|---|
| idle | preset, fast, vmid | after reset, until a word | |
| bias | preset, fast, vmid, accumulator off | wait for bias, the ring's fixed-current line and the preset driver | 150 |
| search | preset, vmid | six trials, the first on band 32: settle 8, count 64; a count over 64 clears the trial bit | 6 x 77 |
| nearest | preset, vmid | the chosen band counted over 256; then its neighbour on the target's side, unless the chosen band is an end band on the outside; the closer count is kept, a tie keeps the chosen band; going back to the chosen band waits 8 cycles more | 269, 538 or 546 |
| end check | preset, vlo or vhi | only when band 0 reads fast or band 63 reads slow: 100 cycles for the driver, settle 8, count 64 | 177 |
| fail | preset, vmid, `cal_fail` | band 0 still fast at vlo or band 63 still slow at vhi; waits for a new word | |
| acquire | pump on | preset released, the ring filter's bypass open (`fast` low) | 200 |
| detect | pump on | windows of 64 back to back; lock after four in a row within one count and 64 cycles without `wide` | 4 x 69 at best |
| locked | `lock` | any window off by two or more, or 4 `wide` cycles in 16, goes back to bias; `vc_low` or `vc_high` held 16 cycles sets `vc_edge` | |

The cycle counts include the count handshake, about 5 cycles a window. A cold start takes about 16.4 us with a
neighbour trial and no end check, and about 18.2 us with a neighbour trial and the end check, against the 20 us
limit. Both are over the plan's 14.8 us: counts of 128 took 2.56 us less but could keep the farther band (Failures
met). If detect sees 16 windows without lock it goes back to bias, so a loop that never settles searches again
rather than wait for ever. Loss of lock goes through the bias wait too, because the preset driver needs its 1 us
to pull vctrl back to vmid before the first trial counts.

`vc_edge` is status and nothing else. At the window's edge the pump still holds its current and the loop still
tracks, and a search would send the PHY's clock through the trial frequencies for about 16 us, so the logic leaves
the choice to the bring-up code, which writes the word again when the PHY can stop its clock. The flag clears on
that word, or any valid one. A loss of lock does not clear it.

`fast` is high in every state from reset to the end check and low from acquisition on, so the band never changes
while the ring's fixed-current line is filtered: a band change switches output fingers, and their kick on the line
settles through the bypass in tens of nanoseconds, against microseconds through the filter. When the neighbour
trial loses, the band steps back to the chosen one 8 cycles before acquisition for the same reason. The bench
checks in every case that `fast` follows `preset` cycle for cycle and that no band changes with the bypass open,
and its model starts each case from power-up with the line discharged, so a bias wait that did not bypass the
filter would search on a slow ring.

The search compares the count with the window and never with N + F/M. The accumulator runs in every trial, so the
divider averages N + F/M and the ring is on target when `div` runs at exactly the reference rate. A search with the
accumulator stopped would aim at N x 100 MHz (500 MHz for 5 + 62/63), which the fractional cold starts of the bench
catch.

## Counting across domains

The sequencer raises `gate` for exactly the window. `edge_counter` synchronises it onto `div` and counts the edges
seen while it is high, starting from one on the first. Its `ack` echoes the synchronised gate one `div` edge later,
so once `ack` reads low again in the reference domain after `gate` has fallen, the count is still and is read as
held data. Both ends of the window see the same two-edge delay, so the count is within one of the edges in the
window. A `div` that never acknowledged the window counts as zero, and one that stopped inside it is read after 31
cycles. Timing must treat the count, like the applied word, as held data between asynchronous clocks, since each is
read only after a synchronised flag says it is still. The counter saturates at 511. Its low five bits count alone,
and a carry registered one edge ahead (low half at 31) steps the high four, so no 9-bit increment lies in one `div`
period; the count after every edge is that of a plain count (`tests/rtl/edge_counter_tb.sv`, windows of 0 to 520
edges). The fastest band at the fast corner (2.1 GHz) gives about 270 edges in a 64-cycle trial at N = 5, and the
256-cycle counts only see bands next to the target.

## Clocks and power

| clock | period for timing | registers |
|---|---|---|
| ref_clk rising | 10 ns | state, measurement window, outputs, synchronisers |
| ref_clk rising, search gate | 10 ns | timer, band, search bit, the chosen band's error, edge side, the lock count and the quiet count (read only in DETECT) |
| ref_clk rising, watch gate | 10 ns | history of `wide` with its registered count and any-bit flag, the window-edge count, `vc_edge` |
| ref_clk falling | 10 ns | accumulator |
| div | 3.5 ns | edge counter, its carry and its gate synchroniser |
| sclk | 50 ns | shift register and bit count |
| le | 50 ns | applied word, `word_err` |

`clock_gate` is a latch open while `ref_clk` is low and an AND, so the enable acts from the next rising edge and a
glitch on it never reaches the gated clock. The search gate closes only while the sequencer stays locked, so the
edge that leaves lock still loads the timer for the bias wait. The watch gate opens only while a register behind it
would change: a `wide` coming in or still in the history, a window-edge count under way, a monitor flag before
`vc_edge`, or a new word that clears it. Its enable comes from registers alone, so gating changes no value. The count
of `wide` in the history is registered beside it from the same next value, so it equals the count of the history in
every cycle and stays out of the state logic. The kit's flow gives 1138 cells and 0.426 mW in lock (routed logic,
flow run at commit 0ba0d15; doc/notes/flow.md).

## Bench

`benches/logic/run.py` runs `benches/logic/test_logic.py` under cocotb 2.1.0 on Icarus 13 with the loop model
as the plant. At each rising reference edge the bench reads the logic's outputs, calls `Loop.step` with them and
drives `div` high for 1 ns at each edge time it returns. It drives `wide` from 1 ns after the edge for the cycle
when the `div` edge nearest the reference edge is more than 3 ns away, and `vc_low` and `vc_high` from 1.5 ns after
it as the model's vctrl monitor gives them (vctrl against vlo and vhi of the case file, 20 mV of hysteresis). A case
may hold `wide` to a pattern of its own, or hold the pump off, in place of the model's. The model's parameters are the case files
`tests/cases/logic_*.json`, or one file for every case with `--params`.

```
python3 benches/logic/run.py [--params P.json] [--cases a,b] [--results OUT.json] [--reset-test]
```

| case | parameters | checks |
|---|---|---|
| cold_start_1000, cold_start_533, cold_start_667, cold_start_598 | logic_tt | lock within 20 us of `le`, a band within one count of 128 of the nearest at vmid, lock held 4 us, `div` edges over the last 200 reference cycles within one of 200, the ring's own cycles over them within 0.05% of (N + F/M) x 100 MHz, final vctrl 0.1 V inside the window, the ring never above the divider's reach, no `cal_fail` or `word_err` |
| slow_corner_1000, fast_corner_1000 | logic_slow, logic_fast | a cold start at 1 GHz as above |
| fast_corner_500 | logic_fast | a cold start at 500 MHz as above; the end check at vlo must run exactly when band 0 reads above 500 MHz at vmid |
| band0_above_500 | logic_fast_band0_above | the same, with band 0 at 545 MHz at vmid, so it must lock on band 0 after an end check that holds vlo for its 100 + 8 + 64 cycles |
| cal_fail_band0 | logic_band0_high | `cal_fail` within 40 us, rising once in 30 us more, `preset` at vmid and the band still after it, no lock, vlo held 172 cycles for the end check |
| invalid_words | logic_tt | locked at 1 GHz, then M of 0, F equal to and above M, N of 4, 11 and 63, N of 10 with F, 22 bits, 24 bits and no bits: each gives `word_err` within 1 us while `lock`, `n`, `cp`, `del` and `band` stay |
| new_word | logic_tt | locked at 1 GHz, a refused word, then 6 + 2/3: `preset` within 0.2 us, `word_err` clear, vmid held 150 cycles before the search, relock within 20 us at the new ratio |
| frequency_jump | logic_tt | locked at 1 GHz, `ring_scale` 1.15: lock clears within 3 us, vmid held 150 cycles, relock on a lower band at the right ratio |
| temperature_ramp | logic_tt | locked at 1 GHz, `temperature_k` from 0 to +98 K, down to -67 K and back, 20 us each way: lock held throughout and vctrl 0.1 V inside the window at every cycle |
| divider_fmax | logic_divider_fmax | a divider that counts to 1100 MHz and drops pulses above: a cold start at 1 GHz as above, so the ring must stay under 1100 MHz |
| bringup_533, bringup_1000 | logic_tt | the C bring-up code asks 1600/3 and 1000 MHz: `QF_LOCKED`, its word (5 + 1/3, CP 2 and 10, CP 7, DEL 1) against the bench's own packing, one write, lock seen within one poll of its rise, `n`, `cp`, `del` applied, then the cold-start checks above |
| bringup_cal_fail | logic_band0_high | the C asks 500 MHz: `QF_CAL_FAIL` within 40 us of `le`, no lock, band 0, vlo held 172 cycles |
| bringup_word_err | logic_tt | the C locks at 1 GHz, then `qf_start` writes N of 4: `QF_WORD_ERR`, lock and the setting kept |
| bringup_timeout | logic_tt | the C at 1 GHz with 5 polls 1 us apart: `QF_TIMEOUT` after exactly 5 reads and before lock, and the loop still locks within 20 us |
| bringup_relock | logic_tt | the C locks at 1 GHz, then asks 1600/3 MHz while locked: `QF_LOCKED` only after the new lock rises, n of 5, then the cold-start checks |
| drift_vc_edge | logic_tt | the C locks at 1 GHz, then the ring slows 30% over 120 us: `vc_edge` rises before the phase error reaches 1 ns, with `lock`, `preset` and the band still 2 us after it; `qf_check` returns `QF_VC_EDGE`, `qf_recalibrate` locks within 20 us on a higher band with `vc_edge` clear and the ring at the rate |
| ring_step_wide_low | logic_tt | locked at 1 GHz, the ring steps 4% with the pump held and `wide` held low: lock clears within 3 us on the count alone; relock once released |
| wide_toggle_detect | logic_tt | `wide` one cycle in 20 from acquisition for 25 us: lock never rises; lock once `wide` follows the model again |
| ring_counts_off | logic_tt | pump held and `wide` low; at each acquisition the ring is set 2, 3, -2 and -3 counts of 64 off: every detect ends in a new search, lock never rises; lock once released |
| double_le | logic_tt | a board whose `le` pulses twice 50 ns apart: the C locks at 1 GHz, then at 1600/3 MHz, `word_err` never rises, the cold-start checks after each |

The case files name their sources. The band curves of logic_tt, logic_slow and logic_fast are typed from the
tuning bench's six-bit band tables at tt, 1.8 V, at the slow corner, 1.71 V, and at the fast corner, 1.89 V. Each
table gives four points across the window in the bands that serve 500 to 1000 MHz and only the two window edges in
the others, which the case files join by a straight line. The two made-up tables take the fast corner's curves 10%
and 30% faster, so that band 0 sits above a 500 MHz target at vmid and, in the second, beyond reach at the low
edge. Pump, filter, reset delays, preset settling, divider reach and the ring's fixed-current line (time constants
and share) are the architecture's budget figures in every file.

The `bringup_*` cases load `build/c/libquefrac.so`, which `run.py` builds with `make c` first, through ctypes and
run the C in a cocotb bridge thread (`cocotb.task.bridge`). Its shim's write, status and wait calls are cocotb
coroutines run through `cocotb.task.resume`: the write shifts at the bench's 20 MHz and returns as `le` falls, the
soonest a platform could, so a poll that skipped the C's 1 us wait would read the old word's lock. A Python error in
a callback is kept and fails the case, since ctypes would print and drop it.

Every case also fails on an unknown output value. The bench prints each case and its errors, then
`failures = N` (failed checks) and `cases = N`, and `--results` writes the per-case JSON that the model bench reads.
`tests/rtl/logic_reset_tb.sv` holds reset three times (from power-up with clocks idle, with clocks running, and in
the middle of a word with `wide` high) and prints `reset_unknown` as the number of output bits that were x or z
from 1 ns after `rst_n` fell until 2 us after it rose. `make test` runs it; the sign-off bench `logic` runs both.

Every case that ends locked checks the ring's rate to 0.05%, since `div` at the reference rate says only that the
divider agrees with the ring.

Twelve mutated copies of the RTL were run through the bench on these tables before the window-edge flag and the
cases after bringup_relock. These failed it: the accumulator off
during the search (5 + 1/3, 6 + 2/3 and 5 + 62/63 chose a band near N x 100 MHz), an end-check wait of 10 cycles
in place of 100 (band 0 still fast at vlo, so `cal_fail` at a reachable 500 MHz), a `cal_fail` that restarts the
search, N = 10 with F accepted, no bit count, `wide` ignored in lock, a clock gate closed on the edge that leaves
lock (no bias wait), and the swapped end-check levels of the planted fault. These passed it, and none of them
moves the loop on these tables: `>=` in place of `>` in the trial compare, no neighbour trial on the fast side
(the search leaves a band that reads slow or exact, except at band 0), a neighbour kept even when it is farther
(both bands lie within one count of 128 of the target), and lock within two counts in place of one. Lock within two
counts is now caught by ring_counts_off, below.

The slips below were each applied by a script to a scratch copy of the tree at commit 0ba0d15, and the whole bench
(25 cases) was run on each copy. Every one is caught.

| slip | cases that failed | first check that failed |
|---|---|---|
| count-based loss of lock removed | ring_step_wide_low | lock held through a 4% ring step with wide low |
| `wide`-based loss of lock removed | frequency_jump | lock held through a 15% frequency jump |
| `quiet == 64` dropped from the lock condition | wide_toggle_detect | lock rose with wide one cycle in 20 |
| lock within 6 counts | ring_counts_off | +2 counts: detect did not end in a new search |
| lock within 2 counts | ring_counts_off | +2 counts: detect did not end in a new search |
| accumulator modulus M - 1 | cold_start_533, 667, 598, new_word, bringup_533, bringup_relock, double_le | 5 + 62/63: ring at 600.000 MHz, +0.265% from 598.413 MHz |
| a bare `le` sets `word_err` (the serial word before this change) | double_le | the first word: bring-up returned `QF_WORD_ERR` |
| a bare `le` flips the `le` toggle, with `word_err` kept | double_le | the second word: bring-up returned `QF_WORD_ERR` |
| `vc_edge` never set | drift_vc_edge | no `vc_edge` within 120 us of drift |
| watch gate opened only by the window-edge count (history frozen in lock) | frequency_jump | lock held through a 15% frequency jump |

No slip tried here passed the bench. Not tried: a window-edge hold of other than 16 cycles (the bench checks only
that `vc_edge` comes before 1 ns of phase error), and a `vc_edge` that a loss of lock clears.

## Failures met

| failure | cause | fix |
|---|---|---|
| Icarus 13 refused the sequencer (`inside` expressions not supported) | Icarus has no set membership operator | state compares written out |
| The bench found no `model` package | cocotb's runner hands the simulator its own `sys.path` as PYTHONPATH and drops the caller's | `run.py` puts the project root on `sys.path` before it builds |
| Lock dropped at random points in `invalid_words`, only after other cases had run | The bench passed edge times built from integer picoseconds. They differed by one rounding step from the model's own period end, and at zero phase error a `div` edge fell in that sliver, which the model advances through without returning the edge, so the logic saw a missing cycle | the bench steps its float time by 1/fref exactly as the model does, and the model now returns the edges of such an advance too |
| The model bench's cold_start_800 at fast chose band 17 (788.0 MHz at vmid) where band 18 (802.5 MHz) is nearest, so the logic bench failed it and `cold_start` printed no figure (CI run of 4d679b5; again in run `model_fast`) | The nearest-band counts were 128 cycles, and each is within one edge of the window's. Band 17, 1.91 counts slow, read 127; band 18, 0.40 fast, read 129; the tie kept band 17, 1.51 counts of 128 farther, against the one count the check and the band margin allow. The counts were the model's edges exactly, both bands were measured over the window (not filled from vmid), and the ring's line had settled before the first trial. The band hangs on where the word lands: with the word delayed 0 to 290 ns in 10 ns steps (a scratch copy of the bench, on that run's parameter file), 9 of 30 starts failed at 800 MHz, and 3 of 30 with the line's former 0.42 us, which passed in the bench's own order; 1 of 30 on logic_fast failed at 533 MHz (band 9 for 7 or 8). The bypass's pfet moved only the phase | Nearest and neighbour counted over 256 cycles, so each is within half a count of 128; a cold start with a neighbour trial takes 2.56 us more. The same 30 delays of the five cold starts on that file and on logic_tt, logic_slow and logic_fast: 10 of 600 failed before, none after. Model bench at tt, slow and fast: 16.45 us, every cold start passing (runs `model_tt`, `model_slow`, `model_fast2`) |

## Results

From the model with the logic in the loop (`python3 benches/logic/run.py --reset-test` at commit 0ba0d15, the case
files above, with a trace of every case), and the reset test in Icarus 13.

| case | lock after `le` | band | final vctrl | result |
|---|---|---|---|---|
| cold_start_1000 | 16.45 us | 55 | 0.970 V | pass |
| cold_start_533 (5 + 1/3) | 13.60 us | 33 | 0.889 V | pass |
| cold_start_667 (6 + 2/3) | 13.60 us | 43 | 0.901 V | pass |
| cold_start_598 (5 + 62/63) | 16.40 us | 38 | 0.940 V | pass |
| slow_corner_1000 | 16.45 us | 61 | 0.812 V | pass |
| fast_corner_1000 | 16.35 us | 44 | 0.938 V | pass |
| fast_corner_500 | 16.40 us | 2 | 0.916 V | pass |
| band0_above_500 | 15.40 us, with the end check | 0 | 0.701 V | pass |
| cal_fail_band0 | `cal_fail` once, no lock | 0 | held at vmid | pass |
| invalid_words, new_word, frequency_jump, divider_fmax | 16.45 us to the first lock | | | pass |
| temperature_ramp | lock held over the ramp | 55 | 0.970 V | pass |
| bringup_533 (C, 1600/3 MHz) | `QF_LOCKED`, seen 17.03 us after `le` | 33 | 0.901 V | pass |
| bringup_1000 (C, 1000 MHz) | `QF_LOCKED`, seen 17.02 us after `le` | 55 | 0.970 V | pass |
| bringup_cal_fail (C, 500 MHz) | `QF_CAL_FAIL`, no lock | 0 | | pass |
| bringup_word_err, bringup_timeout, bringup_relock | `QF_WORD_ERR`, `QF_TIMEOUT` after 5 reads, `QF_LOCKED` at 5 + 1/3 seen 14.03 us after the second `le` | | | pass |
| drift_vc_edge | vctrl passed vhi 28.9 us after lock, `vc_edge` 0.19 us later at a phase error of 0.17 ns (at most 0.17 ns before it); the new search locked 16.45 us after its word | 55, then 58 | 1.013 V, still drifting | pass |
| ring_step_wide_low | lock cleared 0.9 us after the step, on the count alone; relock | 55 | 0.841 V | pass |
| wide_toggle_detect, ring_counts_off | no lock while `wide` toggled or the ring stood 2 or 3 counts off; lock once released | 55 | 0.970 V | pass |
| double_le | `QF_LOCKED` at 1 GHz, then at 1600/3 MHz, no `word_err` | 33 | 0.893 V | pass |

failures = 0, cases = 25, reset_unknown = 0. The 25 cases took 40.9 CPU seconds with traces written, and the reset
test under a second. The highest ring frequency of any search was 1138 MHz (fast corner, 1 GHz), under the 1400 MHz
budget of the divider. Each case starts where the one before it ended, so its word lands at another phase of the
reference, and a count on the edge of a band decision can go either way. fast_corner_500 chose band 1 in one order of
cases and band 2 in this one, both within one count of 128. The fastest cold starts (13.60 us, 5 + 1/3 and 6 + 2/3)
had no neighbour trial in their band sequence; 1 GHz tried band 56 and went back to 55. From the cycle counts, a start
with both a neighbour trial and the end check takes about 18.2 us; no case here takes that path. The temperature ramp
was run on the tt table only: the tuning tables show a drift of 6.0% at the slow corner and 9.7% at the fast corner
from -40 to 125 C, far over the 2% the ramp at tt sees, and no case ramps those. The fractional phase error after lock
stayed within 1.4 ns at 5 + 62/63, under the bench's 3 ns `wide` threshold and, with the reset pulse added, under
the PFD's shortest delay of 2.19 ns (ff, -40 C, 1.89 V; PFD notes).
