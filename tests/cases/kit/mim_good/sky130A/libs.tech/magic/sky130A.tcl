# hand-written test input: Magic's device defaults of the made-up MiM
proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {
    return {w 2.00 l 2.00 val 8.0 carea 1.50 cperi 0.25 class capacitor \
		nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 1.50 \
		lmax 25.0 wmax 20.0 dc 0 bconnect 1 tconnect 1 \
		ccov 100}
}
