* TOP
Xdut a y vdda 0 pair_top
