# Random jitter bench

`benches/noise.py`, a command bench (`noise` in `signoff/quefrac.toml`), gives row jitter (`noise.rj_ps`, 15 ps rms
from 10 kHz to 50 MHz, 1 GHz integer mode) as an estimate: ngspice has no periodic noise analysis and its devices are
silent in a transient, so the bench takes the ring's impulse sensitivity from charge kicks, every source's device noise
from `.noise` at its bias points, and the loop's transfers from the model, and integrates. No transient's jitter is
used as random jitter. Every block is a cell of `$SIGNOFF_NETLIST` (schematic, extracted prescaler) at the corner
signoff gives; nothing is read from another bench.

| source | what is simulated | injected as |
|---|---|---|
| ring | the ring at the lock point: charge kicks on its nodes; `.noise` with its nodes held at 20 points of a cycle | phase, free running, times 1/(1 + L) |
| bias lines | the gate lines of the ring's starving devices (`LINES`): their static sensitivity from the ring with each line held either side of its mean, their noise voltage from `.noise` with the ring nodes held | frequency, free running, times 1/(1 + L) |
| pump | `.noise` of bias and pump, vctrl and C1's node held at the lock point, both sides on, then both off | timing at the PFD, times L/(1 + L) |
| R1 | `.noise` of the filter cell at vctrl, pump open | vctrl, times Kvco/f and 1/(1 + L) |
| reference buffer | the pump bench's two inverters behind 100 ohm into the PFD: each stage at its switching point | timing at the PFD, times L/(1 + L) |
| divider | the ring's output inverters (stand-ins), extracted prescaler, cml2cmos, counter and the PFD's dn side: each stage at its switching point | timing at the PFD, times L/(1 + L) |

L is the model's sampled open-loop gain (`model.open_loop`) at N = 10, pump code 7, with Icp (code 7, mean of up and
down), R1, C1, C2 and the reset delay measured in the bench, and the Kvco of the lock point. The integral runs to 50
MHz, half the reference, where the sampled loop ends.

## Runs

| deck | what runs | gives |
|---|---|---|
| `band_K`, `kvco_K` | the spur bench's lock point search (`spur.lock_point`): ring with bias and the tuning bench's stand-ins, 14 fF a side on op and on for the prescaler and the output buffer | band, vctrl for 1 GHz, Kvco |
| `pump`, `reset`, `filter` | the model bench's decks (`loop.measure_pump`, `measure_reset_delay`, `measure_filter`) | Icp at each code, reset delays, R1 C1 C2 |
| `kick_r`, `kick_a1`, `kick_a2`, `kick_a3`, `kick_lin` | one copy of the ring each, 59 ns at 200 steps a period, trap, vctrl held through 100 ohm; r is not kicked | crossings of the six ring nodes |
| `ringnoise` | the ring, vctrl from an ideal source, a1 to c3 and the bias lines held at r's voltages at 20 even points of its last cycles; at each point one `.noise` an output: each ring node's current, each a and c pair's sum | each device's share of each current, 10 kHz to 100 MHz, four points a decade |
| `lines` | the ring with every bias line held by a source: all at their means over r's cycle, then each in turn 5 mV above and below, 10 ns to settle and 8 periods counted a setting | each line's df/dV |
| `linenoise` | the ring nodes held as in `ringnoise`, the lines free; one `.noise` at each point of the sum over the lines of df/dV times the line's voltage | each device's frequency noise through the lines |
| `pumpnoise`, `filternoise` | as in the table above | current into vctrl; voltage at vctrl |
| `edges` | reference buffer, divider chain, PFD and pump (vctrl held) for 17.5 ns at 200 steps a ring period | every node voltage over the last 12 ns |
| `edgenoise` | the same blocks with every node held at its voltage where a stage's output crosses its mid level; one operating point and one `.noise` a stage | the stage's current and its noise current |

`.noise` runs on the default sparse solver (never KLU) with one thread. A device's flicker part is its `1overf`
vector, its white part the rest of its total. A record whose devices do not add in power to the output's total, or
that holds a negative or non-finite density, fails the bench: that is how the kit's fully-on `nfet_g5v0d10v5`
would show (no cell of this bench has one).

## Impulse sensitivity

Copies a1, a2 and a3 each take 20 kicks of 1 fC into their own node, 10 ps triangles, 2 + 11/20 periods apart, so the
kicks fall on 20 even phases of the cycle. The shift a kick adds is the mean of (kicked minus reference) over the twelve ring-node
crossings of the last period before the next kick, less the same before the kick. Copy lin takes four kicks of 2 fC
on a1 at the first four instants of copy a1. The ISF is

    h(phase) = -2 pi (shift) / (T q)      rad/C, a later crossing being a phase lag

with the phase taken from the reference copy's a1 rising crossings.

| check | limit | fails the bench when |
|---|---|---|
| settled | 3% of the kick's shift, at least of 0.3 of the largest | the two halves of a kick's window differ by more |
| baseline | the same | a kicked copy and the reference differ before the first kick |
| linear | 3% of the largest shift | 2 fC, halved, differs from 1 fC at the same instant by more |
| symmetric | 2% of vdd | c_k differs from a_k half a cycle on by more |

The netlist is symmetric under a and c swapped (the cross-coupled phases, the band groups and the two output
inverters with their loads), so the c nodes' ISF is the a nodes' moved by half a cycle, and the bench checks the
waveforms for it. The three stages are not: stage 3's nodes drive the output inverters, so each a node is kicked.

## Phase noise

Each device d adds a source x_d of unit density, and the held currents it reaches, weighted by the ISF, give its phase
rate g_d(t) (rad/s per rtHz):

    g_d(t) = sum over held nodes j of h_j(t) s_dj t_dj(t)

with t_dj the device's amplitude in node j's current (ngspice's per-device noise) and s_dj its sign. Within an a and c
pair the sign comes from the pair's summed output: |a + c|^2 = a^2 + c^2 +- 2 |a c| at the instant where |a c| is
largest; across the cycle a device's transfer to a node is taken to keep its sign. From dphi/dt = sum g_d x_d:

    white (1/f^2):   L(f) = sum_d <g_d^2> / (2 (2 pi f)^2)        (the effective ISF's rms)
    flicker (1/f^3): L(f) = sum_d <g_d(f)>^2 / (2 (2 pi f)^2)     (its DC value; flicker density at f)

This is the cyclostationary ISF method of Hajimiri and Lee (A general theory of phase noise in electrical
oscillators, IEEE JSSC, 1998), per device rather than per node, so that one device reaching two nodes adds once. The
white level is read at 1 MHz, where the ring devices' flicker is a few percent and the band switches' coupling through
their MIMs (rising with frequency) is not yet in; the flicker parts are read at each point of the sweep.

The bias lines move slowly against the cycle, and the fixed path's line, filtered at 100 kHz or lower, barely moves
within a kick run at all, so a kick's shift there would not settle. Each line j is taken instead by its static
sensitivity K_j = df/dV_j (the others held at their means, so no line is counted through another) and its noise
voltage v_j. The `linenoise` output sums K_j v_j over the lines, so a device that reaches two lines adds coherently,
and each device's frequency noise S_d (Hz^2/Hz, averaged in power over the 20 instants) gives

    L(f) = sum_d S_d(f) / (2 f^2)

with the line's own filtering in v_j. On the first ring at tt the two methods agree: 23.61 ps with the lines taken
so (run `noise_tt` of this change, XMB1 82.2% of the ring's L at 1 MHz, fn 2627 MHz/V, vbp -1086 MHz/V), 23.15 ps
with kicks on fn and vbp (82.5%), and the bench took 148 CPU s against 331.

The pump is on for the reset delay t_on each reference period (d = t_on / 10 ns). Its white noise averages to d S_on,
its flicker, slow against the period, to d^2 S_on; the off state adds (1 - d) and (1 - d)^2 of its own. As timing at
the PFD:

    S_t = S_i / (Icp fref)^2

An edge's timing noise: a stage's output, held with every other node at the voltage where it crosses its mid level,
takes current I (what moves it there) and noise W (white) and F (flicker); it is sensitive for the window w from where
it starts to move (slope under a tenth of the crossing's) to the crossing. Once a reference period:

    S_t = (W^2 w / fref + F^2 w^2) / I^2

summed over the stages of a path. At the output, phase from timing is 2 pi 1 GHz times it; L = S_phi / 2, and

    rj = sqrt(2 * integral of L from 10 kHz to 50 MHz) / (2 pi 1 GHz)

with each segment between grid points (40 a decade) a power law.

## Results

Schematic with estimated wire loads and the extracted prescaler, nominal devices; runs `noise_tt`, `noise_slow`,
`noise_fast` (`signoff sim signoff/quefrac.toml noise --corner C --out /tmp/noise_C -j 1`) on the cells as committed
here. L in dBc/Hz at 1 MHz; rj in ps rms, 10 kHz to 50 MHz. CPU is the bench's process and its ngspice runs.

| corner | band, lock vctrl | Kvco (MHz/V) | Icp (uA) | bandwidth, peaking (model) | reset delay, pump on | fn's ISF (rad/fC) | a1's ISF peak, rms (rad/fC) |
|---|---|---|---|---|---|---|---|
| tt | 55, 0.9629 V | 277.3 | 32.87 | 2.65 MHz, 0.88 dB | 280 ps, 2.80% | 0.041 | 0.0046, 0.0024 |
| slow | 60, 1.0272 V | 253.4 | 27.91 | 2.48 MHz, 0.74 dB | 388 ps, 3.88% | 0.048 | 0.0062, 0.0034 |
| fast | 43, 1.0029 V | 271.6 | 38.60 | 2.57 MHz, 1.14 dB | 205 ps, 2.05% | 0.027 | 0.0033, 0.0016 |

| corner | ring free running at 1 MHz: own white, own flicker, bias lines white, flicker, all (dBc/Hz) | XMB1's share | L at 1 MHz, closed loop | rj ring | pump | R1 | reference | divider | rj_ps | limit | bias lines alone, rest | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -105.7, -97.6, -88.9, -78.4, -78.0 | 82.5% | -83.9 | 23.04 | 2.08 | 0.59 | 0.05 | 0.57 | 23.15 | 15 | 22.89, 3.46 | 331 |
| slow | -102.7, -97.3, -86.4, -79.7, -78.8 | 75.7% | -84.1 | 23.12 | 3.06 | 0.71 | 0.06 | 0.66 | 23.34 | 15 | 22.90, 4.52 | 374 |
| fast | -108.5, -97.4, -92.3, -79.3, -79.0 | 84.5% | -84.5 | 20.14 | 1.31 | 0.48 | 0.05 | 0.49 | 20.19 | 15 | 19.98, 2.93 | 334 |

The CI run of c2eac16 printed the same rj_ps at each corner (23.15, 23.34 and 20.19 ps) in 318 to 343 CPU s.

Each source's jitter is its own integral; they add in power. "Rest" is rj with the bias lines' noise taken out.
The divider's edges come mostly from its CML stages: at tt the CML-to-CMOS stage's pair gives 1.0 ps an edge, its
mirror stage 0.6 and the prescaler's output 0.4; the inverters and the PFD's stages give 40 to 120 fs each.

![phase noise by source](../plots/phase_noise_slow.png)

The ring's phase noise is the bias lines': the foot mirror's diode XMB1 (one 5/0.3 unit against 17 in each foot)
gives 76 to 85% of the ring's L at 1 MHz, almost all of it flicker, and the head mirror's XMB2 most of the rest.
fn's ISF is about nine times a ring node's peak (0.041 against 0.0045 rad/fC at tt), and the diode's noise current
reaches each foot seventeen times over. The ring's own devices (feet, heads, mains, latches, switches) give
-96 to -97 dBc/Hz at 1 MHz, white and flicker together. In closed loop the 1/f^3 part of the bias lines sits between
100 kHz and the bandwidth (2.5 to 2.7 MHz), where the loop, past the R1 C1 zero (210 to 385 kHz), suppresses it at 20 dB a
decade only.

Row jitter is not met at any corner. Without the bias lines' noise the bench gives 2.9 to 4.5 ps; what would close it is
a change to the ring's mirrors, which this bench leaves to the ring's cell. The options, each with its cost: more gate
area in the foot and head mirrors at the same ratio (flicker falls with area; fn's capacitance and the tuning path's
pole grow with it), a smaller mirror ratio (the diode's share falls with the square of the ratio; the diode branch's
current and power rise with it), or a filter on the feet's gate line with the tuning current summed after it (any
pole in the tuning path stays well above the loop's bandwidth).

Each attempt changes a scratch copy of the ring's cell only (not committed); `make all layout` in that copy, then the
bench at the corner named. For attempts 2 and 3 the copy's fn and vbp were first compared with the committed cell's in
a scratch operating point sweep (bias block and cell, band 55, vctrl 0.5 to 1.3 V), and RV was lengthened until fn's
slope over vctrl matched.

| # | change | run | rj_ps | Kvco at the lock point (MHz/V) | band, lock vctrl | cause of the result |
|---|---|---|---|---|---|---|
| 1 | foot and head mirrors at four times the gate area, W and L doubled: XMB1 10/0.6, feet 17 x 10/0.6, XMB2 2 x 10/0.6, XMB3 2 x 8/0.6, heads 17 x 8/0.6 | `noise_attempt_a`, tt, bias kicks 16 + 1/6 periods apart: at 6 + 1/6 the fn kicks did not settle | tt 13.5 (bias lines 12.9, rest 3.8) | 145 | 51, 1.067 V | not kept: 1 GHz moved from band 55 at 0.963 V to band 51 at 1.067 V, the lock point's Kvco from 277 to 145 MHz/V and the model's bandwidth at N = 10 to 1.42 MHz (row 2 to 5 MHz); fn settles with 3.5 ns against 1.05 ns; range, Kvco over the window, drift and the other corners not run |
| 2 | XMB1 8/1 (area 5.3 times), RV 50 um (from 30); feet, heads and XMB2 unchanged | `jit2_tt`, tt, the bench as committed | tt 16.43 (bias lines 16.06, rest 3.45) | 275.9 | 55, 0.9572 V | misses. The long diode's threshold is lower, so at the feet's gate voltage it carries 57.8 uA against 68.9 and its gm is 0.47 mS against 0.71: the gain from fn's current to the feet rises 1.5 times. RV restores the slope of fn over vctrl; fn within 1.1 mV of the committed cell over the window at tt, 2.8 at slow, 2.4 at fast. XMB1 still gives 60.5% of the ring's L at 1 MHz; the fixed and tuning sources (XMP2, XMP1, XMT0, XMTB, the bias block's XA2 and XA3) rise from 5.2% to 20.5% together; bias lines -86.6 white, -83.0 flicker dBc/Hz at 1 MHz |
| 3 | XMB1 12.1/2 (area 16 times), RV 60 um; feet, heads and XMB2 unchanged | `jit3_tt`, `jit3_slow`, the bench as committed | tt 13.66 (bias lines 13.22, rest 3.45); slow none: the bench failed, the first fn kick had not settled (its window's halves differ by 414 fs of an 11.34 ps shift, limit 3%) | 278.5 at tt; 247.3 at slow (253.4 committed) | 55, 0.9502 V at tt; 60, 1.0532 V at slow (60, 1.0272 V committed) | meets 15 ps at tt only. XMB1 at 54.8 uA and 0.40 mS; fn within 1.5 mV of the committed cell over the window at tt, slow and fast. XMB1 gives 42.6% of the ring's L at 1 MHz, the fixed and tuning sources 37.5% together (XMP2 8.6, XMT0 7.9, XMP1 7.6); bias lines -86.0 white, -86.7 flicker dBc/Hz at 1 MHz, the ring's flicker meets its white at 890 kHz. At slow fn settles more slowly: XMB1 adds about 130 fF to fn's 0.45 pF of gates and its gm is 0.29 mS against 0.51, so fn's pole falls from about 180 to 80 MHz (estimate from the operating point's gm and gate capacitance, not a simulated step). Not run: slow with bias kicks further apart, the tuning bench (range, local Kvco, drift: the diode's threshold differs from the feet's, so the mirror's ratio moves with temperature), fast, the loop benches |

## Not in the estimate

| left out | why, and its size where known |
|---|---|
| the ring's real loads on op and on | the spur and tuning benches' 14 fF a side stand in for the prescaler and the output buffer |
| the output buffer's edges | not a source in the specification's list; its white edge noise, sampled at 1 GHz, puts a tenth of its variance in 10 kHz to 50 MHz |
| band switches' noise through their MIMs at the ring's harmonics | read at 1 MHz, where the MIM blocks it; the on switch of bit 3 gives 0.08 pA/rtHz into a1 at 100 MHz, rising with frequency, so about 0.8 at 1 GHz, against 5 to 15 pA/rtHz of the ring's devices (scratch `.noise`, tt) |
| noise near the ring's harmonics from devices behind slow nodes | the white level of the ring nodes' currents is taken as flat to the harmonics; the bias lines, slow, enter by their mean |
| supply, substrate, reference source | ideal supplies; the reference source is ideal behind its 100 ohm |
| mismatch, layout | nominal devices; schematic but for the extracted prescaler |

The ISF is sampled at 20 phases; the rms of a sine sampled so is exact, and each lobe of a ring node's ISF holds four
or five samples above half its peak. The sign of a device's transfer to a node is taken as fixed over the cycle.

## Failures met

| failure | cause | fix |
|---|---|---|
| the five copies of the ring in one transient (24 kicks a copy) took about 7 minutes of wall time at tt | one large matrix: about 1.2 s a ring-ns, against 0.45 s of CPU for one copy a deck | a deck for each copy, all kick sources in each (zero charge where unused) so the breakpoints, and with trap at a fixed 5 ps the time steps, are the same; the difference of a kicked and the reference copy before the first kick reads 0 fs |
| the edge chain found the reset edges of up and dn | a crossing was kept only when its later sample lay before the next stage's crossing, which drops the crossing sought | a crossing is kept when its earlier sample lies before |
| at fast the edge run had no dn rise after a div rise | the PFD's operating point left dn set, so the first div edge raised nothing | the run lasts past the first reference edge plus a div period, and the bench takes the first dn rise within 1 ns of a div rise |
| a dynamic node (the PFD flop's qbu) sat at 1.6 V before its edge, inside 80% of its swing, so no window start was found | windows began at 80% of the half swing | a window begins where the slope falls under a tenth of the crossing's |
| the edge run wrote 51 MB | every node over the whole run | written from 5.5 ns on, read, then removed; the ring noise records are removed once read |
