Bayfrac datasheet
=================

Bayfrac is a fractional-N charge-pump PLL for SKY130 at 1.8 V. A 50 MHz reference is multiplied
by N = 10.0 to 16.0 into eight phases of a 500 to 800 MHz clock. The fraction comes from a
third-order HK-MASH (modulus 2^20 - 3), and a retimer on the ring's eight phases moves each divider
edge by the modulator's accumulated error, requantized to eighths of a period.

Every figure below names the run that made it. All of them come from schematics with estimated
wire loads. Nothing has been drawn or extracted yet, and the loop model does not exist yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V +- 5%
   * - ref_clk
     - in
     - 50 MHz reference, CMOS levels
   * - clk0 to clk7
     - out
     - the eight phases, 45 degrees apart, each driving one lane load (40 fF, 20 Ohm)
   * - b0 to b3
     - in
     - ring band code; a higher code is slower
   * - t0 to t5
     - in
     - pump trim T, Icp = T x 1.5 uA, T = 1 to 63
   * - fup, fdn
     - in
     - force the pump up or down (calibration)
   * - hold
     - in
     - ties the C1 node to V_mid
   * - n0 to n4
     - in
     - divider modulus, captured at the divider's own output edge
   * - d0 to d5
     - in
     - retimer word D (0 to 35 eighths), captured at the divider edge
   * - fb_clk
     - out
     - divider output, the logic's clock
   * - late
     - out
     - early/late sample of the reference at the feedback edge

The analog top cell is circuits/pll.spice. The logic that drives n and d (rtl/) runs beside it in
the benches through ngspice's Icarus bridge, with kit buffers on both sides of every bridge.

Results
-------

The rows below were judged by ``signoff run signoff/bayfrac.toml`` on this tree
at tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low).
All are schematic figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - range_low
     - at most 500 MHz
     - 27.3
     - 42.6
     - 24.1
     - osc bench, slowest band at V_ctrl = 0.5 V
   * - range_high
     - at least 800 MHz
     - 2024
     - 1540
     - 2591
     - osc bench, fastest band at V_ctrl = 1.2 V
   * - band_overlap
     - at least 25%
     - 95.5
     - 95.9
     - 96.1
     - osc bench
   * - lock_typical, lock_corners
     - at most 3 us
     - 0.57
     - 0.57
     - 1.07
     - loop bench, settling run
   * - pump_match
     - at most 5%
     - 2.09
     - 2.11
     - 2.37
     - pump bench
   * - bias_start
     - at most 5 us
     - 0
     - 0
     - 0
     - bias bench, 20 us supply ramp

The settling run has the PFD, pump, filter, regulator, bias and reference buffer in transistors,
and the oscillator, divider and retimer behavioural, fitted at each corner to a run of the ring,
regulator and phase buffers. The HK-MASH and requantizer run as their RTL through ngspice's
Icarus bridge. It starts from the preset with the feedback 2.5 ns late, and lock_us is the first
time after which the 16-cycle mean PFD error stays within 50 ps of its final value and the
16-cycle mean frequency within 0.1% of 799.0 MHz, held for at least 1 us to the end of the run.
The final mean errors are -8.5 ps (tt), -25 ps (ss) and -5.2 ps (ff). After the first
microsecond of the typical run no cycle's error exceeds 186 ps, and the rms is 74 ps, which is the
requantizer's residue (below an eighth of a period, 156 ps) in a noiseless run, so it is no
random jitter figure.

Rows transistor_count, transistor_sign and power come from ten reference cycles on transistors
alone (``make loop-transistors``), and divider_moduli from the full divider program (``make
divider``). Both take longer than a sign-off run can give them (see below), so these rows are
open in signoff/pending. Every other row of the specification is not built yet.

Loop operating point
--------------------

From the osc bench's operating-point search in the loop bench, at 799.0 MHz (N = 15 + 1027602/M):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - V_ctrl preset (V)
     - Preset error (mV)
     - Kvco (MHz/V)
     - Trim code T
   * - tt
     - 6
     - 0.8532
     - 0.05
     - 2349
     - 9
   * - ss
     - 1
     - 0.8496
     - 0.21
     - 2122
     - 10
   * - ff
     - 14
     - 0.8457
     - 0.02
     - 2454
     - 9

The trim code is the one that puts fc at 2.5 MHz with the measured Kvco and R1 = 8 kOhm. Kvco is
about three times the plan's 0.5 to 0.9 GHz/V, so the code sits near 9 instead of 19 to 46, and
at N = 10 a code step would be about 8% of fc. The band for 800 MHz is 1 at ss and 14 at ff,
which leaves little margin at either end of the bank.

Blocks
------

Block figures from their own benches, schematic:

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - ss
     - ff
     - Run
   * - bias
     - each output current
     - 10.21 uA
     - 10.80 uA
     - 10.22 uA
     - bias bench
   * - bias
     - power (with the four bench loads)
     - 0.113 mW
     - 0.113 mW
     - 0.120 mW
     - bias bench
   * - pfd
     - reset delay
     - 353 ps
     - 493 ps
     - 262 ps
     - pfd bench (budget 250 to 400 ps, missed at ss)
   * - pfd
     - up/down overlap difference
     - 4.5 ps
     - 4.7 ps
     - 4.6 ps
     - pfd bench (budget 20 ps)
   * - pfd
     - up minus down width at +100 ps
     - 107.7 ps
     - 108.6 ps
     - 107.4 ps
     - pfd bench, no dead zone
   * - cp
     - Icp at T = 32
     - 49.6 uA
     - 52.7 uA
     - 49.6 uA
     - pump bench
   * - lf
     - hold path (DR3, limit 80 Ohm at ss)
     - 19.9 Ohm
     - 25.4 Ohm
     - 17.4 Ohm
     - ``make hold``
   * - lf
     - V_ctrl - V_mid against Icp R1, forced at half code
     - 0.29%
     - 0.34%
     - 0.30%
     - ``make hold`` (limit 2%)
   * - reg
     - closed-loop bandwidth
     - 91 MHz
     - 53 MHz
     - 132 MHz
     - scratch AC run with a resistive ring stand-in
   * - reg
     - rejection at 5 MHz (budget 36 dB)
     - 45.0 dB
     - 41.2 dB
     - 48.2 dB
     - same
   * - reg
     - output noise at 100 kHz (budget 15 nV/rtHz)
     - 14.7
     - 18.8
     - not run
     - same, .noise
   * - ring
     - supply ripple deviation (not the sign-off bench)
     - 0.079%
     - not run
     - not run
     - scratch transient, 20 mV at 5 MHz on vdd
   * - retimer
     - latency besides D
     - 1.37 ns
     - 1.38 ns
     - not run
     - retimer alone, D = 0, 1, 4, 5
   * - retimer
     - spread of latency over taps 0, 1, 4, 5 (budget 2 ps)
     - 2.6 ps
     - 4.6 ps
     - not run
     - same

The divider chain ran once at tt for 86 ns of its bench (periods 6, 13, 24, 7, 7, 8, 8 exactly as
programmed, including range changes), with an earlier retimer. The pump's force modes at half
code move V_ctrl to 0.32 and 1.30 V at ss, outside the window, because the oscillator gain is
higher than planned (DR2 assumed +-0.25 V).

Simulation cost
---------------

CPU time of one run on one core (ngspice 45, single thread). The loop rows are from the sign-off
run above; osc and pump are from their own runs at design time, on the same netlists. The whole
of CI (pytest and the sign-off run) took 15 minutes on a clean clone with eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - loop: operating point
     - 113 s
     - 149 s
     - 230 s
   * - loop: settling run, 4.2 us
     - 256 s
     - 252 s
     - 271 s
   * - osc
     - 122 s
     - 93 s
     - 221 s
   * - pump
     - 84 s
     - 94 s
     - 90 s

The whole loop on transistors holds about 2700 devices, the retimer 1350 of them. On 40 ns of it
at tt (run with reltol = 3e-3 and a 40 ps step limit) ngspice took 21 s of CPU for each ns after
start-up, at 50 accepted points and 350 Newton iterations a nanosecond, after 3.5 minutes for the
operating point. At that rate 0.5 us takes about 3 hours and 3.5 us about 20 hours; the
``make whole`` target (0.5 us at tt) was not run to its end. The ten-cycle run of ``make
loop-transistors`` simulates about 300 ns, so it takes close to two hours a corner, and the full
divider program about five hours a corner. One ``make loop-transistors`` run at tt, on the logic
from before the requantizer fix, reached its alignment stop (last feedback edge 34.5 ns) and the
pump turn-on at 64.4 ns after about 35 minutes, and was still running when this datasheet was
written, so it gives no figure.

Not run
-------

- The loop model, and with it bandwidth, phase margin, fractional spurs, relock and the model's
  agreement with the transistors on a phase step (within 20% is required).
- Supply ripple, reference spur, jitter and phase spacing benches.
- Mismatch runs of any block.
- Layout: the ring is not drawn, so there is no area figure and no extracted run.
- The logic bench, the reset test of the whole logic and the OpenROAD flow; the sequencer,
  detectors, registers, band search and trim logic do not exist yet.
- The shortest bench of each block at the crossings of the ranges.
