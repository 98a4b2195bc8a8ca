* okl_comp: hysteresis comparator of okalinksense (AVGP/AVGN -> SD).
*
* Stage 1: PMOS pair M1 (gate AVGP, drain a) / M2 (gate AVGN, drain b) on a 20 uA tail
* from VBP, into NMOS loads: diodes M3 (a) and M6 (b), cross-coupled M4 (drain a, gate
* b) and M5 (drain b, gate a), each cross device beta = W(cross)/W(diode) times its side's
* diode. The latch flips from "a high" to "b high" when i2 > beta*i1 and back when
* i1 > beta*i2; the currents come from the pair, so the trip points are
*   V(AVGP) - V(AVGN) = +-ln(beta) / (gm/I of the pair)
* with beta a ratio of device sizes (symmetric about zero by construction).
* SD = 1 ("b high") when V(AVGP) - V(AVGN) > the upper trip point: the higher gate
* (AVGP) gives the smaller drain current, so i2 > i1.
*
* Stage 2: M7 (gate a) pulls o2 down; M8 (gate b) feeds the PMOS mirror M9/M10 that pulls
* o2 up. Only the side the latch holds high conducts, so o2 swings rail to rail and takes
* no static current in the deasserted state. Two inverters drive SD (20 fF load).
* o2's pull-up current is a copy of the b-side current, which exists only when the tail
* (VBP) is on and the latch holds "b high": SD cannot rise before the bias is up.
*
* Power-down (PD high): VBP = VDD and VBN = VSS from okl_bias, so the tail and every
* current stop. MPB holds b (the asserting side) at VSS and MPO holds o2 at VSS, so SD is
* low and the latch restarts from the deasserted side. On release the b-side current can
* only come from the tail, i.e. after VBP is up; with no signal the averagers start with
* AVGN above AVGP, the tail current flows into a first, and the latch stays deasserted.
* VBN is not used (port kept for the block interface).
*
* Junction areas: ad/as = 0.29 um x finger width per diffusion, pd/ps its perimeter.
.subckt okl_comp VDD VSS VBN VBP PD AVGP AVGN SD

* Tail: 20 uA, 2 units of the VBP convention (W=4 L=0.5 per 10 uA). 10 uA a side keeps
* the latch nodes slewing in a few ns with ~50 fF on each.
XMT tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Input pair: L=0.15 for the smallest VSG (tail headroom at ss_cold 1.62 V, AVG at
* 0.45 V); W=68 gives 10.2 um^2 of gate each for the offset budget; moderate inversion
* at 10 uA (gm/I ~ 15 /V). Body on the common tail: no body effect, one well.
XM1 a AVGP tail tail sky130_fd_pr__pfet_01v8 W=68 L=0.15 nf=8 ad=9.86 as=12.33 pd=71.6 ps=89.5
XM2 b AVGN tail tail sky130_fd_pr__pfet_01v8 W=68 L=0.15 nf=8 ad=9.86 as=12.33 pd=71.6 ps=89.5

* Loads: diodes W=16 L=1 (long L for matching of the beta ratio; wide for a low VGS, so
* the pair keeps its VSD with AVG as low as 0.15 V).
XM3 a a VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XM6 b b VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* Cross-coupled: beta = 17.2/16 = 1.075 sets the trip points at ~ +-4.7 mV.
XM4 a b VSS VSS sky130_fd_pr__nfet_01v8 W=17.2 L=1 nf=4 ad=2.49 as=3.74 pd=19.52 ps=29.28
XM5 b a VSS VSS sky130_fd_pr__nfet_01v8 W=17.2 L=1 nf=4 ad=2.49 as=3.74 pd=19.52 ps=29.28

* Stage 2: M7/M8 half the diode width (copy i/2 of the side held high, <= 10 uA).
XM7 o2 a VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM8 c b VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* PMOS mirror 1:1, L=0.5 (mirror convention).
XM9 c c VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 o2 c VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Power-down holds: b (asserting side) and o2 to VSS. Small: they only hold nodes with
* no current flowing in PD.
XMPB b PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO o2 PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SD driver: two inverters; the second sized for 20 fF in well under 1 ns.
XMI1P o3 o2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N o3 o2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI2P SD o3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N SD o3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads (estimates, not extracted).
CWT tail VSS 10f
CWA a VSS 10f
CWB b VSS 10f
CWO o2 VSS 5f
.ends okl_comp
