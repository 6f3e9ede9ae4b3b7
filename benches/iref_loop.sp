iref loop gain on the schematic timing core
.include $ROOT/spice/core.spice
.include $ROOT/build/probe/iref_probe.spice
.include $ROOT/build/probe/wires.spice
.include $ROOT/benches/iref_loop.spice
.end
