commit = b0dba3ef81fa86fb8cfc5f672b44c99af2b3f0b0
<!-- the table is build/wires2x/table.md as benches/wires2x.py wrote it -->
| Row | Corner | Figure | Margin | Figure, wire load doubled | Margin | Change | Status |
|---|---|---|---|---|---|---|---|
| pfd_overlap | ff | 34.12 ps | 4.118 | 36.99 ps | 6.993 | +2.875 (+70%) | met |
| pfd_overlap_typical | tt | 41.6 ps | 8.403 | 46.05 ps | 3.948 | -4.455 (-53%) | met, loses 53% of its margin |
| pfd_window_ref | ff | 265.7 ps | 65.66 | 296.5 ps | 96.49 | +30.82 (+47%) | met |
| pfd_window_ref | ss | 529.2 ps | 270.8 | 617 ps | 183 | -87.78 (-32%) | met |
| pfd_window_fb | ff | 265.9 ps | 65.86 | 296.9 ps | 96.88 | +31.02 (+47%) | met |
| pfd_window_fb | ss | 529.8 ps | 270.2 | 618.2 ps | 181.8 | -88.44 (-33%) | met |
| pump_mismatch | ss_cold | 148.2 % | -146.2 | 148.2 % | -146.2 | +0 | misses |
| regulator_phase_margin | ff | 65.9 deg | 5.9 | 65.9 deg | 5.9 | +0 (+0%) | met |
| regulator_noise | ss | 2.6 nV/rtHz | 0.4 | 2.6 nV/rtHz | 0.4 | +0 (+0%) | met |
| preset_sag | ss | 1.605 mV | 8.395 | 1.601 mV | 8.399 | +0.00373 (+0%) | met |
| preset_settle | ss_cold | 5.64 ns | 110.4 | 5.653 ns | 110.3 | -0.01252 (-0%) | met |
| buffer_offset | ff_hot | 31.67 mV | 10.33 | 31.67 mV | 10.33 | +0 (+0%) | met |
| buffer_start | ff | 0 | 0 | 0 | 0 | +0 | met |
| range_low | ff_hot | 2.675 GHz | 1.325 | 2.673 GHz | 1.327 | +0.00157 (+0%) | met |
| range_high | ss | 7.629 GHz | 1.629 | 7.489 GHz | 1.489 | -0.1399 (-9%) | met |
| band_overlap | ss | 58.82 % | 33.82 | 59.65 % | 34.65 | +0.8249 (+2%) | met |
| step_positive | ss | 77.13 MHz | 76.13 | 76.53 MHz | 75.53 | -0.6023 (-1%) | met |
| step_ratio_low | ss_cold | 0.9391 | 0.4391 | 0.9413 | 0.4413 | +0.002225 (+1%) | met |
| step_ratio_high | ff_hot | 1.015 | 0.4849 | 1.016 | 0.4836 | -0.00129 (-0%) | met |
| divider_count | ff | 0 | 0 | 0 | 0 | +0 | met |
| divider.reach_top_ghz | ff | 16.49 GHz |  | 16.17 GHz |  | -0.32 (-2%) | no limit |
| divider.div_fmax_ghz | ff | 18.14 GHz |  | 17.79 GHz |  | -0.352 (-2%) | no limit |
| divider_count | ff_hot | 0 | 0 | 0 | 0 | +0 | met |
| divider.reach_top_ghz | ff_hot | 13.97 GHz |  | 13.71 GHz |  | -0.263 (-2%) | no limit |
| divider.div_fmax_ghz | ff_hot | 15.37 GHz |  | 15.08 GHz |  | -0.289 (-2%) | no limit |
| lock_time | ss_cold | 2.187 us | 0.813 | 1.995 us | 1.005 | +0.192 (+24%) | met |
| bandwidth | ss | 10.89 MHz | 1.11 | 10.78 MHz | 1.22 | +0.11 (+10%) | met |
| bandwidth | ff | 9.812 MHz | 1.812 | 9.782 MHz | 1.782 | -0.03 (-2%) | met |
| peaking | ff | 0.8746 dB | 0.6254 | 0.8769 dB | 0.6231 | -0.0023 (-0%) | met |
| parked_count | ss_cold | 0 | 0 | 0 | 0 | +0 | met |
| parked_fb_gap | ss_cold | 792.9 ns | 107.1 | 799.9 ns | 100.1 | -7.02 (-7%) | met |
| parked_floor_settled | ss_cold | -0.052 mV | 0.448 | -0.049 mV | 0.451 | +0.003 (+1%) | met |
| jitter | ss_cold | 1.571 ps | 3.429 | 1.808 ps | 3.192 | -0.237 (-7%) | met |
| jitter_stretch (stretch) | ss_cold | 1.571 ps | 2.429 | 1.808 ps | 2.192 | -0.237 (-10%) | met (stretch) |
| ring_calibration | ss_cold | 0.9788 | 0.2788 | 1.004 | 0.2959 | +0.0171 (+6%) | met |
| ring_fom_margin | ss_cold | -1.69 dB | -1.69 | -1.71 dB | -1.71 | -0.02 | misses |
| locked_typical | tt | 1 | 0 | 1 | 0 | +0 | met |
| locked | tt | 1 | 0 | 1 | 0 | +0 | met |
| locked | ss | 1 | 0 | 1 | 0 | +0 | met |
| locked | ff | 1 | 0 | run failed |  |  | run failed at the doubled load |
| spur | ff | -59 dBc | 24 | run failed |  |  | run failed at the doubled load |
| model_agreement | ss | 5.2 % | 14.8 | 3 % | 17 | +2.2 (+15%) | met |
| power | tt | 2.301 mW | 9.699 | 2.326 mW | 9.674 | -0.025 (-0%) | met |
| power_stretch (stretch) | tt | 2.301 mW | 5.699 | 2.326 mW | 5.674 | -0.025 (-0%) | met (stretch) |
| loop.clkout_edge_ps | tt | 10.4 ps |  | 10.4 ps |  | +0 (+0%) | no limit |
| loop.clkout_edge_ps | ss | 15.7 ps |  | 15.7 ps |  | +0 (+0%) | no limit |
| loop.clkout_edge_ps | ff | 7.4 ps |  | not printed |  |  | not printed at the doubled load |
| loop.clkout_duty_pct | tt | 47 % |  | 46.7 % |  | -0.3 (-1%) | no limit |
| loop.clkout_duty_pct | ss | 45.3 % |  | 44.8 % |  | -0.5 (-1%) | no limit |
| loop.clkout_duty_pct | ff | 48.2 % |  | not printed |  |  | not printed at the doubled load |
| logic_bench | | | | | | | logic, no wire load |
| logic_reset | | | | | | | logic, no wire load |
| flow_violations | | | | | | | logic, no wire load |
| flow_setup | | | | | | | logic, no wire load |
| flow_hold | | | | | | | logic, no wire load |
| logic_power | | | | | | | logic, no wire load |

(`make wires2x` on commit b0dba3e, six runs at once, schematic, and the model rows from the model
fitted in each run.)
