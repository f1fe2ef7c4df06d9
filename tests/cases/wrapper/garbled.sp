* Test input: a wrapper ngspice cannot read (unknown model, unclosed).
.subckt flt a b
X1 a b no_such_model w=1e-05
