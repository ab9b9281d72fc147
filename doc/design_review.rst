Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. Rows R1 to R10 are the faults of that first review, rows S1 to S3 the cases of a
second review of the plan, rows R11 to R19 the faults of a review of the first closed loop, and
rows R20 to R32 the faults of a review of the loop at five corners.
Each row gives the failing case, its severity, the fix taken, and the test or run that covers it. A row whose cover is not built yet says so and names the part that
will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A bank ratio of 2 lets the search at the fixed tap vsearch cover only 1.33 in frequency over
       corners, so the N = 24 search at ss_cold ends at code 0 still slow while the range rows pass.
     - serious
     - Bank sized for a fixed-supply ratio near 3, with code 0 at vsearch above 6.3 GHz at the slow
       corners and code 16 below 3.8 GHz at the fast ones. An end code is raced once more on vtop
       or vbottom.
     - The oscillator bench (bands) prints f_code0_vsearch_ghz, f_code16_vsearch_ghz and
       bank_ratio at every corner. The logic testbench runs the search from reset at N = 16 and 24
       on all five corners' model parameters, and the cases with the target between code 0 at
       vsearch and code 0 at vtop (and code 16 at vbottom), around the model.
   * - R2
     - The first-cut loop gave 3 MHz of bandwidth and 2.5 dB of peaking, and a second-order sizing
       for 10 MHz lands near 15 MHz once C2, the sampling delay and the regulator pole are in.
     - serious
     - The loop is sized on the full open loop (C2, half-period sampling delay, regulator pole)
       from the measured gain: pump near 40 uA, C1 near 240 pF, R1 near 1 kOhm, C2 = C1 / 40.
     - tests/test_loop.py checks bandwidth, peaking and phase margin against the closed forms of a
       plain second-order loop. The model bench prints bw_mhz and peaking_db at every corner from a
       simulation of the model after the gain trim, with the closed form beside it.
   * - R3
     - With damping above 1 the bandwidth follows Icp Kvco R1, so the 15% spread of R1 alone moves
       it from 7.4 to 13.5 MHz.
     - serious
     - The pump's unit current is a copy of IBIAS, which is 10 uA over the on-chip resistor, so Icp
       R1 holds over the passive spread.
     - tests/test_loop.py and tests/test_fit.py hold Icp Kvco R1 and the bandwidth for unequal
       rscale in both directions through the trim rule. The model bench prints bw_mhz at every corner,
       ss and ff included, from pump currents fitted at each corner.
   * - R4
     - 8 nV/rtHz of regulator noise and a 5.6 kOhm R1 give 6 ps of jitter at ss_cold.
     - serious
     - Regulator output noise at most 3 nV/rtHz, R1 near 1 kOhm.
     - The regulator bench prints reg_noise_nv, held at most 3 nV/rtHz by the row regulator_noise
       at every corner. The budget bench prints jitter_ps and each source's share at every corner,
       with the model's own gain and trim there (row jitter; 1.76 ps at ss, the worst corner). tests/test_budget.py
       integrates flat 8 nV/rtHz at 24.6 GHz/V through a 10 MHz loop with damping 1.3 against
       quadrature of the type-II high-pass (2.58 ps over 10 kHz to 100 MHz) and fails a factor of 2
       in Kvco and a swapped sign of the loop. The review first gave 3.2 ps for that case, which was
       its own error (R28).
   * - R5
     - The whole transistor loop takes about an hour a corner to settle.
     - serious
     - The loop starts at the lock voltage found on the same transistor deck, with a phase error
       only, so it settles on the fast pole within 44 reference cycles (the direct form of R11).
     - The loop bench prints its CPU for the start-up, the probes and the closed run, and its
       total (cpu_min). Every bench's minutes are twice its wall time in a whole CI run, so that an
       overrun fails. The whole run takes 16 to 19 CPU-minutes a corner on one core (signoff sim at
       ss_cold and ff_hot on 2723a0e), inside the specification's 30 minutes, so CI keeps it at
       every corner. The specification's two-run form was built and measured at ss, ss_cold, ff
       and ff_hot, and saved only 10 to 17% (Design failures, Lock proof and CI cost).
   * - R6
     - The planned oscillator bench runs 357 settings a corner, about 6 hours.
     - serious
     - Each row runs only what it needs.
     - The oscillator bench runs each row's settings only, with the nominal circuit and seeded
       mismatch samples, and prints run_count and cpu_s. Its minutes are set near 1.5 times its measured
       CPU.
   * - R7
     - Sampling both UP and DN at ref_late accepts FB leading by 3.6 ns but rejects FB lagging by
       0.5 ns.
     - serious
     - UP is sampled at ref_late and DN at fb_late, through matched 400 ps delays, and the FB edge
       count is read with plus or minus one allowed.
     - The logic testbench runs steady offsets of plus and minus 0.2, 0.5 and 3 ns through the
       model's pump leak and checks mirror-image verdicts. The phase detector bench prints both window
       edges, held by the rows pfd_window_ref and pfd_window_fb at every corner. The planted fault that
       samples DN at ref_late fails the logic bench.
   * - R8
     - A restart moves the code while the clock runs, so CLKOUT can run well above target.
     - moderate
     - CLKOUT passes a glitch-free gate that is open only while LOCK is asserted.
     - The logic testbench locks on code 16 around the model, makes an unrelated write and forces four
       misses, and checks that CLKOUT never runs above target while it is enabled and that the loop
       re-acquires on the held code and trim.
   * - R9
     - A lost reference leaves DN on, vctrl falls to the pump's floor and the ring stalls.
     - moderate
     - ref_watch, clocked by FB, drops the pump's enable and parks the regulator on vlo.
     - The logic testbench stops REF for 10 us around the model: the watch parks the loop on vlo
       with FB still running and restarts it when REF returns. The parked bench runs regulator,
       ring with its bank at the locked code, output buffer, prescaler and counter at N = 20 on
       transistors at ss_cold and ff_hot: vctrl falls from 0.40 V to the pump's floor (0 V, from
       the pump with DN held on) at 20 V/us and returns, and is then held at the floor from the level where vreg settles, found from the
       ring's current on a held supply against the regulator's. Every FB period held 20 ring
       cycles and every prescaler period 4 (rows parked_count and parked_fb_gap), vreg moved at
       most 0.07 mV over the hold's last 50 ns (row parked_floor_settled), and the FB period at
       ss_cold read 793 ns against 900 ns (parked bench, signoff sim on commit 8643e91,
       schematic). N = 16 and 24 are not run. The watch parks the loop after vctrl has
       fallen at most about 30 mV, far above where the ring slows.
   * - R10
     - Searching on vpre and releasing on vctrl differ by the buffer's offset, about four steps.
     - moderate
     - The search runs with the regulator on vctrl, held at vsearch by the preset buffer.
     - The preset-reference bench prints vctrl less vsearch with the filter attached at every
       corner, and solves the buffer's operating point on 20 seeded samples (delvtrand on every
       transistor of the reference cell). The row buffer_offset holds the fitted 3-sigma offset
       to the plan's 42 mV and meets it (30.6 to 31.7 mV at every corner and both passive
       crossings, vref bench on commit 0967be9, schematic; worst sample 15 to 17.5 mV), with two
       input and two degenerated load devices a side. The logic testbench runs the search and lock from reset with a buffer offset of plus
       and minus 42 and 65 mV on every corner's model parameters, and locks in each.
   * - S1
     - With the loop locked and REF stopped, lock_detect and the sequencer see no edge, so LOCK and
       CLKOUT stay on while the ring parks about 0.4 GHz above target.
     - serious
     - ref_watch's lost-reference flag must clear LOCK and the CLKOUT enable without a REF edge,
       and hold until the sequencer has taken it.
     - The logic testbench's lost-reference case checks that LOCK and the CLKOUT enable fall without
       a REF edge and that the flag holds until the sequencer has taken it.
   * - S2
     - A transistor loop with 1.35 times the model's gain reads 15% on a figure divided by the
       initial step, yet its bandwidth is near 14 MHz.
     - moderate
     - model_error_pct is the larger of the relative difference of loop gain fitted to both step
       responses and the present figure.
     - The loop bench prints model_error_pct as the larger of the largest cycle-by-cycle
       difference over the first error and the difference of the model's pump scale, fitted by a
       golden-section search to the transistors' step response, from 1. tests/test_loop.py checks the
       fit on tracks of known scale and that the larger figure is taken.
   * - S3
     - After reset C1 charges through R1 and draws about 0.3 mA from the preset buffer while the
       first search race starts, so vctrl sags and the search discards the right codes.
     - serious
     - The preset buffer must hold vctrl within 10 mV while sourcing 0.3 mA, and pre_en stays high
       until release.
     - The preset-reference bench charges the filter from 0 V and prints the sag and the settling
       time, held by the rows preset_sag and preset_settle at every corner (worst 1.61 mV at ss and 5.64 ns
       at ss_cold, and 94.2 ns at ss with passives low, vref bench on commit 0967be9, schematic). The sequencer keeps pre_en high until release.
   * - R11
     - The two-run form's transistor run starts off frequency (2.5% slow at ss_cold, 1% at tt),
       because charge is shared at power-up into nodes that start at zero, so no corner locks.
     - serious
     - The direct form. The whole deck runs with the pump off until vctrl less C1's node is under
       0.1 mV, every node's voltage is written, and every later run starts from that state.
       Probes from it find the lock voltage to 0.05% of the FB period, and the whole loop then
       runs on transistors with the logic co-simulated from a 150 ps phase error.
     - The loop bench prints vctrl less C1's node at the pump's enable, the start's frequency error
       in ppm, the phase error every cycle, LOCK and its CPU. locked_typical and locked are judged at
       every corner.
   * - R12
     - The correction check looks six cycles after a step, inside the loop's 28 ns fast time
       constant, and failed at ff_hot on a run that started within 40 ps.
     - serious
     - Lock is judged on a run of 44 reference cycles after the pump's enable: LOCK asserted and
       held through the last eight cycles, and every phase error of the last eight within 25 ps
       (an eighth of the output period).
     - The loop bench prints lock_cycles, lock_held, phase_settled and locked over 44 reference
       cycles from the enable, and model_error_pct from the model run from the same start.
   * - R13
     - CI runs far past its 30-minute aim: the loop bench had 90 minutes a corner, the oscillator
       bench overran at ff on repeated stalls, and the divider bench failed at ss_cold and ff.
     - serious
     - The direct loop form. No run is repeated after a stall. The oscillator and loop benches put
       0.1 fF from every node to ground (cshunt), measured on the stalled runs (42 of the
       oscillator bench's 51 runs at ff, the whole loop deck at 1.3 ns at tt). The divider bench
       sets a charge tolerance of 1e-17 C, so that its steps follow every edge, and is clocked by
       a PWL through kit inverters at 1.1 times the top reach that it measures itself.
     - Every bench prints its CPU and has its minutes near 1.5 times its measured CPU. The
       loop deck takes 0.2 fF on every node and a 3 ps largest step (the ff stalls at 3.87 ns of the
       start-up and at 6.92 ns of a probe are cured by them), restarts from a written state without
       uic, and needs 14 to 15 CPU-minutes a corner, model fit included. .ci/run prints its wall
       time: 28 min 46 s on a clean clone of commit fa603d7 with an empty HOME (loop bench 13.3 to
       14.8 CPU-minutes a corner, oscillator bench 436 to 512 CPU-s).
   * - R14
     - The phase detector, pump, regulator and preset-reference benches have no row, so CI never
       runs them.
     - moderate
     - Rows of the project's own for the plan's block targets.
     - Nine rows of the project's own run the four block benches at every corner: pfd_overlap,
       pfd_overlap_typical, pfd_window_ref, pfd_window_fb, pump_mismatch, regulator_phase_margin,
       regulator_noise, preset_sag and preset_settle. The planted fault that leaves out the phase
       detector's reset delay fails pfd_overlap.
   * - R15
     - At ss the transistor run ended with 159 output edges where the spur window needed 160, and
       the bench crashed.
     - moderate
     - The spur window is the last eight whole reference cycles, from REF edge to REF edge, and the
       run goes on half a reference cycle past it.
     - tests/test_measure.py checks the spur at exactly eight cycles of edges and fails one edge
       short.
   * - R16
     - At ss the loop's fit and the oscillator bench disagreed on the gain at code 2 (9 against
       13 GHz/V).
     - moderate
     - The loop bench takes the gain from a settled probe pair on the whole deck.
     - The loop bench takes the gain from a settled pair of probes 20 mV apart about the lock
       voltage and prints kvco_ghz_per_v: 17.45 GHz/V at tt and 13.53 at ss, against 17.30 and 13.28
       from the oscillator bench at the same code and supply (0.9% and 1.9%). The model's ring table is
       fitted on transistors at each corner, and its gain at the lock point agrees with the loop bench's
       within 0.2% at tt. The probe pair has since given way to code_check on the fit's deck (R26).
   * - R17
     - The preset buffer sags 22 mV and takes 449 ns to settle at ss while the filter charges.
     - moderate
     - A buffer with an rvt input pair, wider loads and a less degenerated drive holds vctrl
       within 10 mV while charging the filter at every corner.
     - The preset-reference bench's rows preset_sag (at most 10 mV) and preset_settle at every
       corner: the redesigned buffer sags 1.86 mV and settles in 7.7 ns at ss.
   * - R18
     - A trial of the direct form from a start-up that had not settled did not settle at ss or
       ff_hot, because the probe read the period on a moving vctrl.
     - serious
     - The pump-off start-up is continued in 30 ns runs until vctrl less C1's node is under
       0.1 mV, and the probes and the closed run start from its written state.
     - The loop bench prints vctrl less C1's node after each start-up run and at the pump's
       enable, the start's error in ppm, and the phase error over the last eight cycles.
   * - R19
     - The regulator's bandwidth is 66.5 MHz at ss, where the loop sizing assumed 200 MHz.
     - moderate
     - The loop and the model take the regulator's measured pole at each corner.
     - The regulator is not redesigned: 150 MHz at ss would put ff near 2 GHz, where the phase
       margin falls under 60 degrees. The model's fit measures the regulator's pole at the loop's load at
       every corner (124 MHz at ss, 431 MHz at tt), and the model bench's peaking row holds with it. The
       regulator bench prints reg_ugb_mhz and is held by regulator_phase_margin and regulator_noise at
       every corner.
   * - R20
     - locked could not fail for the reasons it names: the run started inside the lock window, so
       LOCK rose at the detector's minimum whatever the loop did, and the 25 ps bound on the last
       eight cycles was met by the fast pole while R1 C1 still moved. A 0.3 uA leak on vctrl passed.
     - serious
     - Lock is judged against the model's track from the same code, trim, phase error and start
       frequency error: LOCK rose once and held to the end, no FB edge gained or lost, and over the
       last 24 cycles the residual's mean within 5 ps plus 1% of the start error and its fitted
       slope moving it less than that over one R1 C1. tt starts 0.8 ns out, outside the window.
       The model holds the deck's own phase detector balance and vctrl leak (see the failures).
     - The loop bench prints window_entry_cycle, lock_cycles, lock_held_cycles, fb_slips,
       residual_mean_ps, residual_slope_ps_per_cycle, residual_drift_ps, residual_bound_ps and the
       static error split into the model's tail and the rest. tests/test_loop.py runs the criterion
       on the model's own tracks: the clean model passes, a 0.3 uA leak fails by its mean (25.6 ps
       against 6.5 ps) and a slipped cycle by its count. tests/test_measure.py covers the criterion's
       arithmetic in both signs and its garbled inputs. The loop bench at commit ee9c7a9 read
       locked = 1 at all five corners (residual mean -0.7 to -2.8 ps, drift -0.4 to 3.7 ps over
       R1 C1; at tt the error entered the window at cycle 5 and LOCK rose at cycle 40), after two
       failures of the deck that the review's criterion exposed: a 4 ps step moved the ring when
       the output gate opened, and the start-up kicked the bank's off plates (see the failures).
   * - R21
     - The logic bench drops the reset test's passed and failed counts.
     - serious
     - benches/logic.py adds the reset test's passed and failed counts to the bench's totals and
       lists the reset test among the misses. A copy with the reset test's lock wait cut from 520
       to 100 cycles printed failures = 1 and the miss, where the bench before printed 0.
     - The planted fault reset_sync_assert_on_edge (the reset synchroniser's second stage without
       its asynchronous clear) fails logic_bench (4 reset-test checks and 2 block checks) and
       logic_reset. The block checks catch it as well, so this fault alone would not show a bench
       that dropped the reset test's counts again; no reset-path fault was found that only the
       reset test catches.
   * - R22
     - LOCK and the CLKOUT enable can glitch when ACQUIRE ends on the edge where lock_seen rises,
       and the gate check compares one net with itself.
     - serious
     - LOCK and out_en are the lock detector's flop with only the asynchronous lost-reference term
       after it. The detector is enabled by the pump's enable for the next cycle, so its verdict
       clears on the edge where ACQUIRE ends.
     - The logic-bench case acquire_end puts a restart, and then the 256-cycle time-out, on the
       edge of the lock verdict, and checks LOCK, out_en and the detector's flop (on the old logic
       the flop rose at each exit and the case failed 2 checks). Every case counts CLKOUT edges at
       the model's output while LOCK is low, beyond one ring cycle after its fall. The planted
       fault gate_open_after_pump_stop fails logic_bench (39 and 68 CLKOUT edges with LOCK low).
   * - R23
     - The logic bench's corner cases run only on tt's parameter file, and the park bound sits on
       its limit at tt and fails at ff_hot.
     - moderate
     - ref_lost, misses, lock from reset at N = 16 and 24 and the buffer offsets run on all five
       parameter files. The park is bounded in FB edges after the last REF edge by the watch's
       limit plus 4 (3 edges of synchroniser and last-value stage, and one for an edge that
       samples the count as it changes). STATUS reads the sequencer's synchronised lost flag. A
       reference absent from power-up is a limitation written in the datasheet.
     - The logic bench: the park came on FB edge 11 of 12 at every corner (46.9 to 48.4 ns). The
       reset test holds the state with no reference from power-up (LOCK, out_en, cp_en and err
       low, dividers held, no CLKOUT edge).
   * - R24
     - The ring's flicker is combined coherently over independent devices, so the NMOS and PMOS
       parts cancel.
     - serious
     - The ring's noise run returns each device's own spectrum into each held node. Each device
       converts flicker through its own cycle mean of h sqrt(K) and white noise through its cycle
       mean of h^2 W, and the devices add in power.
     - tests/test_budget_ring.py: two independent sources on opposite edges do not cancel, and one
       source common to both edges does. The budget prints ring_flicker_corner_khz at every corner
       (budget bench at tt: 279 kHz, where the coherent sum gave 1.3 kHz; the ring's flicker
       share 0.150 ps against 0.010 ps).
   * - R25
     - The ring alone beats the ring-oscillator bound, and the impulse-sensitivity method has no
       known-answer check of its absolute scale.
     - serious
     - Seeded white current noise of known density is injected into n1, n2 and n3 of the
       oscillator deck at the lock point (XSPICE filesource, a sample every 2 ps), and the timing
       variance that each of 161 cycles adds is compared with the prediction from the same impulse
       sensitivity. The budget prints the ratio, ring_fom_db, the bound at the corner's
       temperature, and the figure of merit of a ring whose edges are ramps at the ring's mean
       current with the same device noise. The ring beats the bound because its edges are
       steepest at the crossing (2.2 mA rising and 2.8 mA falling against 1.73 mA mean at tt), so
       its mean h^2 is 0.9 to 1.8 dB below the ramp ring's, which reads within 0.41 dB of the bound.
       No noise was found missing from the method: noise following the devices' drain currents
       reads back at 1.01 and 0.91 of its prediction at tt, 20 and 40 phases a node move the white
       coefficient by less than 0.1%, and held-node .noise matches each device alone within 0.04%.
     - Rows ring_calibration (0.7 to 1.3, met at tt, ss_cold and ff_hot in the budget bench) and
       ring_fom_margin (missed by 1.3 to 1.7 dB at those corners, on the pending list with its
       reason); tests/test_budget_calibration.py. The budget prints ring_isf_shape_db and
       ring_fom_ramp_db beside ring_fom_db.
   * - R26
     - Three rules picked the band code: the RTL's search, the loop bench's nearest code, and the
       budget's model gain with the transistors' noise.
     - moderate
     - One rule, the RTL's: the loop and budget benches take the code of the logic's search on the
       model fitted at the corner and the trim calibrated at that code, with no transistor search.
       The model bench's code_check reads the transistors' frequency and gain at that code and the
       model's lock voltage.
     - The loop bench prints code, trim and the gain it moves the filter by (the transistors'); the
       budget prints code, trim, kvco_ghz_per_v, kvco_transistor_ghz_per_v and their difference;
       the model and loop benches print code_check_f_error_pct and code_check_kvco_error_pct
       (tt: -0.066% and -1.0%, ss: -0.39% and -0.63%).
   * - R27
     - The budget shapes every source with the continuous closed form, 10 to 12% wider than the
       sampled loop.
     - moderate
     - The budget shapes every source with the sampled loop. The pump's charge at each REF edge
       drives the filter, the regulator's pole and the ring's gain, and the phase is read at the FB
       edge one divider delay early, as an exact z-domain loop gain L. Sources at the oscillator
       take 1 - G0 / (1 + L) and sources at the phase detector G0 / (1 + L), at continuous offsets,
       with G0 the continuous open loop without the sampling delay.
     - tests/test_budget_shaping.py holds both transfers and the bandwidth to a time-stepped run of
       the same sampled loop at tt's fitted parameters, which the continuous form misses by 10%,
       and holds the FB-edge bandwidth to the model bench's 10.15 MHz. The budget prints
       loop_bw_mhz and loop_peaking_db from the sampled loop, with the FB-edge and continuous
       figures beside them (budget bench at tt: 10.03, 10.08 and 11.26 MHz).
   * - R28
     - The known-answer case's 3.2 ps was the review's error: it took the natural frequency as the
       bandwidth over 1 + 2 zeta^2 in place of the exact -3 dB relation.
     - minor
     - The case expects 2.58 ps within 5%, and its expected failure and pending row are gone.
     - tests/test_budget.py.
   * - R29
     - The pump's mismatch is run on nominal devices only.
     - moderate
     - The pump bench sweeps UP and DN over 0.40 to 0.56 V at code 32 on the nominal pump and on 20
       seeded samples with delvtrand at sigma_vt on every transistor of the pump cell, and
       pump_mismatch holds the worst. It prints the worst seed and a fitted 3-sigma figure.
     - The pump bench at every corner. The worst sample reads 117 to 148% at tt, ss_cold and
       ff_hot (seed 13): the replica and main sources run at 2 to 2.7% per mV of threshold, so
       the row is missed and pending. With that sample at tt (make spur-sample) the deck's pump
       balance is a -220 ps static phase offset and the model's error from 800 ps does not enter
       the lock window, so the bench stops before its transistor run and the spur at that sample
       is not measured.
   * - R30
     - A dead clkdiv or clkout was only logged, the divider's bottom end was clocked at its nominal
       reach, and the doubled-wire divider ran at ff_hot only.
     - moderate
     - A dead or wrong-rate output fails the oscillator bench, the divider's bottom end is clocked
       at 0.9 times its reach, and make wires2x runs the doubled-wire divider at ff as well.
     - tests/test_bands.py fails flat, half-rate and double-rate clkdiv and clkout; the divider bench
       at every corner in CI; tests/test_wires2x.py holds both corners.
   * - R31
     - CI failed on a clean clone of a second machine: the loop bench overran its 23 minutes at
       every corner, and two faults' reruns overran theirs.
     - serious
     - A cheaper loop bench (the code from the model, no probe pair, a 16 ns start-up with vctrl
       held, the pre-restart edges 1.5 ns apart, a 3 ps step and KLU) and every block bench cut by 2
       to 7 times. Each bench's minutes are twice its longest wall time in the whole CI runs of
       commits ee9c7a9 and f3b8bb5, rounded up to the next half minute. A divider run that stalls on a slowed
       prescaler is run again with Gear's rule, so that the prescaler fault's rerun gives a count
       at every corner.
     - Every bench prints its CPU and wall time, benches/cost.py lists them after signoff run, and
       .ci/run prints its wall time and whole CPU. The CI run of commit ee9c7a9 on a clean clone
       with an empty HOME ended SIGNOFF OPEN (only the pending flow rows failing) with all four
       faults caught, in 62 min 27 s on eight cores; tests/test_divider.py holds the Gear rerun.
   * - R32
     - CI's whole CPU, about 290 CPU-minutes, did not fit a 2-core machine within 120 minutes.
     - serious
     - Every bench made cheaper without a check weakened (the fit 3.2 times, the oscillator bench
       3.8 times, the logic bench and the model's runs 7 to 18 times, the block benches 3 to 7 times,
       the divider 1.5 times, the budget 1.9 times). The loop bench's proof of lock costs 25 to 29
       CPU-minutes a corner in its closed run alone (44 to 49 reference cycles at a 3 ps step), and
       32 to 36 in all, so the whole is over 150 CPU-minutes. Unmet. Later the divider bench
       stopped at its first miscount, the budget's edge runs took a 2 ps step and the parked bench
       its hold from the settled floor, and the two-run form of the loop was measured and not
       taken (Design failures, Lock proof and CI cost).
     - .ci/run prints the whole CPU: 315 CPU-minutes in the CI run of commit ee9c7a9, 169 of them
       in the loop bench, and 332 in that of commit 8ce5bc6, 166 in the loop bench, after the
       budget's calibration and the parked-ring run were added, and 175.5 CPU-minutes in 32 min
       5 s in that of commit ecd0ca8 on a lightly loaded machine, 79.7 of them in the loop bench
       (15.2 to 17.1 a corner) (README). A profile of the closed run at tt puts about 75% of its CPU in
       the BSIM-CMG evaluation of its 644 transistors (3.6 Newton iterations a time point at the
       3 ps cap) and 0.1% in the co-simulation; of the simulator's options only vntol=1e-4 cut it
       (4.2% fewer Newton iterations, every cycle's phase error unchanged to 0.1 ps), and the deck
       takes it.

Planted faults
--------------

Each planted fault is a patch in tests/faults that signoff applies to a copy of the project. Its
row must fail at one corner or more.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Patch
     - Slip
     - Row that catches it
   * - lock_window_one_sided.patch
     - The lock detector samples DN at ref_late in place of fb_late, so LOCK is asserted with FB
       leading by several hundred picoseconds.
     - logic_bench
   * - pump_bias_half.patch
     - The pump's bias diode has four fins where eight are meant, which doubles every pump current.
     - bandwidth (model bench)
   * - pfd_no_reset_delay.patch
     - The phase detector's reset delay is left out.
     - pfd_overlap
   * - prescaler_c2_routed_long.patch
     - The layout slip: the prescaler's second-stage clock is routed about 45 um (8.3 fF), so the
       prescaler divides by 2 at ss and ff_hot. On ASAP7 the layout is the wire-load estimate, so
       this is the layout fault.
     - divider_count
   * - reset_sync_assert_on_edge.patch
     - The reset synchroniser's second stage loses its asynchronous clear, so the logic leaves
       reset with unknown outputs and the reset test's checks fail.
     - logic_bench (and logic_reset)
   * - gate_open_after_pump_stop.patch
     - The lock detector runs on the present pump enable and the output gate takes its flop
       directly, so CLKOUT runs while LOCK is low after a restart.
     - logic_bench
