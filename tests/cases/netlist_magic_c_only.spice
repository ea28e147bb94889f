* written by hand in the form of Magic's ext2spice output of a C-only extraction without an
* .option card: geometry in microns, junction areas in square microns, capacitors in fF

.subckt magic_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.15 ps=1.7 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.25 ps=2.5 w=1 l=0.15
C0 Y A 0.05f
C1 VGND Y 0.1f
C2 VPWR Y 0
C3 Y VNB 0.09f $ **FLOATING
.ends

.subckt magic_inv_1_wide A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.15 ps=1.7 w=0.74 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.25 ps=2.5 w=1 l=0.15
C0 Y A 0.05f
.ends
