* okl_core: the max-min rectifier core of okalinksense.
*   OUTMAX = max(INPA, INNA)   (okl_max, design/max.spice)
*   OUTMIN = min(INPA, INNA)   (okl_min, design/min.spice)
* so OUTMAX - OUTMIN = |INPA - INNA| times the dead-zone gain k, plus a small offset.
* Inputs sit at VCM ~ VDD/4 (okl_input); the outputs sit near the inputs (~0.3 V at
* tt) inside okl_vtoi's PMOS-pair input range. VBN/VBP from okl_bias.
* The two circuits are included by path from the project root (decks start there).
.include design/max.spice
.include design/min.spice

.subckt okl_core VDD VSS INPA INNA VBN VBP OUTMAX OUTMIN
xmax VDD VSS INPA INNA VBN VBP OUTMAX okl_max
xmin VDD VSS INPA INNA VBN VBP OUTMIN okl_min
* Estimated wire loads (estimate): each input runs to a max and a min cell; each
* output from its circuit to the core's edge; the bias lines across the core.
CWINPA INPA VSS 8f
CWINNA INNA VSS 8f
CWOMAX OUTMAX VSS 8f
CWOMIN OUTMIN VSS 8f
CWVBN VBN VSS 15f
CWVBP VBP VDD 15f
.ends okl_core
