* ----------------------------------------------------------------------------
* floating_node.spice : pin charging a node that only the first edge reaches
* ----------------------------------------------------------------------------
* C1 is the pin's own 2 fF. B1 conducts 0.1 mS from A into N and nothing back, so the
* first rising edge charges C2 (1 fF) to VDD and N then floats there (R1 discharges it
* over about a second). The first rise therefore reads C1 + C2 and every later edge C1.
.subckt floating_node A Y VPWR VGND VPB VNB
C1 A VGND 2f
B1 A N I = 1e-4 * max(v(A) - v(N), 0)
C2 N VGND 1f
R1 N VGND 1e15
EY Y VGND A VGND 1
.ends floating_node
