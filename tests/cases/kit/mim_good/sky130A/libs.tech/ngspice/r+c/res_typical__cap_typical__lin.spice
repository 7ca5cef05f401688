* hand-written test input: MiM capacitance at the typical corner
.param
+ camimc = 1.5e-15  ; F/um2
+ cpmimc = 0.25e-15 ; F/um
