* ----------------------------------------------------------------------------
* open_pulldown.spice : inverter whose NMOS source floats
* ----------------------------------------------------------------------------
.subckt wp_open A Y VPWR VGND
XMn0 Y A net_1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp1 VPWR A Y VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
