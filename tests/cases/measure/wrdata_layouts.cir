* wrdata layouts for tests/test_measure.tcl: a 1 MHz sine and its half through a 1k:1k divider,
* written with one time column and a header (the layout the loop bench uses), then in ngspice's
* default layout (a time column before each vector), which measure::read_wrdata refuses.
v1 a 0 sin(0 1 1e6)
r1 a b 1k
r2 b 0 1k
.control
set numdgt=12
tran 1e-8 2e-6
set wr_singlescale
set wr_vecnames
wrdata singlescale.txt v(a) v(b)
unset wr_singlescale
wrdata perscale.txt v(a) v(b)
unset wr_vecnames
wrdata perscale_nonames.txt v(a) v(b)
.endc
.end
