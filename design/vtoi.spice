.subckt okl_vtoi VDD VSS VBP PD OUTMAX OUTMIN AVGP AVGN PRESET

* tails, 10 uA each
* long for matching: 1 % between them is about 0.33 mV at the averagers
XMTA sa VBP VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=2 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMTB sb VBP VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=2 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* pair, body on its own source
* weak inversion and wide: a small VSG leaves the tails their headroom at ss_cold
XMA avgn OUTMAX sa sa sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=8 ad=10.4 as=13.3 pd=86 ps=107
XMB avgp OUTMIN sb sb sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=8 ad=10.4 as=13.3 pd=86 ps=107

* degeneration, 48 kohm
XRS sa sb VSS sky130_fd_pr__res_high_po W=1 L=146

* averagers, 33.4 kohm and 1.47 pF a side, tau 49 ns
XRLA avgn rla VSS sky130_fd_pr__res_high_po W=1 L=101
XRLB avgp rlb VSS sky130_fd_pr__res_high_po W=1 L=101
XMSWA rla pdb VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=12.6 ps=25.2
XMSWB rlb pdb VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=12.6 ps=25.2
* bottom plate to VSS
* avgn's is smaller by its larger kick capacitor and wider comparator device, so both sides settle alike
XCA avgn VSS sky130_fd_pr__cap_mim_m3_1 W=15.1 L=15.1
XCB avgp VSS sky130_fd_pr__cap_mim_m3_1 W=16.6 L=16.6

* preset
* a vbp copy charges the timer once the bias is back, so the averagers are let go only after
* the core's power-down imbalance has settled
XMTC tmr VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTR tmr PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sized so the holds open once the extracted core has settled from power-down at ff_hot
XCT tmr VSS sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XMR1P hold tmr VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1N hold tmr VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* holds at L=0.5 against leakage into the averagers at ff_hot
XMHN avgn hold VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMHP avgp hold VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
* the kick rises three stages after the holds open
XMK1P kick1 hold VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK1N kick1 hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK2P kick2 kick1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2N kick2 kick1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK3P kick kick2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3N kick kick2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the comparator stays preset until the kick is half-way up
XMK4P PRESET kick VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4N PRESET kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bottom plates on the kick driver
* 2 % of the node apart, so avgn lands about 30 mV above avgp, above its no-signal level at the trimmed code
XCKN avgn kick sky130_fd_pr__cap_mim_m3_1 W=12.8 L=13.8
XCKP avgp kick sky130_fd_pr__cap_mim_m3_1 W=12.8 L=12.8

* local pd inverter
XMIP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimates)
CWSA sa VSS 10f
CWSB sb VSS 10f
CWAN avgn VSS 20f
CWAP avgp VSS 20f
.ends okl_vtoi
