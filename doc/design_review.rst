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
       so frac_spur did not catch it; with the resized buffers the ring bench's phase_spacing
       row fails it at ss (W6).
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
     - Built and tested in RTL. The model's 5 ms run with a 20 ps sampler offset still runs the
       fraction path alone at K/M = 0.02, where the product now holds its table, so it does not
       show the product's case (open).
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
     - The overspeed bench forces the pump up at the fastest band: the ring reaches 2321,
       1685 and 3108 MHz (tt, ss, ff) and the divider counts 14 for 15 there (open). The
       watchdog, the timeout and the recalibration pass the logic testbench's stalled and
       miscounting divider cases.
   * - S5
     - The transistor retimer runs only at 1.0 GHz and 800 MHz, so a capture edge that moves
       between 500 and 800 MHz is never seen.
     - blocks lock
     - Every tap-to-tap path settles within its capture window at 1.0 GHz; the divider bench
       also runs from 500 to 800 MHz.
     - The divider program runs every tap-to-tap path at 500, 600, 714, 800 MHz and 1 GHz,
       but only 714 MHz and 1 GHz were run (tt, former retimer), so the case stays open.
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
       a corner, so divider_moduli stays open.
   * - R4
     - Retimer path skew was 2.6 ps at tt and 4.6 ps at ss on four taps, and the latency about
       2.8 ns at 500 MHz.
     - risks frac_spur, phase margin
     - Measure every tap and frequency, and give the skew and latency to the model; the offset
       calibration removes the rest.
     - Skew and latency measured on the former retimer at 1 GHz and 714 MHz (tt) and at 500 MHz
       by the model bench; the model takes the measured latency. The new retimer is not
       measured with the real taps yet.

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
       15.9 shows no tone. In the logic bench around the model lock holds through both commits,
       but since the fraction path was pipelined the return to 15.9 refills it for six to seven
       edges at N_int alone, a 3.8 ns swing at the PFD, and the case fails its word check
       (pending).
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
       test's first half is missed (first attempt, pending).
   * - W2
     - Each update moved an entry 0.055 LSB on about 1.2% of edges, and below fc the loop tracks
       the tap tone, so the table learnt too slowly and, below the loop's zero, with the wrong
       sign.
     - blocks frac_spur
     - Foreground learning after the trim at the calibration word K = 474 270 (a 22.6 MHz tap
       tone), 12 288 reference cycles at a coarse step of 0.4375 LSB, then 53 248 at 0.0547 LSB.
       At the user's word the table learns only for 0.2 M <= K <= 0.8 M and holds otherwise. A
       recalibration keeps the table.
     - Model bench at tt: worst entry 1.77 LSB from its tap error at the end of calibration,
       against 1.5 (first attempt, pending). Logic bench case (spacing-limit sine alone): 1.35 LSB.
       K = 393 215 froze the table (design failures). A second attempt (a quarter pump during the
       learning and a gate centred on the sampler's threshold) reached 0.39, 0.58 and 0.37 LSB at
       tt, ss and ff, but failed three logic bench cases and is not in this tree (pending).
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
       after the pipelining, now 7.74 ns from the table's change register to a table entry, so
       fb_clk still misses by 1.0 ns (second attempt, pending). The quantizer's own loop (7.4 ns),
       the word split (7.4 ns) and the realized error (7.5 ns) come next. ref_clk meets 20 ns
       with 9.1 ns to spare.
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
       bench's frac_spur did not catch it with the former buffers (-40.8 dBc at tt) and has not
       been run on it since.
       With that restorer the ripple bench missed at ss (0.225% against 0.1%). Third attempt,
       built: an 8/0.35 pair and a 240/0.5 tail at 15 times a 16/0.5 diode in the bias block,
       because at ss the former tail sat in triode where the phases cross and its current followed
       vdd (design failures). Ripple bench at ss (signoff sim): 0.078%, met. Ring bench, first
       four ss samples (signoff sim): 3.41 to 6.59 ps at the lanes, 2.20 to 5.47 ps at the taps,
       lanes high for 63.5 to 64.9%. A 2:1 or 3:2 output mirror centres the duty cycle better but
       spreads the path too much for the spacing row (design failures), so the 1:1 mirror stays.
       Ring bench, all 16 ss samples (signoff sim, -j 6): 1.62 to 7.18 ps at the lanes, met with
       0.8 ps to spare (worst sample 14). osc at tt (signoff sim): range 23.4 to 1722 MHz, overlap
       96.1%, met. The fault run, osc at ff, and the loop, model, refspur and overspeed benches
       have not been repeated on this restorer (pending).
   * - W7
     - At the ring's ceiling the divider counted 14 for 15.
     - risks lock rows
     - Unload cell 1's m1 output and sweep the overspeed bench to the ceiling.
     - Open: taken with the divider. The logic bench's short-count case is caught by the watchdog.
   * - W8
     - divider_moduli is never run, because its bench runs the whole retimer program.
     - blocks divider_moduli
     - A divider bench for the row alone, in the sign-off run.
     - Open: taken with the divider.
   * - W9
     - Relock after a rate change took 26 to 27 us.
     - misses relock (stretch)
     - A recalibration started in lock predicts the band from the count of the band in use and
       the ratio of the words, walks from there, and trims once from the code in use.
     - Model bench at tt: relock 16.56 us from N = 10.5 to 15.7 (stretch limit 20 us). Logic bench:
       16.24 us.
