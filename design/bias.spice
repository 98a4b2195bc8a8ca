* okl_bias: bias lines, power-down and the 5-bit threshold DAC of okalinksense.
*
* IBIAS (10 uA pushed into the pin by the bench) flows into the always-on diode MREF
* (VBI), so the pin stays at a diode voltage in power-down too. From VBI:
*   VBP line: MNP (4 x 10 uA) pulls 40 uA out of the PMOS diode MPD (4 x W=4 L=0.5),
*             so a pfet W=4 L=0.5 on VBP carries 10 uA. 40 uA slews the ~0.8 pF of PMOS
*             gates on VBP within the 20 ns wake budget.
*   VBN line: MPN (2 x 10 uA from VBP) feeds the NMOS diode MND (2 x W=2 L=0.5), so an
*             nfet W=2 L=0.5 on VBN carries 10 uA.
* Power-down (PD high): MSN opens MNP's drain, MUP pulls VBP to VDD, MDN pulls VBN to
* VSS: every mirrored current stops. Only MREF (fed by the bench) stays on.
*
* DAC: IDAC = base + code x unit, sourced from VDD into AVGN (a higher code, a higher
* threshold). Unit: a pfet W=0.42 L=20 on VBP, ~51 nA at tt (8.4 um^2 of gate for matching;
* L=8 gave 124 nA, twice the step the plan asks; L=16 put 60 mVppd at code 9 with the
* core's gain, L=20 at code 15, threshold bench at tt); each unit is its own instance, so
* each has its own mismatch draw. Base: 7 units. Bit b: 2^b units behind one PMOS switch
* whose gate is the inverted TRIM bit. In PD, VBP = VDD and the DAC is off.
*
* Junction areas: ad/as = 0.29 um x finger width per diffusion, pd/ps its perimeter.
.subckt okl_bias VDD VSS IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VBP IDAC

* Reference diode, 10 uA at the VBN density (W=2 L=0.5 per 10 uA); always on.
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBP line current: 4 x the reference.
XMNP np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* PD series switch: wide and short, so it costs little of MNP's headroom at 1.62 V.
XMSN VBP pdb np VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.58 ps=23.16
* VBP diode: 4 units of the convention (W=4 L=0.5 per 10 uA).
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* PD: VBP to VDD.
XMUP VBP pdb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBN line: 20 uA from VBP into a diode of 2 units (W=2 L=0.5 per 10 uA).
XMPN VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* PD: VBN to VSS.
XMDN VBN pd_i VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PD buffer: two inverters give pd_i (= PD) and pdb, with sharp edges from the pin.
XMI1P pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P pd_i pdb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N pd_i pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- DAC -------------------------------------------------------------------------
* TRIM inverters: tb<b> low when TRIM<b> is 1, turning its PMOS switch on.
XMT0P tb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0N tb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT1P tb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1N tb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT2P tb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2N tb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT3P tb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3N tb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMT4P tb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4N tb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Bit switches (PMOS, on with tb low); small, their drop is nothing against the units'.
XMS0 IDAC tb0 d0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 IDAC tb1 d1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 IDAC tb2 d2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 IDAC tb3 d3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 IDAC tb4 d4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Base: 7 units straight into IDAC (code 0 threshold >= 20 mVppd).
XUB0 IDAC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB1 IDAC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB2 IDAC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB3 IDAC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB4 IDAC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB5 IDAC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB6 IDAC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Bit 0: 1 unit(s).
XU0_0 d0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Bit 1: 2 unit(s).
XU1_0 d1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU1_1 d1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Bit 2: 4 unit(s).
XU2_0 d2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2_1 d2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2_2 d2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2_3 d2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Bit 3: 8 unit(s).
XU3_0 d3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3_1 d3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3_2 d3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3_3 d3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3_4 d3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3_5 d3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3_6 d3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3_7 d3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Bit 4: 16 unit(s).
XU4_0 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_1 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_2 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_3 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_4 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_5 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_6 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_7 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_8 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_9 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_10 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_11 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_12 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_13 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_14 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_15 d4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Estimated wire loads (estimates, not extracted).
CWVBP VBP VDD 50f
CWVBN VBN VSS 50f
CWID IDAC VSS 30f
.ends okl_bias
