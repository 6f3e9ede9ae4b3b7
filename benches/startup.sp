startup: 10 us supply ramp, EN at the end of the ramp, code 64, both ranges
.param code=64 range_high=0 enable_at=10u ramp=10u
.include $ROOT/benches/stimulus.spice

.option method=gear reltol=1e-4 abstol=1e-11 vntol=5e-5 rshunt=1e11
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out)

tran 2n 60u
wrdata low.txt v(clk_out)

alterparam range_high = 1
reset
tran 0.5n 60u
wrdata high.txt v(clk_out)
.endc
.end
