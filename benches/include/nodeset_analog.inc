* Starting values of the analog nodes for the operating point: the loop's settled levels.
.nodeset v(out)=1.0 v(inn)=1.0 v(inp)=1.0 v(xcore.ap)=1.0 v(xcore.aout)=1.2
