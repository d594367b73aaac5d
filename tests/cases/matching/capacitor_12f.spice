* ----------------------------------------------------------------------------
* capacitor_12f.spice : pin of 12 fF to ground, output follows it
* ----------------------------------------------------------------------------
.subckt capacitor_12f A Y VPWR VGND VPB VNB
C1 A VGND 12f
EY Y VGND A VGND 1
.ends capacitor_12f
