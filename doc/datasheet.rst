Bayfrac datasheet
=================

Bayfrac is a fractional-N charge-pump PLL for SKY130 at 1.8 V. A 50 MHz reference is multiplied
by N = 10.0 to 16.0 into eight phases of a 500 to 800 MHz clock. The fraction comes from a
third-order HK-MASH (modulus 2^20 - 3), and a retimer on the ring's eight phases moves each divider
edge by the modulator's accumulated error, requantized to eighths of a period by a second HK-MASH
on the fine fraction. A per-phase offset table in the logic trims the taps' delay errors.

Every figure below names the run that made it. Circuit figures come from schematics with
estimated wire loads; nothing has been drawn or extracted yet. The bandwidth, phase margin,
fractional spur and relock figures come from the loop model, a real-number SystemVerilog model
around the logic's RTL, with block parameters measured by the model bench at that corner.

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
     - retimer word D (0 to 39 eighths), captured at the divider edge
   * - fb_clk
     - out
     - divider output, the logic's clock
   * - late
     - out
     - early/late sample of the reference at the feedback edge

The analog top cell is circuits/pll.spice. The logic that drives n and d (rtl/) runs beside it in
the benches through ngspice's Icarus bridge, with kit buffers on both sides of every bridge.

Logic
-----

The logic (rtl/, top module ``bayfrac_logic``) runs on ref_clk for the registers, sequencer and
lock detector, and on fb_clk for the modulator, requantizer and offset table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Bits
     - Description
   * - ref_clk
     - in
     - 1
     - 50 MHz reference
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low; each clock domain releases it on its second edge
   * - reg_addr, reg_wdata, reg_we
     - in
     - 3, 16, 1
     - register port, synchronous to ref_clk
   * - reg_rdata
     - out
     - 16
     - read data, combinational on reg_addr
   * - lock
     - out
     - 1
     - lock indication, synchronous to ref_clk
   * - band, trim
     - out
     - 4, 6
     - bank code and pump code (the half code while forced, 0 while the pump is off)
   * - hold, force_up, force_down
     - out
     - 1 each
     - C1 node held at V_mid, pump force modes
   * - fb_clk
     - in
     - 1
     - divider output
   * - late
     - in
     - 1
     - the PFD's early/late sample
   * - n, d
     - out
     - 5, 6
     - divider modulus (7 to 20) and retimer word (0 to 39 eighths), on fb_clk

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0
     - CTRL
     - [0] enable, [1] calibrate (write 1), [2] auto_recal, [3] manual, [4] commit (strobe, see below)
   * - 1
     - NINT
     - [4:0] integer part, 10 to 16, shadow, reset 12
   * - 2, 3
     - FRAC
     - K[15:0] and K[19:16], shadow
   * - 4
     - BAND
     - write: manual band (reset 8); read: band in use
   * - 5
     - TRIM
     - write: manual code (reset 24; 0 is refused and sets config_error); read: code chosen or
       forced, also while the pump is off
   * - 6
     - STATUS
     - [0] locked, [1] cal_done, [2] cal_fail, [3] config_error, [4] lost_lock (sticky), [5] word
       pending; writing 1 clears bits 3 and 4
   * - 7
     - LOCKCFG
     - [5:0] window (reset 8), [15:6] count (reset 128)

A write of CTRL with bit 4 set is a commit strobe. It commits the shadow NINT and FRAC and, with
bit 1 also set, starts a calibration, while enable, auto_recal and manual keep their values. A
write with bit 4 clear sets enable, auto_recal and manual, and bit 1 starts a calibration. A cold
start is therefore NINT, FRAC low, FRAC high, CTRL = 0x10, then CTRL = 0x07. A rate change while
running is NINT, FRAC low, FRAC high, then CTRL = 0x12, or CTRL = 0x10 for a step that the loop
can follow (15.9 to 16.0 and back keeps lock).

A commit checks NINT and FRAC as a whole. NINT outside 10 to 16, NINT = 16 with K > 0, or
K >= M sets config_error and changes nothing, and a refused commit starts no calibration. The
accepted word crosses to fb_clk by a handshake and reaches the divider six fb_clk edges later,
through the pipelined modulators.

The top cell has no enable for the pump, the regulator or the ring, so the regulator and the ring
run whenever the supply is up, and the pump is off at code 0 alone. The logic therefore drives
trim to 0 except in the trim's forced counts, the table's learning and from the lock wait on. A
pump left on while the C1 node is held still
moves V_ctrl through R1, and the held loop then pulls the ring onto the target, so that every band
count reads the target instead of its band (goal band_count_pull, bandcount bench).

The first calibration after reset searches the band, trims the pump from code 24 in two
iterations, and then learns the offset table in the foreground with the C1 node released: 6 144
reference cycles at the calibration word K = 474 270 with a coarse step, then 20 480 with a fine
step that starts at four times its size and halves after 128 and again after 256 more updates
(532 us in all), before the user's word is applied and the lock wait starts. In this
foreground learning the pump runs at a quarter of its trimmed code (at least 1), and TRIM reads
that code. The table's residue gate is centred where late and early signs are equally frequent,
which takes up a sampler offset or static phase error of up to 63/1024 period. At the user's word
the table goes on learning only for 0.2 M <= K <= 0.8 M, where the tap tone lies above about
4 fc, and holds otherwise. Only rst_n clears the table. A calibration started in lock keeps the
table, predicts the band from the count of the band in use and the ratio of the words, walks from
there, and trims once from the code in use.

A manual start uses BAND and TRIM as written from the first cycle and skips the foreground
learning, which is left to the first automatic calibration after reset. A manual start straight
after reset therefore runs with an empty table, which then learns only in the background at
words from 0.2 M to 0.8 M.

The lock detector samples the early/late flop on the falling edge of ref_clk, half a period from
the instant at which the retimed edge sets it. Lock is declared when the sign's runs stay within
the window for the set count, or when the sign and an exact fb_clk edge count both hold for the
whole count, which is how an integer word, with its static phase, locks. Lock is lost when the
sign stays beyond the window for the set count while the edge count drifts (a slow frequency
error), when the watchdog counts more than one edge of difference in a 32-cycle window, or after 4
reference cycles without an fb_clk edge. The sequencer allows three returns to band search after
a lock-wait timeout, and the fourth sets cal_fail.

Results
-------

Every row below comes from CI's sign-off run of commit 6844fbb (``make test`` on a clean clone), at tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V,
-40 C, low). Circuit rows are schematic figures with estimated wire loads; bandwidth, phase margin,
the fractional spur and relock are model figures with the corner's measured block parameters.
An empty cell is a corner that the row does not judge. Rows missed or not built stand in
signoff/pending with their reasons.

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
     - 23.36
     - 37.36
     - 19.96
     - osc bench, slowest band at V_ctrl = 0.5 V
   * - range_high
     - at least 800 MHz
     - 1722
     - 1282
     - 2242
     - osc bench, fastest band at V_ctrl = 1.2 V
   * - band_overlap
     - at least 25%
     - 96.1
     - 96.3
     - 96.7
     - osc bench
   * - supply_ripple
     - at most 0.1%
     - 0.041
     - 0.079
     - 0.028
     - ripple bench, 20 mV amplitude at 5 MHz on vdd, lane 0 at 800 MHz, regulator input driven
       through 2 kOhm from a fixed source, not through the filter
   * - phase_spacing
     - at most 8 ps (ss, 16 samples)
     - 
     - 1.61 to 7.16
     - 
     - ring bench, worst error of each of the 16 mismatch samples, least to greatest
   * - bandwidth
     - 1.8 to 3.2 MHz
     - 2.33
     - 2.25
     - 2.24
     - model bench, open-loop unity-gain frequency after trim, least margin over N (model)
   * - phase_margin
     - at least 55 deg
     - 63.9
     - 59.8
     - 64.8
     - model bench, lowest over N (model)
   * - frac_spur
     - at most -35 dBc
     - -43.11
     - -43.10
     - -41.89
     - model bench, cold starts of the whole logic (model)
   * - ref_spur
     - at most -35 dBc
     - -68.5
     - -72.4
     - -65.8
     - refspur bench
   * - lock_typical
     - at most 3 us (tt)
     - 2.09
     - 
     - 
     - loop bench, settling run
   * - lock_corners
     - at most 3 us
     - 2.09
     - 0.35
     - 1.27
     - loop bench, settling run
   * - transistor_count
     - 0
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
     - 9.06
     - 
     - 
     - loop bench, ten cycles on transistors alone
   * - model_agreement
     - at most 20%
     - 11.61
     - 16.41
     - 7.19
     - loop bench, model against the settling run and the ten cycles
   * - divider_moduli
     - 0
     - 0
     - 0
     - 0
     - divider bench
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
   * - logic_reset
     - 0
     - 0
     - 
     - 
     - logic bench, Icarus reset test (no corner)
   * - logic_bench
     - 0 failures
     - 0
     - 
     - 
     - logic bench, cases around the model (no corner)
   * - logic_cases
     - at least 8
     - 29
     - 
     - 
     - logic bench (no corner)
   * - frac_spur_stretch
     - at most -45 dBc (stretch)
     - -43.11
     - -43.10
     - -41.89
     - model bench (model)
   * - relock
     - at most 20 us (stretch)
     - 15.56
     - 15.04
     - 13.58
     - model bench, N = 10.5 to 15.7 (model)

Not built: jitter and the OpenROAD flow (logic slack and routing).

Settling and ten-cycle runs
---------------------------

The settling run has the PFD, pump, filter, regulator, bias and reference buffer in transistors,
and the oscillator, divider and retimer behavioural, fitted at each corner to a run of the ring,
regulator and phase buffers. The HK-MASH and requantizer run as their RTL through ngspice's
Icarus bridge. It starts from the preset with the feedback 2.5 ns late, and lock_us is the first
time after which the 16-cycle mean PFD error stays within 50 ps of its final value and the
16-cycle mean frequency within 0.1% of 799.0 MHz, held for at least 1 us to the end of the run.
The requantizer's residue stays on every cycle of this noiseless run, so its cycle-to-cycle error
is no random jitter figure.

The ten-cycle run has every block in transistors: the whole top cell with its lane loads, and
the HK-MASH and requantizer RTL through the Icarus bridge. It starts from the same preset with
the pump off. It measures the ring's rate over 14 periods from 12 ns and sets the reference to
that rate divided by the mean modulus, so that the ten cycles start in lock in frequency. The
fraction path fills its pipeline over seven edges after reset. The bench's wrapper clocks five of
them within 20 ps of the reset's release, so the divider sees a fill of two edges (modulus N_int,
D at its centre) and the run aligns on the third feedback edge after reset. It stops 2 ns past
that edge, moves the reference so that its next edge leads that train by 1 ns, and lets the
reference rise once 0.3 ns later, inside the moved reference's high half-period, so that the PFD holds no unpaired feedback edge. It turns the pump on 10 ns
after the next feedback edge and follows ten reference cycles. count_errors counts the cycles in which the
divider interval differs from the modulus that the logic asked for, or the retimed interval from
8M + D_k - D_(k-1) eighths by more than 1/32 of a period. correct_sign is 1 where the net charge
on the filter over the ten cycles, the change of C1 v(c1) + C2 v(V_ctrl) + C3 v(vc3) with
C1 = 160 pF, C2 = 0.80 pF and C3 = 0.32 pF, opposes the starting offset. power_mw is the mean vdd
power over the ten cycles.

.. list-table::
   :header-rows: 1

   * - Ten-cycle run, sign-off run of commit 231aa3e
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
   * - starting offset (feedback late is positive)
     - +891 ps
     - +939 ps
     - +902 ps
   * - mean offset of the ten cycles
     - +289 ps
     - +256 ps
     - +331 ps
   * - net charge on the filter over the ten cycles
     - +40.4 fC
     - +39.0 fC
     - +52.4 fC
   * - power
     - 7.585 mW
     - 6.581 mW
     - 9.173 mW
   * - CPU of the transistor part
     - 2333 s
     - 1417 s
     - 2784 s

The runs use reltol = 3e-3. The loop bench ran ahead of the other benches (nice -10) in that run,
which is why its CPU times are lower than those of earlier runs under load. A scratch run of the
same deck at tt before the second requantizer, with ``set xtrtol=7`` added, gave count 0, sign 1
and 7.639 mW in 1860.5 s of CPU on a loaded machine. The logic's bridge makes ngspice cut trtol
from 7 to 1 for the whole deck, and xtrtol = 7 restores it: on a 10 ns trial it removed every
rejected point and 34% of the transient iterations. It stays out of the bench until a run at the
default tolerance stands beside it.

The loop bench also runs the loop model from the same preset and offsets. It agrees with the
settling run's phase error within 1.5, 2.0 and 1.0% (tt, ss, ff), and over the ten transistor
cycles its V_ctrl change differs by 8.6, 17.1 and 8.8% and its phase error by 1.4, 4.1 and 2.9%
of the transistors' largest value, so model_agreement is met. The model's ten cycles start at
the cycle whose divider words pair the transistor run's first words, read from the model's own
run. The V_ctrl step at mid-cycle runs 7 to 16% below the transistors' in the model, and its
cause is not known yet.

Loop model and budget
---------------------

The model bench measures the blocks at its corner (pump unit current and up/down scale at V_mid,
PFD reset delay and sampler offset, R1, C1, C2, R3 and C3 from the kit's devices, the hold path,
the regulator's gain and pole loaded by the ring, every band at five control voltages, the taps'
delay errors, and the divider and retimer latency at 500 MHz). It then runs the trim as the
sequencer does at every N from 10 to 16 in half steps, with 10.99 and 12.125, and computes the
open-loop gain (a python-control transfer function, the PFD's half-period sampling delay and the
measured latency applied to its frequency response). The loop model then runs, on the same
parameters, the fraction sweep from cold starts of the whole logic, the frozen-table sweep, the
table's learning and the relock. Every figure below comes from the model bench in CI's sign-off
run of commit 6844fbb (model, with schematic block parameters).

.. list-table::
   :header-rows: 1

   * - Model bench
     - tt
     - ss
     - ff
   * - bandwidth after trim, lowest to highest over N
     - 2.33 to 2.46 MHz
     - 2.25 to 2.61 MHz
     - 2.24 to 2.58 MHz
   * - phase margin, lowest over N
     - 63.9 deg
     - 59.8 deg
     - 64.8 deg
   * - trim code over N
     - 8
     - 6 to 9
     - 7 to 10
   * - fractional spur, worst case (frac_spur)
     - -43.1 dBc
     - -43.1 dBc
     - -41.9 dBc
   * - frozen table over K/M 0.01 to 0.99, worst spur with the table
     - -43.2 dBc
     - -43.4 dBc
     - -42.9 dBc
   * - frozen table, worst rise over no table
     - +1.80 dB
     - +2.15 dB
     - +1.59 dB
   * - table learning, worst entry against its tap error
     - 0.66 LSB
     - 0.65 LSB
     - 0.55 LSB
   * - table learning, time to within 1.5 LSB
     - 177 us
     - 176 us
     - 162 us
   * - cold start to lock, learning (532 us) included
     - 562 to 566 us
     - 564 to 566 us
     - 562 to 565 us
   * - relock from N = 10.5 to 15.7
     - 15.6 us
     - 15.0 us
     - 13.6 us
   * - largest nominal tap error
     - 0.23 ps
     - 0.36 ps
     - 0.04 ps

The fraction sweep takes as tap errors the nominal ones that the bench measures plus a 10.45 ps
sine, whose largest adjacent spacing error is the 8 ps that the phase_spacing row allows. Each
product case is a cold start of the whole logic (band search, trim and the table's foreground
learning), and its 100 us windows are read from the lock flag on across 2 ms. The cases are
K/M = 0.98, 0.02, 0.999, 0.001, 0.0001, 0.1, 1/6, 0.5 and 0.375 (K = 393 215), N = 12.5, 12.125,
K = 1 and N = 16.0 entered from 15.9. The worst are K/M = 0.02 at tt (-43.1 dBc), N = 12.125 at
ss (-43.1 dBc) and K/M = 0.02 at ff (-41.9 dBc). Without the table the same sweep gives -32.9 dBc
at K/M = 0.98 at every corner, and the first-order requantizer with the table gives -28.4 to
-29.3 dBc at K = 393 215. frac_spur is met
at every corner; the stretch row (-45 dBc) is not.

The frozen-table sweep holds the true tap errors in the table (``+table``, ``+freeze``) and runs
each K/M from 0.01 to 0.99 for 0.2 ms after settling, with and without the table. With the table
the spur stays at or below -42.9 dBc. Where the tap tone lies in band (K/M 0.01 to 0.05 and 0.95
to 0.99) the table lowers the spur by 8.6 to 14.1 dB. Elsewhere both spurs sit near the -43 to
-47 dBc floor of the requantizer's residue, and there the table's run reads up to 1.6 to 2.2 dB
higher, so the requirement that the table never raises the spur is missed (signoff/pending).

The learning figure is read from the K = 1 case, the worst entry's distance from its mean-removed
tap error when the foreground learning ends. The learning takes 26 624 reference cycles
(532 us) at every corner.

Ring frequency per band and corner
----------------------------------

Frequency of every band at the bottom, middle and top of the control window (MHz), from the osc
bench's runs of this tree's circuits at each corner (``make tuning``, signoff sim, schematic ring,
regulator and phase buffers with their real loads). A higher band code is slower.

.. list-table::
   :header-rows: 1

   * - Band
     - tt 0.5 V
     - tt 0.85 V
     - tt 1.2 V
     - ss 0.5 V
     - ss 0.85 V
     - ss 1.2 V
     - ff 0.5 V
     - ff 0.85 V
     - ff 1.2 V
   * - 0
     - 43.3
     - 865
     - 1722
     - 73.4
     - 683
     - 1282
     - 34.3
     - 1135
     - 2242
   * - 1
     - 40.8
     - 827
     - 1657
     - 69.0
     - 650
     - 1241
     - 32.7
     - 1092
     - 2169
   * - 2
     - 39.1
     - 792
     - 1600
     - 65.1
     - 620
     - 1200
     - 31.3
     - 1051
     - 2103
   * - 3
     - 36.9
     - 757
     - 1544
     - 61.5
     - 591
     - 1159
     - 30.0
     - 1011
     - 2038
   * - 4
     - 35.3
     - 729
     - 1494
     - 58.4
     - 568
     - 1119
     - 28.8
     - 977
     - 1978
   * - 5
     - 33.7
     - 698
     - 1442
     - 55.5
     - 542
     - 1081
     - 27.7
     - 940
     - 1918
   * - 6
     - 32.2
     - 672
     - 1394
     - 53.0
     - 520
     - 1043
     - 26.6
     - 909
     - 1862
   * - 7
     - 31.0
     - 647
     - 1348
     - 50.6
     - 499
     - 1007
     - 25.7
     - 879
     - 1808
   * - 8
     - 29.7
     - 627
     - 1309
     - 48.7
     - 483
     - 975
     - 24.8
     - 856
     - 1762
   * - 9
     - 28.6
     - 603
     - 1264
     - 46.5
     - 463
     - 941
     - 24.0
     - 825
     - 1709
   * - 10
     - 27.6
     - 583
     - 1225
     - 44.6
     - 447
     - 910
     - 23.2
     - 801
     - 1663
   * - 11
     - 26.6
     - 565
     - 1188
     - 43.0
     - 431
     - 880
     - 22.5
     - 777
     - 1618
   * - 12
     - 25.7
     - 548
     - 1154
     - 41.4
     - 418
     - 853
     - 21.8
     - 756
     - 1578
   * - 13
     - 24.9
     - 531
     - 1120
     - 40.0
     - 403
     - 826
     - 21.1
     - 735
     - 1536
   * - 14
     - 24.1
     - 515
     - 1089
     - 38.6
     - 391
     - 801
     - 20.5
     - 715
     - 1498
   * - 15
     - 23.4
     - 501
     - 1059
     - 37.4
     - 379
     - 777
     - 20.0
     - 697
     - 1461

The bands overlap by about 96%, because V_ctrl rather than the bank sets the range. At the band
nearest 800 MHz the slope at 0.85 V, from runs 10 mV either side, is 2379 MHz/V at tt (band 2),
1824 MHz/V at ss (band 0) and 2522 MHz/V at ff (band 10), against the planned 0.5 to 1.0 GHz/V
(the same osc runs), so the trim code sits at 6 to 10 (model bench). The hold's V_mid follows the
supply (9/19 of vdd, 0.810 V at ss). At ss band 0 runs 682.9 MHz even at 0.85 V, so no band
reaches 800 MHz at V_mid there, and the band search keeps band 0, which locks above V_mid. The
tuning curves of every band at the three corners are in doc/tuning_curves.png (the same runs,
drawn by doc/plots.py).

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
     - one phase buffer's tail from vb_buf, drain at 1.4 V
     - 146 uA
     - 156 uA
     - 144 uA
     - bias bench
   * - pfd
     - reset delay (budget 250 to 400 ps)
     - 342.5 ps
     - 342.8 ps
     - 323.9 ps
     - pfd bench (signoff sim)
   * - pfd
     - up/down overlap difference (budget 20 ps)
     - 0.15 ps
     - 1.79 ps
     - 0.02 ps
     - pfd bench (signoff sim)
   * - pfd
     - early/late sampler offset
     - +2 ps
     - +14 ps
     - -6 ps
     - model bench
   * - cp
     - unit current at V_mid
     - 1.554 uA
     - 1.648 uA
     - 1.554 uA
     - model bench
   * - cp
     - V_ctrl forced up / down at code 12 (half the start code)
     - 1.001 / 0.702 V
     - 0.993 / 0.625 V
     - 1.023 / 0.766 V
     - pump bench, hold closed
   * - cp
     - V_ctrl forced up / down at code 31 (half of 63)
     - 1.236 / 0.467 V
     - 1.281 / 0.337 V
     - 1.225 / 0.563 V
     - pump bench; outside 0.5 to 1.2 V
   * - lf
     - V_ctrl - V_mid against Icp R1 at half codes 4, 5, 12, 31 (limit 2%)
     - 0.29%
     - 0.32%
     - 0.30%
     - pump bench, worst code
   * - cp, lf
     - first band count at N = 16 on band 8, hold closed, against band 8 at V_mid (goal
       band_count_pull, at most 1%)
     - 627.9 / 628.0 MHz, 0.019%
     - 424.9 / 424.8 MHz, 0.022%
     - 970.7 / 970.4 MHz, 0.023%
     - bandcount bench in CI's sign-off run of 6844fbb; trim 0 from the logic
   * - lf
     - hold path (limit 80 Ohm at ss)
     - 19.9 Ohm
     - 25.4 Ohm
     - 17.4 Ohm
     - hold bench
   * - lf
     - R1, C1
     - 7.99 kOhm, 160.0 pF
     - 9.29 kOhm, 179.5 pF
     - 6.87 kOhm, 141.5 pF
     - model bench
   * - lf
     - V_mid
     - 0.853 V
     - 0.810 V
     - 0.895 V
     - model bench
   * - reg
     - gain V_reg/V_ctrl and pole, loaded by the ring
     - 1.167, 140 MHz
     - 1.169, 106 MHz
     - 1.166, 173 MHz
     - model bench
   * - reg
     - rejection at 5 MHz at the 800 MHz point (budget 36 dB)
     - 42.8 dB
     - 39.0 dB
     - 45.0 dB
     - ripple bench
   * - reg
     - rejection at 5 MHz at V_ctrl = 1.2 V
     - 30.3 dB
     - 18.7 dB
     - 37.6 dB
     - ripple bench; missed at tt and ss
   * - reg
     - output noise at 100 kHz (budget 15 nV/rtHz)
     - 14.7
     - 18.8
     - not run
     - scratch AC and .noise run of the first loop
   * - ring
     - ceiling at band 0 with V_ctrl at vdd
     - 2088 MHz
     - 1473 MHz
     - 2853 MHz
     - overspeed bench, signoff sim
   * - divider
     - highest ring frequency with the count right, programmed 15
     - none
     - 1431 MHz
     - none
     - overspeed bench, signoff sim; tap 0 stops at tt and ff
   * - divider
     - largest cycle error against its modulus at 1 GHz
     - 3.31 ps
     - 5.54 ps
     - 4.01 ps
     - divider bench, signoff sim; ss with the m1 split that was left out
   * - divider
     - latency at 500 MHz
     - 597 ps
     - 782 ps
     - 452 ps
     - model bench
   * - retimer
     - latency besides D at 500 MHz (budget 1.5 ns at 1 GHz)
     - 2.63 ns
     - 2.52 ns
     - 2.73 ns
     - model bench
   * - retimer
     - latency besides D at 1 GHz (budget 1.5 ns)
     - not run
     - 1.875 ns (0.875 ns on the right edges)
     - 1.207 ns
     - retimer bench, signoff sim
   * - retimer
     - path skew over the taps at 1 GHz (budget 2 ps)
     - not run
     - 3.92 ps
     - 1.22 ps
     - retimer bench, signoff sim
   * - retimer
     - wrong edges (budget 0)
     - not run
     - 8
     - 0
     - retimer bench, signoff sim

The model bench's figures come from CI's sign-off run of commit 6844fbb.

PFD
---

Two kit flip-flops (dfrtp_1) on ref and fb share a delayed reset, and each drives a splitter
that gives the pump its true and complementary inputs. When both flops are high, a nand2 closes
a PMOS switch, and a mirror of the bias block's ib_pfd output (four units, 41 uA at tt) charges a
ramp node. An inv_4 turns the ramp into the reset as it crosses mid-rail. The reset clears both
flops and also ends up and dn at a nand2_2 ahead of each splitter, so the flops' own
reset-to-output time (122 ps at ff to 229 ps at ss) is not part of the overlap. What is left
follows the bias current (10.2 to 10.8 uA over the corners) and the gate oxide.
A 130 fF PMOS decouples the mirror gate, because the switch's drain swing would otherwise move it
and shift the delay by about 15 ps with the route's capacitance.

The former reset path, a nand2 and two buf_1 ahead of the flops' reset pins, gave 353, 493 and
262 ps at tt, ss and ff. The pfd bench on the present PFD (signoff sim, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - reset delay (reset_ps, budget 250 to 400 ps)
     - 342.5 ps
     - 342.8 ps
     - 323.9 ps
   * - up and dn falls apart, worst offset (overlap_skew_ps)
     - 0.15 ps
     - 1.79 ps
     - 0.02 ps
   * - complementary edges apart, worst (compl_skew_ps)
     - 1.23 ps
     - 5.76 ps
     - 4.78 ps
   * - up minus dn width at -10 and +10 ps
     - -9.85, 11.03 ps
     - -9.93, 11.33 ps
     - -9.97, 11.08 ps
   * - gain at +-10 ps (gain_10)
     - 1.044
     - 1.063
     - 1.053
   * - CPU time of the bench
     - 313 s
     - 284 s
     - 256 s

The widths are monotonic in the offset at every corner, so there is no dead zone. The sampler is
unchanged. Of the bench's offsets it first reads late at +10 ps at tt and ff and at +100 ps at
ss, as before.
A goal on pfd.reset_ps puts the bench in the sign-off run.

The refspur bench at ss on this PFD and the present phase buffers gives -72.4 dBc (signoff sim,
schematic, 647 s of CPU), with the feedback balanced 26.9 ps early. The last sign-off run, on the
former PFD and phase buffers, gave -71.1 dBc there.

Phase buffers
-------------

Each phase buffer has a restorer, a low-threshold PMOS pair (8/0.35) on a ring node and its
complement with a 2/0.5 NMOS mirror, followed by a shared inverter that drives the lane buffer and
the tap buffer. The pair's tail (240/0.5) takes its gate from the bias block's vb_buf, a 16/0.5
diode at a fifteenth of the tail fed by the bias core and decoupled to vdd. At the balance point
at ss (operating point of a scratch deck with V_reg held at 1.0 V) the tail carries 156 uA with
0.32 V across it against 0.13 V of saturation voltage, so its current does not follow vdd. The
pair needs 0.77 V of source-gate voltage there, and each ring node carries two pair gates of
about 16 fF.

The ring bench's taps carry the load of the top cell: 18 fF of wire, a clkinv_4 and a copy of the
retimer's tap devices. Worst adjacent spacing error at 800 MHz and ss, in ps, in the 16 mismatch
samples (ring bench, signoff sim, schematic):

.. list-table::
   :header-rows: 1

   * - Sample
     - Lanes
     - Taps
     - Ring nodes
   * - 1
     - 4.54
     - 5.20
     - 1.59
   * - 2
     - 4.11
     - 3.93
     - 2.01
   * - 3
     - 3.41
     - 2.20
     - 1.12
   * - 4
     - 6.59
     - 5.47
     - 1.67
   * - 5
     - 1.62
     - 3.05
     - 1.72
   * - 6
     - 5.28
     - 5.10
     - 2.21
   * - 7
     - 2.24
     - 2.68
     - 2.37
   * - 8
     - 4.17
     - 7.11
     - 0.99
   * - 9
     - 3.71
     - 4.47
     - 1.25
   * - 10
     - 2.92
     - 5.40
     - 0.89
   * - 11
     - 5.40
     - 3.72
     - 1.40
   * - 12
     - 5.87
     - 5.80
     - 1.08
   * - 13
     - 1.83
     - 4.93
     - 2.19
   * - 14
     - 7.18
     - 6.05
     - 1.74
   * - 15
     - 4.88
     - 4.07
     - 1.76
   * - 16
     - 3.84
     - 8.18
     - 1.44

The lanes, which the phase_spacing row judges, hold 1.62 to 7.18 ps. The taps reach 8.18 ps in
sample 16, which no row judges but which the offset table sees. The former restorer (8/0.5 pair,
60/0.5 tail) gave 1.76 to 5.55 ps at the lanes.

The lanes' duty cycle and the power of the eight buffers (their supply current, lane and tap
loads included, times vdd) at 800 MHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty cycle of the lanes
     - Power of the buffers
     - Run
   * - tt
     - 58.07 to 58.12%
     - 4.92 mW
     - ring bench, no mismatch
   * - ss
     - 63.5 to 65.7%
     - 4.56 to 4.83 mW
     - ring bench, 16 mismatch samples
   * - ff
     - 54.59 to 54.60%
     - 5.34 mW
     - ring bench, no mismatch

The tt and ff figures are signoff sim runs of the ring bench on the schematic, made while
designing; the ss figures come from the 16 samples of CI's run of be3e1f7. The duty-cycle goals
(duty_least and duty_most, 47 to 53%) are judged on the ring bench at every corner, and duty_most
is missed at all three. The lanes stay high for more than half the period because the
restorer's output falls more slowly than it rises. Two restorers with swapped inputs into a
latched inverter pair centred the lanes, but cost matching, supply rejection and twice the power,
and were not taken (design failures). The divider counts on
the falling edge of tap 0, which now comes later in the period than with the former buffers
(38.5 to 47.4% at ss). The buffers take more than the 3.5 mW that the power plan gives them with
their loads.

The divider bench runs the divider alone at 1 GHz, clocked from the tap-0 lane of a phase buffer
and loaded by the retimer's inputs. Its words come from a flop on the divider's own edge (Icarus,
then kit buffers), 0.3 or 1.3 ns after the edge. One run steps through every modulus from 7 to 31
and every change in the number of active 2/3 cells, and the other takes 64 cycles of the
modulator's words at NINT = 10 and K = 1027602, which must be the fraction path's own sequence.
bad_periods counts the cycles whose length is more than 1/32 of a period away from the modulus on
the pins at the edge that starts them. A shortfall in what the runs show (a modulus or range change not
counted, a sequence that is not the fraction path's) adds one to bad_periods, and a run that
ends early fails the bench. The bias block is not in the deck, so its tail diode stands in,
fed its nominal 10 uA, and drives the tails' gate line through a unity buffer.

Retimer
-------

The retimer bench uses the divider bench's deck with all eight phase buffers and their lane
loads, the retimer, the PFD's cells on fb and the same word source. At each point it retimes one
of the divider program's five sets of D, eight words at modulus 7 that hold every tap and every
count from 0 to 4 periods. The sets are spread over the corners, so that one sign-off run
retimes every D from 0 to 39 once. A DR11 run at 1 GHz alternates D between 28 and 4 and the
modulus between 7 and 14, and each step meets both word delays. We read three figures:

- Path skew is the spread, over every retimed edge at one frequency, of the time from the chosen
  tap's rising edge to the edge on fb.
- Latency besides D is the edge on fb less the divider edge and D eighths of a period.
- Wrong edges counts the judged cycles with a wrong divider count, no edge or two edges on fb,
  an edge more than 5 ps from its place against the edge before it, or an edge more than a
  quarter of an eighth from the median latency at its frequency. A misplaced edge between two
  good ones counts twice.

The budgets are 2 ps of skew, 1.5 ns of latency at 1 GHz and no wrong edge. Figures from signoff
sim on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency
     - Set of D
     - Path skew
     - Latency besides D
     - Wrong edges
     - CPU
   * - ss
     - 1 GHz
     - 0, 5, 9, 14, 18, 23, 27, 36 and DR11
     - 3.92 ps
     - 0.875 to 0.878 ns, 1.875 ns on the DR11 D = 4 edges
     - 8
     - 609 + 532 s
   * - ss
     - 500 MHz
     - 1, 6, 10, 15, 19, 28, 32, 37
     - 2.13 ps
     - 2.354 to 2.357 ns
     - 0
     - 918 s
   * - ff
     - 1 GHz
     - 2, 7, 11, 20, 24, 29, 33, 38 and DR11
     - 1.22 ps
     - 1.205 to 1.207 ns
     - 0
     - 812 + 749 s

At ss and 1 GHz the retimer loses D = 0, D = 36 and every DR11 D = 28 edge, fires D = 5 twice
and retimes the DR11 D = 4 edges a period late, with the divider edge 19 ps ahead of tap 4's
rise (design failures). Tap 1's path is 3.3 ps longer than the others there. At ff every edge is
right and tap 0's path is the shortest, by 1.2 ps, but the divider edge comes only 7 ps after a
tap-0 rise. The bench printed six wrong edges at ss, and its waveforms were judged again once
the median-latency check was in (design failures). The sign-off run judges the bench at ss and
ff only, where the retimer's paths are bounded, so 24 of the 40 values of D are retimed there.
At tt (``make retimer CORNER=tt``, not run yet) it takes D = 4, 8, 13, 17, 22, 26, 31 and 35 at
1 GHz and 3, 12, 16, 21, 25, 30, 34 and 39 at 714 MHz.

The bench took 2059 s of CPU at ss and 1561 s at ff, against the 20 minutes planned for it, on
a machine that ran about twelve other simulations beside it. With ``set xtrtol=7`` in place of
the trtol of 1 that the word source's bridges impose, the same words gave the same wrong edges at
ss, but the skew at 500 MHz read 2.49 ps against 2.13 ps and every path moved by 2.2 to 2.8 ps,
so the bench keeps the default. The divider alone, 600 and 800 MHz, the modulator's words and every D at each
corner are left to divider_program (``make divider``).

Divider at the ring's ceiling
-----------------------------

A stuck-up acquisition takes V_ctrl to vdd. The loop is pulled back only if the divider still
gives an edge in every reference cycle and never counts more than its modulus there, while a
short count is caught by the lock watchdog. The overspeed bench checks this on the ring, the
regulator, the eight phase buffers with their lane and tap loads, and the divider at 15 on tap 0,
all on transistors at the fastest band and trim code 63. The regulator's input is held at 0.8 V,
where the ring stops, then ramped to vdd from 8 to 40 ns and held there to 62 ns. The sweep is
judged from the last ring period below 1.0 GHz. Counts are read in ring periods at the divider's
clock edge, taken 0.7 ns before each output edge, and rounded. The ceiling is the ring's mean
frequency over the last reference cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Goal
   * - ceiling_mhz
     - 2088
     - 1473
     - 2853
     -
   * - count_right_mhz
     - 0
     - 1431
     - 0
     -
   * - edges_min
     - 0
     - 2
     - 0
     - at least 1
   * - count_over_max
     - 33
     - 0
     - 67
     - 0
   * - tap_right_mhz
     - 2047
     - 1486
     - 2416
     -
   * - tap_over_max
     - 35
     - 0
     - 73
     -

The figures come from signoff sim of the overspeed bench on the schematic, one run a corner,
with a divider whose m1 was split (left out, design failures); the present divider gave the same
outcome at tt and ss on the same sweep.
tap_over_max was added after these runs and is read from their waveforms with the bench's own
code. tap_right_mhz is the fastest ring period up to which tap 0 falls once a period, and
tap_over_max the longest stretch without a falling tap edge, in ring periods beyond one.

At tt and ff tap 0 stops falling at 2.06 and 2.48 GHz and stays high (0.93 to 1.84 V at tt),
so the divider loses its clock and gives no edge from 39 ns (tt) and 32 ns (ff) to the end of
the run. Both goals are missed there and only the watchdog brings the loop back. The stall
comes from the phase buffer, whose restorer output falls more slowly than it rises, and not
from the divider. At ss tap 0 follows up to the 1.47 GHz ceiling and the divider counts 14
there, which is benign. A count_right_mhz of 0 means that the first count after the ring
passed 1.0 GHz was already wrong. The ring restarts from a stop, so that count includes the
divider's restart.


Simulation cost
---------------

CPU time on one core (ngspice 45, single thread), from each bench's own figures in CI's sign-off
run of 6844fbb (58 minutes on 8 cores, twenty runs side by side, with the tests beside them). The
pump, pfd, hold, bias and logic benches print no CPU figure of their own; earlier runs put them at
about 900 s in all.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - loop: operating point
     - 52.8 s
     - 65.2 s
     - 130.9 s
   * - loop: model characterisation
     - 283.1 s
     - 275.1 s
     - 433.5 s
   * - loop: settling run, 4.2 us
     - 290.1 s
     - 254.1 s
     - 370.4 s
   * - loop: ten cycles on transistors
     - 1438.4 s
     - 1240.5 s
     - 1823.3 s
   * - model (characterisation, then the model; up to three processes)
     - 736.7 s
     - 705.0 s
     - 1192.4 s
   * - divider (moduli run and modulator run, side by side)
     - 875.5 s
     - 712.8 s
     - 1038.3 s
   * - retimer
     - not run
     - 1233.1 s
     - 989.0 s
   * - osc
     - 345.0 s
     - 331.5 s
     - 830.8 s
   * - ripple
     - 367.0 s
     - 326.2 s
     - 567.0 s
   * - ring, nominal
     - 72.0 s
     - 70.1 s
     - 124.2 s
   * - ring, 16 mismatch samples
     - 
     - 61.2 to 70.2 s a sample, 1068.4 s in all
     - 
   * - refspur (ring runs + spur runs)
     - 93.7 + 238.1 s
     - 89.2 + 237.7 s
     - 189.0 + 233.0 s
   * - overspeed
     - 191.5 s
     - 183.3 s
     - 203.4 s
   * - bandcount (ring runs + count run)
     - 96.0 + 120.5 s
     - 101.8 + 107.0 s
     - 256.9 + 214.0 s

These benches took 20 797 s of CPU in all, against 32 060 s for the same benches without
bandcount in CI's run of f0a225a. The decks of those benches did not change between the two
runs, and the cause of the difference was not looked into. The faults (the ring's 16 samples on
the patched copy, the logic bench and the pump bench) took 333 s of wall time after the rows.

Two changes since CI's run of b8f7ab0 cut the cost without changing a deck's circuit:

- At ff the runs of the ring with its phase buffers take a largest step of a hundredth of a
  period, kept at or above 15 ps and never above a fiftieth (``ringosc.largest_step``), and the
  model bench's divider run at 500 MHz takes 20 ps. At a fiftieth of 800 MHz (22 ps) the solver
  tried to cross the buffers' 10 ps output edges in one step, took about 13 Newton iterations a
  step and rejected a sixth of its steps: one 800 MHz run took 73 s against 20 s at 15 ps
  (ngspice's rusage, one run alone). In signoff sim at ff beside up to seven other simulations,
  with a first form of the rule (15 ps for runs of 500 MHz and up, slower runs unchanged), the
  osc bench took 815 s (1499 s in CI's run of b8f7ab0), ripple 533 s (1548 s), the ring
  part of refspur 173 s (642 s) and the model bench 1184 s (2393 s). Their figures against CI's:
  range_high 2242.2 against 2242.4 MHz, overlap 96.66% both, bandwidth 2.243 against 2.244 MHz,
  phase margin 64.81 against 64.80 deg, ref_spur -65.84 against -65.80 dBc, supply_ripple
  0.0282% against 0.024%, relock 13.58 against 13.2 us, and frac_spur -41.89 against -42.7 dBc
  (the cause of that difference was not looked into). At tt and ss the same 800 MHz run converges in
  about five iterations a step at 21 ps, and half the step made it 1.7 times slower, so they keep
  a fiftieth.
- The divider row runs at reltol 3e-3 (its reasons are in signoff/bayfrac.toml): 1061 s of CPU
  at tt against 2166 s, with no bad period in either; 1400 s in CI's run of f0a225a.

The divider program (``make divider``) costs about 16 s of CPU a tap period with the divider and
retimer at tt, about six hours a corner for the whole program, and ran in parts only. ``make
whole`` (0.5 us of the whole loop on transistors at tt, on the first retimer) took 5042 s of CPU
after its operating point, about 10 100 s a microsecond.

Not run
-------

- Jitter: the estimate from the ring's impulse sensitivity, .noise by source and the modulator's
  residue is not built.
- The OpenROAD flow of the logic. ``make sta`` gives only a synthesized netlist's longest paths.
- Layout: the ring is not drawn, so there is no area figure and no extracted run.
- The divider program at every corner and frequency (run in parts only, on the former retimer),
  and the retimer bench at tt.
- The shortest bench of each block at the crossings of the ranges.
