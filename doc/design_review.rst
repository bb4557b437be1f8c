Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed again by reading the plan and the
specification alone, then once more after the first loop and after the plan was revised. Each
finding below came with a failing case. We keep the fix, the test or run
that covers it, and whether that test exists in this tree. A finding whose test does not exist yet
has a row in signoff/pending.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - DR1
     - A MASH 1-1-1 on an integer divider at fc = 2.5 MHz leaves about 110 ps rms at 800 MHz and
       175 ps at 500 MHz (10 kHz to 25 MHz), against 30 ps.
     - blocks jitter
     - The retimer moves each divider edge by D_k = 2 - e_k periods on the ring's eight phases,
       requantized to eighths with first-order shaping.
     - Retimer word RTL and transistor retimer exist. The settling run uses the RTL with a
       behavioural retimer; the ten-cycle run has the transistor retimer, in sign-off. Jitter
       bench: not built.
   * - DR2
     - Trim forced up at ss and N = 16 drives V_ctrl above the window, the ring above 1 GHz and the
       regulator into dropout; the trim then runs away.
     - blocks bandwidth, phase margin
     - Force down then up at half code around V_mid, two iterations, cal_fail outside 0.25 to 4
       times the target.
     - Pump bench forces at half of codes 9, 10, 24 and 63 with the hold closed; the sequencer
       runs the trim from code 24; the model bench gives bandwidth and phase margin after trim
       over N. Code 31 (half of 63) still leaves the window at every corner (pending).
   * - DR3
     - The held C1 node returns the forced current through the hold path, so the trim measures
       Icp (R1 + R_hold); a resistor ladder puts fc at 1.6 MHz.
     - blocks bandwidth
     - Unity-gain V_mid buffer, hold path at most 80 Ohm at ss; settle before each count; target
       scaled by N/N_int; 128-cycle windows.
     - Hold bench and pump bench (V_ctrl - V_mid within 0.35% of Icp R1 at every corner); the
       model bench's trim at N = 10.99. Logic bench around the model: trim at N = 10.99 and 11.01
       gives codes 8 and 8 at tt, which is under one code step there, so the check is weak.
   * - DR4
     - Each phase's delay error becomes a tone at frac(K/M) f_ref, in band near integers; 13 ps on
       phases 4 to 7 gives -34 dBc.
     - blocks frac_spur
     - Matched taps, identical restorers for k and k+4, skew budgets, background per-phase offset
       calibration.
     - Matched taps and dummies are in the top cell. The model's sweep takes the model bench's
       measured tap errors plus the spacing-limit sine and learns the table as the product does:
       -42.4 dBc at tt (model bench). The planted fault of phases 4 to 7 from an inverted copy is
       built. With the former buffers the table learnt its 17 ps step (-40.8 dBc at tt with it),
       so frac_spur did not catch it. With the resized buffers, whose lanes are high for about
       64% of the period, the model bench at tt measures taps 4 to 6 about 270 ps late, beyond
       the table's 63 steps, and frac_spur fails at -12.4 dBc (signoff sim on the patched copy).
       Every sign-off run plants it and judges phase_spacing (fault phase_inverted_copy); a
       release run judges frac_spur too (phase_inverted_copy_spur), which costs about 75 minutes
       of CPU.
   * - DR5
     - The phase margin table was typical only; at ss with trim error the margin falls to 54.4 deg.
     - blocks phase margin
     - Trim error within 8%, measured latency in the model, corner table.
     - Model bench: phase margin 62.4 deg at tt and 59.9 deg at ss after trim, 58.5 deg at ss
       with the count off by two.
   * - DR6
     - At 30 dB of regulator rejection the ripple row is missed (0.101%).
     - risks supply_ripple
     - 36 dB of rejection at 5 MHz at every corner, one Kvco per corner from the osc bench.
     - Ripple bench at every corner: 42.7, 40.0 and 44.8 dB at the lock point, 0.072 to
       0.089%; at V_ctrl = 1.2 V the rejection falls to 18.7 dB at ss (pending). With the
       resized phase buffers ss gave 38.2 dB but 0.225%, set by the buffers' tail in triode
       (W6). With the third restorer: 0.040, 0.078 and 0.024% at tt, ss and ff (42.8, 39.0 and
       45.0 dB).
   * - DR7
     - The whole transistor loop needs 2 to 3 hours a corner.
     - risks lock rows, power
     - Settling run with behavioural oscillator and divider, plus ten cycles on transistors alone.
     - Loop bench in sign-off at every corner: the settling run and ten cycles on transistors
       alone, side by side, with their CPU time in the datasheet. ``make whole`` runs 0.5 us of the
       whole loop at tt, recorded in the datasheet.
   * - DR8
     - A C1 preset off by 30 mV leaves 135 ps of error at 3 us.
     - risks lock rows
     - Preset from the osc bench's operating point, V_ctrl within 2 mV, the run prints its preset
       error.
     - Loop bench prints preset_error_mv. Model lock time over preset offsets: not built.
   * - DR9
     - The ring's swing cannot clock the 1.8 V divider; taking phase 0 from a lane buffer loads it
       unlike the others.
     - blocks phase_spacing, divider_moduli
     - Eight identical restorers, tap buffers, dummies on unused taps.
     - Top cell, osc and ring benches hold the taps. The ring bench's 16 ss samples gave up
       to 31.9 ps of spacing error, set by the restorers. The second restorer (W6) gave at most
       5.55 ps over 16 samples, the third at most 6.59 ps over the first four.
   * - DR10
     - A two-register FRAC write passes through a rejected value and locks at the wrong frequency.
     - risks logic_bench
     - Shadow registers committed as a whole, carried to fb_clk by a handshake.
     - Register block built; the logic testbench commits in both orders and refuses TRIM = 0
       and every bad word. Logic bench around the model: 15.9 to 16.0 and back in both write
       orders with no lost_lock, and TRIM = 0 refused.
   * - DR11
     - The logic updates the modulus and D_k 0.3 to 1.3 ns after edge k, while the retimer still
       needs D_k.
     - blocks jitter, divider_moduli, lock rows
     - Program register and D register clocked by the divider's own output edge.
     - The ten-cycle run counts every divider and retimer cycle against its word at every corner
       in sign-off (transistor_count). The divider program's DR11 run failed at ss on the former
       retimer and passed at ff; the model asserts that edge k gets D_k.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - S1
     - The offset table's step of 1/64 period (19.5 ps at 800 MHz) is as large as the ring errors it
       must remove, and the spur row sees no tap errors.
     - blocks frac_spur
     - Offsets are held in 1/1024 period; the model's spur run takes tap errors that just meet the
       8 ps row.
     - Offset table in 1/1024 period, applied by the requantizer against the calibrated tap
       levels (W1). The spur sweep with tap errors at the 8 ps row plus the measured ones gives
       -42.4 dBc at tt with the table against -32.8 dBc without it (model bench).
   * - S2
     - A common sampler or pump offset biases every phase the same way, which the loop cancels, so
       the table climbs until it saturates.
     - blocks frac_spur
     - Subtract the mean sign over the eight phases from each update and hold the table's mean at
       zero.
     - Built and tested in RTL. Loop model, 20 ps sampler offset, cold start at K/M = 0.02 (the
       table learnt at K = 474 270 with the offset present, then held): worst entry 0.64, 0.26
       and 0.63 LSB from its tap error at lock at tt, ss and ff, table mean 0.000, no entry moved
       after lock, and a spur of -43.7, -44.5 and -44.1 dBc in 24 windows of 100 us, against
       -43.9, -45.6 and -43.6 dBc for the same word without the offset.
   * - S3
     - At N = 16.0 (K = 0) a one-step offset makes the requantizer move every eighth edge, a
       6.25 MHz tone near -29 dBc.
     - blocks frac_spur
     - At K = 0 the modulator and requantizer are cleared, offsets bypassed and D held at 16.
     - RTL tests at K = 0 and through a change to K = 0; the model at N = 16.0 entered from
       15.9 holds D and shows no tone.
   * - S4
     - Acquisition after calibration can drive the ring above the divider's limit, which then
       stalls and locks the loop up.
     - blocks lock
     - A frequency watchdog, a lock-wait timeout that returns to band search, and recalibration
       with C1 held at V_mid.
     - The overspeed bench sweeps the ring at the fastest band from below 1.0 GHz to the
       ceiling the forced pump reaches, 2088, 1473 and 2853 MHz (tt, ss, ff, signoff sim,
       schematic). Tap 0 stops falling above 2.06 GHz at tt and 2.48 GHz at ff, so the divider
       at 15 stalls there, and it counts 14 at the ss ceiling (open, W7). A symmetric phase
       buffer kept tap 0 switching to the ceiling at every corner but was not taken (W6). The watchdog, the
       timeout and the recalibration pass the logic testbench's stalled and miscounting divider
       cases. No V_ctrl clamp is built.
   * - S5
     - The transistor retimer runs only at 1.0 GHz and 800 MHz, so a capture edge that moves
       between 500 and 800 MHz is never seen.
     - blocks lock
     - Every tap-to-tap path settles within its capture window at 1.0 GHz; the divider bench
       also runs from 500 to 800 MHz.
     - The divider program runs every tap-to-tap path at 500, 600, 714, 800 MHz and 1 GHz,
       about six hours a corner. The retimer bench, in every sign-off run, takes every tap and
       count at the points that bound the range (1 GHz and 500 MHz at ss, 1 GHz at ff, 1 GHz and
       714 MHz at tt) and the DR11 words at 1 GHz. In signoff sim on the schematic, ss at
       500 MHz and ff at 1 GHz are right, but ss at 1 GHz has eight wrong edges, with the
       divider edge 19 ps ahead of tap 4's rise (design failures), so the case stays open. tt
       has not been run.
   * - S6
     - No minimum fb_clk period is set, so the flow's slack can pass at 20 ns while cycles of
       8.75 ns occur.
     - blocks logic slack
     - Constrain fb_clk at 7 ns in the flow and pipeline as needed, keeping y_k and D_k aligned.
     - Flow: not built. An estimate before layout puts the fraction path at about 17 ns of
       logic at ss, so it needs pipelining.

Review of the first loop
------------------------

The landed netlists, benches, waveforms and figures of the first loop were read at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - R1
     - The ten transistor cycles take about two hours of CPU a corner, so transistor_count,
       transistor_sign and power stay out of the sign-off run. The retimer is 1164 of the 2700
       devices.
     - blocks those rows
     - A leaner retimer that holds at ss with a late divider edge, a start nearer lock and fewer
       rejected points, each lever measured on a 10 ns trial first.
     - The retimer has 397 transistors. On the 10 ns trial at tt it cut the equations from 12 711
       to 8 491 and the CPU from 450 to 237 s; the ten cycles run in the loop bench at every
       corner, with their CPU time in the datasheet.
   * - R2
     - Each band spans about 24 MHz to 2.6 GHz over the window (Kvco 2.1 to 2.5 GHz/V), so V_ctrl
       and not the bank sets the range, the forced trim leaves the window at ss, and the ring can
       reach 2 GHz.
     - blocks calibration, risks lock
     - Ring and regulator reworked to Kvco 0.5 to 1.0 GHz/V at V_mid, with the bank setting the
       range.
     - Not done: the ring is reworked with its layout. The osc bench and the model bench give Kvco
       per band and corner (datasheet).
   * - R3
     - The divider program takes five hours of CPU a corner, so divider_moduli is open.
     - blocks divider_moduli
     - Short runs side by side covering moduli 7 to 31, range changes, every D and modulator
       words, at five frequencies.
     - The divider program of short runs exists (``make divider``) but takes about six hours of CPU
       a corner. divider_moduli is read from the divider bench in its place (W8).
   * - R4
     - Retimer path skew was 2.6 ps at tt and 4.6 ps at ss on four taps, and the latency about
       2.8 ns at 500 MHz.
     - risks frac_spur, phase margin
     - Measure every tap and frequency, and give the skew and latency to the model; the offset
       calibration removes the rest.
     - The model bench measures the latency at 500 MHz on every run and the model takes it. The
       retimer bench measures skew and latency with the real taps at every corner. At ss
       (signoff sim, schematic) the skew is 3.92 ps at 1 GHz and 2.13 ps at 500 MHz against
       2 ps, and the latency besides D is 0.875 ns at 1 GHz (1.875 ns on the DR11 edges retimed
       a period late) and 2.36 ns at 500 MHz. At ff and 1 GHz the skew is 1.22 ps and the
       latency 1.207 ns, both met. Open at ss.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - V1
     - At N = 12.001 the requantizer alternates two taps with residues of opposite sign, so the
       early/late signs follow the residue and not the tap, and each entry swings about 42 LSB.
     - blocks frac_spur
     - An entry is updated only on edges whose residue is within 1/256 period of zero.
     - Built in the offset table (rtl/phase_cal.sv) and tested in RTL, with the residue now the
       realized error against the calibrated tap level. The model bench's cold starts at K/M =
       0.001 and 0.0001 give -54.7 and -55.2 dBc at ss (spur sweep on the recorded ss
       parameters).
   * - V2
     - Where 8K/M is near an integer the first-order requantizer repeats a pattern while its rate
       sweeps slowly, up to -36 dBc in 100 us windows at K = 393 215.
     - blocks frac_spur
     - A second HK-MASH 1-1-1 on the fine fraction (8K mod M) as the requantizer.
     - Built (rtl/requantizer.sv, bit-exact against model/mash.py). In the loop model the second
       requantizer gives -40.0, -36.9, -44.8 and -43.1 dBc at N = 12.5, 12.125, K = 1 and
       K = 393 215, against -34.0, -29.2, -36.9 and -27.6 dBc for the first-order one.
   * - V3
     - The named speed levers for the ten transistor cycles were estimated at 1.9 to 2.5 times
       together.
     - risks transistor rows
     - Measure every lever on the 10 ns trial; a run over 30 minutes stays in the loop bench while
       CI keeps within 90 minutes on 8 cores.
     - Measured on the 10 ns trial: reltol = 3e-3 and the smaller retimer each help; set
       xtrtol=7 removes every rejected point but waits for a run at the default tolerance.
   * - V4
     - Clearing the requantizer at K = 0 moves the retimed edge by up to 2.5 ns at 800 MHz, so a
       commit from 15.9 to 16.0 loses lock.
     - risks relock, lock rows
     - D holds its last word at K = 0 and returns to its centre one eighth at a time.
     - Built: D holds at K = 0 and returns by one eighth every four cycles; the logic testbench
       commits 15.9, 16.0 and 15.9 with no lost_lock, and the model at N = 16.0 entered from
       15.9 shows no tone. Once the fraction path was pipelined, the return to 15.9 refilled it
       for six to seven edges at the new N_int alone, a 3.8 ns swing at the PFD, and the logic
       bench's two commit cases failed their word check. N_int now travels with the zero word
       while running, so the divider counts 16 until the first y of 15.9 arrives with its own
       N_int, and both cases pass (all 23 cases, logic bench around the model). RTL test: the
       edges from 16.0 to 15.9 stay within 4 eighths of the ideal ramp (41 eighths before).
   * - V5
     - Trims started from code 63 or 1 read 4.8 and 0.09 times their target and end in cal_fail.
     - risks bandwidth, phase margin
     - The trim starts from code 24, and only its second measurement is held to 0.25 to 4.
     - Built: the trim starts from code 24; the model bench gives the bandwidth after trim over
       N. The logic bench around the model trims from manual codes 1 and 63 at ss and ff to the
       same code as from 24 (7 at ss, 10 at ff).

Review of the logic, model and corners
--------------------------------------

The landed RTL, model, netlists and benches were read after the logic, model and corner benches
came in, and W1 was also run in the loop model with the table preloaded with the true tap errors
and frozen. W6 to W8 concern the phase buffers and the divider and are taken with those blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
   * - W1
     - The entry looked up for the tap of word D_j moved word D_j+3, which uses another tap, so
       even a perfect table left e[t_k] - e[t_k-3]: -34.1 dBc at K/M = 0.1 with the true errors
       frozen in the table, against -38.9 dBc with none.
     - blocks frac_spur
     - The fine HK-MASH runs on a grid 16 times finer than the taps, and a second-order
       error-feedback quantizer picks each word against the calibrated tap levels, so the chosen
       tap's error enters the quantizer's own error on its own edge and is shaped with it.
     - RTL tone test: the tap tone at K/M = 0.02 and 0.98 falls from -26.6 to -82.3 and -79.6 dB
       of an eighth with the true errors preset. Frozen-table sweep over K/M = 0.01 to 0.99 (model
       bench, tt): worst spur with the table -42.85 dBc (limit -40), but at K/M = 0.75, where both
       spurs sit near the -43 to -46 dBc floor, the table reads 3.24 dB above no table, so the
       test's first half is missed (first attempt, pending). Second attempt, cause found: at that
       word the fraction path alone shows no idle tone with the table, its tap tone at f_ref/4
       falls by 18.5 dB and the noise beside it is unchanged. Over eight 100 us windows of the
       loop model the worst window is -42.8 dBc with the table and -43.3 dBc without, the mean
       level from 10 to 12.4 MHz is -62.8 and -62.9 dBc, and the table lowers the band from 0.5
       to 2 MHz from -75.5 to -82.5 dBc. The -42.85 dBc is a peak of the shaped requantization
       noise in the first window, so no design fault was found. The sweep run again on this tree
       (tt, 169 s of CPU) gives the same figures, and 29 of its 99 fractions read above no
       table, 11 by more than 1 dB, all with both spurs between -42.8 and -47 dBc. At K/M 0.77
       and 0.26 (1.2 and 0.9 dB above) the eight windows give -44.0 against -42.8 dBc and -45.6
       against -44.1 dBc, the table lower. Where the tap tone lies in band (K/M 0.01 to 0.05 and
       0.95 to 0.99) the table lowers the spur by 10.4 to 13.6 dB. A deterministic dither in the
       quantizer (2 to 6 bits, in the decision alone or first-order shaped, Python model of the
       path) changed none of this. The second-order shaped dither added later for K/M = 1/6
       (below) gives -75.6 and -80.3 dB in the RTL tone test. The test stays a listed miss
       (pending).
   * - W2
     - Each update moved an entry 0.055 LSB on about 1.2% of edges, and below fc the loop tracks
       the tap tone, so the table learnt too slowly and, below the loop's zero, with the wrong
       sign.
     - blocks frac_spur
     - Foreground learning after the trim at the calibration word K = 474 270 (a 22.6 MHz tap
       tone), 6 144 reference cycles at a coarse step of 0.4375 LSB, then 20 480 at a fine step
       that starts at 0.219 LSB and halves after 128 and again after 256 more updates to
       0.0547 LSB (532 us in all). The pump runs at a quarter of the trimmed code during this
       learning, and the residue gate is centred where late and early signs are equally
       frequent. A manual start learns nothing and keeps the pump at TRIM. At the user's word the
       table learns only for 0.2 M <= K <= 0.8 M and holds otherwise. A recalibration keeps the
       table.
     - Spur sweep's learning case (loop model on the recorded tt, ss and ff parameters): worst
       entry 0.34, 0.73 and 0.66 LSB from its tap error when calibration ends, against 1.5,
       within 1.5 LSB after 139, 105 and 204 us. Over 48 cold starts (four words from 10.5 to
       16.0, the sine in four placements, three corners) the worst entry ends at most 1.06 LSB
       off, and 1.00 LSB with a 20 ps sampler offset (third attempt). The first attempt gave
       1.77, 2.08 and 0.66 LSB after 1.31 ms. The second (quarter pump and centred gate) gave
       0.39, 0.58 and 0.37 LSB after 1.31 ms, but ran a manual start at a quarter of TRIM, and
       cut to 532 us without the geared fine step it left up to 1.57 LSB over the cold starts
       with the offset (design failures). K = 393 215 froze the table (design failures). The
       sign-off run of 231aa3e's model bench gave 0.50, 0.76 and 0.42 LSB, within 1.5 LSB after
       122, 158 and 150 us.
   * - W3
     - After lock only the watchdog dropped lock, so a ring 1 to 2% short slipped cycles with lock
       high.
     - risks lock rows, logic_bench
     - Loss of lock also when the sign stays beyond the window for the set count while the edge
       count drifts. The sign is sampled on the falling edge of ref_clk, and integer words lock on
       a static phase with an exact edge count.
     - Lock detector testbench (slips of 0.5 to 3%, static phase, residue-like signs). Logic bench
       around the model: a ring railed 1.5% short drops lock after 123 cycles and recalibrates
       onto a faster band.
   * - W4
     - CTRL = 0x10 committed the word and turned the PLL off.
     - risks logic_bench
     - Commit is a strobe; with bit 1 it also starts a calibration.
     - Logic bench cases: CTRL = 0x10 keeps lock, CTRL = 0x12 relocks in 15.6 us.
   * - W5
     - The fraction path was about 17 ns at ss by estimate against the 7 ns fb_clk period.
     - blocks logic_setup_slack
     - Both HK-MASHes pipelined with carries delayed to match, the word split registered, y and
       D kept paired through the divider's own y; the ref_clk arithmetic of the trim and band
       search spread over more states. Synthesis keeps the prefix adders, the realized error is
       summed a stage ahead but for its q1 term, and the table's change is formed an edge ahead
       for both signs, all without moving the words or the table's updates by a cycle.
     - ``make sta`` (yosys and OpenSTA at ss_100C_1v60, no layout): fb_clk 26.7 ns, then 17.5 ns
       after the pipelining, then 7.74 ns from the table's change register to a table entry
       (second attempt). The same tree later gave 7.93 ns (slack -1.22 ns). Third attempt: the
       quantizer forms its choice and q for all eight taps from the low bits of u and the tap
       picks one, the table's limit test runs beside its adders on the entry before the update
       and the direction of its move, and the cell mapping keeps fanouts to six. fb_clk is now
       7.25 ns (slack -0.56 ns), from q1 to the realized error, and still misses (pending). The
       quantizer's own loop (q1 to q1, 7.4 ns before) now meets. The cell area grew by about
       25%. ref_clk meets 20 ns with 9.1 ns to spare. With the requantizer's dither, whose
       second difference is registered a step ahead and joins T before the q and debt terms,
       fb_clk is 7.07 ns (slack -0.38 ns), still from q1 to the realized error.
   * - W6
     - The buffered phases were 13.4 to 31.9 ps off at ss, set by the restorer's mismatch.
     - blocks phase_spacing
     - First attempt, the planned 16/0.5 pair and 4/0.5 mirror at 100 uA: 9.5 ps a path in a
       scratch deck of 24 buffers on the ring's ss waveform, against 8.5 ps before (design
       failures). Second attempt, built: an 8/0.5 low-threshold pair, a 2/0.5 mirror, a 60/0.5
       tail at about 250 uA from a new bias output (vb_buf), and an 8/5 shared inverter, 1.2 to
       1.5 ps a path in the same deck. The ring bench loads each tap with 18 fF, a clkinv_4 and
       the retimer's tap devices, and prints the taps' and ring nodes' spacing beside the lanes'.
     - Ring bench, 16 ss samples (signoff sim): 1.76 to 5.55 ps at the lanes, 2.18 to 6.89 ps at
       the taps, 0.88 to 2.26 ps at the ring nodes, so phase_spacing is met. The lanes are high
       for 63.8 to 65.4% of the period at ss. The inverted-copy fault on a patched copy fails the
       row at ss (1242 and 1250 ps in two samples, phases 4 to 7 about 300 ps late). The model
       bench's frac_spur did not catch it with the former buffers (-40.8 dBc at tt); see DR4 for
       the third restorer.
       With that restorer the ripple bench missed at ss (0.225% against 0.1%). Third attempt,
       built: an 8/0.35 pair and a 240/0.5 tail at 15 times a 16/0.5 diode in the bias block,
       because at ss the former tail sat in triode where the phases cross and its current followed
       vdd (design failures). Ripple bench at ss (signoff sim): 0.078%, met. Ring bench, first
       four ss samples (signoff sim): 3.41 to 6.59 ps at the lanes, 2.20 to 5.47 ps at the taps,
       lanes high for 63.5 to 64.9%. A 2:1 or 3:2 output mirror centres the duty cycle better but
       spreads the path too much for the spacing row (design failures), so the 1:1 mirror stays.
       Ring bench, all 16 ss samples (signoff sim, -j 6): 1.62 to 7.18 ps at the lanes, met with
       0.8 ps to spare (worst sample 14). osc at tt (signoff sim): range 23.4 to 1722 MHz, overlap
       96.1%, met. On the third restorer (signoff sim, schematic): osc at ff 20.0 to 2242 MHz,
       overlap 96.7%; refspur at tt -68.3 dBc; the model bench's frac_spur -42.6 dBc at tt and
       -43.6 dBc at ss. The loop bench's ten transistor cycles now move faster than the model's
       (model_agreement 24.7% at tt and 32.3% at ss, against 20%), and the retimer bench at ss
       and 1 GHz, with tap 0 high for 67% of the period, gives eight wrong edges (S5).
       Fourth attempt, built and not taken: two restorers with swapped inputs per buffer, each into a 2/3
       inverter, with 1/2 cross-coupled inverters between them, so both lane edges start at a
       rising restorer output (design failures). With each tail at 75 uA the first three ss
       samples of the ring bench gave 8.1 to 12.3 ps at the lanes. With both tails at 150 uA
       and 2/0.5 mirrors, ring bench, 16 ss samples (signoff sim, schematic, 4029 s of CPU):
       2.94 to 8.71 ps at the lanes, 3.72 to 12.31 ps at the taps and 0.83 to 2.42 ps at the
       ring nodes, so phase_spacing is missed (4 samples above 8 ps). The lanes are high for
       50.7 to 52.6% of the period there, and for 50.1% (tt), 51.6% (ss) and 49.3% (ff)
       without mismatch (goals duty_least and duty_most, 47 to 53%, met). The buffers take
       7.69, 6.92 and 8.17 mW at tt, ss and ff. The ripple bench at ss (signoff sim,
       schematic, 534 s of CPU) gives 0.109% against 0.1%, so supply_ripple is missed there
       (0.078% before), with the ring itself moving 0.108%, and 0.075% at tt (0.040% before, 621 s
       of CPU). osc (signoff sim, schematic) gives
       23.2 to 1667 MHz with 96.1% overlap at tt, 37.3 to 1271 MHz with 96.4% at ss and 19.9
       to 2163 MHz with 96.7% at ff, met (576, 472 and 1197 s of CPU). The retimer bench and the model bench were not run on this buffer. It was not taken,
       because it misses phase_spacing and supply_ripple, which the single restorer meets,
       and doubles the buffers' power.
   * - W7
     - At the ring's ceiling the divider counted 14 for 15.
     - risks lock rows
     - Unload cell 1's m1 output and sweep the overspeed bench to the ceiling.
     - First attempt: m1 carrying only cell 0's modulus input and cell 1's own gate, with a
       buf_2 for the register clock and the output. The overspeed bench now sweeps the ring
       from below 1.0 GHz to its ceiling at every corner, with goals on the fewest edges in a
       reference cycle (at least 1) and the largest count above the modulus (0). Signoff sim at
       tt, ss and ff: tap 0 stops falling at 2.06 GHz (tt) and 2.48 GHz (ff), below the ceilings
       of 2088 and 2853 MHz, and the divider then gives no edge (count above the modulus 33 and
       67). At ss the taps follow to the 1.47 GHz ceiling and the divider counts 14 there, as
       the former divider does on the same sweep, so the split moved nothing that the sweep
       resolves. It made the output 65 ps later at tt, so it was left out. Open: the stall comes
       from the phase buffer and is not fixed. The logic bench's short-count case is caught by the watchdog.
       With the symmetric phase buffer (W6, fourth attempt, not taken) the overspeed sweep (signoff sim,
       schematic) met both goals at every corner: at least 3, 2 and 4 edges a reference
       cycle at tt, ss and ff up to ceilings of 2027, 1446 and 2790 MHz, and no count above
       15. The divider counted 14 above 1938, 1388 and 2376 MHz, which the watchdog flags.
   * - W8
     - divider_moduli is never run, because its bench runs the whole retimer program.
     - blocks divider_moduli
     - A divider bench for the row alone, in the sign-off run.
     - Built: the bench divider runs the divider alone at 1 GHz, the moduli program (every
       modulus 7 to 31 and every change in the number of active cells) beside 64 cycles of the
       modulator's words at NINT = 10, and judges every period. bad_periods is 0 at tt, ss and
       ff (signoff sim, schematic), for 1528, 1436 and 1904 s of CPU. The step was checked once
       on the moduli run at tt: at 50 steps a period in place of 10 it read the same 27 moduli
       and no bad period, its cycle errors within 0.57 ps of the bench's own (largest 2.93 ps
       against 3.31 ps), for 827 s of CPU against 601 s. The retimer's taps and frequencies are
       the bench retimer, also in every sign-off run, which runs each corner where it bounds the
       program (see S5); the rest of the program stays with divider_program (``make divider``).
   * - W9
     - Relock after a rate change took 26 to 27 us.
     - misses relock (stretch)
     - A recalibration started in lock predicts the band from the count of the band in use and
       the ratio of the words, walks from there, and trims once from the code in use.
     - Model bench at tt: relock 16.56 us from N = 10.5 to 15.7 (stretch limit 20 us). Logic bench:
       16.24 us.
   * - W10
     - Without a pump enable in the top cell, the held band count at code 24 read 799.9 MHz on band
       8 (628.0 MHz own, tt).
     - wrong band
     - trim is 0 while the pump must be off.
     - Goal band_count_pull; six band searches in the logic bench.

The spur sweep at tt then read -35.6 dBc at K/M = 1/6 from a cold start, in two of 24 windows
and against about -45 dBc in the others. We traced it to the fraction path alone. At that word
8K/M lies 1.3e-6 below 4/3, so the quantizer sees the same three fine phases for milliseconds
while they drift by one eighth in about 15.7 ms, and at some points of the drift it holds an
idle tone at f_ref/6. The table plays no part in it.

- The Python model of the path (table as learnt, tt tap errors, 160 windows of 100 us of the
  edge error ahead of the loop) peaks at -26.8 dBc at f_ref/6 in the window at 15.7 ms, 14.5 dB
  above its median.
- The requantizer now adds the second difference of a dither of 0 to 31/128 eighth to the fine
  phase and to the residue. The dither comes from a 23-bit LFSR (x^23 + x^18 + 1) that waits at
  a fixed seed while there is no word, so the residue stays second-order shaped and every start
  repeats exactly.
- The same model run then peaks at -34.5 dBc with a median of -41.5 dBc, which is the shaped
  noise alone. The residue's rms grows by 0.27 dB, which the jitter budget must carry.
- The spur sweep (loop model on the recorded tt, ss and ff parameters) gives -43.2, -45.3 and
  -43.4 dBc for this case and frac_spur -42.6, -43.1 and -41.3 dBc, against -35.6 dBc at tt
  before. The logic bench still passes its 23 cases.

A Python test reads the ten windows around 15.7 ms. Without the dither it sees -26.8 dBc, and
with it at most -37.1 dBc against a limit of -31 dBc.

Model agreement
---------------

The loop bench runs the loop model from the preset and offsets of its settling run and of its
ten transistor cycles, and model_agreement is the worse of the two comparisons (at most 20%).
Each attempt at the row is kept here with the runs that measured it.

.. list-table::
   :header-rows: 1
   :widths: 8 40 28 12 12

   * - Attempt
     - Change
     - Run
     - Before
     - After
   * - first
     - The comparison as it stood when the fraction path was pipelined. The settling part agreed
       within 1.1, 2.3 and 1.0%, and the ten cycles did not.
     - sign-off run, tt, ss and ff
     - 8.0% at tt
     - 36.9, 40.4, 38.8%
   * - second
     - The model's ten cycles start at the cycle that its own run pairs with the transistors'
       first words.
     - the comparison alone on the sign-off run's waveforms and parameters, tt, ss and ff, then
       ``signoff sim signoff/bayfrac.toml loop`` at tt and ss
     - 36.9, 40.4, 38.8%
     - 8.0, 15.8, 9.4%, then 8.04% at tt and 15.77% at ss

We compared the transistor run's divider words, edge by edge, with the model's, then the start
state and the phase error of each cycle. The words agree after the fill. The model's divider counts
all seven fill edges at N_int from reset, while loop_logic.sv clocks five of them in at reset, so
the transistor run's divider sees two. The comparison found the ten cycles' first words at row 9 of
the model's words and skipped eight model cycles, the row less one, which was right only while the
fill was two edges long. The model's first reference edge pairs with the fill's last edge (row 6),
so the model ran from row 14, five edges on in the modulator's sequence, and its phase error parted
from the transistors' in the second cycle (0.50 against 0.81 ns at tt). The start state was not at
fault. One nanosecond before the first cycle V_ctrl and C1 lay within 0.05 mV of the preset, and
the first cycle's offset (1048 ps at tt) is set equal by construction.

The comparison now takes the cycle to skip from the model's free run, as the one whose last
retimed edge carries the first words, and fails unless the model's ten cycles pair the same ten
words as the transistors'. What remains is the V_ctrl step at the middle of each cycle, which
the model gives 7 to 16% below the transistors' for the same pulse, while the phase error agrees
within 3.5%. The loop bench gives 8.04% at tt (V_ctrl 8.04%, phase error 1.58%, settling run
1.14%) and 15.77% at ss (15.77, 3.46 and 2.31%), on the same transistor waveforms as the sign-off
run, with count 0 and sign 1. Its ten cycles took 1651 s of CPU at tt and 1115 s at ss. The
V_ctrl step at ss leaves the least margin, and we have not yet looked for its cause. The sign-off
run of 231aa3e, with the requantizer's dither and the geared learning, gave 8.56, 17.05 and 8.81%
at tt, ss and ff.

PFD reset delay
---------------

The PFD's reset delay must lie between 250 and 400 ps at every corner. With a nand2 and two
buf_1 ahead of the flops' reset pins it was 353, 493 and 262 ps at tt, ss and ff, because every
part of it was a gate delay. The delay is now a ramp charged from the bias block, and the reset
ends up and dn at their own gates, so the flops' reset time drops out. The pfd bench gives
342.5, 342.8 and 323.9 ps at tt, ss and ff (signoff sim, schematic), and a goal on pfd.reset_ps
keeps it in the sign-off run.
