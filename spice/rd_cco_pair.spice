*------------------------------------------------------------------------------
* rd_cco_pair.spice : two matched current-starved ring oscillators
*------------------------------------------------------------------------------
.subckt rd_cco_pair VDD VSS IA IB OSCA OSCB

*==============================================================================
* oscillator A
*==============================================================================

* input diode and bias mirrors
XMA1   IA    IA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 0.68 V at 2 uA, gate area kept small for a 3 ns input pole
XMA2   PBA   IA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XMA3   PBA   PBA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58

* stage 1
* Each stage ramps its capacitor from a starved inverter and squares the ramp
* with a long-channel inverter, so the trip point does not move with current.
XMA4   SP1A  PBA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=3    l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 6 uA, so the 2 uA NMOS side sets the period
XMA5   N1A   D3A   SP1A  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA6   N1A   D3A   SN1A  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA7   SN1A  IA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XCA1   N1A   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4  $ 12 MHz at 2 uA with the gate loads
XMA8   M1A   N1A   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long L limits the crowbar current on the slow ramp
XMA9   M1A   N1A   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA10  D1A   M1A   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA11  D1A   M1A   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 2
XMA12  SP2A  PBA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=3    l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58
XMA13  N2A   D1A   SP2A  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA14  N2A   D1A   SN2A  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA15  SN2A  IA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XCA2   N2A   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XMA16  M2A   N2A   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA17  M2A   N2A   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA18  D2A   M2A   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA19  D2A   M2A   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 3
XMA20  SP3A  PBA   VDD   VDD  sky130_fd_pr__pfet_01v8 w=3    l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58
XMA21  N3A   D2A   SP3A  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA22  N3A   D2A   SN3A  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA23  SN3A  IA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XCA3   N3A   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XMA24  M3A   N3A   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA25  M3A   N3A   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA26  D3A   M3A   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA27  D3A   M3A   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
XMA28  OSCA  M3A   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA29  OSCA  M3A   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wiring, removed once drawn
CWA1     IA    VSS   3f
CWA2     PBA   VSS   2f
CWA3     N1A   VSS   2f
CWA4     M1A   VSS   1f
CWA5     D1A   VSS   1f
CWA6     N2A   VSS   2f
CWA7     M2A   VSS   1f
CWA8     D2A   VSS   1f
CWA9     N3A   VSS   2f
CWA10    M3A   VSS   1f
CWA11    D3A   VSS   1f

*==============================================================================
* oscillator B
*==============================================================================

* input diode and bias mirrors
XMB1   IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB2   PBB   IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB3   PBB   PBB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29  as=0.29  pd=2.58 ps=2.58

* stage 1
XMB4   SP1B  PBB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=3    l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58
XMB5   N1B   D3B   SP1B  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB6   N1B   D3B   SN1B  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB7   SN1B  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XCB1   N1B   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XMB8   M1B   N1B   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB9   M1B   N1B   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB10  D1B   M1B   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB11  D1B   M1B   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 2
XMB12  SP2B  PBB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=3    l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58
XMB13  N2B   D1B   SP2B  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB14  N2B   D1B   SN2B  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB15  SN2B  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XCB2   N2B   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XMB16  M2B   N2B   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB17  M2B   N2B   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB18  D2B   M2B   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB19  D2B   M2B   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 3
XMB20  SP3B  PBB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=3    l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58
XMB21  N3B   D2B   SP3B  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB22  N3B   D2B   SN3B  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB23  SN3B  IB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XCB3   N3B   VSS   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XMB24  M3B   N3B   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB25  M3B   N3B   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB26  D3B   M3B   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB27  D3B   M3B   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
XMB28  OSCB  M3B   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB29  OSCB  M3B   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wiring, removed once drawn
CWB1     IB    VSS   3f
CWB2     PBB   VSS   2f
CWB3     N1B   VSS   2f
CWB4     M1B   VSS   1f
CWB5     D1B   VSS   1f
CWB6     N2B   VSS   2f
CWB7     M2B   VSS   1f
CWB8     D2B   VSS   1f
CWB9     N3B   VSS   2f
CWB10    M3B   VSS   1f
CWB11    D3B   VSS   1f
.ends
