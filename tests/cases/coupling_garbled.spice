* a capacitor line cut short and one with no value
.subckt yerzo_core INP INN OUT VSS
Cw0 INP ph_h 1.2e-15
Cw1 INN xswitches_a_t l.2e-15
Cw2 OUT
.ends yerzo_core
