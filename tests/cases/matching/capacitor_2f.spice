* ----------------------------------------------------------------------------
* capacitor_2f.spice : pin of 2 fF to ground, output follows it
* ----------------------------------------------------------------------------
.subckt capacitor_2f A Y VPWR VGND VPB VNB
C1 A VGND 2f
EY Y VGND A VGND 1
.ends capacitor_2f
