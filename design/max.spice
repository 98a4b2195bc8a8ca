* okl_max: the max circuit of the okalinksense rectifier core, OUT = max(INA, INB).
*
* Two near-zero-offset followers (K. Angkeaw, "CMOS Max-Min Circuits and Applications",
* thesis, in translation: chapter 4, after chapter 3, sections 3.4-3.6) share OUT and
* one sink M6. Cell A (inputs INA) and cell B (INB)
* are identical; per cell:
*   M1  PMOS level shifter, gate = input, body on its own source X: X = IN + VSG1.
*   M2  its current source off VBP (20 uA).
*   M3  NMOS follower, gate X, source OUT: OUT = X - VGS3 = IN + VSG1 - VGS3.
*   MK  NMOS cascode on M3's drain (M3D), gate VK: holds M3's drain at about the min
*       cell's D3 level (~0.75 V), so the max and min followers see the same VDS and
*       their VGS3 (the tie level of OUT) drift alike over corners (design notes).
*   M5  M3's drain current off VBP (~63 uA), drain node D3 is the loop's gain node.
*   M7  NMOS source follower D3 -> G4 with sink M8 (40 uA): the level shift of the
*       architecture plan, section Stacks (DR2): D3 sits VGS7 above M4's gate, so
*       D3 = VDD - VSG4 + VGS7 and M3 keeps its VDS at ss -40 C, 1.62 V, while M5
*       keeps VSD5 = VSG4 - VGS7 (about 0.5 V at tt, nearly independent of VDD: M4
*       at L = 0.5 has a PMOS threshold that tracks M7's body-effected NMOS one).
*   M4  shunt-feedback PMOS pull-up on OUT: OUT up -> I3 down -> D3 up -> G4 up ->
*       M4 down. The winner (higher input) keeps I3 = I5 - (clamp leak); the loser's
*       M3 falls below I5, its D3 rises and its M4 turns off.
*   MC  loser clamp (DR9): a PMOS from D3 to OUT whose gate VCLP sits one clamp-VSG
*       below a replica of D3 at the tie (XR4, XR7 below) plus a margin, so it leaks
*       0.05-1.4 uA at the tie (ss -40 C to ff 85 C) and takes the loser's surplus M5 current once D3 rises by
*       ~0.1-0.2 V, instead of letting D3 rail at VDD (0.75 V of D3 swing per
*       hand-over in the first cut, ~0.7 ns at 1.25 Gb/s; design notes).
* Hand-over speed: when the inputs swap, the two cells' D3 nodes move in opposite
* directions while OUT stays put, so this differential mode has no feedback: D3 is an
* integrator, gm3/C(D3), that must swing from the winner's to the loser's level
* (~0.25 V at tt). The clamp margin (less swing) trades against the tie leak (offset
* and dead-zone gain k); M3's body on its own source and a smaller M4 tie current
* (sink M6) shrink the swing without that cost.
* Clamp reference (one per circuit): XR4 replicates M4 at a lower current density
* (VDD - VSG4 + margin), XR7 replicates M7 (+VGS7) so r2 ~ D3 at the tie + margin,
* XRC replicates MC: VCLP = r2 - VSG(XRC at 5 uA).
* Ports: VBN, VBP are the bias lines of okl_bias (nfet W=2 L=0.5 / pfet W=4 L=0.5
* carry 10 uA); all currents below are multiples of those units.
* Junction areas: 0.29 um x finger width per diffusion strip.
.subckt okl_max VDD VSS INA INB VBN VBP OUT

* ---- cell A ----------------------------------------------------------------------
* Level shifter: short L for a low VSG (M2's headroom at ss -40 C, 1.62 V);
* 32 x 0.15 = 4.8 um^2 for the offset budget (>= 4 um^2); weak/moderate inversion.
XM1A VSS INA xa xa sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
* 20 uA: two VBP units; sets the X-node pole (gm1 against M3's gate) above 3 GHz.
XM2A xa VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Follower: 12 x 0.25 = 3 um^2 (>= 2 um^2); L = 0.25 cuts DIBL (M3's VDS differs in
* the max and min cells) while keeping its gate capacitance on OUT small. Body on its
* own source (isolated p-well, drawn in deep n-well): no body effect, so OUT follows
* X with gain ~0.93 instead of ~0.72 (dead-zone gain k).
XM3A m3a xa OUT OUT sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* Cascode: W=24 at 2.6 uA/um keeps its VGS low enough that VK fits under VDD at
* ss -40 C, 1.62 V (W=12 put VK against the rail and M3's drain 0.13 V low there).
XMKA d3a vk m3a VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* Six VBP units (60 uA nominal; 63 uA simulated at tt): I3 at the tie, the clamp
* leaking ~2 uA of it.
XM5A d3a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* Level-shift follower: short L, wide enough for a low VGS; M8's 40 uA pulls M4's
* gate (~35 fF) down when this cell takes over (20 uA left it slew-limited). W=16
* (not 8): VGS7 ~35 mV lower puts D3 lower and gives M5 more VSD at ff 85 C, 1.98 V,
* where M5 sat at 0.30 V and its current fell against the min cell's (offset).
XM7A VDD d3a g4a VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 40 uA: four VBN units.
XM8A g4a VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* Feedback pull-up: L = 0.5 for a VSG about 0.45 V above VGS7 (M5's headroom, DR2).
* W=8 keeps its gate capacitance (on the M7 follower) low enough for ~50 deg with one
* winner; W=16 kept M8 saturated with a 100 mV winner at ss -40 C but left the loop
* at 12-20 deg (design notes).
XM4A OUT g4a VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Loser clamp: L=0.5, not 0.15: its VSD (D3 to OUT, ~1.0-1.45 V) is far from its
* diode replica XRC's (~0.5 V), and at L=0.15 the drain-induced threshold shift let it
* leak 25 uA at the tie at ff 85 C, 1.98 V (offset +42 mV, k 0.32; design notes).
* Leak at the tie 0.4 uA (tt), 1.4 uA (ff 85 C), 0.06 uA (ss -40 C).
XMCA OUT vclp d3a d3a sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---- cell B (identical) ------------------------------------------------------------
XM1B VSS INB xb xb sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
XM2B xb VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM3B m3b xb OUT OUT sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMKB d3b vk m3b VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM5B d3b VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM7B VDD d3b g4b VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM8B g4b VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM4B OUT g4b VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMCB OUT vclp d3b d3b sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---- shared sink ---------------------------------------------------------------------
* 2 um fingers, as the W=2 VBN unit (5.5 um fingers carried 9-24 % more per um than
* the unit, varying over corners, and the small tie current of M4 with it: 11 uA at
* ff 85 C against 25 uA at ss -40 C). 13 fingers: ~178 uA at tt = 2 x (I3 + I4 at the
* tie), I4 ~ 26 uA each at tt (17 ff 85 C, 35 ss -40 C). The
* M4s share only I6 - 2 x I5: the less of it, the less VSG4 (and D3) moves between
* the tie and the winner (faster hand-over); it is also OUT's slew current downward
* (~0.3 V/ns into ~110 fF, enough for a 200 mVppd input's 80 ps edges).
XM6 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=26 L=0.5 nf=13 ad=4.06 as=4.06 pd=32.06 ps=32.06

* ---- clamp reference ------------------------------------------------------------------
* r1 = VDD - VSG of an M4 replica at a lower density than M4 at the tie (5 uA in
* W=8 against ~16 uA in W=8, the clamp margin).
XR4 r1 r1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* r1 sink: 10 uA (one VBN unit) = XR4's 5 uA + XR7's 5 uA.
XR4S r1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* r2 feed: 10 uA (one VBP unit), split between XR7 and XRC.
XR7P r2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M7 replica near M7's density (~5 uA in W=2 as ~57 uA in W=16): r2 = r1 + VGS7.
XR7 r2 r2 r1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MC replica, 5 uA in MC's size and length: VCLP = r2 - VSG(MC at 5 uA); a leakier
* clamp shifts OUT at the tie and lowers k.
XRC vclp vclp r2 r2 sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* VCLP sink: 5 uA (half a VBN unit).
XRCS vclp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads (estimate): OUT runs to both cells and the sink; each X carries
* M1's n-well to substrate (~32 um^2 of well at ~0.15 fF/um^2) and its wiring; each
* D3 and G4 a short local wire.
CWOUT OUT VSS 5f
* M3A/M3B isolated p-wells (on OUT) to their deep n-well (estimate: ~40 um^2 each).
CPWA OUT VSS 5f
CPWB OUT VSS 5f
CWXA xa VSS 6f
CWXB xb VSS 6f
CWDA d3a VSS 2f
CWDB d3b VSS 2f
CWGA g4a VSS 2f
CWGB g4b VSS 2f

* ---- cascode gate -----------------------------------------------------------------------
* VK = VGS(min-cell pull-down replica) + VGS(MK replica): M3's drain (VK - VGSK) sits
* at the min cell's D3 level (its pull-down's VGS). At ss -40 C, 1.62 V the feed runs
* out of VSD and VK stays ~35 mV under VDD (M3's drain then ~0.1 V below the min
* cell's; -4 mV of the offset there).
* Feed: 10 uA (one VBP unit).
XRKP vk VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MK replica at MK's density (10 uA in W=4 as ~63 uA in W=24).
XRK2 vk vk k1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Min-cell pull-down replica near its tie density (10 uA in W=1.5 as ~90 uA in W=12).
XRK1 k1 k1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* VK's wire to the two cascode gates (estimate).
CWVK vk VSS 3f
.ends okl_max
