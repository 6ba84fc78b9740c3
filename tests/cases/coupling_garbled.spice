* coupling_garbled.spice : extracted ring pair cut short (tests/test_coupling.py)
.subckt rd_cco_pair VDD VSS IA IB OSCA0 OSCB0
X0 IA IA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X1 pba IA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X2 VDD pba pba VDD sky130_fd_pr__pfet_01v8 w=1 l=1
Cw0 IA OSCB0 2e-18
Cw1 IA n0b 3e-1#
