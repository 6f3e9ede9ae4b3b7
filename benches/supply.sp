supply: VDD current of the whole oscillator over whole periods, code 64, both ranges
.param code=64 range_high=0 enable_at=0.2u ramp=1n
.include $ROOT/benches/stimulus.spice

.option method=gear reltol=1e-4 abstol=1e-11 vntol=5e-5 rshunt=1e11
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) i(vdd)

tran 1n 15.2u
wrdata low.txt v(clk_out) i(vdd)

alterparam range_high = 1
reset
tran 0.25n 12.7u
wrdata high.txt v(clk_out) i(vdd)
.endc
.end
