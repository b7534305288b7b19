* buffers as a schematic hands them over, with no layout capacitance
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
xpa mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
xna mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
xpx X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
xnx X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends

* one capacitor, written in lower case across a continuation line
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
xpa mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xna mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpx X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xnx X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cmid mid
+ VGND 0.2f
.ends

* cut short before its end
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
xpa mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
cmid mid VGND 0.3f
