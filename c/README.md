# Bring-up code

`quefrac.c` turns a target rate, a rational number of Hz, into the serial word, writes it and polls the status
until the logic locks, fails its calibration, refuses the word or the poll count runs out. The platform holds reset
and gives three calls through `struct qf_shim` (`quefrac_shim.h`). The word and the sequencer are described in the
logic notes.

The word is the exact N + F/M = rate / 100 MHz with the smallest M, which is the denominator of that ratio in lowest
terms. The range check uses the integer part of the rate, so no product overflows 64 bits for any numerator and
denominator. The pump code is round(N + F/M) - 3, a half rounding up (5 + 1/2 gives 3); it runs 2 to 7.

## Shim

| call | does |
|---|---|
| `write(ctx, word)` | shifts bits 22:0 of `word` MSB first on rising `sclk`, then pulses `le` |
| `status(ctx)` | returns `lock`, `cal_fail`, `word_err`, `vc_edge` as `QF_STATUS_LOCK` (1), `QF_STATUS_CAL_FAIL` (2), `QF_STATUS_WORD_ERR` (4), `QF_STATUS_VC_EDGE` (8) |
| `wait_us(ctx, us)` | waits at least `us` microseconds |

## Calls

| call | does |
|---|---|
| `qf_divide_word(num, den, &word)` | N, F, M, CP for num/den Hz, DEL 1; `QF_OK` or a refusal |
| `qf_pack(&word)` | the 23-bit word: DEL 22:21, CP 20:18, M 17:12, F 11:6, N 5:0, each field cut to its width |
| `qf_start(&shim, &word, max_polls, poll_us)` | writes the word as given, waits 1 us, then reads the status up to `max_polls` times, `poll_us` apart |
| `qf_bringup(&shim, num, den, &options, &word)` | `qf_divide_word`, then `qf_start`; `options` NULL for DEL 1, 100 polls, 1 us apart; `word` (may be NULL) gets the word |
| `qf_check(&shim)` | one status read of the running loop: `QF_CAL_FAIL`, `QF_NOT_LOCKED`, `QF_VC_EDGE` or `QF_LOCKED` |
| `qf_recalibrate(&shim, &word, max_polls, poll_us)` | a new search on the applied word after `QF_VC_EDGE`: writes it again and polls as `qf_start` |
| `qf_status_name(status)` | a short text for each status |

## Serial port

The write call must keep the port's timing: `sclk` at 20 MHz or slower, `sdata` changed on falling `sclk`, `le`
rising at least 25 ns after the last rising `sclk` and at least 25 ns before the next word's first one. An `le` with
no bits since the last changes nothing, so a platform whose `le` pulses twice is harmless. Every valid word restarts
calibration, the same word too: `lock` falls and the clock runs through the search's trial frequencies for about
16 us.

## Window edge

`vc_edge` rises when vctrl has sat past vlo or vhi for 16 reference cycles in lock, for example after a slow drift
of temperature or supply. The loop still tracks and `lock` stays high; a new search would restart the clock's
calibration, so the logic never starts one itself. The platform polls `qf_check` while the PHY runs, and on
`QF_VC_EDGE` calls `qf_recalibrate` with the word `qf_bringup` applied once the PHY can stop its clock. The new
word clears `vc_edge`.

## Poll

The first read comes 1 us after `le` because `lock` and `cal_fail` of the previous word hold until the third
reference edge after `le` (20 to 30 ns, through the word's synchroniser); without the wait a new rate asked while
locked could return at once on the old lock, which the bench's `bringup_relock` case catches. The wait is bounded by the poll count, never by a clock.

## Status

| status | from | meaning |
|---|---|---|
| `QF_OK` | `qf_divide_word` | word filled |
| `QF_LOCKED` | start | `lock` read |
| `QF_CAL_FAIL` | start | `cal_fail` read: the end band can't reach the rate |
| `QF_WORD_ERR` | start | `word_err` read: the logic refused the word; read first, since the old lock stays |
| `QF_TIMEOUT` | start | no flag in `max_polls` reads |
| `QF_VC_EDGE` | check | locked with vctrl at the window's edge: recalibrate when the clock may stop |
| `QF_NOT_LOCKED` | check | searching or acquiring |
| `QF_ERR_ZERO_DENOMINATOR` | word | den is 0 |
| `QF_ERR_BELOW_RANGE` | word | rate under 500 MHz |
| `QF_ERR_ABOVE_RANGE` | word | rate over 1000 MHz |
| `QF_ERR_NOT_EXACT` | word | no N + F/M with M up to 63 gives the rate exactly |
| `QF_ERR_ARGUMENT` | all | null shim, call or word, DEL over 3, or no polls |

A refused rate or argument writes nothing.

## Tests

`make c` builds `build/c/libquefrac.a`, `libquefrac.so` and `test_quefrac` with gcc (`-O2 -Wall -Wextra -Werror
-std=c11`); `make test` runs `test_quefrac`, which prints `N passed, N failed` and exits nonzero on a failure.

| group | cases |
|---|---|
| divide word | 500 MHz, 1600/3 MHz, (5 + 62/63) and (9 + 62/63) x 100 MHz, 1000 MHz; the same rates over larger denominators; the smallest M; the pump code either side of a half |
| every ratio | each legal N + F/M with M 1 to 63, over M and over 7M, gives the word in lowest terms |
| refused | below 500 MHz (0 Hz, 1 Hz, 500 MHz less 1/63 Hz), above 1000 MHz (by 1/3 Hz, 1/2 Hz, 1 Hz, 2^64 - 1 Hz), zero denominator, no exact M (M 64, M 127, fractions of a Hz, a large prime denominator), null word |
| packing | each field at its bits, fields over their widths, the 1600/3 MHz and 1000 MHz words |
| poll loop, fake shim | lock, `cal_fail` and `word_err` on the read they appear; `word_err` before an old lock; time-out after exactly the count, and lock on the last poll; the old word's flags in the first microsecond ignored; options, defaults and refusals through `qf_bringup` |
| check and recalibrate | `qf_check` on lock, lock with `vc_edge`, `vc_edge` without lock, `cal_fail`, lock with `word_err`, a null shim; `qf_recalibrate` after `QF_VC_EDGE` writes the word once and returns on the new lock |

The logic bench (`benches/logic/`) loads `libquefrac.so` with ctypes and runs the C in a cocotb bridge thread; the
shim's calls drive `sclk`, `sdata` and `le`, read the status pins and wait in simulated time. Its `bringup_*` cases
are listed in the logic notes.
