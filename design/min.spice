* okl_min: the min circuit of the okalinksense rectifier core, OUT = min(INA, INB).
*
* Two modified followers (K. Angkeaw, "CMOS Max-Min Circuits and Applications",
* thesis, in translation: chapter 5) share OUT and one PMOS
* pull-up M10. The level shifter M1/M2 and the follower M3 have the max cell's sizes
* and densities (okl_max), so their VSG1 - VGS3 (the tie level of OUT) moves alike in
* both circuits and cancels in OUTMAX - OUTMIN. Per cell:
*   M1/M2  PMOS level shifter and its 20 uA source: X = IN + VSG1.
*   M3     NMOS follower, gate X, source OUT.
*   M5     M3's drain current off VBP; D3 is the loop's gain node.
*   M4     feedback NMOS pull-down on OUT, gate on D3: the sense of the max cell's
*          feedback is inverted (D3 up turns the pull-down ON, where in the max cell it
*          turns the pull-up OFF). The cell with the lowest input regulates; a higher
*          input over-drives its M3, D3 falls and its M4 turns off.
*          The level shift between D3 and the pull-down's gate is M4's own VGS: a
*          source-follower shift as in the max cell would put D3 at VGS4 + VGS(shift)
*          ~ 1.55 V at ss -40 C and leave M5 no headroom at 1.62 V (design notes).
*   MC     loser clamp (DR9): an NMOS follower from VDD into D3, gate VCN one clamp-VGS
*          above a replica of D3 at the tie (XRN1 = M4 replica at a lower density, so
*          the clamp leaks only ~3 uA at the tie); it holds a loser's D3 from falling
*          to OUT. Its leak adds to the tie I3 and leaves when the cell wins: a leakier
*          clamp (tighter, faster hand-over) shifts OUT at the tie and lowers k.
* M3's drain voltage is matched by the max cell's cascode MK (both ~0.75 V at tt). M5
* here is W=21.8 against the max cell's W=24: its VSD is ~0.7 V larger (D3 ~0.75 V
* against ~1.37 V), so channel-length modulation gives it ~7 % more current per um, and
* the min clamp's tie leak adds to I3 here; W=21.8 centres the core offset over the
* corners (core bench core_offset_mv, schematic: +3.2 mV tt, +9.6 mV ff_hot, -3.5 mV
* ss_cold). Unequal M5s compensate unequal VSD5; equal VSD5 would be the lasting fix.
* Junction areas: 0.29 um x finger width per diffusion strip.
.subckt okl_min VDD VSS INA INB VBN VBP OUT

* ---- cell A ----------------------------------------------------------------------
* Same level shifter as the max cell (4.8 um^2, 20 uA).
XM1A VSS INA xa xa sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
XM2A xa VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Same follower as the max cell (3 um^2), body on its own source (isolated p-well).
XM3A d3a xa OUT OUT sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* ~61 uA simulated at tt (W=21.8 against the max cell's 24: offset, see the header).
XM5A d3a VBP VDD VDD sky130_fd_pr__pfet_01v8 W=21.8 L=0.5 nf=4 ad=3.161 as=4.742 pd=22.96 ps=34.44
* Pull-down: short L (~90 uA at the tie, tt). Its gate is D3's whole load budget: W=12
* (not 20) halves that capacitance, and its VGS (D3's level) rises ~30 mV, which
* gives the min cell's M3 more VDS.
XM4A OUT d3a VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* Loser clamp: 30 uA at the replica's density, ~3 uA at the tie (tt); fed from its own
* 60 uA source MCL (not VDD), so a large input step cannot push more than 60 uA
* through the loser's M3 into OUT (20 uA let the loser's D3 fall ~0.3 V at a 30 mV
* difference). MCL draws nothing while its clamp is off. (One source per cell: a
* shared one let the winner's clamp conduct backwards and starve the winner's M3.)
XMCA vcla vcn d3a VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* Clamp current limit: 60 uA (six VBP units).
XMCLA vcla VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* ---- cell B (identical) ------------------------------------------------------------
XM1B VSS INB xb xb sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=6.96 as=4.64 pd=49.74 ps=33.16
XM2B xb VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM3B d3b xb OUT OUT sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM5B d3b VBP VDD VDD sky130_fd_pr__pfet_01v8 W=21.8 L=0.5 nf=4 ad=3.161 as=4.742 pd=22.96 ps=34.44
XM4B OUT d3b VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMCB vclb vcn d3b VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMCLB vclb VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* ---- shared pull-up -------------------------------------------------------------------
* 40 uA: four VBP units; with the two M3 currents it sets the pull-downs' tie current.
XM10 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ---- clamp reference --------------------------------------------------------------------
* 10 uA (one VBP unit) down a stack of two NMOS diodes: VCN = VGS(XRN1) + VGS(XRN2).
XRNP vcn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MC replica at 2.5 uA/um (MC's reference density), source near D3's level.
XRN2 vcn vcn n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M4 replica at ~1/9 of M4's tie density (0.6 against ~5.8 uA/um): n1 ~ D3 at the tie
* minus the clamp margin.
XRN1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Estimated wire loads (estimate): as in okl_max.
CWOUT OUT VSS 5f
* M3A/M3B isolated p-wells (on OUT) to their deep n-well (estimate: ~40 um^2 each).
CPWA OUT VSS 5f
CPWB OUT VSS 5f
CWXA xa VSS 6f
CWXB xb VSS 6f
CWDA d3a VSS 2f
CWDB d3b VSS 2f
.ends okl_min
