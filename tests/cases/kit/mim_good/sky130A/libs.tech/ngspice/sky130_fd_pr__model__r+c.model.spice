* hand-written test input: the drawn-width offsets of the metals
.param
+ m2_dw = -0.039u
+ m3_dw = -0.05u
