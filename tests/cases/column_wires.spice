** Test case: the wire loads of the column netlist, with the cells and periphery left out
.subckt column WL0 PRE_B RSEL_B0 RSEL_B1 SAE DOUT VDD VSS

* bitline wires, 16 cells plus 10.0 um to the periphery
cbl0 bl0 VSS 8.9f
cblb0 blb0 VSS 8.9f
cbl1 bl1 VSS 8.9f
cblb1 blb1 VSS 8.9f

* word line wires, 2 cells plus a 4.0 um strap
cwl0 WL0 VSS 3.05f

* sense lines, 20.0 um from the read mux to the sense amplifier
csl sl VSS 5.0f
cslb slb VSS 5.0f

.ends column
