* res_finger: one 2 kohm/sq p+ poly resistor finger, W 0.69 um, L 35 um of body (hand-written schematic of leaf/res_finger.mag)
* R0 = top head, R1 = bottom head, SUB = p substrate (the p+ tap strip along the bottom edge)
* l = 35.16: Magic extracts the drawn body length plus 0.16 um (the kit's device line for res_xhigh_po)
.subckt res_finger R0 R1 SUB
xr1 R0 R1 SUB sky130_fd_pr__res_xhigh_po_0p69 l=35.16
.ends res_finger
