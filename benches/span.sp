span: frequency at codes 0 and 127, both ranges, short settled runs
.param code=0 range_high=0 enable_at=0.2u ramp=1n
.include $ROOT/benches/stimulus.spice

.option method=gear reltol=1e-4 abstol=1e-11 vntol=5e-5 rshunt=1e11
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out)

tran 2n 16u
wrdata low0.txt v(clk_out)

alterparam code = 127
reset
tran 2n 18u
wrdata low127.txt v(clk_out)

alterparam range_high = 1
reset
tran 0.5n 13u
wrdata high127.txt v(clk_out)

alterparam code = 0
reset
tran 0.5n 13u
wrdata high0.txt v(clk_out)
.endc
.end
