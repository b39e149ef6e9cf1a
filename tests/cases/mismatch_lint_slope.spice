* mismatch_lint_slope.spice  Mismatch slopes of the made-up kit nokit
* Written by the project for test_variance.py: the nfet latch draws a
* length mismatch, which the Leff-only run does not replay
.param sky130_fd_pr__special_nfet_latch__vth0_slope=5.289e-03
.param sky130_fd_pr__special_nfet_latch__lint_slope=2.0e-03
