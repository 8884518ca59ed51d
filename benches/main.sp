* main: steady quadrature oscillation at the 1 MHz nominal ISETX, from EN through the logic
* (rows main_tt, main_every_corner). Power-up, EN at 2 us, 100 us from EN; post_main.py judges
* osc_ok on the last 20 us.
.include $ROOT/spice/jq_core.spice
.include $ROOT/spice/jq_top.spice
.include $ROOT/benches/jq_bench.spice
* ISETX that gives 1 MHz at typical: the tuning table of one DCC-CFA (benches/jqsim.py) predicts
* 11.2 uA; the whole circuit ran 3.4 % below the table's f0 at 10 uA, so 12 uA
.param isetx_1m = 12u
xb out_i out_q vcmo ready fault vdda jq_bench isetx={isetx_1m} t_en=2u
.options method=gear reltol=1e-4
.control
save v(out_i) v(out_q) v(vcmo) v(ready) v(fault)
tran 10n 102u 0 5n uic
linearize v(out_i) v(out_q) v(vcmo) v(ready) v(fault)
wrdata main.txt v(out_i) v(out_q) v(vcmo) v(ready) v(fault)
.endc
.end
