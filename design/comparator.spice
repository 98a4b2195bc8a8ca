.subckt okl_comp VDD VSS VBN VBP PRESET AVGP AVGN SD ratio=1.5

* tail, 18 uA
xmt tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=2 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9

* input pair, 200 um^2 each for offset, in weak inversion
* 3.5 kohm in each source, about the pair's 1/gm, so the window moves little with temperature
xrd1 tail s1 VSS sky130_fd_pr__res_high_po W=2 L=21
xrd2 tail s2 VSS sky130_fd_pr__res_high_po W=2 L=21
xm1 a AVGP s1 VDD sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=119 pd=823 ps=844
* 2.5 % wider, so the trim range is centred and code 0 stays below the assert trip
xm2 b AVGN s2 VDD sky130_fd_pr__pfet_01v8 W=820 L=0.25 nf=82 ad=118.9 as=122.2 pd=844.6 ps=865.1

* diode loads, copied at twice the current
* W/L=1 for a high overdrive, so the copies match at a small gate area; 36 um^2, since
* the first stage's start-up after the release is most of the wake
xm3 a a VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=6 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm4 b b VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=6 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm5 p a VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xm6 q b VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=6 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* offset currents, about 0.8 of the copies
* the latch keeps the rest (about 3 uA), which with the ratio sets the static window;
* L=2.5 keeps that difference flat over temperature at a moderate load on VBP
xmc1 p VBP VDD VDD sky130_fd_pr__pfet_01v8 W=75 L=2.5 nf=10 ad=10.9 as=13.1 pd=84.8 ps=102
xmc2 q VBP VDD VDD sky130_fd_pr__pfet_01v8 W=75 L=2.5 nf=10 ad=10.9 as=13.1 pd=84.8 ps=102

* cross-coupled loads
* L=0.5 for a low threshold, so the off side stays near conduction and the latch turns quickly;
* the ratio of 1.5 gives a static window near 5.5 mV, which still holds 1.5 dB cold at 1.62 V
xm7 p p VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5
xm8 q q VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5
xm9 p q VDD VDD sky130_fd_pr__pfet_01v8 W={32*ratio} L=0.5 nf=5 ad={4.64*ratio} as={6.96*ratio} pd={34.3*ratio} ps={51.5*ratio}
xm10 q p VDD VDD sky130_fd_pr__pfet_01v8 W={32*ratio} L=0.5 nf=5 ad={4.64*ratio} as={6.96*ratio} pd={34.3*ratio} ps={51.5*ratio}

* swing clamps, body on source
* they hold the off side about 0.5 V from the on side, which halves the time to flip
xcl1 p p q q sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl2 q q p p sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage
xm11 r p VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm12 out q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm13 r r VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm14 out r VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset, deasserted
* a 5 uA pull on p holds the latch at its deasserted operating point, not at a rail
xm15 p PRESET sp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15b sp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm16 out PRESET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
