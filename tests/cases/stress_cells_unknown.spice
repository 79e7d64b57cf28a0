.subckt odd A Y VDDA VSS
Xthing A Y VDDA VSS mystery_cell
.ends odd
