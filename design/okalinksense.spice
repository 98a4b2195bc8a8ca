* okalinksense: signal-detect (loss-of-signal) macro, top level.
* Wires the leaf blocks; the leaf cells themselves come from their own files (in a
* sign-off run, from the configuration's netlist). Included by the benches.
*
* SD = 1 when the differential amplitude at INP/INN exceeds the trimmed threshold.
* PD = 1 powers down (SD low); TRIM4..TRIM0 is the threshold code (TRIM4 the MSB);
* IBIAS takes 10 uA from the bench.
.subckt okalinksense VDD VSS INP INN IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SD
xin   VDD VSS INP INN inpa inna                                    okl_input
xcore VDD VSS inpa inna vbn vbp outmax outmin                      okl_core
xvtoi VDD VSS vbp PD outmax outmin avgp avgn                       okl_vtoi
xcomp VDD VSS vbn vbp PD avgp avgn SD                              okl_comp
xbias VDD VSS IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vbn vbp avgn  okl_bias
* Estimated top-level wire loads (estimates, not extracted): bias lines and outputs run
* across the macro.
cwvbn vbn VSS 30f
cwvbp vbp VDD 30f
cwmax outmax VSS 10f
cwmin outmin VSS 10f
.ends okalinksense
