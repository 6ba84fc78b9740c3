*------------------------------------------------------------------------------
* rd_heater.spice : low-side heater switch with tapered driver
*------------------------------------------------------------------------------
.subckt rd_heater VDDH VSS CLK_HEAT HEAT

* input stage
XMP1  MID   CLK_HEAT  VDDH  VDDH  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58   $ small load on the clock net
XMN1  MID   CLK_HEAT  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189 as=0.189 pd=1.88  ps=1.88

* gate driver
XMP2  GATE  MID       VDDH  VDDH  sky130_fd_pr__pfet_01v8  w=6     l=0.15  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ taper of 4, switch gate near 80 fF
XMN2  GATE  MID       VSS   VSS   sky130_fd_pr__nfet_01v8  w=2.6   l=0.15  ad=0.754 as=0.754 pd=5.78  ps=5.78

* low-side switch
XMSW  HEAT  GATE      VSS   VSS   sky130_fd_pr__nfet_01v8  w=40    l=0.15  ad=11.6  as=11.6  pd=80.58 ps=80.58  $ near 20 ohm, 2 % of a 1 kohm heater

* estimated wiring, removed once drawn
CW1   MID   VSS  2f
CW2   GATE  VSS  6f
.ends
