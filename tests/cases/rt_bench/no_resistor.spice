* a block without res_xhigh_po
.subckt runit a b
Cunit a b 1p
.ends runit
