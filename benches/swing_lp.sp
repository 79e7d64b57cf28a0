Yerzo output swing into the rated load, phases frozen, low-power range
.param range_level=0
.include $ROOT/benches/include/swing.inc
.end
