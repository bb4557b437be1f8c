Design failures
===============

Each entry is a first cut that did not work, what caused it, and what fixed it. All were found
on the schematic at the corner named.

Bias
----

- The current moved from 12.3 to 14.6 uA between 1.7 and 1.8 V (tt). A 4/2 PMOS mirror needed
  1.49 V of source-gate voltage, so the source-degenerated NMOS sat in triode. The PMOS mirror
  became 16/2, the NMOS units 6/2, and R1 was set again.
- The start-up pull-up (PMOS 0.42/20) stopped plain ngspice at ss and 125 C with a negative Pclm,
  because that size falls in a model bin that is not usable there. It is now 0.42/10. Every run
  also takes ngspice's HSPICE compatibility mode, as the sign-off runs do.

PFD and reference buffer
------------------------

- Cross-coupled keepers on the complementary outputs fought the flip-flop through the pass gate
  and held up at 0.77 V, so up never rose. The keepers were removed.
- The complementary outputs were 12.8 ps apart with a 0.42/0.15 NMOS and 0.84/0.15 PMOS pass
  gate. A 0.42/0.25 NMOS and 1.2/0.15 PMOS bring them to 3.7 ps (tt).
- The early/late sampler switched at +35 ps because of the flip-flop's setup time. Its clock is
  now buffered and loaded to cancel the setup time (+2.5 ps at tt), and a copy with ref and fb
  swapped keeps both inputs loaded alike.
- Loading up with a PMOS gate and dn with an NMOS gate gave -5 ps at zero phase error. The PFD
  bench now loads both with the pump's own input gates (+0.9 ps).
- The reset delay from a nand2 and two buf_1 ran from 262 ps at ff to 493 ps at ss against 250
  to 400 ps. A ramp charged from the bias block in place of the buffers still gave 331 to 525 ps
  (scratch deck), because the flops' own reset-to-output time (122 ps at ff, 229 ps at ss) stayed
  in the overlap. The delayed reset now ends up and dn at a gate ahead of each splitter, which
  leaves the gate delays in the overlap nearly balanced between its start and its end.
- With nand2_1 as those gates, the later side's gate was still settling when the reset came at
  ss (94 mV against 12 mV), so up and dn fell 8.3 ps apart at 100 ps of offset, against 4.7 ps
  before. A nand2_2 brings it to 2.2 ps (scratch deck, ss).
- The switch's drain swing reached the mirror gate through the source device's gate-drain
  capacitance, so the delay moved by 15 ps with or without the 36 fF route to the bias block
  (tt). A 130 fF PMOS on the gate holds it to 4 ps from 0 to 72 fF.
- A 1 um switch left the source device 0.41 V at mid-rail at ss, near triode, and at eight units
  (82 uA) the delay grew at ss where it should have held. A 2 um switch leaves 0.58 V at four
  units.
- Taking up from the pass-gate side of the splitter with the 1.2 um PMOS pass device put the
  complementary edges 7.5 ps apart at tt and 10.8 ps at ss (pfd bench), against 3.7 and 7.1 ps
  before, because that device now passes the edge that ends the pulse. A 0.75 um device brings
  them to 1.2 and 5.8 ps.

Charge pump and loop filter
---------------------------

- The dump node railed while up or down was held, because the first dump amplifier (two 5 uA
  stages) could not sink the dumped current. The up legs collapsed and the kick on the shared
  bias line read the switched current up to 20% high. A two-stage amplifier with a 130 uA class-A
  sink fixed it.
- Series force switches and narrow PMOS steering switches left 0.2 V across the up legs at
  T = 63. The force modes moved into a21o gates ahead of single wide steering switches.
- The dump amplifier's input pair went into triode at 1.2 V, and a complementary pair could not
  reach its output level at 0.5 V (90 mV error). One wide low-threshold NMOS pair with matched
  load and output devices covers the window to 1.5 mV.
- The hold path was 99 Ohm at tt with the switch outside the V_mid buffer's loop. The buffer now
  senses C1 through a small switch, so the large switch sits inside the loop (20 Ohm at tt,
  25 Ohm at ss).
- The V_mid buffer rang with 160 pF on it (damping near 0.4 at ss), which also made the hold
  resistance read low. The zero resistor went from 0.5 to 15 kOhm.
- At ff, 125 C and 1.71 V the off trim switches (L = 0.15) leaked 20 nA/um and gave 18% mismatch
  at T = 1. The trim switches are now L = 0.5 (2.07%).

Regulator, ring and phase buffers
---------------------------------

- The ring barely switched at V_reg near 1 V, because the standard PMOS threshold is close to
  1 V. Both ring devices are now the low-threshold kind.
- With the NMOS at twice the minimum length the ring peaked near 1 GHz self-loaded, so 800 MHz
  was out of reach in a middle band. The NMOS is at 0.15 um and every device was scaled up six
  times, so one 8 fF bank unit is about 5% of a node.
- The regulator's error amplifier starved at V_ctrl = 0.5 V, where the low-threshold pair sits
  at 0.54 V with body effect. The pair was widened.
- V_reg/V_ctrl fell to 1.10 at the top of the window with a diode and cross-coupled load (loop
  gain near 8). A mirror-load amplifier with its dominant pole at the pass gate replaced it.
- Dropout was 0.41 V at ss with a 240/1 pass device, because the amplifier cannot pull the gate
  below about 0.47 V. The pass device is now 480/0.5 (0.19 V).
- A differential cascode voltage switch restorer failed at both ends: it could not flip on a
  0.6 V ring swing, and at 2 GHz both outputs stayed low. A PMOS-input pair with a mirror load
  and a self-biased tail replaced it.
- With a 1:5 feedback divider V_reg/V_ctrl was 1.26 at 0.5 V (amplifier offset at low common
  mode), above 1.25. The divider is now 1:6 (1.18).
- Regulator output noise was 36 nV/rtHz at 100 kHz with 10 kOhm divider units and short
  amplifier devices. 2.5 kOhm units, a 0.3 um pair and a 1 um mirror give 14.7 nV/rtHz (tt).
- The larger pass device gave 1.9 dB of peaking at ff, cured by a larger compensation capacitor
  (1.1 dB).
- The osc bench took 4.4 minutes at tt. The band code now steps inside one transient.

- The ripple bench first fitted the 5 MHz sine with a drift line alone, and the ring's own
  ripple on V_reg leaked into the result (a test read 25 dB of rejection where 40 dB was right).
  The trace is now averaged over one clock period before the fit, and the second and third
  harmonics are fitted with the line.
- The eight buffered phases were spaced 13.4 to 31.9 ps off an eighth of a period in the 16 ss
  mismatch samples (ring bench), against 8 ps, while the ring nodes alone held 0.8 to 2.3 ps. The
  restorer and lane-buffer path took about 380 ps for a rising edge at ss, and the lane duty cycle
  was 38.5 to 47.4%. A scratch deck with 24 buffers on one ideal drive, copied from the ring's
  waveform at 800 MHz and ss (mismatch seed 1 unless named), gave 8.5 ps one sigma a path. The
  restorer's output rose quickly to about 0.8 V and then followed the ring's common mode, so the
  shared inverter tripped late on a slow edge and every offset of current or threshold became
  delay. Its tail, a PMOS with the gate at ground, also set the current by supply and corner.
- The first resize, a 16/0.5 low-threshold pair and a 4/0.5 mirror at 100 uA from the bias block,
  made the same deck worse (9.5 ps a path and 604 ps of delay), because the larger devices load
  out and d1. At 200 uA with a stronger shared inverter (3/2) the 16/0.5 pair gave 3.8 ps and an
  8/0.5 pair 2.5 ps. At 300 uA a 2/0.5 mirror gave 1.7 ps. At 400 uA the restorer's output
  spread by 0.8 ps and the shared inverter (3/3) raised that to 1.5 ps, since it still turned a
  slow edge into a slow edge. An 8/5 shared inverter brought the path to 1.1 ps at 400 uA and
  1.2 ps at 300 uA (1.5 ps with seed 2), with 198 ps of delay. A 16/0.5 pair, a 6/0.35 pair and a
  4/0.5 pair were each worse than 8/0.5 at the same current.
- Centring the duty cycle cost matching: a 2:1 mirror gave 53% and 1.7 ps, a 3/0.5 output mirror
  58% and 1.4 ps, and a 5/8 shared inverter 61% and 1.3 ps, against 67% and 1.1 ps (all at
  400 uA). The 1:1 mirror and the 8/5 inverter were kept, so the lanes are high for about 64% of
  the period at ss.
- The ring bench loaded each tap with 5 fF and an inv_2. It now carries the 18 fF wire, a
  clkinv_4 and a copy of the retimer's tap devices, as the top cell does, and prints the taps'
  spacing beside the lanes' and the ring nodes'. With the resized restorer and the tail from the
  bias block the 16 ss samples give 1.76 to 5.55 ps at the lanes and 2.18 to 6.89 ps at the taps
  (ring bench).
- With these buffers the ripple bench misses at ss: 0.225% against 0.1%, although V_reg moves
  only 0.25 mV (38.2 dB of rejection, which predicts 0.046%). The ring itself moves by 0.223%.
  With V_reg held by an ideal source at 1.0 V (scratch deck, ss, no mismatch) the ring falls from
  634.43 to 633.42 MHz when vdd rises from 1.71 to 1.73 V, and the buffers' current rises 2.4%.
  An ideal 250 uA tail turns this into +0.04%, while a tail at L = 1, the pair's well tied to its
  source, or the inverters on a fixed supply leave it at -0.16%. The tail current therefore still
  follows vdd through the bias core, and the large pair's gate charge carries that into the ring
  nodes. The tail was first taken to need a current that does not move with vdd.
- That reading was wrong. In the same deck an ideal tail raised from 250 to 251.6 uA, which is
  the 0.64% that the bias core and a saturated tail give for 20 mV, moved the ring by only
  -0.026%. The operating point where the phases cross showed the cause. At ss and 125 C the
  8/0.5 pair needs 1.02 V of source-gate voltage at 126 uA (threshold 0.35 V), which leaves the
  60/0.5 tail 0.15 V, so the tail sits in triode there and its current rises 3.4% for 20 mV. The
  pair's source and its gate load on the ring nodes move with it. A cascode or a cleaner vb_buf
  has no headroom to work with at that point.
- Scratch runs on this (ideal V_reg at 1.0 V, ss, no mismatch, 1.71 and 1.73 V): a tail 4 and 16
  times wider at the same current stayed in triode (-0.155% and -0.147%). A 24/0.5 pair slowed
  the ring from 634 to 410 MHz and gave -0.235%, and half the tail current gave -0.080%. An
  8/0.35 pair with a 240/0.5 tail at 15 times a 16/0.5 diode gave -0.0095%, with the ring at
  689 MHz because the shorter pair loads it less. In the 24-buffer deck it gave 1.34 and 1.71 ps
  a path (seeds 1 and 2), against 1.17 and 1.49 ps, with the lanes high for 63 to 65%. This is
  the present restorer. The ripple bench at ss gives 0.078% (39.0 dB of rejection), and the ring
  bench's first four ss samples stay within the spacing row (phase buffers in the datasheet).
- The duty cycle was tried again on this restorer in the 24-buffer deck (seed 1). A 4/0.5 output
  mirror, 2:1 against the 2/0.5 diode, centres the lanes at 49.4 to 50.5% but gives 2.52 ps a
  path and 272 ps of delay, against 1.34 ps and 189 ps. A 3/0.5 output mirror gives 55 to 56% and
  1.69 ps. Scaled by the same ratios, the ring bench's worst lane spacing in four ss samples
  (6.59 ps) would become about 12.4 and 8.3 ps, over the 8 ps row. The 1:1 mirror is kept and
  the lanes stay high for about 64% of the period at ss. The ring bench has not been run with
  either mirror.

Divider and retimer
-------------------

- The retimer fired twice. The tap-0 enable cleared too late, 170 ps in a clkinv_1 loaded by 21
  flip-flops plus 220 ps of clock-to-output, against a 470 ps low phase. The fire flip-flops are
  now TSPC (about 70 ps), the counter runs on a buffered clock, and every tap has a clkinv_2.
- The divider bench stalled at time 0, because the operating point left the flip-flop and latch
  loops balanced at mid-rail. That bench now starts with uic.
- Tap 4 fired 57 ps late. Its enable came through a lockup latch that opened just before tap 4
  rose and slowed the gated edge. TSPC flip-flops on the inverted tap 4 now retake the enables
  of taps 4 to 7.
- The start capture had 34 ps of setup at ss with one gate driving 8 flip-flops and 12 muxes.
  Larger drivers and a separate inverter for the muxes give about 270 ps.
- With the usual OR-gate range extension, unused cells keep counting and come back out of step,
  so the first cycle after a range change (13 to 20) would be wrong. Unused cells now have their
  clock stopped while it is low, so they wait in their end-of-cycle state.
- A capture of div on a later tap edge depends on the frequency between 500 and 800 MHz. The
  chain runs on the falling edge of tap 0, so div is captured a whole period later on tap 4.
- One ten-cycle run at tt divided by 10 where the program asked for 18, the first cycle that
  needed the fourth cell. That cell had never been clocked since power-up and had come up with
  a = 1 and m = 0, so it ended its cycle at once. Stopping the clock of an unused cell kept it in
  whatever state it had. Its flip-flops now have a reset (a) and a set (m) driven by the cell's
  enable, so a cell out of range is held at a = 0, m = 1. The divider power-up test forces the
  bad state and counts 15, 18, 15; the old cell gives 15, 10, 15 there.
- With that change the ten-cycle run at ss retimed six of ten cycles early: on words of 14 and
  above with fine phase 6 or 7 the edge came from tap 0. The set flip-flop of cell 1 moved the
  divider output about 200 ps (0.16 period) later at ss, and the retimer's path for those words
  has less margin than that. A short divider and retimer run at ss (796 MHz, reltol 3e-3, the
  loop's words) showed the same fault with the new cell and none with the old one. Cell 1 is
  clocked in every cycle and its m output is the divider output, so it keeps its plain
  flip-flops (div23); only cells 2 and 3, which can be out of range, take the held ones
  (div23_hold). The loop bench's ten-cycle run at ss then counts every cycle right.

- The 1164-transistor retimer made the ten cycles on transistors take about an hour of CPU a
  corner. It was redrawn with 397 transistors (hand-written TSPC word flip-flops, a token chain
  for the period count, one transmission gate a count, a four-level edge tree). The first cut
  picked the token through a five-branch AND-OR with a five-high PMOS stack, 151 to 188 ps to
  start and 470 ps to end at tt, so tap 0 fired a period late, D = 32 was lost and D = 9 fired
  twice. One transmission gate a count replaced it.
- In that retimer tap 0 was still late at tt, because the three-inverter token clock, the token,
  the pick and the enable gate took more than half a period. Taps 0 to 3 now start from a
  flip-flop on the tap-0 inverter itself, with D below 4 latched while the divider output is low.
- Two flip-flops in the generated retimer netlist shared an internal node name, so the enable of
  taps 0 to 3 was stuck on and every tap-0 to tap-3 edge passed. The node was renamed.
- With taps 4 to 7 clocked by the tap-4 inverter, the pick fell only 92 ps before that clock at
  ss, so D = 4 and 5 fired twice; a buffered tap-4 clock then left the tap-4 enable rising at
  tap 4's edge (8 ps late). Full-size word flip-flops let the pick settle early enough for the
  plain tap-4 inverter.
- The divider program's DR11 words (D alternating 28 and 4, the word changing 0.55 and 1.55 ns
  after the edge) at ss and 1 GHz lost every D = 28 edge and fired D = 4 twice on the former
  retimer, while the divider counted right. The 397-transistor retimer passed the same words in
  a scratch run at ss with a late divider edge, but fails them in the retimer bench with the
  third restorer (below).
- ngspice's d_cosim adds 1 ns to every output unless given a delay, so the divider program's
  words came 1.47 and 2.47 ns after the edge instead of 0.3 and 1.3 ns. Its bridge now sets
  delay=1p.
- The first retimer bench runs at ss saw tap 0 rise once at power-up and never again, and the
  divider bench's moduli run at ss ended before its program did. The benches' stand-in for the
  bias block's tail diode was still a 2/0.5 PMOS after the phase buffers' tails became 240/0.5,
  and from the benches' zero start its 10 uA took about 80 ns or more to bring the decoupled gate
  line down, so tap 0 stood still. The stand-in is now 16/0.5, as in the block, and the gate line
  starts at its operating point from an op run of the diode. The supply node is given an initial
  value too, because with the line alone the decoupling capacitor lifted it to 2.53 V at the
  start.
- With that fixed, the retimer bench at ss and 1 GHz lost the edges of D = 0 and D = 36 and gave
  two edges for D = 5, and in the DR11 words it lost every D = 28 edge and retimed every D = 4
  edge a period late, eight wrong edges in all. With the third restorer tap 0 is high for 67%
  of the period there, and the divider edge comes 814 ps after the tap-0 fall that ends its
  count, which is 481 ps after the next tap-0 rise and 19 ps ahead of tap 4's rise. At 500 MHz
  and ss the divider edge lands within 1 ps of a tap-0 rise and all eight words are right. The
  cause inside the retimer is not traced, and the retimer is not changed yet. These runs used a
  unity buffer from the stand-in diode to the tails in place of the initial value.
- The divider check judged a retimed edge only against the one before it, so a D = 4 edge a
  period late between two lost D = 28 edges passed. Every retimed edge is now also held to
  within a quarter of an eighth of the median latency of the runs at its frequency.
- With the pump forced up at band 0 the divider programmed to 15 counted 14 in every cycle from
  1.68 to 3.1 GHz (overspeed bench, former phase buffers). Cell 0 missed its extra cycle, and
  its modulus input m1 also drove the register clock buffer, the output buffer and 4 fF of
  wire. A divider whose m1 carries only cell 0's input and cell 1's own gate, with a buf_2
  beside cell 1 for the rest, was tried. On the overspeed sweep at ss it counts 15 up to 1.47
  GHz and 14 at 1.47 to 1.49 GHz, as the former divider does on the same sweep, so the split
  does not move the limit by as much as the sweep resolves. It made the output edge 65 ps later
  at tt (divider power-up test at 800 MHz) and gave that test an output edge 50 ps before the
  first falling tap edge, so it was left out.
- The overspeed sweep (ring from below 1.0 GHz to its ceiling, divider at 15, schematic) finds
  the divider without an edge for the rest of the run at tt and ff. Tap 0 stops falling at
  2.06 GHz (tt) and 2.48 GHz (ff) and stays high, so the divider has no clock. The phase
  buffer's restorer output falls more slowly than it rises, and above those frequencies it no
  longer falls below the inverter's threshold. A stalled divider is the case that hangs the
  loop without the watchdog. Not fixed: the fix lies in the phase buffer, or in a V_ctrl clamp
  below the buffers' limit. At ss the taps follow up to the 1.47 GHz
  ceiling and the divider counts 15 up to 1.43 GHz and 14 at 1.48 GHz.
- Two earlier sweeps with a second divider at 7 on tap 4 gave the same picture: at ss it counts
  7 up to 1.47 GHz and 6 above, and at tt it stops at about 2 GHz.
- The former overspeed bench started at the ceiling from an operating point with V_ctrl at
  vdd. At tt tap 0 then stayed between 0.87 and 1.84 V and the divider gave no edge at all,
  which is the same tap stall that the sweep finds above 2.06 GHz.
- The restorer was made symmetric: two pair-and-mirror restorers with swapped inputs, each
  driving an inverter, with a weak cross-coupled inverter pair between the two inverter outputs.
  Each lane edge then starts at a rising restorer output. The first cut kept the buffer's static
  current by halving each tail (120/0.5, 75 uA) and halving the pair (4/0.35), with a 1.5/0.5
  mirror, 2/3 inverters and a 1/2 latch. It centred the lanes (49.5 to 51.1% at ss in the first
  three samples of the ring bench, signoff sim, schematic) and kept tap 0 switching at band 0
  and V_ctrl = 1.3 V at tt and ff in a scratch deck of the ring bench (no mismatch), but the
  lanes were spaced 8.1, 12.3 and 9.3 ps off in those samples, against 8 ps. The run was
  stopped there.
- Scratch decks of the ring bench at sample 2's mismatch seed, band and V_ctrl (ss) traced the
  spread to the restorers' current. The former buffer gave 3.3 ps there and the first cut
  11.5 ps. Doubling both tails gave 8.5 ps, and adding 2/0.5 mirrors 7.8 ps with the lanes at
  50.5 to 51.5%. Larger pairs (8/0.35 or 6/0.35) at either current were worse (9.4 to 15.1 ps)
  and slowed the ring by 10%. Stronger inverters (4/6) gave 6.8 ps but put the lanes back at
  55 to 56%, and a 2/3 inverter on the former single restorer gave 5.7 ps at 56%. Every step
  that brings the lanes towards 50% lengthens the slow edge that an offset turns into delay.
- The last cut had both restorers at the former 150 uA tail with 2/0.5 mirrors. The 16 ss
  samples of the ring bench (signoff sim, schematic) give 2.94 to 8.71 ps at the lanes, so
  phase_spacing is still missed in four samples, with the lanes at 50.7 to 52.6%. The eight
  buffers take 7.69 mW at tt against 4.90 mW before. Not fixed: the spacing needs the slow
  restorer edge made faster for less than another doubling of the current.
- On that cut the ripple bench at ss (signoff sim, schematic) gives 0.109% against 0.1%,
  where the former buffer gave 0.078%, while V_reg moves only 0.22 mV (39.1 dB of rejection).
  The 4/0.35 pair needs more source-gate voltage than the 8/0.35 pair at the same current, which
  leaves each tail less headroom where the phases cross, so the tail current and the pairs' gate
  load follow vdd again (the mechanism above). Not fixed.
- Because the last cut missed phase_spacing and supply_ripple at ss, which the single restorer
  meets, and doubled the buffers' power, the symmetric restorer was not taken. The single
  restorer stays, with its lanes high for about 64% of the period at ss and its tap 0
  stalling near the ring's ceiling at tt and ff (goals duty_most, overspeed_edges and
  overspeed_count_over, listed).

Logic
-----

- With a = 3 the second and third stages can pass 2^(N+1), so a one-bit carry broke the modulus
  and the sweep at (6, 3) gave short or unclosed cycles. The carry is two bits in the RTL and the
  model, and every word now closes at exactly M^3.
- The HK state can take four steps to reach its cycle, so a cycle probe that captured the state
  at step 3 never saw it again. The probe warms up for 16 steps, and every search has a limit.
- In Icarus an asynchronous reset that is low from time 0 has no falling edge, so the registers
  stayed unknown. The benches drive reset high first, then low.
- The typical settling run showed one cycle 473 ps early at 3.27 us. The requantizer's running
  sum counted the cycle in which the modulator's pipeline fills, whose modulus is NINT alone, so
  e was offset by -K/M for good. At K/M = 0.98 it reached -2.84, D asked for 39 eighths and
  clamped at 35 on 4 of the first 260 cycles. The fill cycle is now left out, so e stays within
  +-2 and D within 1 to 34 for this word.

- The first offset table stepped 0.22 LSB an edge and wandered by up to 3 LSB under 20 LSB of
  sampler noise in the logic's closed-loop test. It now carries 10 fraction bits (0.055 LSB a
  step) and learns each tap within 1.5 LSB there.
- The trim's half code at code 63 was computed as (T+1)>>1 in 6 bits and wrapped to 0, so the
  pump was forced at code 0. It is computed in 7 bits.
- The loop model froze with a modulus of 0 around the whole logic, because every flop starts at
  zero in a two-state simulation and the fb_clk reset saw no edge. The model clocks both domains
  during reset, and its modulus check stops the run at the capture.
- The model's trim first came out at twice the right code, because its pump halved the current
  in force mode while the circuit forces at the code and the sequencer supplies the half code.
  The model forces at the code.

- The offset table's entry for the tap of word D_j entered the fine HK-MASH as an input change
  and moved word D_j+3, which uses another tap. Even a table holding the true errors then left
  e[t_k] - e[t_k-3], and with the table frozen at the true errors the loop model gave -34.0 dBc at
  K/M = 0.1 against -38.4 dBc with no table. The fine modulator now runs on a grid 16 times finer
  than the taps, and a second-order error-feedback quantizer picks the tap against its calibrated
  level, so each tap's error enters the quantizer's own error on its own edge (-45.2 dBc at
  K/M = 0.1 with the frozen table, loop model at tt).
- Learnt at K = 393 215 (8K = 3M + 1), the table froze with entries 4.8 to 5.4 LSB off. The fine
  phase hardly moves at that word, so every edge's realized error is set by the table itself, and
  once an entry moved the residue gate stopped opening. The calibration word is now K = 474 270
  (K/M = 0.4523, a 22.6 MHz tap tone), where every tap meets every realized error.
- Learnt at that word, the table ended 1.47, 2.08 and 0.66 LSB off at tt, ss and ff (loop model,
  spacing-limit sine plus the measured tap errors), against 1.5, and a 400 000-cycle fine step
  wandered by up to 2.3 LSB without settling. At the judged edges the loop's response to the
  realized errors of the previous five edges was some 7 LSB rms, so it, not the tap, decided most
  signs, and about 200 judged edges a tap could not average it out. At ss a 14 ps sampler offset
  also put most judged edges on one side of the sampler. The pump now runs at a quarter of its
  code while the table learns, which cuts that response to about 2 LSB rms, and the gate's centre
  follows the mean sign. A quarter of the code alone left 5.5 LSB at ss, where the sign then
  never flipped, and the centre alone left 1.3 to 1.8 LSB.
- With the quarter pump, a manual start straight after reset learnt the table as well, at a quarter
  of the written code, so for 1.31 ms the pump did not run at TRIM. The logic bench's trims from
  manual code 63 at ss and ff found code 15 in use before their calibration. A manual start now
  learns no table and keeps the pump at TRIM, and the first automatic calibration learns it.
- The gate's centre took the table's longest fb_clk path from 7.74 to 8.08 ns at ss (``make sta``),
  from the change register through an entry's adder and the limit test on its sum. The limit test
  now takes the entry before the update, the direction of its move and the largest step, and runs
  beside the adders (7.21 ns). It drops an update up to 7/8 of 1/1024 period short of the limit.
- The coarse step wanders by 0.8 to 3.4 LSB once it has slewed (about 120 us), and the fine step
  alone needed some 400 us to bring the worst entry from there to within 1.3 LSB. With 6 144
  coarse and 20 480 fine cycles, 48 cold starts (four words, four placements of the sine, three
  corners) ended at most 1.30 LSB off, but 1.57 LSB with a 20 ps sampler offset. A fine step
  twice as large left up to 1.97 LSB after 10 240 fine cycles, and a coarse step half as large
  was still slewing after 10 240 cycles (3.4 LSB). The fine step now starts at four times its
  size after the coarse step and halves after 128 updates and again after 256 more, which gives
  at most 1.06 LSB, and 1.00 LSB with the 20 ps offset, over the same cold starts and cycles.
  Stages of 64 or 256 updates left up to 1.13 and 1.28 LSB with the offset.
- In the spur sweep at tt, the cold start at K/M = 1/6 (6K = M - 1) showed -35.6 dBc at 8.33 MHz
  in two of its 24 windows, 0.5 to 0.7 ms after lock, and about -45 dBc in the others. At this
  word 8K/M lies 1.3e-6 below 4/3, so the fine phase repeats a three-step pattern that drifts by
  one eighth in about 15.7 ms. At some points of that drift the second-order error-feedback
  quantizer settles into an idle tone at f_ref/6 for a few hundred microseconds. A preset run of
  4 ms stays clear of such points, while the cold start begins the drift from the fine phase
  that the calibration word leaves. The Python model of the fraction path shows it alone. From reset, with
  the tt tap errors and the table as learnt, the edge error ahead of the loop reads -26.8 dBc at
  f_ref/6 in the window at 15.7 ms against a median of -41.3 dBc over 160 windows of 100 us.
  The requantizer now adds the second difference of a dither of 0 to 31/128 eighth, taken from a
  23-bit LFSR with a fixed seed, to the fine phase and to the residue, so the residue stays
  second-order shaped. The same model run then peaks at -34.5 dBc (median -41.5 dBc), and the
  residue's rms grows by 0.27 dB. In the spur sweep this case now reads -43.2, -45.3 and
  -43.4 dBc at tt, ss and ff, and frac_spur is -42.6, -43.1 and -41.3 dBc.
- In the loop model the lock detector read a sign held for 9 to 64 cycles while the sampler's
  sign alternated every few cycles, so several words never locked. It sampled the early/late flop
  on the rising edge of ref_clk, the instant at which the retimed edge sets it. It now samples on
  the falling edge, half a reference period away.
- At integer words (N = 12.0, 16.0) the loop settles at a static phase of about 7.5 ps (pump
  mismatch times the reset delay), the sign never flips, and the sign-run rule never declared
  lock, so the lock wait timed out into cal_fail. Lock is now also declared when the sign and an
  exact edge count hold for the whole set count, which a slipping loop cannot do above
  1/(2 count) of frequency error.
- A write of CTRL with commit set rewrote enable, so CTRL = 0x10 committed the word and turned the
  PLL off. Commit is now a strobe that leaves the other fields as they are.
- Synthesized at the slow Liberty, the fraction path was 26.7 ns long against the 7 ns fb_clk
  period (the accepted word through 8K mod M, the offset change, the wrap and the fine HK-MASH's
  three chained stages), and the trim's product state 28.8 ns against the 20 ns ref_clk period.
  Both HK-MASHes are pipelined with their carries delayed to match, the word split is registered,
  and the trim, band count and band prediction arithmetic is spread over more states.
- The Han-Carlson adders chosen for synthesis came out as carry chains after the generic ABC pass
  inside yosys synth and the default cell-mapping script. A registered 22-bit sum took 7.6 ns at
  ss instead of 2.9 ns. That pass is now left out and the cell mapping runs a delay script that
  keeps the adder structure, which took the longest fb_clk path from 17.5 to 9.6 ns.
- After the second attempt the fb_clk logic still took 7.93 ns at ss against 7 ns (``make sta``,
  slack -1.22 ns, 233 endpoints short). The table's limit check followed its adders, and the
  quantizer's loop ran through the subtraction of 2 q1, the tap's level pair and the compare in
  series. The quantizer now forms its choice and q for every tap from the low bits of u, the
  table checks its limit on signs formed beside the update from bounds registered with the step,
  and the cell mapping builds buffer trees of fanout six (the default left ten). That gave
  7.39 ns (slack -0.72 ns, 222 endpoints short), at 25% more cell area. The bounds then reset
  to zero instead of their first values, which no update reads, because the kit's flop with a
  set is 0.3 ns slower: 7.31 ns (slack -0.49 ns, 203 endpoints short). Tried and not kept:
  the realized error written as one sum of seven terms and the limit sums narrowed to 18 bits
  (no gain, 7.52 ns with the narrow sums), mapping targets of 1.0 and 4.0 ns (the same netlist
  as 2.0 ns) and 6.5 ns (9.89 ns), and fanouts of four and eight (7.83 and 7.75 ns against
  7.56 ns for six, before the table's change), and both sums of each entry formed and masked
  instead of a mux on the step (slack -0.60 ns). An unrelated change elsewhere moves the longest
  path by up to 0.5 ns, because the mapping is global, so only larger steps than that count.
- The pipelined fraction path fills for 7 fb_clk edges after reset instead of 2. The ten-cycle
  transistor run aligns on the third feedback edge, and five more reference cycles of transistor
  simulation would cost about half as much CPU again, so the logic's wrapper for the Icarus bridge
  clocks the path five times right after reset.
- After the pipelining, a commit from 16.0 back to 15.9 refills the fraction path for six to seven
  edges, in which the divider counts N_int alone. The moduli then walk more than five periods from
  either word and the PFD sees a 3.8 ns swing, although lock holds. The divider word took the
  new N_int whenever the modulator's output was not valid, and a zero word clears the modulator.
  N_int now follows its word down the pipeline whenever the path runs, and the undelayed N_int is
  used only while the path is stopped and after reset. The divider then counts 16 until the
  first y of 15.9 arrives with 15, the fill after reset is unchanged (7 edges), and the PFD swing
  over both commits falls from 3.8 to 1.0 ns (logic bench, tt).
- The benches of one sign-off run built the Verilator loop model into one folder side by side. The
  build now holds a lock on its folder, and ``make build`` builds both models first.
- The top cell has no pump enable, yet the sequencer left the code at 24 through the band search,
  and the loop model gated the PFD with the logic's pump_enable, which reached nothing on chip.
  With the C1 node held the pump still moved V_ctrl through R1, so the held loop pulled the ring
  onto the target. Band 8 read 799.9, 799.7 and 800.0 MHz at tt, ss and ff against its own 628.0,
  424.8 and 970.4 MHz at V_mid (bandcount bench, signoff sim), and with the model gated as the
  chip is every cold start kept band 8. The logic now drives trim to 0 while the pump must be
  off, pump_enable and analog_enable are gone, and the model gates the pump by its code alone.
  Band 8 then reads within 0.023% of its own frequency, and the cold starts at N = 10 and 16 keep
  the nearest band at tt, ss and ff (logic bench, model).

Loop bench
----------

- The behavioural feedback fired twice on some edges. The threshold bits cross their bridges at
  slightly different times, so a carry dipped the threshold below the phase for a moment. A blank
  bit now lifts the threshold while the other bits change.
- Feedback was high at time 0, because the bridges start at zero and so did the threshold. The
  threshold now counts from the first edge's value.
- The settling run took 963 s of CPU at tt. Kit buffers on 17 threshold bits that fed only the
  behavioural comparator, and a 100 ps step limit, were the cause. Without them, and with a 200
  ps limit, it takes 290 s.
- Ten reference cycles on transistors alone were first estimated at about two hours of CPU a
  corner (21 s a nanosecond on a loaded machine, about 2700 devices, 7 Newton iterations a
  point), so they were kept out of the sign-off run for a while. Measured to the end on an idle
  core they take about an hour, and they are now part of the loop bench.
- The first ten-cycle runs started far from lock. At the preset V_ctrl the ring ran at 775 MHz
  in the whole loop against 799 MHz on the osc bench (tt), so the feedback drifted about 1.4 ns
  late within ten cycles. The osc bench, which finds the preset, left out the 6 fF wire from
  each ring node to its restorer that the top cell carries. The bench now has the same wires, so
  the preset, the range rows and the settling run's fit all see the loaded ring.
- The same runs reported 9 of 10 cycles miscounted at tt and 6 at ss. The count check converted
  intervals with the mean ring frequency of the ten cycles, while the loop moved the frequency by
  about 1% across them. Intervals are now counted in ring cycles between tap-0 edges, and the
  same waveforms then show no miscounted cycle.
- The first ff run never aligned. The divider's first cycle from power-up ended at 35.6 ns, so no
  feedback edge had come by the 35 ns stop and the pump was never turned on. The run now waits
  until 60 ns where no edge has come by 35 ns, and tt and ss, whose edges come earlier, run as
  before.
- The same tt deck gave correct_sign 1 at reltol 3e-3 and 0 at the default tolerance. The
  intended 100 ps offset shrank to +32 and -5 ps over the ten cycles: the alignment takes one
  feedback edge, whose requantizer residue can lie up to one fine-phase step (156 ps at 800 MHz)
  from another edge's, and the reference ran at 50 MHz while the ring ran 0.07% fast against its
  osc-bench preset (tt). So mismatch and numerical error decided the sign. The run now sets the reference rate to the ring's rate measured over 14 periods before
  the alignment, divided by the mean modulus, starts 300 ps off (about two fine-phase steps), and
  compares the pump's net charge with the starting offset, the first of the ten cycles, as the
  row defines it.
- The first run so aligned started 1127 ps early at tt instead of 300 ps late. It took the first
  feedback edge after reset, but the logic's first cycle is its pipeline fill, of modulus 15 with
  D unchanged, so the train after it ran about one ring period early. The run now aligns on the
  second feedback edge after reset. At ff the run then took a feedback edge at 0.7 ns, before
  the reset ends, as the first, so it would have aligned before the fill again; edges before the
  reset's end are now left out.
- With that start the tt run gave correct_sign 0. The loop took out the 284 ps start within two
  cycles, so the net charge of the ten cycles was small (mean offset +12 ps, +1.1 fC, 9 uV on
  C1), while V_ctrl read 1 ns before a reference edge, the figure's input, varies by up to
  0.5 mV from cycle to cycle in the same run; it fell by 0.23 mV. The figure now reads the net
  charge on C1, C2 and C3, and the run starts 1 ns late, so that the charge is large against the
  pump's mismatch over ten cycles: +28.5 fC at tt, +40.5 at ss and +44.5 at ff, correct_sign 1 at
  each.

- With the second requantizer the reset word is D = 20, and the tt ten-cycle run found no second
  feedback edge by its 35 ns stop, so it never aligned. The stop is now 40 ns.
- With that stop the ten-cycle run at ss lost a feedback edge. The reference was moved at 40 ns,
  which swallowed its own edge there, so the feedback edge at 29.2 ns stayed unpaired in the PFD
  and every later feedback edge paired with the next reference edge. When the pump turned on it
  held down for most of a cycle, V_ctrl fell from 0.842 to 0.70 V and the ring to 500 MHz. The
  run had worked at the earlier stop by the chance phase of that edge. It now aligns on the third
  feedback edge, stops 2 ns past it and gives the PFD one reference edge inside the moved
  reference's high half-period, which pairs with whatever the PFD holds.
- The logic's bridge makes ngspice cut trtol from 7 to 1 for the whole loop deck. On the 10 ns
  trial with the new retimer, `set xtrtol=7` removed every rejected point and 34% of the
  transient iterations. It is not in the bench yet, because no run at the default tolerance
  stands beside it.
- The main job ended in make's Error 1, because signoff sim exits 1 while rows of the bench are
  not measured, and it printed nothing for minutes. `make loop` now fails only where the bench
  itself failed, follows the bench's log and prints each simulation's start, end and CPU time.
- After the fraction path was pipelined the model disagreed with the ten transistor cycles by
  36.9, 40.4 and 38.8% (tt, ss, ff, sign-off run) against 8.0% at tt before. The model's divider
  counts all seven fill edges, while loop_logic.sv clocks five of them in at reset, so the
  transistor run's divider sees two. The comparison skipped as many model cycles as the row of
  the ten cycles' first words less one, which held only for a fill of two edges, and so started
  the model five edges on in the modulator's sequence. The cycle to skip is now read from the
  model's own run, and the comparison fails unless the model's ten cycles pair the same words as
  the transistors'. On the sign-off run's own waveforms the figure falls to 8.0, 15.8 and 9.4%,
  and the loop bench gives 8.04% at tt and 15.77% at ss.
- With the resized phase buffers the model disagreed with the ten transistor cycles by 32.3% at
  ss (V_ctrl step 32.3%, phase 22.7%), against 17.05% with the former buffers. Over the first
  three cycles the transistor ring gained 0.051 to 0.053 periods a cycle more than the model,
  although the pump's charge per cycle, read from the filter's capacitors, was 3 to 10% below
  the pump current times the phase error. The loop's response was not the cause. The ring ran
  at 802.3 MHz just before the ten cycles, against 799.6 MHz for the reference times the mean
  modulus. The buffers' tail gate line (vb_buf) carries about 9 pF on the bias block's 10 uA
  diode and settles with a time constant near 45 ns after a start from the operating point, and
  the ring speeds up with it. At the ss preset the operating point's 40 ns run read 799.0 MHz,
  and a 240 ns run of the same deck reached 802.2 MHz at 230 ns, while vb_buf rose from 0.809 to
  0.816 V. The transistor run reads its reference rate at 12 to 30 ns and runs its ten cycles
  from 92 to 292 ns, whereas the model's ring ran exactly at its reference.
- The characterisation now adds one 330 ns ring run at the preset and scales the band curve by
  the settled rate over the early one (+0.41% at ss). The model takes that curve for the ten
  cycles and keeps its reference at the early rate, as the transistor run does. The settling
  run's behavioural ring follows the early runs, so it is still compared on the early curve. The
  loop bench then gives 14.80% at ss (phase 5.80%, settling 1.88%). A run 50 mV above the preset
  sped up by 0.55%, so the scaled curve's slope reads about 2% low.

A lighter retimer (391 transistors against 1164) was tried and not taken into the tree:

- Its tap-0 enable came 90 ps late, because the tap-0 inverter clocked every flip-flop through a
  two-inverter chain, so the D = 0 edge was lost and D = 8, 16 and 32 came late. The tap-0
  inverter then clocked only the fire flip-flop.
- Word flip-flops in the start path left about 0.1 ns of margin at tt. floor(D/8) was decoded
  ahead of the edge and held in latches that close on div.
- At ss and 1 GHz, with the divider edge 0.82 ns after tap 0 falls, every D below 8 lost its edge
  (the fire flip-flop missed the start by about 60 ps). This is not fixed, which is why the
  variant is not used.

Model bench
-----------

- The early/late sampler turned at +14 ps at ss, outside the first sweep of +-8 ps, so the bench
  failed there. The sweep now spans -24 to +24 ps in 4 ps steps.
- A PWL or pulse feedback source stalled ngspice at an edge with a 1e-23 s step. The sampler runs
  set `.option minbreak=1e-13`.
- In the first sign-off run with every new bench, the model bench at ff stopped because one ring
  run of its band table took over 600 s of wall time on the loaded machine, the limit that the
  ring runs' function (ringosc.run_ngspice) then set. The ring runs and the loop model's runs now have no wall-clock
  limit; the deck's stop time and the cycle count bound them, and the bench's own time limit
  bounds the bench.
- On the planted fault of phases 4 to 7 from inverted copies, with the resized phase buffers, the
  model bench at tt measured tap 7 976 ps early, while taps 4 to 6 were 271 ps late. The tap
  measurement looked for each edge in a window that started a sixteenth of a period before tap 0,
  so a tap 7 late by more than a sixteenth of a period was taken from the period before. Each edge
  is now looked for within half a period of its own ideal instant. The frozen-table sweep then
  stopped, because its preset held entries beyond the table's range of 63 steps, which the model
  cannot take. The preset now stops at that range, as the product's table does.
- CI's sign-off run of be3e1f7 ran twenty benches side by side on eight cores (load about 31).
  The osc bench at tt, one process, reached only 460 s of CPU in its 60 minutes and timed out,
  so range_low, range_high and band_overlap gave no value. Its time-out is now 40 minutes,
  tripled by the run's patience. In the same run the divider bench's moduli run at tt and the
  retimer bench's runs at ss ended before their program did, with the tail-bias stand-in started
  from an op run of the diode; the unity-buffer stand-in had run both benches to their end. The
  stand-in is back on the unity buffer. The divider bench at tt then gave 0 bad periods in both
  runs (signoff sim, schematic, 1892 s of CPU).
