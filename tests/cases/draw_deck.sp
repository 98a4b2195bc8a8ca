* one-draw test: two equal nfet diodes at 10 uA, a poly resistor
* V(g1) - V(g2) is the pair's VT mismatch; V(r) moves with temperature through the
* resistor's coefficient; iscale is a .param for alterparam + reset.
.include HEADER
.param iscale=1
Vvdd vdd 0 {vdd}
I1 vdd g1 10u
I2 vdd g2 {10u*iscale}
XM1 g1 g1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 g2 g2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 vdd r 0 sky130_fd_pr__res_high_po W=1 L=20
I3 r 0 10u
.end
