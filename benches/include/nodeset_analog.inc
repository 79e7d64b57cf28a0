* Starting values of the analog nodes for the operating point: the loop's settled levels.
.nodeset v(out)=1.0 v(inn)=1.0 v(inp)=1.0 v(ap)=1.0 v(aout)=1.2
.nodeset v(n1_sw)=1.2 v(n1_amp)=1.2 v(n2_sw)=1.2 v(n2_amp)=1.2
