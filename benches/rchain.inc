* ------------------------------------------------------------------
* rchain.inc  Ten filter resistor units in series, for testbenches
* ------------------------------------------------------------------

.subckt rchain a b sub
xr0    a      n1    sub sky130_fd_pr__res_high_po_1p41 l=362.6
xr1    n1     n2    sub sky130_fd_pr__res_high_po_1p41 l=362.6
xr2    n2     n3    sub sky130_fd_pr__res_high_po_1p41 l=362.6
xr3    n3     n4    sub sky130_fd_pr__res_high_po_1p41 l=362.6
xr4    n4     n5    sub sky130_fd_pr__res_high_po_1p41 l=362.6
xr5    n5     n6    sub sky130_fd_pr__res_high_po_1p41 l=362.6
xr6    n6     n7    sub sky130_fd_pr__res_high_po_1p41 l=362.6
xr7    n7     n8    sub sky130_fd_pr__res_high_po_1p41 l=362.6
xr8    n8     n9    sub sky130_fd_pr__res_high_po_1p41 l=362.6
xr9    n9     b     sub sky130_fd_pr__res_high_po_1p41 l=362.6
.ends rchain
