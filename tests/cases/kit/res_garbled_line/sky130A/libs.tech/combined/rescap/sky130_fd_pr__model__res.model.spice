* hand-written test input: made-up fixed-width subcircuits for the strip reader, read without fault
.subckt sky130_fd_pr__res_xhigh_po_0p50 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.5 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p50

.subckt sky130_fd_pr__res_xhigh_po_1p00 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=1.0 mult=mult
.ends sky130_fd_pr__res_xhigh_po_1p00

.subckt sky130_fd_pr__res_xhigh_po_2p20 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=2.2 mult=mult
.ends sky130_fd_pr__res_xhigh_po_2p20

.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_high_po_0p35
