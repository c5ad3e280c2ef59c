* Test input for the model bench: subcircuits whose names only begin
* with that of integrator B, which must not count as integrator B.
.subckt haylet_integ_b_copy a b
r1 a b 1k
.ends haylet_integ_b_copy
* .subckt haylet_integ_b in a comment
