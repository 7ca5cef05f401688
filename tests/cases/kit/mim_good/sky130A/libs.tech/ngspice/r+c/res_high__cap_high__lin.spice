* hand-written test input: MiM capacitance at the high corner
.param
+ camimc = 1.8e-15
+ cpmimc = 0.3e-15
