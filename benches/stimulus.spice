* stimulus around the top cell: supply, reference and pins as a user would drive them
* the deck sets code, range_high, enable_at and ramp

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vreference vreference 0 {vref}
rreference vreference vref 10k
venable enable 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})
renable enable en 1k
vrange rangesource 0 pwl(0 {range_high*vdd})
rrange rangesource range 1k

* trim pins, one bit each, through 1 kohm
vtrim6 trimsource6 0 pwl(0 {vdd*(floor(code/64)-2*floor(code/128))})
vtrim5 trimsource5 0 pwl(0 {vdd*(floor(code/32)-2*floor(code/64))})
vtrim4 trimsource4 0 pwl(0 {vdd*(floor(code/16)-2*floor(code/32))})
vtrim3 trimsource3 0 pwl(0 {vdd*(floor(code/8)-2*floor(code/16))})
vtrim2 trimsource2 0 pwl(0 {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trimsource1 0 pwl(0 {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trimsource0 0 pwl(0 {vdd*(code-2*floor(code/2))})
rtrim6 trimsource6 trim6 1k
rtrim5 trimsource5 trim5 1k
rtrim4 trimsource4 trim4 1k
rtrim3 trimsource3 trim3 1k
rtrim2 trimsource2 trim2 1k
rtrim1 trimsource1 trim1 1k
rtrim0 trimsource0 trim0 1k

xdut vdd 0 vref en range trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk_out dilrelaxclock
cload clk_out 0 50f

.include $ROOT/spice/dilrelaxclock.spice
