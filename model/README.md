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
(fraction_path, or its y with the first-order requantizer and no table) with band and trim preset, and
`loop_model_whole` (`-GWHOLE=1`) runs bayfrac_logic, whose registers, sequencer and lock detector
drive band, trim, hold and the force modes.

## Faults

The logic bench injects faults through plusargs of either top, each from a reference cycle, and
model.loop.run passes them as keyword options of the same names.

| Plusarg | Fault |
|---|---|
| +ring_scale=F +ring_scale_cycle=C | ring frequency times F from cycle C (cycle 0 if C is not given) |
| +stall_cycle=C | no divider edge from cycle C |
| +short_above_hz=F | the divider counts n - 1 in every cycle that starts with the ring above F |
| +reset_cycle=C | rst_n low from reference edge C to the middle of that cycle |

Every cycle the model also writes reg_rdata with the address left at STATUS between writes, and
the analog controls as one word (hold, force up and force down from bit 0).

## Parameters

Every run reads the corner's JSON parameter file (model/params.py checks it and fails on a missing
or garbled key) and hands the model a flat "name value" file. The typed-in case
tests/cases/model_params_tt.json carries figures from the datasheet at tt, and its read_from key
says which run each came from and which are constructed.

## Runs

| Run | Command | CPU at tt |
|---|---|---|
| spur sweep, table learning and sampler-offset run | `python3 -m model.spur_sweep PARAMS.json` | 250 to 320 s (13 cold starts of 4 ms, 11 preset runs of 2.1 ms, one of 5 ms) |
| frozen-table sweep | `python3 -m model.spur_sweep PARAMS.json --frozen` | 200 s (198 runs of 12 500 cycles) |
| cold start and relock | `python3 -m model.relock PARAMS.json` | 7 to 9 s (105 000 cycles) |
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
does not come within 2 ms of the enable, or leaves less than 2 ms after it, fails, and the sweep then
prints no figure. The case N = 16.0 from 15.9 commits the integer word alone (CTRL = 0x10) at 2 ms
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

## Tap table in the loop

The table holds the position of each of the eight taps, in 1/1024 period and positive for a late
tap, and the requantizer quantizes against those positions rather than against whole eighths. The
fine phase T runs on a grid of 1/16 eighth from a second HK-MASH on frac(128 K/M), and a
second-order error-feedback loop picks the word P whose calibrated level P + tau(P) lies nearest
u = T - 2 q1 + q2, with q = level - u. The chosen tap's own error therefore enters the quantizer's
error on the same edge and is shaped with it, so a table that holds the true tap errors leaves no
tone at frac(K/M) f_ref. An earlier form added the entry looked up for one word to a word three
edges later, which applied (1 - z^-3) to the tap errors and could raise the spur above that of no
table. The loop is a single short adder, a compare and a mux, so it fits one fb_clk cycle, and the
modulators are pipelined a stage at a time ahead of it.

The realized error of each edge against its ideal instant, less the tap's table error, is known
exactly from the registers. An edge updates the entry of its own tap only when that error lies
within 1/256 period of zero, and the mean sign over all taps is removed from every update.

| Step | Own entry a sign, 1/1024 period |
|---|---|
| coarse | 0.4375 |
| fine | 0.0547 |

The path has seven divider cycles of fill after reset (modulus N_int, D at its centre), and the
model places its first reference edge against the last of them. `+table=v0,...,v7` presets the
entries, `+freeze` holds them, and `+coarse_cycles=C` keeps the coarse step for the first C
reference cycles.
