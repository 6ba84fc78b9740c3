//------------------------------------------------------------------------------
// rd_control.sv : conversion control of the phase delta-sigma loop
//------------------------------------------------------------------------------

//------------------------------------------------------------------------------
// Gray counter
//------------------------------------------------------------------------------
// The count register itself is Gray coded, so the bus that crosses to the
// capture domain never changes more than one bit per oscillator edge. It
// shares the file of rd_control, which the d_cosim build takes as one source.
/* verilator lint_off DECLFILENAME */
module rd_gray_counter #(
  parameter int WIDTH   = 10,
  parameter bit FALLING = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray_next;

  always_comb begin
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
  end

  assign binary_next = binary + 1'b1;
  assign gray_next   = binary_next ^ (binary_next >> 1);

  generate
    if (FALLING) begin : g_falling
      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) gray <= '0;
        else        gray <= gray_next;
    end else begin : g_rising
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) gray <= '0;
        else        gray <= gray_next;
    end
  endgenerate

endmodule
/* verilator lint_on DECLFILENAME */

//------------------------------------------------------------------------------
// Control
//------------------------------------------------------------------------------
module rd_control #(
  parameter int TAPS        = 3,
  parameter int COUNT_WIDTH = 10,
  parameter int STATE_WIDTH = 12
) (
  input  logic            clk_heat,
  input  logic            ref45,
  input  logic [TAPS-1:0] osc_a,
  input  logic [TAPS-1:0] osc_b,
  input  logic            rst_n,
  input  logic            hold,
  output logic            sel,
  output logic            swap,
  output logic            bit_out,
  output logic [5:0]      word,
  output logic            strobe
);

  localparam int W     = COUNT_WIDTH;
  localparam int S     = STATE_WIDTH;
  localparam int EDGES = 2 * TAPS;

  typedef logic [EDGES-1:0][W-1:0] counts_t;

  function automatic logic [W-1:0] gray_to_binary(input logic [W-1:0] gray);
    gray_to_binary[W-1] = gray[W-1];
    for (int i = W - 2; i >= 0; i--)
      gray_to_binary[i] = gray_to_binary[i+1] ^ gray[i];
  endfunction

  function automatic logic [W-1:0] edge_total(input counts_t gray);
    edge_total = '0;
    for (int i = 0; i < EDGES; i++)
      edge_total = edge_total + gray_to_binary(gray[i]);
  endfunction

  //----------------------------------------------------------------------------
  // Reset and HOLD synchronisers
  //----------------------------------------------------------------------------
  // RST_N is asserted at once and released on the second CLK_HEAT falling
  // edge, 4.7 us ahead of the REF45 falling edge that takes the baseline.
  // HOLD is taken through two REF45 falling flops that come out of reset
  // asserted, so the first two windows after reset always run as one HOLD
  // swap pair and load the mismatch register.
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] hold_sync;
  logic       hold_synced;

  always_ff @(negedge clk_heat or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(negedge ref45 or negedge reset_n)
    if (!reset_n) hold_sync <= '1;
    else          hold_sync <= {hold_sync[0], hold};

  assign hold_synced = hold_sync[1];

  //----------------------------------------------------------------------------
  // Tap edge counters
  //----------------------------------------------------------------------------
  counts_t gray_a, gray_b;

  for (genvar k = 0; k < TAPS; k++) begin : g_tap
    rd_gray_counter #(.WIDTH(W), .FALLING(1'b0)) u_count_a_rise (.clk(osc_a[k]), .rst_n(reset_n), .gray(gray_a[2*k]));
    rd_gray_counter #(.WIDTH(W), .FALLING(1'b1)) u_count_a_fall (.clk(osc_a[k]), .rst_n(reset_n), .gray(gray_a[2*k+1]));
    rd_gray_counter #(.WIDTH(W), .FALLING(1'b0)) u_count_b_rise (.clk(osc_b[k]), .rst_n(reset_n), .gray(gray_b[2*k]));
    rd_gray_counter #(.WIDTH(W), .FALLING(1'b1)) u_count_b_fall (.clk(osc_b[k]), .rst_n(reset_n), .gray(gray_b[2*k+1]));
  end

  //----------------------------------------------------------------------------
  // Window boundary (REF45 falling)
  //----------------------------------------------------------------------------
  // Everything registered here is read in the CLK_HEAT domain 1.5625 us later,
  // when it has long settled. Each tap bus is Gray coded and is captured on
  // its own, so a bus that is switching can be caught one edge early or late.
  // The same capture closes one window and opens the next, so that edge is
  // never lost, only moved between neighbouring windows.
  counts_t capture_a, capture_b;
  logic    started;        // baseline taken
  logic    window_hold;    // mode of the window now running
  logic    ended_valid;    // a whole window has ended
  logic    ended_swap;
  logic    ended_hold;

  always_ff @(negedge ref45 or negedge reset_n)
    if (!reset_n) begin
      capture_a   <= '0;
      capture_b   <= '0;
      started     <= 1'b0;
      swap        <= 1'b0;
      window_hold <= 1'b0;
      ended_valid <= 1'b0;
      ended_swap  <= 1'b0;
      ended_hold  <= 1'b0;
    end else begin
      capture_a <= gray_a;
      capture_b <= gray_b;

      // record of the window that ends here
      ended_valid <= started;
      ended_swap  <= swap;
      ended_hold  <= window_hold;

      // next window
      started     <= 1'b1;
      window_hold <= hold_synced;
      if (!started || (window_hold && !hold_synced))
        swap <= 1'b0;
      else
        swap <= !swap;
    end

  //----------------------------------------------------------------------------
  // Integrator and decision (CLK_HEAT rising)
  //----------------------------------------------------------------------------
  logic [W-1:0]        total_a, total_b;
  logic [W-1:0]        last_a, last_b;
  logic [W-1:0]        count_a, count_b;
  logic signed [S-1:0] difference;
  logic signed [S-1:0] corrected;
  logic signed [S-1:0] mismatch;
  logic signed [S-1:0] pair_first;
  logic                pair_open;
  logic signed [S-1:0] step;
  logic signed [S-1:0] state;
  logic signed [S-1:0] state_next;
  logic                decision;
  logic                strobe_set, strobe_clear;

  // Totals wrap modulo 2^W. One window holds fewer than 2^W edges of a ring
  // over all its counters (about 600 at the fast corner), so the differences
  // below are exact.
  assign total_a = edge_total(capture_a);
  assign total_b = edge_total(capture_b);
  assign count_a = total_a - last_a;
  assign count_b = total_b - last_b;

  assign difference = $signed({{(S-W){1'b0}}, count_a}) - $signed({{(S-W){1'b0}}, count_b});
  assign corrected  = difference - mismatch;
  assign step       = ended_swap ? -corrected : corrected;
  assign state_next = ended_hold ? step : state + step;
  assign decision   = !ended_hold && (state_next > 0);

  always_ff @(posedge clk_heat or negedge reset_n)
    if (!reset_n) begin
      last_a     <= '0;
      last_b     <= '0;
      mismatch   <= '0;
      pair_first <= '0;
      pair_open  <= 1'b0;
      state      <= '0;
      sel        <= 1'b0;
      bit_out    <= 1'b0;
      word       <= '0;
      strobe_set <= 1'b0;
    end else begin
      last_a <= total_a;
      last_b <= total_b;

      if (ended_valid) begin
        // The signal changes sign with SWAP and the ring mismatch does not,
        // so the mean raw difference of a HOLD swap pair is the mismatch. It
        // is taken at full width and subtracted from the windows after it.
        pair_open  <= ended_hold && !ended_swap;
        pair_first <= difference;
        if (ended_hold && ended_swap && pair_open)
          mismatch <= (pair_first + difference) >>> 1;

        state      <= ended_hold ? '0 : state_next;
        sel        <= decision && !window_hold;
        bit_out    <= decision;
        word       <= state_next[5:0];
        strobe_set <= !strobe_set;
      end
    end

  //----------------------------------------------------------------------------
  // Strobe
  //----------------------------------------------------------------------------
  // STROBE is high from the CLK_HEAT rising edge that registers a word to the
  // next falling edge. It is the XOR of two flops on opposite edges, which
  // never change together, so it cannot glitch.
  always_ff @(negedge clk_heat or negedge reset_n)
    if (!reset_n) strobe_clear <= 1'b0;
    else        strobe_clear <= strobe_set;

  assign strobe = strobe_set ^ strobe_clear;

endmodule
