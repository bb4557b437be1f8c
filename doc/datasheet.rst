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

RESULTS

Loop operating point
--------------------

OPERATING_POINT

Blocks
------

BLOCKS

Simulation cost
---------------

COST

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
