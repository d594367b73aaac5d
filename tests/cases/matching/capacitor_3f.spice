* ----------------------------------------------------------------------------
* capacitor_3f.spice : pin of 3 fF to ground, output follows it
* ----------------------------------------------------------------------------
.subckt capacitor_3f A Y VPWR VGND VPB VNB
C1 A VGND 3f
EY Y VGND A VGND 1
.ends capacitor_3f
