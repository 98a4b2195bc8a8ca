* okl_comp: hysteresis comparator of okalinksense (AVGP/AVGN -> SD).
*
* Stage 1: PMOS pair M1 (gate AVGP) / M2 (gate AVGN) on a 20 uA tail from VBP, into NMOS
* diodes M3 (node a, current i1) and M4 (node b, current i2). a and b move only a few
* mV, so the pair's drains stay put (the short-L pair's output conductance cannot feed
* the latch back into the input currents).
* Stage 2 (hysteresis): M5/M6 copy i1/2 and i2/2 through the VBN cascodes M5C/M6C into
* PMOS loads: diodes MP1 (node p) and MP3 (node q), cross-coupled MP2 (drain p, gate q)
* and MP4 (drain q, gate p), each cross device beta = W(cross)/W(diode) times the
* diode. With p held low (deasserted), MP4 sources beta*i1/2 into q; the latch flips
* when i2 > beta*i1 and flips back when i1 > beta*i2. The currents come from the pair,
* so the trip points are V(AVGP) - V(AVGN) = +-ln(beta)/(gm/I of the pair), symmetric
* about zero by construction, beta a ratio of device sizes.
* Sign: the higher gate carries less current, so AVGP above AVGN gives i2 > i1: SD = 1
* ("q low") when V(AVGP) - V(AVGN) exceeds the upper trip point.
* Stage 3: MO1 (gate q) pulls o2 up; MO2 (gate p) feeds the NMOS mirror MO3/MO4 that
* pulls o2 down. Only the side the latch holds low conducts: o2 swings rail to rail.
* Two inverters drive SD (20 fF load).
* o2's pull-up current is a copy of the q-side current, i.e. of the tail: it exists only
* once VBP is up and the latch holds "q low". SD cannot rise before the bias exists.
*
* Power-down (PD high): VBP = VDD and VBN = VSS from okl_bias, so the tail, the cascodes
* and every current stop. MHQ holds q (the asserting side) at VDD and MHO holds o2 at VSS:
* SD low, the latch preset to the deasserted side. On release q can be pulled down only
* by the tail's current through M6, i.e. after VBP and VBN are up; with no signal the
* averagers start with AVGN above AVGP, the tail current flows into i1 first, p falls
* and MP4 keeps q high.
*
* Junction areas: ad/as = 0.29 um x finger width per diffusion, pd/ps its perimeter.
.subckt okl_comp VDD VSS VBN VBP PD AVGP AVGN SD

* Tail: 20 uA, 2 units of the VBP convention (W=4 L=0.5 per 10 uA).
XMT tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Input pair: L=0.15 for the smallest VSG (tail headroom at ss_cold 1.62 V, AVG at
* 0.45 V); W=68 gives 10.2 um^2 of gate each for the offset budget; moderate inversion
* at 10 uA (gm/I ~ 15 /V). Body on the common tail: no body effect, one well.
XM1 a AVGP tail tail sky130_fd_pr__pfet_01v8 W=68 L=0.15 nf=8 ad=9.86 as=12.33 pd=71.6 ps=89.5
XM2 b AVGN tail tail sky130_fd_pr__pfet_01v8 W=68 L=0.15 nf=8 ad=9.86 as=12.33 pd=71.6 ps=89.5

* Stage-1 diodes: W=16 L=1, long for mirror matching, wide for a low VGS (the pair
* keeps its VSD with AVG as low as 0.15 V).
XM3 a a VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XM4 b b VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* Copies 1:1 of i1 and i2.
XM5 m5 a VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XM6 m6 b VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* Cascodes on VBN: keep M5/M6 drains still while p and q swing ~1 V (channel-length
* modulation would shift the current ratio, i.e. the trip points). Wide, so their
* sources sit ~0.2 V (M5/M6 saturated) and p, q keep room at ss_cold.
XM5C p VBN m5 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XM6C q VBN m6 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* Latch loads: diodes W=4 L=0.5 at 10 uA (the VBP convention's density).
XMP1 p p VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 q q VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cross-coupled: beta = W(cross)/4 sets the trip points.
XMP2 p q VDD VDD sky130_fd_pr__pfet_01v8 W=4.3 L=0.5 ad=1.25 as=1.25 pd=9.18 ps=9.18
XMP4 q p VDD VDD sky130_fd_pr__pfet_01v8 W=4.3 L=0.5 ad=1.25 as=1.25 pd=9.18 ps=9.18

* Stage 3: MO1/MO2 copy the latch diode current 1:2 (2.5 uA); NMOS mirror 1:1.
XMO1 o2 q VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 r p VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 r r VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 o2 r VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down holds: q (asserting side) to VDD, o2 to VSS. Small: no current flows
* through them in PD.
XMHQ q pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHO o2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Local PD inverter (PD comes from a pin).
XMIP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SD driver: two inverters; the second sized for 20 fF in well under 1 ns.
XMI1P o3 o2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N o3 o2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI2P SD o3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N SD o3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads (estimates, not extracted).
CWT tail VSS 10f
CWA a VSS 10f
CWB b VSS 10f
CWP p VSS 5f
CWQ q VSS 5f
CWO o2 VSS 5f
.ends okl_comp
