commit = f6d489b
| Row | Corner | Figure | Margin | Figure, wire load doubled | Margin | Change | Status |
|---|---|---|---|---|---|---|---|
| pfd_overlap | ff | 34.12 ps | 4.123 | 36.99 ps | 6.992 | +2.869 (+70%) | met |
| pfd_overlap_typical | tt | 41.6 ps | 8.396 | 46.06 ps | 3.943 | -4.453 (-53%) | met, loses 53% of its margin |
| pfd_window_ref | ff | 265.6 ps | 65.65 | 296.5 ps | 96.45 | +30.8 (+47%) | met |
| pfd_window_ref | ss | 529.2 ps | 270.8 | 616.9 ps | 183.1 | -87.75 (-32%) | met |
| pfd_window_fb | ff | 265.8 ps | 65.84 | 296.8 ps | 96.84 | +31.01 (+47%) | met |
| pfd_window_fb | ss | 529.7 ps | 270.3 | 618.2 ps | 181.8 | -88.47 (-33%) | met |
| pump_mismatch | ff_hot | 0.729 % | 1.271 | 0.729 % | 1.271 | +0 (+0%) | met |
| regulator_phase_margin | ff | 65.9 deg | 5.9 | 65.9 deg | 5.9 | +0 (+0%) | met |
| regulator_noise | ss | 2.6 nV/rtHz | 0.4 | 2.6 nV/rtHz | 0.4 | +0 (+0%) | met |
| preset_sag | ss | 1.863 mV | 8.137 | 1.864 mV | 8.136 | -0.00054 (-0%) | met |
| preset_settle | ss | 7.652 ns | 108.3 | 7.674 ns | 108.3 | -0.02179 (-0%) | met |
| range_low | ff_hot | 2.676 GHz | 1.324 | 2.674 GHz | 1.326 | +0.00154 (+0%) | met |
| range_high | ss | 7.632 GHz | 1.632 | 7.491 GHz | 1.491 | -0.1402 (-9%) | met |
| band_overlap | ss | 58.82 % | 33.82 | 59.63 % | 34.63 | +0.808 (+2%) | met |
| step_positive | ss | 77.44 MHz | 76.44 | 76.92 MHz | 75.92 | -0.5189 (-1%) | met |
| step_ratio_low | ss_cold | 0.939 | 0.439 | 0.9407 | 0.4407 | +0.001761 (+0%) | met |
| step_ratio_high | ff_hot | 1.015 | 0.4852 | 1.016 | 0.4842 | -0.00101 (-0%) | met |
| divider_count | ff_hot | 0 | 0 | 0 | 0 | +0 | met |
| divider.reach_top_ghz | ff_hot | 13.98 GHz |  | 13.72 GHz |  | -0.263 (-2%) | no limit |
| divider.div_fmax_ghz | ff_hot | 15.38 GHz |  | 15.09 GHz |  | -0.289 (-2%) | no limit |
| lock_time | ss_cold | 2.183 us | 0.817 | 2.159 us | 0.841 | +0.024 (+3%) | met |
| bandwidth | ss | 10.78 MHz | 1.22 | 10.91 MHz | 1.09 | -0.13 (-11%) | met |
| bandwidth | ff | 9.804 MHz | 1.804 | 9.777 MHz | 1.777 | -0.027 (-1%) | met |
| peaking | ff | 0.8752 dB | 0.6248 | 0.8773 dB | 0.6227 | -0.0021 (-0%) | met |
| jitter | ss_cold | 1.683 ps | 3.317 | 1.701 ps | 3.299 | -0.018 (-1%) | met |
| jitter_stretch (stretch) | ss_cold | 1.683 ps | 2.317 | 1.701 ps | 2.299 | -0.018 (-1%) | met (stretch) |
| locked_typical | tt | 1 | 0 | 1 | 0 | +0 | met |
| locked | tt | 1 | 0 | 1 | 0 | +0 | met |
| locked | ss | 1 | 0 | 1 (a) | 0 | +0 | met |
| locked | ff | 1 (a) | 0 | 1 (a) | 0 | +0 | met |
| spur | ff | -57 dBc (a) | 22 | -56.6 dBc (a) | 21.6 | -0.4 (-2%) | met |
| model_agreement | ss | 9.7 % | 10.3 | 4.9 % (a) | 15.1 | +5.4 (+52%) | met |
| power | tt | 2.302 mW | 9.698 | 2.145 mW | 9.855 | +0.157 (+2%) | met |
| power_stretch (stretch) | tt | 2.302 mW | 5.698 | 2.145 mW | 5.855 | +0.157 (+3%) | met (stretch) |
| loop.clkout_edge_ps | tt | 10.4 ps |  | 10.4 ps |  | +0 (+0%) | no limit |
| loop.clkout_edge_ps | ss | 15.7 ps |  | 15.7 ps (a) |  | +0 (+0%) | no limit |
| loop.clkout_edge_ps | ff | 7.4 ps (a) |  | 7.3 ps (a) |  | -0.1 (-1%) | no limit |
| loop.clkout_duty_pct | tt | 47 % |  | 46.6 % |  | -0.4 (-1%) | no limit |
| loop.clkout_duty_pct | ss | 45.3 % |  | 44.7 % (a) |  | -0.6 (-1%) | no limit |
| loop.clkout_duty_pct | ff | 48.2 % (a) |  | 47.8 % (a) |  | -0.4 (-1%) | no limit |
| logic_bench | | | | | | | logic, no wire load |
| logic_reset | | | | | | | logic, no wire load |
| flow_violations | | | | | | | logic, no wire load |
| flow_setup | | | | | | | logic, no wire load |
| flow_hold | | | | | | | logic, no wire load |

(`make wires2x` on commit f6d489b, eight runs at once, schematic, and the model rows from the
model fitted in each run. Under signoff sim a bench may take its minutes once, and the six loop
runs overran their 23 minutes with eight runs on the machine; rerun three at a time, tt and ss
finished in 22 to 23 minutes, and ss at twice the load and ff at both loads did not. The cells
marked (a) come from the same script's run on the circuits of commit b9c0fd8, whose reset delay
was the earlier single-fin pair; CI runs the loop bench at every corner at the estimated load with
three times its minutes.) The table predates the seeded samples: its pump_mismatch row is the nominal
pump's, and the rows added since (the pump's and the buffer's samples, buffer_start, the parked
ring's rows, ring_calibration and ring_fom_margin) have not been run at twice the wire load; make
wires2x lists them.
