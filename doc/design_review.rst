Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. Rows R1 to R10 are the faults of that first review, and rows S1 to S3 the cases of a
second review of the plan. Each row gives the failing case, its severity, the fix taken, and the
test or run that covers it. A row whose cover is not built yet says so and names the part that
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
       bank_ratio at every corner. Lock from reset at N = 24 on ss_cold and N = 16 on ff_hot, and
       the logic case with the target between code 0 at vsearch and code 0 at vtop, are not yet
       covered: they need the model bench and the band search.
   * - R2
     - The first-cut loop gave 3 MHz of bandwidth and 2.5 dB of peaking, and a second-order sizing
       for 10 MHz lands near 15 MHz once C2, the sampling delay and the regulator pole are in.
     - serious
     - The loop is sized on the full open loop (C2, half-period sampling delay, regulator pole)
       from the measured gain: pump near 40 uA, C1 near 240 pF, R1 near 1 kOhm, C2 = C1 / 40.
     - tests/test_loop.py checks bandwidth, peaking and phase margin against the closed forms of a
       plain second-order loop. The model bench's bw_mhz and peaking_db are not yet built.
   * - R3
     - With damping above 1 the bandwidth follows Icp Kvco R1, so the 15% spread of R1 alone moves
       it from 7.4 to 13.5 MHz.
     - serious
     - The pump's unit current is a copy of IBIAS, which is 10 uA over the on-chip resistor, so Icp
       R1 holds over the passive spread.
     - tests/test_loop.py holds Icp Kvco R1 and the bandwidth within 1% for unequal rscale and
       cscale in both directions. The pump bench prints the unit current at each corner. The model
       bench's bw_mhz at ss and ff is not yet built.
   * - R4
     - 8 nV/rtHz of regulator noise and a 5.6 kOhm R1 give 6 ps of jitter at ss_cold.
     - serious
     - Regulator output noise at most 3 nV/rtHz, R1 near 1 kOhm.
     - The regulator bench prints reg_noise_nv. The noise budget and its known-answer test are not
       yet built.
   * - R5
     - The whole transistor loop takes about an hour a corner to settle.
     - serious
     - CI uses the two-run form at every corner; the whole settling on transistors is a recorded
       run of make loop.
     - The loop bench prints the CPU of its transistor run and extrapolates it to the whole
       settling (full_settling_cpu_estimate_min); make slice times 20 ns of the whole deck with the
       logic. Every bench has its minutes set so that an overrun fails.
   * - R6
     - The planned oscillator bench runs 357 settings a corner, about 6 hours.
     - serious
     - Each row runs only what it needs.
     - The oscillator bench prints run_count and cpu_s and has a 20-minute budget. The seeded
       samples are not run yet.
   * - R7
     - Sampling both UP and DN at ref_late accepts FB leading by 3.6 ns but rejects FB lagging by
       0.5 ns.
     - serious
     - UP is sampled at ref_late and DN at fb_late, through matched 400 ps delays, and the FB edge
       count is read with plus or minus one allowed.
     - The logic testbench runs steady offsets of plus and minus 0.2, 0.3, 0.5 and 3 ns and checks
       mirror-image verdicts. The phase detector bench prints both window edges.
   * - R8
     - A restart moves the code while the clock runs, so CLKOUT can run well above target.
     - moderate
     - CLKOUT passes a glitch-free gate that is open only while LOCK is asserted.
     - The logic testbench checks that out_en equals lock on every cycle. The case locked at
       code 16 with an unrelated write and forced misses needs the register block and the model,
       and is not yet covered.
   * - R9
     - A lost reference leaves DN on, vctrl falls to the pump's floor and the ring stalls.
     - moderate
     - ref_watch, clocked by FB, drops the pump's enable and parks the regulator on vlo.
     - Not yet covered: ref_watch is not built.
   * - R10
     - Searching on vpre and releasing on vctrl differ by the buffer's offset, about four steps.
     - moderate
     - The search runs with the regulator on vctrl, held at vsearch by the preset buffer.
     - The preset reference bench prints vctrl against vsearch with the filter attached, and the
       loop bench searches the bank on transistors with the regulator on vctrl. The seeded samples
       and the model runs with a 42 mV offset are not yet covered.
   * - S1
     - With the loop locked and REF stopped, lock_detect and the sequencer see no edge, so LOCK and
       CLKOUT stay on while the ring parks about 0.4 GHz above target.
     - serious
     - ref_watch's lost-reference flag must clear LOCK and the CLKOUT enable without a REF edge,
       and hold until the sequencer has taken it.
     - Not yet covered: ref_watch is not built; the rule stands in its description and the case
       in the pending list.
   * - S2
     - A transistor loop with 1.35 times the model's gain reads 15% on a figure divided by the
       initial step, yet its bandwidth is near 14 MHz.
     - moderate
     - model_error_pct is the larger of the relative difference of loop gain fitted to both step
       responses and the present figure.
     - Not yet covered: the model and its comparison are not built.
   * - S3
     - After reset C1 charges through R1 and draws about 0.3 mA from the preset buffer while the
       first search race starts, so vctrl sags and the search discards the right codes.
     - serious
     - The preset buffer must hold vctrl within 10 mV while sourcing 0.3 mA, and pre_en stays high
       until release.
     - The preset reference bench charges the filter from 0 V and prints the sag and the settling
       time: within 10 mV at tt, ss_cold, ff and ff_hot, but 22 mV and 449 ns at ss, which stands
       in the pending list. The first sequencer keeps pre_en high until release. Fitting the model
       to that bench is not yet covered.
