* process_no_lint.spice  Process statistics of the made-up kit nokit
* Written by the project for test_variance.py: poly_cd is drawn, and the
* nfet latch's dlc_diff follows it, but no line gives its lint_diff term
.param poly_cd = 0.0 + MC_PR_SWITCH*AGAUSS(0,1.5,1)
.param
+ sky130_fd_pr__special_nfet_latch__dlc_diff = '-3.03188e-09*poly_cd'
+ sky130_fd_pr__special_pfet_latch__lint_diff = 0.0
