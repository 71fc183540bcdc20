* typical header of a test case
.param vdd=1.2
