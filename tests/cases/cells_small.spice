* Two cells in the kit's port style, for the netlist writer's tests
.subckt test_inv A VGND VNB VPB VPWR Y
M1 Y A VGND VNB nfet W=1 L=0.15
M2 Y A VPWR VPB pfet W=1 L=0.15
.ends
.subckt test_dff CLK D RESET_B VGND VNB VPB VPWR
+ Q
M1 Q D VGND VNB nfet W=1 L=0.15
.ends
