.subckt okl_bias VDD VSS IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VBP IDAC

* reference, always on
* the vbp and dac sinks are built of the same finger
XMREF0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMREF3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vbp line, 60 uA
* one instance a finger, each with its own mismatch draw
XMNP0 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP1 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP2 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP3 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP4 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP5 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP6 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP7 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP8 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP9 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP10 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP11 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP12 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP13 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP14 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP15 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP16 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP17 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP18 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP19 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP20 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP21 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP22 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNP23 np IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* opens in power-down
XMSN VBP pdb np VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* six vbp units (W=4 L=0.5 per 10 uA)
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=6 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMUP VBP pdb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbn line, 20 uA
XMPN VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMDN VBN pd_i VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down buffer
XMI1P pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P pd_i pdb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N pd_i pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac line, biased through power-down
* five reference fingers in series, 0.48 uA
* W=0.575 sets the dac step, 13 % above the 0.5 um finger, for range
XMNK5 vbd IBIAS nk4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNK4 nk4 IBIAS nk3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNK3 nk3 IBIAS nk2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNK2 nk2 IBIAS nk1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNK1 nk1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
* diode, 13 units
XMPK0 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK1 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK2 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK3 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK4 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK5 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK6 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK7 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK8 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK9 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK10 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK11 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPK12 pk vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a copy of the bit switch, so the diode sees the units' drain voltage
XMPKC vbd VSS pk VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* awake only, at the diode's density
* its gm takes up the charge of the unit drains that fall at wake
XMNAS vbd pdb na5 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA0_5 na5 IBIAS na0_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA0_4 na0_4 IBIAS na0_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA0_3 na0_3 IBIAS na0_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA0_2 na0_2 IBIAS na0_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA0_1 na0_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA1_5 na5 IBIAS na1_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA1_4 na1_4 IBIAS na1_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA1_3 na1_3 IBIAS na1_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA1_2 na1_2 IBIAS na1_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA1_1 na1_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA2_5 na5 IBIAS na2_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA2_4 na2_4 IBIAS na2_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA2_3 na2_3 IBIAS na2_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA2_2 na2_2 IBIAS na2_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA2_1 na2_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA3_5 na5 IBIAS na3_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA3_4 na3_4 IBIAS na3_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA3_3 na3_3 IBIAS na3_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA3_2 na3_2 IBIAS na3_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA3_1 na3_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA4_5 na5 IBIAS na4_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA4_4 na4_4 IBIAS na4_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA4_3 na4_3 IBIAS na4_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA4_2 na4_2 IBIAS na4_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA4_1 na4_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA5_5 na5 IBIAS na5_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA5_4 na5_4 IBIAS na5_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA5_3 na5_3 IBIAS na5_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA5_2 na5_2 IBIAS na5_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA5_1 na5_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA6_5 na5 IBIAS na6_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA6_4 na6_4 IBIAS na6_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA6_3 na6_3 IBIAS na6_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA6_2 na6_2 IBIAS na6_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA6_1 na6_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA7_5 na5 IBIAS na7_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA7_4 na7_4 IBIAS na7_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA7_3 na7_3 IBIAS na7_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA7_2 na7_2 IBIAS na7_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA7_1 na7_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA8_5 na5 IBIAS na8_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA8_4 na8_4 IBIAS na8_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA8_3 na8_3 IBIAS na8_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA8_2 na8_2 IBIAS na8_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA8_1 na8_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA9_5 na5 IBIAS na9_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA9_4 na9_4 IBIAS na9_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA9_3 na9_3 IBIAS na9_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA9_2 na9_2 IBIAS na9_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA9_1 na9_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA10_5 na5 IBIAS na10_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA10_4 na10_4 IBIAS na10_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA10_3 na10_3 IBIAS na10_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA10_2 na10_2 IBIAS na10_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA10_1 na10_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA11_5 na5 IBIAS na11_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA11_4 na11_4 IBIAS na11_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA11_3 na11_3 IBIAS na11_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA11_2 na11_2 IBIAS na11_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA11_1 na11_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA12_5 na5 IBIAS na12_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA12_4 na12_4 IBIAS na12_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA12_3 na12_3 IBIAS na12_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA12_2 na12_2 IBIAS na12_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA12_1 na12_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA13_5 na5 IBIAS na13_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA13_4 na13_4 IBIAS na13_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA13_3 na13_3 IBIAS na13_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA13_2 na13_2 IBIAS na13_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA13_1 na13_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA14_5 na5 IBIAS na14_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA14_4 na14_4 IBIAS na14_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA14_3 na14_3 IBIAS na14_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA14_2 na14_2 IBIAS na14_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA14_1 na14_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA15_5 na5 IBIAS na15_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA15_4 na15_4 IBIAS na15_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA15_3 na15_3 IBIAS na15_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA15_2 na15_2 IBIAS na15_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA15_1 na15_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA16_5 na5 IBIAS na16_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA16_4 na16_4 IBIAS na16_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA16_3 na16_3 IBIAS na16_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA16_2 na16_2 IBIAS na16_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA16_1 na16_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA17_5 na5 IBIAS na17_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA17_4 na17_4 IBIAS na17_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA17_3 na17_3 IBIAS na17_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA17_2 na17_2 IBIAS na17_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA17_1 na17_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA18_5 na5 IBIAS na18_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA18_4 na18_4 IBIAS na18_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA18_3 na18_3 IBIAS na18_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA18_2 na18_2 IBIAS na18_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA18_1 na18_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA19_5 na5 IBIAS na19_4 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA19_4 na19_4 IBIAS na19_3 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA19_3 na19_3 IBIAS na19_2 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA19_2 na19_2 IBIAS na19_1 VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMNA19_1 na19_1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.575 L=0.5 ad=0.167 as=0.167 pd=1.73 ps=1.73
XMPA0 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA1 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA2 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA3 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA4 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA5 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA6 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA7 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA8 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA9 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA10 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA11 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA12 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA13 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA14 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPA15 pa vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XMPAC vbd pd_i pa VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16

* bit gates, low when the bit is set and the macro is awake
XMG0A g0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0B g0 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0C g0 TRIM0 gn0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0D gn0 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1A g1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1B g1 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1C g1 TRIM1 gn1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1D gn1 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2A g2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2B g2 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2C g2 TRIM2 gn2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2D gn2 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3A g3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3B g3 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3C g3 TRIM3 gn3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3D gn3 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4A g4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4B g4 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4C g4 TRIM4 gn4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4D gn4 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switches
* L=0.5: at 0.15 the off switches leak the off units' current at 85 C
XMSB IDAC pd_i db VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS0 IDAC g0 d0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 IDAC g1 d1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 IDAC g2 d2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 IDAC g3 d3 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 IDAC g4 d4 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* units, one instance each for their own mismatch draw
* base
XUB0 db vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUB1 db vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUB2 db vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 0
XU0_0 d0 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 1
XU1_0 d1 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1_1 d1 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 2
XU2_0 d2 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_1 d2 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_2 d2 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2_3 d2 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 3
XU3_0 d3 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_1 d3 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_2 d3 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_3 d3 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_4 d3 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_5 d3 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_6 d3 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3_7 d3 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 4
XU4_0 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_1 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_2 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_3 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_4 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_5 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_6 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_7 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_8 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_9 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_10 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_11 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_12 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_13 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_14 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4_15 d4 vbd VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads (estimates)
CWVBP VBP VDD 50f
CWVBN VBN VSS 50f
CWVBD vbd VDD 30f
CWID IDAC VSS 30f
.ends okl_bias
