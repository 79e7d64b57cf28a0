Yerzo output swing into the rated load, phases frozen, fast range
.param range_level=1
.include $ROOT/benches/include/swing.inc
.end
