* okl_input: AC coupling and re-bias of okalinksense.
*
* The limiting amplifier's 0.9 V common mode leaves the PMOS level shifters no headroom
* at 1.62 V and -40 C, so each pin is AC-coupled through Cc and re-biased through Rb to
* VCM ~ VDD/4 (0.45 V at 1.8 V).
*   Cc = 2.0 pF (1000 um^2 MIM): >= 20 x the ~80 fF INPA/INNA load (two level-shifter
*        gates and wiring), so the attenuation is fixed (~4 %) and trim absorbs it.
*   Rb = 80 kohm: fc = 1/(2 pi Rb Cc) ~ 1.0 MHz nominal (plan 0.7-1.3 MHz; < 2 MHz at
*        res low, cap low), so a pattern stopping on a held level decays in time.
* The divider (3R over R, 2.0 Mohm in all) stays on in power-down: 0.9 uA at 1.8 V;
* wake needs no recharge. Thevenin resistance 3/16 x 2 Mohm = 375 kohm with the 2 pF
* decoupling MIM: tau 0.75 us, VCM within 1 % ~ 3.5 us after VDD comes up (power-up).
.subckt okl_input VDD VSS INP INN INPA INNA

* Coupling MIMs: bottom plate (second terminal) to the pin, the low-impedance side.
XCCP INPA INP sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCCN INNA INN sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* Bottom-plate parasitic of each coupling MIM (estimate: 1000 um^2 x 0.04 fF/um^2).
CBPP INP VSS 40f
CBPN INN VSS 40f

* Re-bias resistors, 80 kohm each: W=0.5, 246 squares.
XRBP INPA vcm VSS sky130_fd_pr__res_high_po W=0.5 L=122
XRBN INNA vcm VSS sky130_fd_pr__res_high_po W=0.5 L=122

* VCM divider: 1.5 Mohm over 0.5 Mohm (W=0.35, 0.5 Mohm ~ 1540 squares each).
XRD1 VDD vd1 VSS sky130_fd_pr__res_high_po W=0.35 L=540
XRD2 vd1 vd2 VSS sky130_fd_pr__res_high_po W=0.35 L=540
XRD3 vd2 vcm VSS sky130_fd_pr__res_high_po W=0.35 L=540
XRD4 vcm VSS VSS sky130_fd_pr__res_high_po W=0.35 L=540
* VCM decoupling, 2 pF; bottom plate to VSS.
XCDEC vcm VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* Estimated wire loads on the coupled nodes (estimates, not extracted).
CWPA INPA VSS 10f
CWNA INNA VSS 10f
.ends okl_input
