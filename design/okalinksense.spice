.subckt okalinksense VDD VSS INP INN IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SD
xin   VDD VSS INP INN inpa inna                                    okl_input
xcore VDD VSS inpa inna vbn vbp outmax outmin                      okl_core
xvtoi VDD VSS vbp PD outmax outmin avgp avgn preset                okl_vtoi
xcomp VDD VSS vbn vbp preset avgp avgn SD                          okl_comp
* the threshold current lifts avgn, the side that outmax pulls down
xbias VDD VSS IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vbn vbp avgn  okl_bias

* wire loads across the macro (estimates)
cwvbn vbn VSS 30f
cwvbp vbp VDD 30f
cwmax outmax VSS 10f
cwmin outmin VSS 10f
cwinpa inpa VSS 8f
cwinna inna VSS 8f
.ends okalinksense
