iref loop gain on the drawn and extracted timing core
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/probe/iref_probe.spice
.include $ROOT/build/probe/wires.spice
.include $ROOT/benches/iref_loop.spice
.end
