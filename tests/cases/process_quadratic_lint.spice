* process_quadratic_lint.spice  Process statistics of the made-up kit nokit
* Written by the project for test_variance.py: the nfet latch's lint_diff
* is quadratic in poly_cd, which gives no single sigma_L
.param poly_cd = 0.0 + MC_PR_SWITCH*AGAUSS(0,1.5,1)
.param
+ sky130_fd_pr__special_nfet_latch__lint_diff = '-4.91625e-11*poly_cd*poly_cd+-3.37112e-09*poly_cd'
