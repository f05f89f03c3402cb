* provisional netlist of ota5t written from design.toml for layout work; replaced by the xschem netlist
.subckt ota5t vinp vinn vout vdd_stage vdd_bias vss ispare_a ispare_b
XM1 nd vinp tail vss sky130_fd_pr__nfet_01v8 L=1.0 W=16.0 nf=8 m=1
XM2 vout vinn tail vss sky130_fd_pr__nfet_01v8 L=1.0 W=16.0 nf=8 m=1
XM3 nd nd vdd_stage vdd_stage sky130_fd_pr__pfet_01v8 L=1.0 W=8.0 nf=4 m=1
XM4 vout nd vdd_stage vdd_stage sky130_fd_pr__pfet_01v8 L=1.0 W=8.0 nf=4 m=1
XM5 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2.0 W=16.0 nf=8 m=1
XR1_1 vdd_bias r1_1 vss sky130_fd_pr__res_xhigh_po_0p35 L=14.0 mult=1 m=1
XR1_2 r1_1 r1_2 vss sky130_fd_pr__res_xhigh_po_0p35 L=14.0 mult=1 m=1
XR1_3 r1_2 r1_3 vss sky130_fd_pr__res_xhigh_po_0p35 L=14.0 mult=1 m=1
XR1_4 r1_3 r1_4 vss sky130_fd_pr__res_xhigh_po_0p35 L=14.0 mult=1 m=1
XR1_5 r1_4 r1_5 vss sky130_fd_pr__res_xhigh_po_0p35 L=14.0 mult=1 m=1
XR1_6 r1_5 nb vss sky130_fd_pr__res_xhigh_po_0p35 L=14.0 mult=1 m=1
XM6 nb nb vss vss sky130_fd_pr__nfet_01v8 L=2.0 W=2.0 nf=1 m=1
XM7 ispare_a nb vss vss sky130_fd_pr__nfet_01v8 L=2.0 W=2.0 nf=1 m=1
XM8 ispare_b nb vss vss sky130_fd_pr__nfet_01v8 L=2.0 W=2.0 nf=1 m=1
.ends
.end
