* three capacitors between four nets, for tools/stability_cells.py
.subckt okl_core VDD VSS INPA INNA VBN VBP OUTMAX OUTMIN
C0 xmax_d3a VSS 2e-15
C1 xmax_d3a OUTMAX 5e-16
C2 OUTMAX VSS 1.25e-14
.ends okl_core
