* hand-written test input: made-up MOS models for the junction reader, the second bin with another cjs
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1 ad = 0 pd = 0
Msky130_fd_pr__nfet_01v8_lvt d g s b made_up_model l = {l} w = {w} ad = {ad} pd = {pd}
.ends sky130_fd_pr__nfet_01v8_lvt

.model made_up_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6
+ cjs = {1.0E-03*sw_func_cj} mjs = 0.5 pbs = 0.8
+ cjsws = {4.0E-11*sw_func_cj} mjsws = 0.25 pbsws = 0.9
+ cjswgs = {2.0E-10*sw_func_cj} mjswgs = 0.5 pbswgs = 0.8

.model made_up_model.2 nmos
+ level = 54 lmin = 2E-6 lmax = 4E-6
+ cjs = {1.1E-03*sw_func_cj} mjs = 0.5 pbs = 0.8
+ cjsws = {4.0E-11*sw_func_cj} mjsws = 0.25 pbsws = 0.9
+ cjswgs = {2.0E-10*sw_func_cj} mjswgs = 0.5 pbswgs = 0.8
