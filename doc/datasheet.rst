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

The rows below come from the benches of signoff/bayfrac.toml at tt (1.8 V, 27 C), ss (1.71 V,
125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low), run one bench at one corner
by ``make osc``, ``make loop``, ``make pump`` and ``make bias``. The loop's figures are from
``make loop`` on this tree at each corner; the other benches' figures are from an earlier tree, whose only circuit difference is the divider's cell 1, which none of them holds.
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
     - 26.7
     - 41.8
     - 23.4
     - osc bench, slowest band at V_ctrl = 0.5 V
   * - range_high
     - at least 800 MHz
     - 1951
     - 1486
     - 2495
     - osc bench, fastest band at V_ctrl = 1.2 V
   * - band_overlap
     - at least 25%
     - 95.6
     - 96.0
     - 96.2
     - osc bench
   * - lock_typical, lock_corners
     - at most 3 us
     - 0.39
     - 0.43
     - 1.07
     - loop bench, settling run
   * - transistor_count
     - 0 wrong cycles
     - 0
     - 0
     - 0
     - loop bench, ten cycles on transistors alone
   * - transistor_sign
     - 1
     - 1
     - 1
     - 1
     - loop bench, ten cycles on transistors alone
   * - power
     - at most 44 mW (tt)
     - 7.60
     - 6.58 (not judged)
     - 9.23 (not judged)
     - loop bench, ten cycles on transistors alone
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
The final mean errors are -8.2 ps (tt), -25 ps (ss) and -3.5 ps (ff). The residue of the
requantizer (below an eighth of a period, 156 ps) stays on every cycle of this noiseless run, so
its cycle-to-cycle error is no random jitter figure.

The ten-cycle run has every block in transistors: the whole top cell with its lane loads, and
the HK-MASH and requantizer RTL through the Icarus bridge. It starts from the same preset with
the pump off (trim code 0). It measures the ring's rate over 14 periods from 12 ns and sets the
reference to that rate divided by the mean modulus, so that the ten cycles start in lock in
frequency. The logic's first cycle after reset is its pipeline fill, of modulus 15 with D
unchanged, so the run waits for the second feedback edge after reset (stopping at 35 ns, or at
60 ns where no feedback edge has come by then), moves the reference so that its next edge leads
that train by 1 ns, turns the pump on 10 ns after that edge, and follows ten reference cycles.
count_errors counts the cycles in which the divider interval differs from the modulus that the
logic asked for, or the retimed interval from 8M + D_k - D_(k-1) eighths by more than 1/32 of a
period, both counted in ring cycles between tap-0 edges. correct_sign is 1 where the net charge
that the pump put on the filter in the ten cycles moves the oscillator in the direction that
removes the starting offset, the phase error of the first of the ten cycles. The charge is the
change of C1 v(c1) + C2 v(V_ctrl) + C3 v(vc3) from 1 ns before the first to 1 ns before the
eleventh reference edge, with C1 = 160 pF, C2 = 0.80 pF and C3 = 0.32 pF (the filter's MIM
capacitors with their estimated wire loads). power_mw is the mean vdd power over the ten cycles.

.. list-table::
   :header-rows: 1

   * - Ten-cycle run
     - tt
     - ss
     - ff
   * - count_errors
     - 0
     - 0
     - 0
   * - correct_sign
     - 1
     - 1
     - 1
   * - reference rate set at the alignment
     - 49.939 MHz
     - 50.062 MHz
     - 50.001 MHz
   * - starting offset (feedback late is positive)
     - +983 ps
     - +1104 ps
     - +1038 ps
   * - mean offset of the ten cycles
     - +199 ps
     - +255 ps
     - +278 ps
   * - net charge on the filter over the ten cycles
     - +28.5 fC
     - +40.5 fC
     - +44.5 fC
   * - C1 change over the ten cycles
     - +179 uV
     - +251 uV
     - +276 uV
   * - V_ctrl change over the ten cycles (read 1 ns before a reference edge)
     - -0.12 mV
     - +0.38 mV
     - +0.25 mV
   * - ring frequency over the ten cycles
     - 802.2 MHz
     - 804.4 MHz
     - 803.2 MHz
   * - power
     - 7.60 mW
     - 6.58 mW
     - 9.23 mW

Every column is from ``make loop`` on this tree at its corner, the three run side by side.

The starting offset differs from the intended 1 ns by the difference between the requantizer residues
of the aligned edge and the first edge of the ten cycles, which is at most one fine-phase step
(156 ps). The sign is read from the charge on the filter's capacitors because V_ctrl alone does
not show it: V_ctrl, read 1 ns before a reference edge, still carries up to 0.5 mV from the last
pump pulse, which varies from cycle to cycle, while ten cycles of net charge move the 160 pF C1
by only tens to hundreds of microvolts. At tt V_ctrl fell by 0.12 mV over the ten cycles while
C1 rose by 179 uV. With the earlier 300 ps start the loop took the offset out within two cycles
(+284, +214, then -15 to -167 ps at tt), the net charge was +1.1 fC and V_ctrl fell by 0.23 mV,
so the former V_ctrl figure gave correct_sign 0 at tt; the charge on the same run's waveforms
gives 1. A start of 1 ns keeps the charge large against the pump's mismatch over ten cycles.

The slow-corner count was mended in this tree. With the held 2/3 cell used for every cell of the
divider, six of ten cycles were wrong at ss: on words of 14 and above whose fine phase is 6 or 7
the retimed edge came from tap 0, 6/8 or 7/8 of a period early, because the set flip-flop of
cell 1 made the divider's output about 200 ps later. Cell 1 is clocked in every cycle, so it
keeps plain flip-flops (div23), and only cells 2 and 3 are held (div23_hold). divider_moduli,
from the full divider program (``make divider``), takes about five hours of CPU a corner and
stays open. Every other row of the specification is not built yet.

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
     - 5
     - 0.8487
     - 0.10
     - 2365
     - 9
   * - ss
     - 0
     - 0.8415
     - 0.17
     - 2124
     - 10
   * - ff
     - 14
     - 0.8538
     - 0.01
     - 2396
     - 9

The trim code is the one that puts fc at 2.5 MHz with the measured Kvco and R1 = 8 kOhm. Kvco is
about three times the plan's 0.5 to 0.9 GHz/V, so the code sits near 9 instead of 19 to 46, and
at N = 10 a code step would be about 8% of fc. The band for 800 MHz is 0, the fastest, at ss and
14 at ff, which leaves no margin at the fast end of the bank and little at the slow end.

The osc bench loads every ring node with the 6 fF wire to its restorer that the top cell has.
Without it the preset was 3% slow in the whole loop at tt (775 against 799 MHz).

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

CPU time of one run on one core (ngspice 45, single thread). The loop's figures are from
``make loop`` on this tree, the three corners run side by side with one more ten-cycle run on
eight cores (about seven simulations at once). The osc and pump times are from the runs of an
earlier tree, on the same benches.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - loop: operating point
     - 278 s
     - 307 s
     - 475 s
   * - loop: settling run, 4.2 us
     - 817 s
     - 767 s
     - 859 s
   * - loop: ten cycles on transistors, to 11 reference cycles after the pump turns on
     - 4769 s
     - 2896 s
     - 5705 s
   * - osc
     - 225 s
     - 207 s
     - 335 s
   * - pump
     - 84 s
     - 94 s
     - 90 s

The whole loop on transistors holds about 2700 devices, 1164 of them in the retimer, and expands
to 12 567 equations. The ten-cycle run spends about 5 minutes on expansion and the operating
point and then about 12 s of CPU a nanosecond at tt. It runs at reltol = 3e-3. On the earlier
deck with the 300 ps start and the V_ctrl figure, the same tt deck at the default tolerance (run
beside it, outside the sign-off run) took 5495 s against 4036 s and gave the same count (0) and
power (7.592 against 7.578 mW), but correct_sign 1 against 0: there the first feedback edge after
reset came at 13.6 ns instead of 35.0 ns, so the run aligned on another edge and started 381 ps
late, with a mean offset of +110 ps and V_ctrl up 0.21 mV. The present deck (1 ns start, charge figure) at the default
tolerance, run at tt beside the three corner runs and outside the sign-off run, took 6525 s
against 4769 s and gave the same count (0) and sign (1), power 7.618 against 7.604 mW, and a net
charge of +43.5 against +28.5 fC. It set the reference to 50.068 against 49.939 MHz, from the
ring's rate over the same 14 periods, and started 1082 against 983 ps late (mean offset +303
against +199 ps), which accounts for the larger charge. Both tolerances thus agree on count,
sign and power.
On a 10 ns trial of the same deck with a kit buffer in the retimer's place, the transient ran 2.9
times faster (20 s against 58 s), so the retimer is the main lever left.

``make whole`` runs 0.5 us of the whole loop on transistors at tt from the preset, with the pump
on from the start and the same deck and tolerance as the ten-cycle run. On the tree before the
divider's cell 1 change it took
5042 s of CPU after the 188 s operating-point search, about 10 100 s a microsecond, so 3.5 us
would take about 9.8 hours a corner. An earlier run at the default tolerance was stopped by the
bench's former 120-minute limit before it ended. The full divider program takes about five
hours a corner.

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
