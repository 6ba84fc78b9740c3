*------------------------------------------------------------------------------
* rd_control_io.spice : rd_control logic with transistor-level pins
*------------------------------------------------------------------------------
* Every crossing passes one kit inverter, and the bridges invert back. The
* bridge levels follow the global parameter vdd of the corner.
.subckt rd_control_io VDD VSS CLK_HEAT REF45 OSCA0 OSCA1 OSCA2 OSCB0 OSCB1 OSCB2
+ RST_N HOLD SEL SWAP BIT WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 STROBE

*------------------------------------------------------------------------------
* input cells
*------------------------------------------------------------------------------
XI0  CLK_HEAT  VSS VSS VDD VDD  CLK_HEAT_B  sky130_fd_sc_hd__inv_1
XI1  REF45     VSS VSS VDD VDD  REF45_B     sky130_fd_sc_hd__inv_1
XI2  OSCA0     VSS VSS VDD VDD  OSCA0_B     sky130_fd_sc_hd__inv_1
XI3  OSCA1     VSS VSS VDD VDD  OSCA1_B     sky130_fd_sc_hd__inv_1
XI4  OSCA2     VSS VSS VDD VDD  OSCA2_B     sky130_fd_sc_hd__inv_1
XI5  OSCB0     VSS VSS VDD VDD  OSCB0_B     sky130_fd_sc_hd__inv_1
XI6  OSCB1     VSS VSS VDD VDD  OSCB1_B     sky130_fd_sc_hd__inv_1
XI7  OSCB2     VSS VSS VDD VDD  OSCB2_B     sky130_fd_sc_hd__inv_1
XI8  RST_N     VSS VSS VDD VDD  RST_N_B     sky130_fd_sc_hd__inv_1
XI9  HOLD      VSS VSS VDD VDD  HOLD_B      sky130_fd_sc_hd__inv_1

* estimated clock and reset trees
CI0  CLK_HEAT_B  VSS  20f
CI1  REF45_B     VSS  30f
CI8  RST_N_B     VSS  60f
CI9  HOLD_B      VSS  5f

* The counters' clock load is left off the six tap nets. It only delays every
* count edge by the same time, and it costs about twelve time points a tap
* edge in the transient.

AI0  [CLK_HEAT_B REF45_B OSCA2_B OSCA1_B OSCA0_B OSCB2_B OSCB1_B OSCB0_B RST_N_B HOLD_B]
+    [clk_heat_n ref45_n osca2_n osca1_n osca0_n oscb2_n oscb1_n oscb0_n rst_n_n hold_n]
+    rd_control_in
.model rd_control_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

*------------------------------------------------------------------------------
* logic
*------------------------------------------------------------------------------
* delay stands for a flop's clock-to-output time
ALOGIC  [~clk_heat_n ~ref45_n ~osca2_n ~osca1_n ~osca0_n ~oscb2_n ~oscb1_n ~oscb0_n ~rst_n_n ~hold_n]
+       [sel_d swap_d bit_d word5_d word4_d word3_d word2_d word1_d word0_d strobe_d strobe_phase_d]
+       rd_control_logic
.model rd_control_logic d_cosim(simulation="$ROOT/build/rtl/rd_control_ng.so" delay=300p)

*------------------------------------------------------------------------------
* output cells
*------------------------------------------------------------------------------
AO0  [~sel_d ~swap_d ~bit_d ~word0_d ~word1_d ~word2_d ~word3_d ~word4_d ~word5_d ~strobe_d]
+    [SEL_N SWAP_N BIT_N WORD0_N WORD1_N WORD2_N WORD3_N WORD4_N WORD5_N STROBE_N]
+    rd_control_out
.model rd_control_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

XO0  SEL_N     VSS VSS VDD VDD  SEL     sky130_fd_sc_hd__inv_1
XO1  SWAP_N    VSS VSS VDD VDD  SWAP    sky130_fd_sc_hd__inv_1
XO2  BIT_N     VSS VSS VDD VDD  BIT     sky130_fd_sc_hd__inv_1
XO3  WORD0_N   VSS VSS VDD VDD  WORD0   sky130_fd_sc_hd__inv_1
XO4  WORD1_N   VSS VSS VDD VDD  WORD1   sky130_fd_sc_hd__inv_1
XO5  WORD2_N   VSS VSS VDD VDD  WORD2   sky130_fd_sc_hd__inv_1
XO6  WORD3_N   VSS VSS VDD VDD  WORD3   sky130_fd_sc_hd__inv_1
XO7  WORD4_N   VSS VSS VDD VDD  WORD4   sky130_fd_sc_hd__inv_1
XO8  WORD5_N   VSS VSS VDD VDD  WORD5   sky130_fd_sc_hd__inv_1
XO9  STROBE_N  VSS VSS VDD VDD  STROBE  sky130_fd_sc_hd__inv_1
.ends
