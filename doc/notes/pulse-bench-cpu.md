# CPU of the pulse bench

The pulse bench took 24.1, 24.3 and 25.0 CPU minutes at tt, ss and ff in the CI run of commit e70fcc2, four times the plan's share of 6 minutes a corner. We cut it to 16.7, 17.1 and 15.0 minutes on this machine without changing what it measures. Most of the saving is in the free runs that read the replica and divider delays. The sweep, the walk's pulse placement, the trim run and the sensor runs are unchanged, and they now set the cost.

## What changed

- **Free runs.** Each ratio and window end had a free run of 41.5 to 52 ns, long enough for divn's first two counts from its power-up state. The replica needed that length too. Its copy of the ring stage runs from vrr, a follower of vr with 3 pF on its output, which starts at the operating point of a ring that is not yet running (1.16 V at tt against 0.96 V once it runs) and settles with a time constant of about 5.5 ns. At tt the last reference edge of the old runs still read the replica 0.6 to 1.3 ps short. Now:
  - vr is read first at every band and vi offset, from 5 ns runs of the ring with its V-to-I and buffers alone.
  - vrr starts at that vr by `.ic`. An initial condition holds for a whole session, so runs whose vr lie within 10 mV share a session, which gives one session for each ratio.
  - divn starts three clocks before fb rises, by `.ic` on the slave latch and output of each flip-flop, and fb comes within about six ring periods.
  - The reference starts at 1 ns and has four edges 8 ns apart, and the run ends at 29.5 ns. The first replica delay follows the operating point (45 ps long at tt, 70 ps at ss) and is not used. The last two must agree within 1.5 ps or the bench stops.
  - A band and vi offset that serve two conditions run once (both ends of ratio 12 at tt).
- **Walk.** The walk runs on the ring deck with divn replaced by 20 fF, its clock pins and spine. The ring's frequency stays within 1 ppm of the whole deck's, and the deck costs half as much. The sweep keeps divn, because it counts the divider slips.
- **Pump zero.** The pump runs last 72 ns instead of 192 ns, which is four reference edges in place of ten. The charge is the same each cycle: on the old tt runs the zero read at 44, 84 and 192 ns was −2.505, −2.536 and −2.554 ps.
- **Band frequencies.** These still come from the oscillator deck, which sets the conditions and the sweep point. Each band is now counted from 6 ns to 16 ns instead of 10 ns to 20 ns. On the old run's waveforms at tt the two windows agree within 80 ppm for every band.

## The first ss run

With three reference edges the ss run stopped in its first free run: "the replica delay still moves: 2473.88 ps, then 2476.52 ps". A 45 ns run at the same point (band 2, vi −0.114 V) showed why. vrr had settled within a few mV by 10 ns, but the replica still moved by 3.2, 1.1 and 0.3 ps from one edge to the next. This slower part follows the reference edges, as the trim run's widths do, and is not a matter of vrr alone. With four edges the last step at ss was 0.3 to 0.9 ps, and at that rate of decay the last reading lies within about 0.7 ps of its final value. A run with five edges would tighten this at a cost of about 1.5 minutes a corner.

## Why the band frequencies stay on the oscillator deck

A ring-only deck (ring, V-to-I with vp at vmid, buffers and div2) costs a sixth as much a time point. It reads the ring 0.4 % faster than the oscillator deck, so it would place the ring nearer N f_ref. But it would move the 800 MHz sweep point by 0.4 %, and with it every swept pulse by about 40 ps at the sweep's start. beta is a straight line through the pulses within T/32 of the rising zero, and at tt one walk pulse lies 0.3 ps outside that reach. When it crosses, beta changes by 0.008, and when a second pulse crosses the change is 0.012. A 40 ps shift in sampling would move beta by about as much as the whole tolerance, so we kept the deck.

## CPU by stage

Both runs were made on the same machine while other jobs loaded it, so a repeated stage varies by about 10 %. For example, the unchanged sweep took 3.27 and 3.40 minutes. The stage figures are the bench's own (cpu_trim, cpu_ring, cpu_sensor), and the split of the ring stage is wall time from the session files.

| Stage | Before, tt (min) | After, tt (min) |
|---|---|---|
| trim, 16 codes | 1.82 | 1.44 |
| ring: band frequencies, 10 runs | 1.70 | 1.43 |
| ring: vr at each condition | | 0.10 |
| ring: free runs | 6.75 (6 runs of 41.5 to 52 ns, 1 session) | 4.02 (5 runs of 29.5 ns, 3 sessions) |
| ring: sweep, 17 pulses | 3.27 | 3.40 |
| ring: walk, 12 pulses | 2.63 | 2.02 |
| ring, in all | 14.23 | 10.95 |
| sensor: pump zero, 2 runs | 1.42 | 0.62 |
| sensor: sensor zero, 3 runs of 352 ns | 3.98 | 3.72 |
| sensor, in all | 5.38 | 4.34 |
| cpu_minutes | 21.43 | 16.74 |

At ss the bench now takes 17.06 minutes (trim 1.42, ring 11.52, sensor 4.11) and at ff 14.96 minutes (trim 1.59, ring 11.06, sensor 2.31).

Runs:
- Before: `signoff sim signoff/siclo.toml pulse --corner tt --out build/base-tt`, commit a577827.
- After: `signoff sim signoff/siclo.toml pulse --corner tt --out build/fin2-tt`, and the same with `--corner ss --out build/fin2-ss` and `--corner ff --out build/fin2-ff`, commit cd7d8a1.

The model bench's injection stage calls the same alignment with three conditions, a 9-pulse sweep and five trim codes. A direct call of it at tt with the conditions of the tt run above, outside the model bench, took 5.65 CPU minutes for the vr runs, three free-run sessions, the sweep and the walk.

An intermediate run with three reference edges (commit 6117e9a, `--out build/fin-tt`) took 14.68 minutes at tt.

## Figures

| Figure | tt before | tt after | ss, CI of e70fcc2 | ss after | ff, CI of e70fcc2 | ff after |
|---|---|---|---|---|---|---|
| trim_step_max_ps | 22.96 | 22.96 | 36.63 | 36.63 | 14.36 | 14.36 |
| trim_step_min_ps | 21.08 | 21.08 | 34.00 | 34 | 13.01 | 13.01 |
| trim_margin_ps | 149.0 | 147.8 | 195.3 | 193.9 | 82.3 | 82.6 |
| aligning_code | 7.22 | 7.26 | | 9.34 | | 5.86 |
| aligning_code_distance | 0.78 | 0.74 | 1.30 | 1.34 | 2.17 | 2.14 |
| beta | 0.197 | 0.196 | 0.183 | 0.183 | 0.292 | 0.291 |
| neutral_offset_ps | −18.3 | −18.3 | | −8.5 | | −20.5 |
| pulse_width_ps | 267.5 | 267.5 | | 274 | | 237.4 |
| divider_slips | 0 | 0 | 0 | 0 | 0 | 0 |
| sweep_gap_pct | 13.6 | 13.6 | | 10.5 | | 16.8 |
| pump_zero_ps | −2.6 | −2.5 | | −2.3 | | −2.7 |
| sensor_zero_ps | 1.4 | 1.5 | | 1.7 | | −2.7 |

The ss and ff columns of the CI run hold the figures that the README lists. The divider slips there are from the count of the next commit on that run's sweeps. At tt the trim margin and aligning code move by 1.2 ps and 0.04 codes. This is because the replica now reads 0.8 to 1.3 ps longer and nearer its settled value, while the divider delays agree within 0.2 ps. The sweep's pulses moved by at most 1.4 ps, because the sweep's spacing now comes from the period between 8 ns and 29.5 ns of the shorter free run (1242.742 ps against 1242.733 ps). The walk's pulses agree within 0.1 ps.

## Second round

We first timed every step of the bench, which now prints a note of its CPU by step (trim, bands, supplies, free, sweep, walk, pump, sense). Two changes came out of it, both in the sensor stage, and every figure at tt, ss and ff reads as before.

- **Sensor readings.** The drift readings were taken at 2 ps either side of the pump's zero first and then one skew at a time outwards. They are now taken one at a time from the start, 2 ps late first, then one grid point farther out on the side that has not yet flipped, until two neighbouring grid points read 0 and 1. The sensor's zero lay 4 ps late of the pump's at tt and ss, so the early reading at 2 ps was never needed, and the flip now comes from two runs instead of three. Where the flip lies between the first two points (ff in the earlier runs) both searches take two runs. Readings that fall as fb grows later, or skews off the grid, stop the bench.
- **Sense window.** The comparator decides on the reference's falling edge and its latch then holds the reading. The runs went on for 17 ns past the 16th decision after the reset, to 352 ns, and now end 2 ns after it, at 337 ns. In the earlier tt run the drift output did not move after 16.3 ns in any of its three runs. The bench now stops when the drift output ends between 10 % and 90 % of the supply.

The sense runs went from 26661 to 17114 time points at tt, and the bench from 88458 to 78911.

### CPU by step at tt

The machine was shared with other jobs, at a load of about 2 to 5 on 8 cores for the first run and 7 to 8 for the second, so the unchanged steps took 1.58 times as long in the second. The first run printed only its three stages, and its split is wall time from the session files. The last column scales the second run by 1.58, and the sense step, which ran last at the highest load, by the ratio of its time points instead.

| Step | Before (min) | After (min) | After, at the first run's load (min) |
|---|---|---|---|
| trim, 16 codes | 1.25 | 2.12 | 1.34 |
| bands, 10 runs | 0.85 | 1.21 | 0.76 |
| supplies | 0.07 | 0.09 | 0.06 |
| free runs, 5 runs in 3 sessions | 2.78 | 4.50 | 2.84 |
| sweep, 17 pulses | 2.38 | 3.75 | 2.37 |
| walk, 12 pulses | 1.12 | 1.81 | 1.14 |
| pump zero, 2 runs | 0.45 | 0.62 | 0.39 |
| sense zero | 2.70 (3 runs of 352 ns, 2 sessions) | 3.38 (2 runs of 337 ns, 2 sessions) | 1.73 |
| cpu_minutes | 11.63 | 17.48 | about 10.6 |

At ss the bench took 22.09 minutes at a load of about 8 (trim 1.99, bands 1.33, supplies 0.21, free 7.27, sweep 4.89, walk 1.99, pump 0.76, sense 3.63), with two sense runs where the search from a pair would have made three.

At ff it took 12.53 minutes (trim 1.37, bands 1.33, supplies 0.11, free 3.74, sweep 2.61, walk 1.27, pump 0.43, sense 1.65). The flip lay between 2 ps early and 2 ps late of the pump's zero, so both searches take two runs there, and the sense runs are 15 ns shorter.

Runs:
- Before: `signoff sim signoff/siclo.toml pulse --corner tt --out build/base-tt`, commit a3b708b.
- After: `signoff sim signoff/siclo.toml pulse --corner tt --out build/sense-tt`, working tree committed unchanged as fe0536e, and `--corner ss --out build/sense-ss` and `--corner ff --out build/sense-ff` at fe0536e.

### Figures

| Figure | tt before | tt after | ss, cd7d8a1 | ss after | ff, cd7d8a1 | ff after |
|---|---|---|---|---|---|---|
| trim_step_max_ps | 22.96 | 22.96 | 36.63 | 36.63 | 14.36 | 14.36 |
| trim_step_min_ps | 21.08 | 21.08 | 34 | 34.00 | 13.01 | 13.01 |
| trim_margin_ps | 147.8 | 147.8 | 193.9 | 193.9 | 82.6 | 82.6 |
| aligning_code | 7.26 | 7.26 | 9.34 | 9.34 | 5.86 | 5.86 |
| aligning_code_distance | 0.74 | 0.74 | 1.34 | 1.34 | 2.14 | 2.14 |
| beta | 0.196 | 0.196 | 0.183 | 0.183 | 0.291 | 0.291 |
| neutral_offset_ps | −18.3 | −18.3 | −8.5 | −8.5 | −20.5 | −20.5 |
| pulse_width_ps | 267.5 | 267.5 | 274 | 274.0 | 237.4 | 237.4 |
| pulse_width_spread_ps | 5.5 | 5.5 | | 6.3 |  | 5.3 |
| divider_slips | 0 | 0 | 0 | 0 | 0 | 0 |
| sweep_gap_pct | 13.6 | 13.6 | 10.5 | 10.5 | 16.8 | 16.8 |
| pump_zero_ps | −2.5 | −2.5 | −2.3 | −2.3 | −2.7 | −2.7 |
| sensor_zero_ps | 1.5 | 1.5 | 1.7 | 1.7 | −2.7 | −2.7 |

Every note line of the tt runs (band frequencies, the sweep and walk pulses, and each ratio's replica, divider, code and margin) is the same in both. The bench code has not changed between cd7d8a1 and a3b708b, so the ss and ff columns of the first round stand for main.

### Where the rest goes

Short probes of the tt decks on this machine put the cost of 5 ns of ring at 7.6 s for the ring deck, 3.8 s for the walk deck (no divn) and 4.3 s for the supply deck with divn (no pulsegen). Each ngspice session of the ring deck spends about 5 s reading the circuit, and each transient about 1.5 s on its operating point. The starts are therefore under a minute of the bench, and the free sessions can't be merged, because each holds its own initial condition on vrr.

- Splitting a free run into a walk-deck run for the replica and period and a divider run costs 1.06 times the present run for the same length. It only saves if the divider run stops at the first fb edge, and the divider delay then moves by up to 0.35 ps (918.8 against the 919.0 ps median at the ratio-16 low end), which shows in the aligning code and margin.
- The free runs and the sweep are limited by the 10 ps step over their whole length, and every nanosecond of them feeds a figure (the replica's fourth edge, the second fb edge at 28.1 ns for ratio 12, the period from 8 ns to the end).
- All but one of the walk's pulses lie within T/32 of the neutral point, so a shorter walk changes beta.
- Two pump runs and two sense runs are the least that bracket the two zeros.

The bench therefore stays at about 10.6 minutes at tt on a lightly loaded machine. The share of 6 minutes can't be met without measuring less, for example the divider from one fb edge or fewer sweep pulses.

## What was left after the first round

The bench is still about three times its share. What remains is the cost of the measurement itself:

- The sweep takes 3.4 minutes. It needs divn for the slip count and pulsegen for the pulse, and both cost about as much a time point as the rest of the deck.
- The three sensor runs take 3.7 minutes. Each one integrates calibration's own 16 cycles, and at tt the flip lies between 2 and 6 ps after the pump's zero, so a third run in a second session is needed.
- The free runs take 4.0 minutes.
- The trim run takes 1.5 minutes. Its pulses still settle by 0.6 to 0.8 ps an edge at the codes it reads, so a shorter schedule would move the trim step by more than 0.5 ps.
- The walk takes 2.0 minutes and the band frequencies 1.4 minutes.

The free runs could lose a little more if the replica's slower settling, which comes from the pulse path's bias, were started at its final state as well.
