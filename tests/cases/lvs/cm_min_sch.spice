.subckt cm_min bb g s b
XM1 g g s b sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
XM2 bb g s b sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=2 m=1
XMD1 g b g b sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
XMD2 bb b bb b sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
XMD3 s b s b sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
XMD4 bb b bb b sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
.ends cm_min
