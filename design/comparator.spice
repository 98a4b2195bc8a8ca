.subckt okl_comp VDD VSS VBN VBP PRESET AVGP AVGN SD ratio=1.045

* tail
xmt tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9

* input pair
* 200 um^2 each for offset, in weak inversion
xrd1 tail s1 VSS sky130_fd_pr__res_high_po W=2 L=6
xrd2 tail s2 VSS sky130_fd_pr__res_high_po W=2 L=6
xm1 a AVGP s1 VDD sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=119 pd=823 ps=844
* 5 % wider, so the assert trip sits near zero and the trim range is centred
xm2 b AVGN s2 VDD sky130_fd_pr__pfet_01v8 W=840 L=0.25 nf=84 ad=121.8 as=124.9 pd=864.2 ps=886.2

* diode loads and their copies
* W/L=1 for a high overdrive, so the copies match at a small gate area
xm3 a a VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm4 b b VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm5 p a VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm6 q b VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* offset currents
xmc1 p VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=3 nf=3 ad=4.64 as=4.64 pd=33.2 ps=33.2
xmc2 q VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=3 nf=3 ad=4.64 as=4.64 pd=33.2 ps=33.2

* cross-coupled loads
* the window is set by ratio and the pair's 1/gm, so it grows with temperature
xm7 p p VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xm8 q q VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xm9 p q VDD VDD sky130_fd_pr__pfet_01v8 W={8*ratio} L=2 nf=2 ad={1.16*ratio} as={2.32*ratio} pd={8.58*ratio} ps={17.2*ratio}
xm10 q p VDD VDD sky130_fd_pr__pfet_01v8 W={8*ratio} L=2 nf=2 ad={1.16*ratio} as={2.32*ratio} pd={8.58*ratio} ps={17.2*ratio}

* output stage
xm11 r p VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm12 out q VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm13 r r VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 out r VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down preset, deasserted
xm15 q presetb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16 out PRESET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm17 presetb PRESET VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm18 presetb PRESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sd driver
xm19 outb out VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm20 outb out VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm21 SD outb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm22 SD outb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimates)
cwt tail VSS 10f
cwa a VSS 10f
cwb b VSS 10f
cwp p VSS 5f
cwq q VSS 5f
cwr r VSS 5f
cwo out VSS 5f
.ends okl_comp
