* ----------------------------------------------------------------------------
* wp_nand2_1.spice : two-input NAND without the NMOS on A
* ----------------------------------------------------------------------------
* The own wp_nand2_1 with XMn0 taken out, so that Y never falls. Its Liberty function
* still says Y = !(A&B), and the simulation must disagree with it.

.subckt wp_nand2_1 A B Y VPWR VGND
XMn1 net_1 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 VPWR A Y VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp3 VPWR B Y VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
