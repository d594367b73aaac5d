* ----------------------------------------------------------------------------
* resistor_100.spice : pin of 100 ohm to ground, output follows it
* ----------------------------------------------------------------------------
.subckt resistor_100 A Y VPWR VGND VPB VNB
R1 A VGND 100
EY Y VGND A VGND 1
.ends resistor_100
