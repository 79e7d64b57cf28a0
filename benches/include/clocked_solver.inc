* Trapezoidal steps on KLU for the clocked benches whose sequencer runs in d_cosim. Against gear on
* Sparse 1.3 these decks read the same offsets to 0.03 uV and the same supply currents and wake
* times, in about 30% less time (doc/numerical_check.rst).
.option method=trap klu
