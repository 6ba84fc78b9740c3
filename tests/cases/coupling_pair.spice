* coupling_pair.spice : two one-stage rings with known coupling (tests/test_coupling.py)
.subckt rd_cco_pair VDD VSS IA IB OSCA0 OSCB0
X0 IA IA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X1 pba IA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X2 VDD pba pba VDD sky130_fd_pr__pfet_01v8 w=1 l=1
X3 sp0a pba VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1.3
X4 n0a OSCA0 sp0a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 n0a OSCA0 sn0a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 sn0a IA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X7 OSCA0 n0a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X8 OSCA0 n0a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 n0a VSS sky130_fd_pr__cap_mim_m3_1 l=3.85 w=3.85
X10 VSS IB IB VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X11 VSS IB pbb VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X12 pbb pbb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
X13 VDD pbb sp0b VDD sky130_fd_pr__pfet_01v8 w=1 l=1.3
X14 sp0b OSCB0 n0b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X15 sn0b OSCB0 n0b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X16 VSS IB sn0b VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X17 VDD n0b OSCB0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X18 VSS n0b OSCB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X19 n0b VSS sky130_fd_pr__cap_mim_m3_1 l=3.85 w=3.85
Cw0 IA OSCB0 2e-18
Cw1 IA n0b 3e-18
Cw2 IA IB 5e-18
Cw3 IA OSCA0 1e-16
Cw4 pba sn0b 1e-18
Cw5 IB OSCA0 4e-18
Cw6 pbb n0a 0.5a
Cw7 OSCA0 OSCB0
+ 7e-18
Cw8 IA VSS 1e-14
Cw9 OSCB0 IA 0.002f
.ends rd_cco_pair
