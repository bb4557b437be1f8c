# Loop model

The loop model is a set of real-number SystemVerilog blocks around the product's logic RTL, run by
Verilator. Between events (reference edge, retimed edge, PFD reset, divider edge, mid-cycle sample)
the pump current is constant, so the filter and regulator node equations are integrated exactly by
the matrix exponential of their state matrix, with the pump current in an augmented column. The ring
frequency is linear in V_reg inside each segment of its table, so the integral of V_reg over the
interval gives the ring's phase exactly. Divider and retimed edges are the instants at which that
phase crosses P_j + n_j and P_j + D_j/8 tap-0 periods, found by Newton steps on the exact phase.

| File | Block |
|---|---|
| pump.svh | Icp = T unit_a, up and down scales, force modes at the code |
| pfd.svh | tri-state PFD with its reset delay, early/late sampler with its offset |
| loop_filter.svh | R1, C1, C2, R3, C3, hold switch to V_mid |
| regulator.svh | gain and one pole |
| ring.svh | frequency against V_ctrl per band, tap delay errors |
| divider_retimer.svh | divider and retimer latencies, retimer skew per tap |
| state_space.svh, plant.svh | exact propagation and the ring's phase |
| model_params.svh | reader of the flat parameter file |
| loop_checks.sv | assertions |
| loop_model.sv | the event loop around the logic |
| block_tb.sv | known-answer stimulus of every block for the tests |

The divider and the retimer take the words that the logic put out after the previous divider edge:
n sets the cycle that starts at edge j and D moves edge j. `loop_model` runs the fraction path
(HK-MASH, either requantizer and the offset table) with band and trim preset, and
`loop_model_whole` (`-GWHOLE=1`) runs bayfrac_logic, whose registers, sequencer and lock detector
drive band, trim, hold and the force modes.

## Parameters

Every run reads the corner's JSON parameter file (model/params.py checks it and fails on a missing
or garbled key) and hands the model a flat "name value" file. The typed-in case
tests/cases/model_params_tt.json carries figures from the datasheet at tt, and its read_from key
says which run each came from and which are constructed.

## Runs

| Run | Command | CPU at tt |
|---|---|---|
| spur sweep, table learning and sampler-offset run | `python3 -m model.spur_sweep PARAMS.json` | 333 s (13 cold starts of 3 ms, 11 preset runs of 2.1 ms, one of 5 ms) |
| frozen-table sweep | `python3 -m model.spur_sweep PARAMS.json --frozen` | about 230 s (198 runs of 12 500 cycles, 1.15 s each) |
| cold start and relock | `python3 -m model.relock PARAMS.json` | 4.3 s (55 000 cycles) |
| loop bench entry | `model.loop.run_from_preset(path, preset, offset_s, cycles)` | about 0.1 ms a cycle |

Each build takes about a minute and is reused until a source changes. Two builds of one top must
not run at once, because they share a folder.

The spur is read from the ring's phase against an ideal clock. Once a reference cycle, in the
middle of the cycle, the model writes the tap-0 phase theta. The phase error theta - N f_ref t is
taken in windows, its linear trend removed, weighted by a flat-top window and transformed. A phase
sine of peak A rad reads A, and its sideband is 20 log10(A/2) dBc. The spur of a window is its
largest bin from bin 8 to f_ref/2, and a case reports its worst window. Tones above 25 MHz fold
into the band because the samples come at f_ref.

## Spur sweep

Tap errors in the sweep are the corner's nominal errors plus a sine whose largest adjacent spacing
error is 8 ps, the phase_spacing limit, which gives the largest first harmonic (10.45 ps) that the
row allows.

The product's cases run the whole logic from reset with the register writes of a cold start (NINT,
FRAC low, FRAC high, CTRL = 0x10, CTRL = 0x07), so the offset table is learnt as the product learns
it. Their 100 us windows begin at the lock flag and run to the end, at least 2 ms. A case whose lock
does not come within 1 ms of the enable, or leaves less than 2 ms after it, fails, and the sweep then
prints no figure. The case N = 16.0 from 15.9 commits the integer word alone (CTRL = 0x10) at 1 ms
and reads its windows from 100 us after that commit. The rows without the table and with the
first-order requantizer run the fraction path from a preset and are printed beside the figure.

The table's learning is read from the cold start at K = 1. Its tap tone lies far below 4 fc, so the
table holds from the end of calibration to the lock flag. learn_err_lsb is the largest distance of
an entry from its mean-removed tap error (in 1/1024 period at the calibration word's frequency) at
the lock flag, and learn_us the time from the first move of any entry until every entry stays
within 1.5 of 1/1024 period.

The frozen-table sweep presets the table with the mean-removed tap errors at each word's frequency
and holds it (+table, +freeze), for K/M = 0.01 to 0.99 at N_int = 15, and runs each word again
without the table. Each run has 50 us of settling and two 100 us windows. table_gain_db_max is the
largest rise of the spur that the table gives, and table_spur_dbc_max the largest spur with the
table; both must be at most 0 dB and -40 dBc. A run whose table output differs from the preset by
more than half of 1/1024 period, or moves, fails.

## Offset table in the loop

The requantizer applies the offset that the table puts out for a word three words later, so a
retimed edge carries the entry of an earlier word's tap. The table is therefore updated only on
edges that pass the residue gate and whose tap equals that of the word three words earlier (about
1300 edges in 2 ms at K/M = 0.02 and 0.98, some 160 for each tap). With the step of 0.055 of
1/1024 period, an entry needs several milliseconds to reach a tap error of 8/1024 period, so the
2 ms cases of the sweep start and end with a table that is still learning.

| Run (K/M 0.02, tap errors at the spacing limit, tt) | 2 ms | 4 ms | 6 ms |
|---|---|---|---|
| spur over that millisecond, dBc | -34.6 | -38.8 | -42.4 |
| entry of tap 2, 1/1024 period (ideal -8.6) | -1.9 | -4.1 | -5.3 |
| entry of tap 6, 1/1024 period (ideal +8.6) | 2.3 | 4.5 | 5.0 |
