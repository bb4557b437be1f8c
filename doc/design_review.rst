Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed again by reading the plan and the
specification alone. Each finding below came with a failing case. We keep the fix, the test or run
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
     - Pump force modes exist (pump bench). Trim logic and model cases: not built.
   * - DR3
     - The held C1 node returns the forced current through the hold path, so the trim measures
       Icp (R1 + R_hold); a resistor ladder puts fc at 1.6 MHz.
     - blocks bandwidth
     - Unity-gain V_mid buffer, hold path at most 80 Ohm at ss; settle before each count; target
       scaled by N/N_int; 128-cycle windows.
     - Hold bench (``make hold``) exists and is recorded in the datasheet; logic case at
       N = 10.99: not built.
   * - DR4
     - Each phase's delay error becomes a tone at frac(K/M) f_ref, in band near integers; 13 ps on
       phases 4 to 7 gives -34 dBc.
     - blocks frac_spur
     - Matched taps, identical restorers for k and k+4, skew budgets, background per-phase offset
       calibration.
     - Matched taps and dummies are in the top cell. Offset calibration, model sweep and planted
       fault: not built.
   * - DR5
     - The phase margin table was typical only; at ss with trim error the margin falls to 54.4 deg.
     - blocks phase margin
     - Trim error within 8%, measured latency in the model, corner table.
     - Model bench: not built.
   * - DR6
     - At 30 dB of regulator rejection the ripple row is missed (0.101%).
     - risks supply_ripple
     - 36 dB of rejection at 5 MHz at every corner, one Kvco per corner from the osc bench.
     - Ripple bench: not built.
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
     - Top cell and osc bench hold the taps. Ring bench over ss samples: not built.
   * - DR10
     - A two-register FRAC write passes through a rejected value and locks at the wrong frequency.
     - risks logic_bench
     - Shadow registers committed as a whole, carried to fb_clk by a handshake.
     - Register block and logic bench: not built.
   * - DR11
     - The logic updates the modulus and D_k 0.3 to 1.3 ns after edge k, while the retimer still
       needs D_k.
     - blocks jitter, divider_moduli, lock rows
     - Program register and D register clocked by the divider's own output edge.
     - The ten-cycle run counts every divider and retimer cycle against its word at every corner
       in sign-off (transistor_count). Divider bench with the word from a register clocked by the
       divider output: a make target, not run to its end. Model assertion: not built.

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
     - The requantizer's offset input is in 1/1024 period and is tested. Offset table and model
       spur run: not built.
   * - S2
     - A common sampler or pump offset biases every phase the same way, which the loop cancels, so
       the table climbs until it saturates.
     - blocks frac_spur
     - Subtract the mean sign over the eight phases from each update and hold the table's mean at
       zero.
     - Offset calibration and a long model run with a sampler offset: not built.
   * - S3
     - At N = 16.0 (K = 0) a one-step offset makes the requantizer move every eighth edge, a
       6.25 MHz tone near -29 dBc.
     - blocks frac_spur
     - At K = 0 the modulator and requantizer are cleared, offsets bypassed and D held at 16.
     - RTL tests at K = 0 and at a change to K = 0 followed by a restart. Model spur run at 16.0
       entered from a fractional word: not built.
   * - S4
     - Acquisition after calibration can drive the ring above the divider's limit, which then
       stalls and locks the loop up.
     - blocks lock
     - Run the divider at the ring's frequency with the pump stuck up at every corner and clamp
       V_ctrl if it fails; a timeout on the lock wait that returns to band search.
     - The osc bench shows the case holds: by its measured gain the operating band reaches about
       1.6 GHz, and the fastest
       band 2.0 GHz at V_ctrl = 1.2 V (tt), while the divider is tested to 1 GHz. Clamp, divider
       run at that frequency and sequencer timeout: not built.
   * - S5
     - The transistor retimer runs only at 1.0 GHz and 800 MHz, so a capture edge that moves
       between 500 and 800 MHz is never seen.
     - blocks lock
     - Every tap-to-tap path settles within its capture window at 1.0 GHz; the divider bench
       also runs from 500 to 800 MHz.
     - The chain runs on the falling edge of tap 0 so that div is captured a whole period later
       on tap 4, which keeps the capture edge the same from 500 to 800 MHz (analysis). The divider
       bench has the frequency as a parameter; its runs at 500 to 800 MHz: not run.
   * - S6
     - No minimum fb_clk period is set, so the flow's slack can pass at 20 ns while cycles of
       8.75 ns occur.
     - blocks logic slack
     - Constrain fb_clk at 7 ns in the flow and pipeline as needed, keeping y_k and D_k aligned.
     - Flow: not built.
