//------------------------------------------------------------------------------
// rd_control_ng.v : rd_control with vector ports for d_cosim
//------------------------------------------------------------------------------
// d_cosim maps the first node of each bracket to the highest bit, so the
// instance lists CLK_HEAT first, each ring's taps from 2 down to 0, and the
// strobe phase last.
module rd_control_ng (
  input  wire [9:0]  d_in,
  output wire [10:0] d_out
);

  rd_control u_control (
    .clk_heat (d_in[9]),
    .ref45    (d_in[8]),
    .osc_a    (d_in[7:5]),
    .osc_b    (d_in[4:2]),
    .rst_n    (d_in[1]),
    .hold     (d_in[0]),
    .sel      (d_out[10]),
    .swap     (d_out[9]),
    .bit_out  (d_out[8]),
    .word     (d_out[7:2]),
    .strobe   (d_out[1])
  );

  // The falling-edge strobe flop is brought out as an extra bit, left
  // unbridged in the netlist. With ten outputs ngspice 45 dropped the STROBE
  // rise after the second CLK_HEAT falling edge, and with this bit it does not.
  assign d_out[0] = u_control.strobe_clear;

endmodule
