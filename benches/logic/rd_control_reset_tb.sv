//------------------------------------------------------------------------------
// rd_control_reset_tb.sv : unknown outputs after reset, Icarus
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module rd_control_reset_tb;

  localparam realtime PERIOD   = 12500.0;   // ns
  localparam realtime TAP_A    = 131.5;     // ns, half a cycle of ring A
  localparam realtime TAP_B    = 137.9;     // ns, half a cycle of ring B
  localparam realtime STEP     = 250.0;     // ns between checks
  localparam int      WINDOWS  = 12;        // checked after each release
  localparam int      ROUNDS   = 2;

  logic       clk_heat, ref45, rst_n, hold;
  logic [2:0] osc_a, osc_b;
  logic       sel, swap, bit_out, strobe;
  logic [5:0] word;

  rd_control u_dut (
    .clk_heat (clk_heat),
    .ref45    (ref45),
    .osc_a    (osc_a),
    .osc_b    (osc_b),
    .rst_n    (rst_n),
    .hold     (hold),
    .sel      (sel),
    .swap     (swap),
    .bit_out  (bit_out),
    .word     (word),
    .strobe   (strobe)
  );

  //----------------------------------------------------------------------------
  // Unknown outputs
  //----------------------------------------------------------------------------
  // Icarus' $isunknown reports a concatenation as unknown even when every bit
  // is known, so each port is tested by its reduction XOR.
  bit    checking = 1'b0;
  bit    unknown [5];
  int    checks   = 0;
  int    strobes  = 0;
  int    listed   = 0;

  function automatic string port_name(input int index);
    case (index)
      0:       port_name = "sel";
      1:       port_name = "swap";
      2:       port_name = "bit_out";
      3:       port_name = "word";
      default: port_name = "strobe";
    endcase
  endfunction

  task automatic check_outputs(input string moment);
    logic [4:0] parity;
    parity = {^strobe, ^word, ^bit_out, ^swap, ^sel};
    checks++;
    for (int i = 0; i < 5; i++)
      if (parity[i] !== 1'b0 && parity[i] !== 1'b1) begin
        if (listed < 20)
          $display("UNKNOWN %s at %0.3f us, %s", port_name(i), $realtime / 1000.0, moment);
        unknown[i] = 1'b1;
        listed++;
      end
  endtask

  always #(STEP) if (checking) check_outputs("periodic");
  always @(posedge clk_heat) if (checking) #10.0 check_outputs("after CLK_HEAT rise");
  always @(negedge clk_heat) if (checking) #10.0 check_outputs("after CLK_HEAT fall");
  always @(negedge ref45)    if (checking) #10.0 check_outputs("after REF45 fall");
  always @(posedge strobe)   if (checking && rst_n === 1'b1) strobes++;

  //----------------------------------------------------------------------------
  // Inputs
  //----------------------------------------------------------------------------
  // In reset every input other than RST_N is unknown or random. Once the
  // clocks run, CLK_HEAT rises at 0 and REF45 at 135 degrees, and the rings
  // run at fixed rates with taps a third of a cycle apart. Every process
  // writes only while running is set, so it can stop at any point.
  integer seed    = 1163;
  bit     running = 1'b0;

  task automatic scramble(input int steps);
    logic [8:0] value;
    repeat (steps) begin
      #(5 + $unsigned($random(seed)) % 20);
      value = $random(seed);
      if (value[8:7] == 2'b00) {clk_heat, ref45, osc_a, osc_b, hold} = 'x;
      else                     {clk_heat, ref45, osc_a, osc_b, hold} = value;
    end
  endtask

  always begin
    wait (running);
    while (running) begin
      clk_heat = 1'b1;
      ref45    = 1'b0;                   #(PERIOD * 3 / 8);
      if (running) ref45    = 1'b1;      #(PERIOD / 8);
      if (running) clk_heat = 1'b0;      #(PERIOD * 3 / 8);
      if (running) ref45    = 1'b0;      #(PERIOD / 8);
    end
  end

  always begin
    wait (running);
    while (running) begin
      #(TAP_A / 3)  if (running) osc_a[2] = ~osc_a[2];
      #(TAP_A / 3)  if (running) osc_a[1] = ~osc_a[1];
      #(TAP_A / 3)  if (running) osc_a[0] = ~osc_a[0];
    end
  end

  always begin
    wait (running);
    while (running) begin
      #(TAP_B / 3)  if (running) osc_b[2] = ~osc_b[2];
      #(TAP_B / 3)  if (running) osc_b[1] = ~osc_b[1];
      #(TAP_B / 3)  if (running) osc_b[0] = ~osc_b[0];
    end
  end

  always @(posedge ref45) if (running) hold = $random(seed);

  //----------------------------------------------------------------------------
  // Rounds
  //----------------------------------------------------------------------------
  // Each round asserts RST_N, scrambles the inputs, starts the clocks and
  // releases RST_N at a random point of a window.
  int unknown_count;

  initial begin
    #20.0 rst_n = 1'b0;
    checking = 1'b1;

    for (int round = 0; round < ROUNDS; round++) begin
      scramble(150);
      {clk_heat, ref45, hold} = 3'b000;
      osc_a   = 3'b101;
      osc_b   = 3'b101;
      running = 1'b1;
      #(PERIOD + $unsigned($random(seed)) % 12000) rst_n = 1'b1;
      #(WINDOWS * PERIOD) rst_n = 1'b0;
      #200.0 running = 1'b0;
    end

    checking = 1'b0;
    if (checks < ROUNDS * WINDOWS * PERIOD / STEP || strobes < ROUNDS * (WINDOWS - 4))
      $fatal(1, "only %0d checks and %0d strobes after release", checks, strobes);

    unknown_count = 0;
    for (int i = 0; i < 5; i++) unknown_count += unknown[i];
    $display("%0d checks, %0d strobes after release", checks, strobes);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
