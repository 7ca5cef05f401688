v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga: the source-degenerated VGA, written by design/vga/make_vga.py} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} 100 -120 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 220 -120 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 340 -120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 460 -120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 580 -120 0 0 {name=p5 lab=g2}
C {devices/ipin.sym} 700 -120 0 0 {name=p6 lab=g1}
C {devices/ipin.sym} 820 -120 0 0 {name=p7 lab=g0}
C {devices/ipin.sym} 940 -120 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} 1060 -120 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 1180 -120 0 0 {name=p10 lab=vss}
C {vga_pair.sym} 200 200 0 0 {name=xpair}
C {devices/lab_pin.sym} 50 160 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 50 180 0 1 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 350 160 0 0 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 350 180 0 0 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 350 200 0 0 {name=l5 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 350 220 0 0 {name=l6 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 350 240 0 0 {name=l7 sig_type=std_logic lab=vss}
C {vga_tail.sym} 900 200 0 0 {name=xtail}
C {devices/lab_pin.sym} 1050 180 0 0 {name=l8 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1050 200 0 0 {name=l9 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 750 180 0 1 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 750 200 0 1 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1050 220 0 0 {name=l12 sig_type=std_logic lab=vss}
C {vga_degeneration.sym} 200 600 0 0 {name=xdegeneration}
C {devices/lab_pin.sym} 350 420 0 0 {name=l13 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 350 440 0 0 {name=l14 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 350 460 0 0 {name=l15 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 350 480 0 0 {name=l16 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 350 500 0 0 {name=l17 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 350 520 0 0 {name=l18 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 350 540 0 0 {name=l19 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 350 560 0 0 {name=l20 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 350 580 0 0 {name=l21 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 350 600 0 0 {name=l22 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 350 620 0 0 {name=l23 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 350 640 0 0 {name=l24 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 350 660 0 0 {name=l25 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 350 680 0 0 {name=l26 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 350 700 0 0 {name=l27 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 350 720 0 0 {name=l28 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 350 740 0 0 {name=l29 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 350 760 0 0 {name=l30 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 350 780 0 0 {name=l31 sig_type=std_logic lab=vss}
C {vga_switches.sym} 900 600 0 0 {name=xswitches}
C {devices/lab_pin.sym} 1050 430 0 0 {name=l32 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1050 450 0 0 {name=l33 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1050 470 0 0 {name=l34 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1050 490 0 0 {name=l35 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1050 510 0 0 {name=l36 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1050 530 0 0 {name=l37 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1050 550 0 0 {name=l38 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1050 570 0 0 {name=l39 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1050 590 0 0 {name=l40 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1050 610 0 0 {name=l41 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1050 630 0 0 {name=l42 sig_type=std_logic lab=a5}
C {devices/lab_pin.sym} 1050 650 0 0 {name=l43 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1050 670 0 0 {name=l44 sig_type=std_logic lab=a6}
C {devices/lab_pin.sym} 1050 690 0 0 {name=l45 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1050 710 0 0 {name=l46 sig_type=std_logic lab=a7}
C {devices/lab_pin.sym} 1050 730 0 0 {name=l47 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 750 430 0 1 {name=l48 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 750 450 0 1 {name=l49 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 750 470 0 1 {name=l50 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 750 490 0 1 {name=l51 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 750 510 0 1 {name=l52 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 750 530 0 1 {name=l53 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 750 550 0 1 {name=l54 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 1050 750 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1050 770 0 0 {name=l56 sig_type=std_logic lab=vss}
C {vga_decoder.sym} 200 1000 0 0 {name=xdecoder}
C {devices/lab_pin.sym} 50 920 0 1 {name=l57 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 50 940 0 1 {name=l58 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 50 960 0 1 {name=l59 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 350 920 0 0 {name=l60 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 350 940 0 0 {name=l61 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 350 960 0 0 {name=l62 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 350 980 0 0 {name=l63 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 350 1000 0 0 {name=l64 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 350 1020 0 0 {name=l65 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 350 1040 0 0 {name=l66 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 350 1060 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 1080 0 0 {name=l68 sig_type=std_logic lab=vss}
C {vga_loads.sym} 900 1000 0 0 {name=xloads}
C {devices/lab_pin.sym} 1050 970 0 0 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1050 990 0 0 {name=l70 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1050 1010 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1050 1030 0 0 {name=l72 sig_type=std_logic lab=vss}
C {vga_sources.sym} 200 1400 0 0 {name=xsources}
C {devices/lab_pin.sym} 350 1380 0 0 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 350 1400 0 0 {name=l74 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 50 1380 0 1 {name=l75 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 350 1420 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {vga_cmfb.sym} 900 1400 0 0 {name=xcmfb}
C {devices/lab_pin.sym} 1050 1360 0 0 {name=l77 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1050 1380 0 0 {name=l78 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 750 1360 0 1 {name=l79 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 750 1380 0 1 {name=l80 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1050 1400 0 0 {name=l81 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 750 1400 0 1 {name=l82 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1050 1420 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1050 1440 0 0 {name=l84 sig_type=std_logic lab=vss}
C {vga_bias.sym} 200 1800 0 0 {name=xbias}
C {devices/lab_pin.sym} 50 1780 0 1 {name=l85 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 350 1780 0 0 {name=l86 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 350 1800 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 1820 0 0 {name=l88 sig_type=std_logic lab=vss}
C {vga_mim.sym} 900 1800 0 0 {name=xmim}
C {devices/lab_pin.sym} 750 1790 0 1 {name=l89 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 750 1810 0 1 {name=l90 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1050 1790 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1050 1810 0 0 {name=l92 sig_type=std_logic lab=vss}
