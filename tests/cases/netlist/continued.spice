* ----------------------------------------------------------------------------
* continued.spice    continuation lines, suffixes and keyword case
* ----------------------------------------------------------------------------

.SUBCKT continued A Y
+ VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__special_nfet_01v8
+ W=360000U L=150000u
XP Y A
+ VPWR VPB sky130_fd_pr__pfet_01v8_hvt w = 1e+06u
+ l=0.15
.ENDS continued
