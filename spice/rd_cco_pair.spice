*------------------------------------------------------------------------------
* rd_cco_pair.spice : two matched current-starved ring oscillators
*------------------------------------------------------------------------------
.subckt rd_cco_pair VDD VSS IA IB OSCA0 OSCA1 OSCA2 OSCB0 OSCB1 OSCB2

*==============================================================================
* oscillator A
*==============================================================================

* input diode and bias mirror
* Every NMOS of the mirror is the same 2 x 1 um unit and both PMOS share W,
* because unequal widths made the mirror ratios drift by up to 9 % over the
* input range, which bent the frequency line.
XMA1   IA     IA     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two units, 0.62 V at 2 uA, 0.68 V at slow
XMA2   IA     IA     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMA3   PBA    IA     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 1 uA
XMA4   PBA    PBA    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58

* stage 0
* The starved inverter ramps its capacitor and a long-channel inverter
* squares the ramp, so every stage delay scales with the input current.
XMA5   SP0A   PBA    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1.3  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 0.7 uA, rising ramp to the low trip point as long as the falling one
XMA6   N0A    OSCA2  SP0A  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA7   N0A    OSCA2  SN0A  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA8   SN0A   IA     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 1 uA, half the input current
XCA1   N0A    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85  $ 4 MHz at 2 uA with the gate loads
XMA9   M0A    N0A    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ L of 0.5 limits the crowbar current on the slow ramp
XMA10  M0A    N0A    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA11  OSCA0  M0A    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ tap, drives the next stage and one inv_1 with 40 fF
XMA12  OSCA0  M0A    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* stage 1
XMA13  SP1A   PBA    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMA14  N1A    OSCA0  SP1A  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA15  N1A    OSCA0  SN1A  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA16  SN1A   IA     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCA2   N1A    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
XMA17  M1A    N1A    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA18  M1A    N1A    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA19  OSCA1  M1A    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMA20  OSCA1  M1A    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* stage 2
XMA21  SP2A   PBA    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMA22  N2A    OSCA1  SP2A  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA23  N2A    OSCA1  SN2A  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA24  SN2A   IA     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCA3   N2A    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
XMA25  M2A    N2A    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA26  M2A    N2A    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMA27  OSCA2  M2A    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMA28  OSCA2  M2A    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

*==============================================================================
* oscillator B
*==============================================================================

* input diode and bias mirror
XMB1   IB     IB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMB2   IB     IB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMB3   PBB    IB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XMB4   PBB    PBB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58

* stage 0
XMB5   SP0B   PBB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMB6   N0B    OSCB2  SP0B  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB7   N0B    OSCB2  SN0B  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB8   SN0B   IB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCB1   N0B    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
XMB9   M0B    N0B    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB10  M0B    N0B    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB11  OSCB0  M0B    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMB12  OSCB0  M0B    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* stage 1
XMB13  SP1B   PBB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMB14  N1B    OSCB0  SP1B  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB15  N1B    OSCB0  SN1B  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB16  SN1B   IB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCB2   N1B    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
XMB17  M1B    N1B    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB18  M1B    N1B    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB19  OSCB1  M1B    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMB20  OSCB1  M1B    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* stage 2
XMB21  SP2B   PBB    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=1.3  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMB22  N2B    OSCB1  SP2B  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB23  N2B    OSCB1  SN2B  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB24  SN2B   IB     VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
XCB3   N2B    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
XMB25  M2B    N2B    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB26  M2B    N2B    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMB27  OSCB2  M2B    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMB28  OSCB2  M2B    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
.ends
