.. Generated file, written by scripts/datasheet_table.tcl (make datasheet)
.. and not edited by hand. Command:
..   tclsh scripts/datasheet_table.tcl doc/characteristics.rst signoff/gleanfront.toml build/signoff/gleanfront "transistors, core extracted" signoff/amp_core.toml build/signoff/amp_core "extracted core"

======================  ============================  =====================================  ================  ==============  ==============  ===========================
Row                     Figure                        Limit                                  tt                ss_cold         ff_hot          Source
======================  ============================  =====================================  ================  ==============  ==============  ===========================
full_scale              chan.fs_v                     1.53 to 1.87 V                         1.725                                             transistors, core extracted
transimpedance          chan.tz_norm                  0.85 to 1.15                           1.013             1.124           0.9175          transistors, core extracted
supply_current          chan.idd_ua                   at most 120 uA                         100.4                                             transistors, core extracted
linearity               chan.lin_pct                  at most 0.1 % FS                       0.001427          0.002141        0.001356        transistors, core extracted
electrode_dc            edc.shift_pct                 at most 0.05 % FS                      0.003536          0.003708        0.003901        transistors, core extracted
net_dc_current          netdc.idc_na                  at most 10 nA, 10 samples              0.8787 to 1.983   1.253 to 2.002  1.245 to 1.762  transistors, core extracted
net_dc_current_stretch  netdc.idc_na                  at most 2 nA, 10 samples, stretch      0.8787 to 1.983   1.253 to 2.002  1.245 to 1.762  transistors, core extracted
offset                  offset.vos_mv                 -1.2 to 1.2 mV, 3 sigma of 30 samples  -0.761 to 0.8764                                  transistors, core extracted
noise                   noise.vn_nv                   at most 25 nV/rtHz                     19.35             17.62           22.35           transistors, core extracted
noise_stretch           noise.vn_nv                   at most 15 nV/rtHz, stretch            19.35             17.62           22.35           transistors, core extracted
amplifier_phase_margin  stab.amp_pm_deg               at least 45 deg                        85.14             81.49           86.29           transistors, core extracted
cmfb_phase_margin       stab.cmfb_pm_deg              at least 45 deg                        79.26             80.48           78.53           transistors, core extracted
bias_phase_margin       stab.vtoi_pm_deg              at least 45 deg                        75.49             76.73           74.17           transistors, core extracted
buffer_phase_margin     stab.buf_pm_deg               at least 45 deg                        63.34             65.64           59.27           transistors, core extracted
startup                 startup.settle_us             at most 200 us                         0                 0               0               transistors, core extracted
model_nonlinearity      model.inl_pct                 at most 0.05 % FS                      0.003687          0.005228        0.002598        model
model_agreement         model.agree_pct               at most 0.2 % FS                       0.002894          0.002299        0.002529        model
sequencer_bench         seq.failures                  at most 0                              0                                                 RTL
sequencer_reset         seq.unknowns                  at most 0                              0                                                 RTL
flow_setup_slack        flow.setup_slack_ns           at least 0 ns                          6248                                              routed layout
flow_hold_slack         flow.hold_slack_ns            at least 0 ns                          0.1556                                            routed layout
flow_violations         flow.route_violations         at most 0                              0                                                 routed layout
exc_source_node         chan.src_max_v                at most 2.0 V                          1.551             1.549           1.551           transistors, core extracted
startup_amplifier       startup.amp_dc_mv             at most 100 mV                         1.887             0.03078         18.89           transistors, core extracted
driven_terminal         chan.drv_max_v                at most 1.9 V                          1.407             1.44            1.381           transistors, core extracted
dummy_node              chan.dum_max_v                at most 1.85 V                         1.547             1.543           1.548           transistors, core extracted
driven_terminal_edc     edc.drv_max_v                 at most 1.9 V                          1.602             1.636           1.575           transistors, core extracted
dummy_node_edc          edc.dum_max_v                 at most 1.85 V                         1.739             1.732           1.74            transistors, core extracted
driven_terminal_netdc   netdc.drv_max_v               at most 1.9 V                          1.602             1.636           1.575           transistors, core extracted
dummy_node_netdc        netdc.dum_max_v               at most 1.85 V                         1.738             1.732           1.74            transistors, core extracted
return_loop_417_track   retloop.ret_pm_417_track_deg  at least 45 deg                        96.78             97.07           96.63           transistors, core extracted
return_loop_417_rest    retloop.ret_pm_417_rest_deg   at least 45 deg                        126.1             123.9           130.4           transistors, core extracted
return_loop_21k_track   retloop.ret_pm_21k_track_deg  at least 45 deg                        94.04             94.13           94.15           transistors, core extracted
return_loop_21k_rest    retloop.ret_pm_21k_rest_deg   at least 45 deg                        124.2             122.1           128.5           transistors, core extracted
summing_node_low        steady.sum_low_v              at least 1.4 V                         1.628             1.499           1.784           transistors, core extracted
summing_node_high       steady.sum_high_v             at most 1.95 V                         1.628             1.499           1.784           transistors, core extracted
input_pair_saturation   steady.pair_gd_v              at least 0 V                           1.297             1.159           1.454           transistors, core extracted
summing_node_drift      steady.drift_mv               at most 2 mV                           15.8              8.004           1.524           transistors, core extracted
noise_extracted         noise.vn_nv                   at most 25 nV/rtHz                     19.27             17.55           22.27           extracted core
======================  ============================  =====================================  ================  ==============  ==============  ===========================
