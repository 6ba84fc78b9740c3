//------------------------------------------------------------------------------
// rd_control_tb.sv : self-checking testbench of the conversion control
//------------------------------------------------------------------------------
`timescale 1ns/1fs

//------------------------------------------------------------------------------
// Ring oscillator
//------------------------------------------------------------------------------
// The phase is counted in edges, six a ring cycle. Tap k rises at edge 2k and
// falls at edge 2k + 3 of each cycle.
module rd_ring_model #(
  parameter real SIDE   = 1.0,
  parameter real WINDOW = 12500.0
) (
  input  real        drive,
  output logic [2:0] tap
);

  real     centre    = 285.0;
  real     mismatch  = 0.0;
  real     gain      = 0.0;
  real     phase     = 0.0;
  real     rate      = 285.0 / 12500.0;
  real     wait_time;
  longint  edges     = 0;
  realtime last_edge = -1.0e9;
  realtime updated   = 0.0;
  bit      fired;
  event    retune;

  function automatic logic [2:0] levels(input longint count);
    for (int k = 0; k < 3; k++)
      levels[k] = ((count - 2 * k) % 6 + 6) % 6 < 3;
  endfunction

  task automatic catch_up();
    phase   = phase + rate * ($realtime - updated);
    updated = $realtime;
  endtask

  // counts a window: centre, A - B mismatch, swap-corrected signal at full scale
  task automatic configure(input real new_centre, input real new_mismatch, input real new_gain);
    catch_up();
    centre   = new_centre;
    mismatch = new_mismatch;
    gain     = new_gain;
    -> retune;
  endtask

  // Retard the ring by less than one edge so that an edge falls at target.
  // The rate must not change before then.
  task automatic align(input realtime target);
    real ahead;
    catch_up();
    ahead = phase + rate * (target - $realtime);
    phase = phase - (ahead - $floor(ahead));
    -> retune;
  endtask

  initial tap = levels(0);

  always begin
    rate      = (centre + SIDE * (mismatch + gain * drive) / 2.0) / WINDOW;
    wait_time = (edges + 1 - phase) / rate;
    if (wait_time < 0.0) wait_time = 0.0;
    fired = 1'b0;
    fork
      begin
        #(wait_time);
        fired = 1'b1;
      end
      @(drive or retune);
    join_any
    disable fork;

    if (fired) begin
      edges     = edges + 1;
      phase     = edges;
      tap       = levels(edges);
      last_edge = $realtime;
    end else begin
      phase = phase + rate * ($realtime - updated);
    end
    updated = $realtime;
  end

endmodule

//------------------------------------------------------------------------------
// Testbench
//------------------------------------------------------------------------------
module rd_control_tb;

  localparam realtime PERIOD    = 12500.0;   // ns, heater period and window
  localparam realtime APERTURE  = 0.005;     // ns, capture flop aperture
  localparam realtime SETTLE    = 100.0;     // ns, output check after an edge
  localparam int      BUS_BITS  = 60;        // six 10-bit counters a ring
  localparam int      RECORDS   = 64;
  localparam realtime TIME_OUT  = 3.0e6;     // ns

  //----------------------------------------------------------------------------
  // Clocks and ETF
  //----------------------------------------------------------------------------
  // CLK_HEAT rises at 0 degrees, the ETF emf at the ETF phase, REF0 at 90 and
  // REF45 at 135 degrees, each high for half a period.
  logic    clk_heat  = 1'b0;
  logic    ref0      = 1'b0;
  logic    ref45     = 1'b0;
  logic    emf       = 1'b0;
  real     etf_phase = 30.0;
  realtime lag;

  initial begin
    #1000.0;
    forever begin
      lag = etf_phase / 360.0 * PERIOD;
      clk_heat = 1'b1;  #(lag);
      emf      = 1'b1;  #(PERIOD / 4 - lag);
      ref0     = 1'b1;  #(PERIOD / 8);
      ref45    = 1'b1;  #(PERIOD / 8);
      clk_heat = 1'b0;  #(lag);
      emf      = 1'b0;  #(PERIOD / 4 - lag);
      ref0     = 1'b0;  #(PERIOD / 8);
      ref45    = 1'b0;  #(PERIOD / 8);
    end
  end

  //----------------------------------------------------------------------------
  // Rings and the logic under test
  //----------------------------------------------------------------------------
  logic       rst_n;
  logic       hold  = 1'b1;
  logic [2:0] osc_a, osc_b;
  logic       sel, swap, bit_out, strobe;
  logic [5:0] word;
  real        drive;

  // demodulated sign seen by the rings: polarity from SWAP, reference from SEL
  always @* drive = ((swap === 1'b1) ? -1.0 : 1.0) * (emf ? 1.0 : -1.0)
                  * (((sel === 1'b1) ? ref45 : ref0) ? 1.0 : -1.0);

  rd_ring_model #(.SIDE( 1.0), .WINDOW(PERIOD)) ring_a (.drive(drive), .tap(osc_a));
  rd_ring_model #(.SIDE(-1.0), .WINDOW(PERIOD)) ring_b (.drive(drive), .tap(osc_b));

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
  // Failures
  //----------------------------------------------------------------------------
  int    failures  = 0;
  string case_name = "power-up";

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s at %0.4f us: %s", case_name, $realtime / 1000.0, message);
  endtask

  // Icarus' $isunknown reports a concatenation as unknown even when every bit
  // is known, so the reduction XOR is used instead.
  task automatic check_known(input string moment);
    if ((^{sel, swap, bit_out, word, strobe}) === 1'bx)
      fail($sformatf("unknown output %s: sel %b swap %b bit %b word %b strobe %b",
                     moment, sel, swap, bit_out, word, strobe));
  endtask

  //----------------------------------------------------------------------------
  // Capture aperture
  //----------------------------------------------------------------------------
  // Every bit of a counter changes at once in RTL. Where a ring edge lies
  // within the aperture of a REF45 fall, each bit of the captured bus is
  // therefore replaced by its value before or after the edge, at random, as
  // a flop that samples a switching bus would resolve it. A Gray bus then
  // reads one edge early or late, and a bus that changes several bits at once
  // reads a value that was never counted.
  logic [BUS_BITS-1:0] bus_a_now, bus_a_before, bus_b_now, bus_b_before;
  realtime             bus_a_changed = -1.0e9;
  realtime             bus_b_changed = -1.0e9;
  logic [BUS_BITS-1:0] forced;
  integer              seed = 20260418;
  int                  near_total, near_early, near_late;

  always @(u_dut.gray_a) begin
    bus_a_before  = bus_a_now;
    bus_a_now     = u_dut.gray_a;
    bus_a_changed = $realtime;
  end

  always @(u_dut.gray_b) begin
    bus_b_before  = bus_b_now;
    bus_b_now     = u_dut.gray_b;
    bus_b_changed = $realtime;
  end

  function automatic logic [BUS_BITS-1:0] random_mask();
    random_mask = {$random(seed), $random(seed)};
  endfunction

  // Called at fall + APERTURE. Returns the edge count the capture stands for.
  task automatic capture_ring_a(input realtime fall, output longint total);
    logic [BUS_BITS-1:0] early, change, mask;
    total = ring_a.edges;
    if (ring_a.last_edge > fall - APERTURE) begin
      early  = (bus_a_changed > fall - APERTURE) ? bus_a_before : bus_a_now;
      change = early ^ bus_a_now;
      mask   = random_mask();
      forced = early ^ (change & mask);
      force u_dut.capture_a = forced;
      release u_dut.capture_a;
      note_near((change & mask) == change, total);
    end
  endtask

  task automatic capture_ring_b(input realtime fall, output longint total);
    logic [BUS_BITS-1:0] early, change, mask;
    total = ring_b.edges;
    if (ring_b.last_edge > fall - APERTURE) begin
      early  = (bus_b_changed > fall - APERTURE) ? bus_b_before : bus_b_now;
      change = early ^ bus_b_now;
      mask   = random_mask();
      forced = early ^ (change & mask);
      force u_dut.capture_b = forced;
      release u_dut.capture_b;
      note_near((change & mask) == change, total);
    end
  endtask

  task automatic note_near(input bit took_new, inout longint total);
    near_total++;
    if (took_new) near_late++;
    else begin
      near_early++;
      total = total - 1;
    end
  endtask

  //----------------------------------------------------------------------------
  // Reference model
  //----------------------------------------------------------------------------
  int     heat_falls;
  bit     running, started;
  bit     [1:0] hold_pipe;
  bit     window_hold, window_swap, window_restart;
  bit     swap_mid;
  longint base_a, base_b, true_a, true_b;
  int     ref_mismatch, ref_state, pair_first;
  bit     pair_open;
  bit     strobe_due;
  int     due_word, held_word;
  bit     due_bit, due_sel, held_bit, held_sel;

  // window record, for the checks of each case
  int rec_count;
  int rec_true   [RECORDS];
  bit rec_swap   [RECORDS];
  bit rec_hold   [RECORDS];
  bit rec_next   [RECORDS];
  bit rec_first  [RECORDS];
  bit rec_seen   [RECORDS];
  int rec_word   [RECORDS];
  bit rec_bit    [RECORDS];
  bit rec_sel    [RECORDS];

  function automatic int modulo64(input int value);
    return ((value % 64) + 64) % 64;
  endfunction

  task automatic reset_reference();
    running      = 1'b0;
    started      = 1'b0;
    heat_falls   = 0;
    window_swap  = 1'b0;
    ref_mismatch = 0;
    ref_state    = 0;
    pair_open    = 1'b0;
    pair_first   = 0;
    strobe_due   = 1'b0;
    held_word    = 0;
    held_bit     = 1'b0;
    held_sel     = 1'b0;
  endtask

  always @(negedge rst_n) begin
    reset_reference();
    #1.0;
    check_known("in reset");
    if ({sel, swap, bit_out, word, strobe} !== '0)
      fail($sformatf("outputs not cleared by reset: sel %b swap %b bit %b word %b strobe %b",
                     sel, swap, bit_out, word, strobe));
  end

  // internal reset release on the second CLK_HEAT fall after RST_N rises
  always @(negedge clk_heat)
    if (rst_n === 1'b1 && !running) begin
      heat_falls++;
      if (heat_falls == 2) begin
        running   = 1'b1;
        hold_pipe = 2'b11;
      end
    end

  always @(posedge ref45) swap_mid = swap;

  always @(negedge ref45) begin : boundary
    bit hold_now;
    hold_now = hold;
    if (running) window_boundary($realtime, hold_now);
  end

  task automatic window_boundary(input realtime fall, input bit hold_now);
    longint capture_a, capture_b, count_a, count_b, edges_a, edges_b;
    int     difference, step, state_next, next_mismatch;
    bit     decision, next_hold;

    #(APERTURE);
    capture_ring_a(fall, capture_a);
    capture_ring_b(fall, capture_b);
    edges_a = ring_a.edges - ((ring_a.last_edge > fall) ? 1 : 0);
    edges_b = ring_b.edges - ((ring_b.last_edge > fall) ? 1 : 0);
    next_hold = hold_pipe[1];

    if (!started) begin
      started        = 1'b1;
      window_swap    = 1'b0;
      window_hold    = next_hold;
      window_restart = 1'b1;
    end else begin
      count_a    = capture_a - base_a;
      count_b    = capture_b - base_b;
      difference = count_a - count_b;
      step       = window_swap ? ref_mismatch - difference : difference - ref_mismatch;

      // mismatch of a HOLD swap pair
      next_mismatch = ref_mismatch;
      if (window_hold && window_swap && pair_open)
        next_mismatch = (pair_first + difference) >>> 1;
      pair_open  = window_hold && !window_swap;
      pair_first = difference;

      state_next = window_hold ? step : ref_state + step;
      decision   = !window_hold && state_next > 0;
      ref_state  = window_hold ? 0 : state_next;
      ref_mismatch = next_mismatch;

      if (strobe_due) fail("a window ended before the last one was registered");
      strobe_due = 1'b1;
      due_word   = modulo64(state_next);
      due_bit    = decision;
      due_sel    = decision && !next_hold;

      if (rec_count < RECORDS) begin
        rec_true[rec_count]  = (edges_a - true_a) - (edges_b - true_b);
        rec_swap[rec_count]  = swap_mid;
        rec_hold[rec_count]  = window_hold;
        rec_next[rec_count]  = next_hold;
        rec_first[rec_count] = window_restart;
        rec_seen[rec_count]  = 1'b0;
      end

      window_restart = 1'b0;
      window_swap    = (window_hold && !next_hold) ? 1'b0 : !window_swap;
      window_hold    = next_hold;
    end

    hold_pipe = {hold_pipe[0], hold_now};
    base_a = capture_a;
    base_b = capture_b;
    true_a = edges_a;
    true_b = edges_b;
  endtask

  //----------------------------------------------------------------------------
  // Output checks
  //----------------------------------------------------------------------------
  always @(negedge ref45) begin
    #(SETTLE);
    check_known("after REF45 fall");
    if (swap !== (started ? window_swap : 1'b0))
      fail($sformatf("swap %b, expected %b", swap, started ? window_swap : 1'b0));
  end

  always @(posedge clk_heat) begin
    #(SETTLE);
    check_known("after CLK_HEAT rise");
    if (strobe_due) begin
      if (strobe !== 1'b1) fail("no strobe for a window that ended");
      if (word !== due_word[5:0])
        fail($sformatf("word %0d, expected %0d", word, due_word));
      if (bit_out !== due_bit) fail($sformatf("bit %b, expected %b", bit_out, due_bit));
      if (sel !== due_sel) fail($sformatf("sel %b, expected %b", sel, due_sel));
      held_word = due_word;
      held_bit  = due_bit;
      held_sel  = due_sel;
      if (rec_count < RECORDS) begin
        rec_word[rec_count] = word;
        rec_bit[rec_count]  = bit_out;
        rec_sel[rec_count]  = sel;
        rec_seen[rec_count] = 1'b1;
        rec_count++;
      end
      strobe_due = 1'b0;
    end else begin
      if (strobe !== 1'b0) fail("strobe with no window ended");
      if ({word, bit_out, sel} !== {held_word[5:0], held_bit, held_sel})
        fail($sformatf("outputs moved without a strobe: word %0d bit %b sel %b", word, bit_out, sel));
    end
  end

  always @(negedge clk_heat) begin
    #(SETTLE);
    check_known("after CLK_HEAT fall");
    if (strobe !== 1'b0) fail("strobe still high after CLK_HEAT fall");
  end

  //----------------------------------------------------------------------------
  // Checks from the pins
  //----------------------------------------------------------------------------
  // Each window's A - B count difference is rebuilt from WORD and BIT, the SWAP
  // pin in the middle of the window and the mismatch of the HOLD swap pairs
  // before it. It must equal the rings' own difference. In the mid-transition
  // case an edge can move to a neighbouring window, so only the running sum
  // is held, to one count, and must agree exactly at the end.
  function automatic int nearest(input int word_value, input int target);
    nearest = target + modulo64(word_value - target + 32) - 32;
  endfunction

  task automatic check_record(input bit moved_edges, input int least);
    int state, mismatch, first, expected, step, difference, moved, sign, unwrapped;
    bit pair;

    if (rec_count < least)
      fail($sformatf("%0d windows registered, at least %0d expected", rec_count, least));
    moved = 0;
    for (int k = 0; k < rec_count; k++) begin
      if (rec_first[k]) begin
        state    = 0;
        mismatch = 0;
        pair     = 1'b0;
      end
      if (!rec_seen[k]) fail($sformatf("window %0d has no strobe", k));
      sign     = rec_swap[k] ? -1 : 1;
      expected = sign * (rec_true[k] - mismatch);

      if (rec_hold[k]) begin
        if (rec_bit[k] || rec_sel[k]) fail($sformatf("window %0d in HOLD gives bit %b sel %b", k, rec_bit[k], rec_sel[k]));
        step = nearest(rec_word[k], expected);
      end else begin
        unwrapped = rec_bit[k] ? nearest(rec_word[k], 33) : nearest(rec_word[k], -31);
        step  = unwrapped - state;
        state = unwrapped;
      end
      if (rec_sel[k] !== (rec_bit[k] && !rec_next[k]))
        fail($sformatf("window %0d: sel %b with bit %b", k, rec_sel[k], rec_bit[k]));

      difference = sign * step + mismatch;
      moved      = moved + difference - rec_true[k];
      if (moved_edges ? (moved > 1 || moved < -1) : (moved != 0))
        fail($sformatf("window %0d: A - B is %0d at the pins, %0d at the rings",
                       k, difference, rec_true[k]));
      if (!moved_edges) moved = 0;

      if (rec_hold[k] && rec_swap[k] && pair) mismatch = (first + difference) >>> 1;
      pair  = rec_hold[k] && !rec_swap[k];
      first = difference;
      if (rec_hold[k]) state = 0;
    end
    if (moved != 0) fail($sformatf("%0d edges lost over the record", moved));
  endtask

  task automatic start_record();
    rec_count  = 0;
    near_total = 0;
    near_early = 0;
    near_late  = 0;
  endtask

  //----------------------------------------------------------------------------
  // Stimulus helpers
  //----------------------------------------------------------------------------
  bit      align_on = 1'b0;
  int      align_count;
  realtime align_target;

  function automatic realtime offset(input int index);
    case (index % 8)
      0: offset = -0.003;
      1: offset =  0.0003;
      2: offset = -0.001;
      3: offset =  0.002;
      4: offset = -0.002;
      5: offset =  0.001;
      6: offset = -0.0003;
      default: offset = 0.003;
    endcase
  endfunction

  // An edge of ring A or B, in turn, is placed a few ps from the next REF45
  // fall. It is done 1 ns after the REF0 fall, once the rings run at the rate
  // that lasts to the REF45 fall.
  always @(negedge ref0)
    if (align_on) begin
      align_target = $realtime + PERIOD / 8 + offset(align_count);
      #1.0;
      if (align_count % 2 == 0) ring_a.align(align_target);
      else                      ring_b.align(align_target);
      align_count++;
    end

  task automatic windows(input int count);
    repeat (count) @(negedge ref45);
  endtask

  // RST_N pulse of 3 us, starting 2 us after a CLK_HEAT rise
  task automatic reset_pulse(input bit new_record);
    @(posedge clk_heat);
    #2000.0 rst_n = 1'b0;
    if (new_record) start_record();
    #3000.0 rst_n = 1'b1;
  endtask

  task automatic set_rings(input real centre, input real mismatch, input real gain);
    ring_a.configure(centre, mismatch, gain);
    ring_b.configure(centre, mismatch, gain);
  endtask

  task automatic begin_case(input string name, input real phase_deg);
    case_name = name;
    etf_phase = phase_deg;
  endtask

  // the last window is registered on the next CLK_HEAT rise
  task automatic settle_record();
    @(posedge clk_heat);
    #(2 * SETTLE);
  endtask

  task automatic end_case(input int first_failures);
    $display("case %s: %0d windows registered, %0d near REF45 falls, %0d failures",
             case_name, rec_count, near_total, failures - first_failures);
  endtask

  //----------------------------------------------------------------------------
  // Cases
  //----------------------------------------------------------------------------
  int failures_before;

  initial begin
    if ($bits(u_dut.gray_a) != BUS_BITS || $bits(u_dut.capture_b) != BUS_BITS)
      fail("counter buses are not 60 bits");
    reset_reference();
    rst_n = 1'b0;
    #500.0 rst_n = 1'b1;

    // HOLD entry and exit
    failures_before = failures;
    begin_case("hold_entry_exit", 30.0);
    set_rings(285.37, 10.0, 74.0);
    hold = 1'b1;
    reset_pulse(1'b1);
    windows(4);
    @(posedge ref45) hold = 1'b0;
    windows(8);
    @(posedge ref45) hold = 1'b1;
    windows(5);
    @(posedge ref45) hold = 1'b0;
    windows(8);
    settle_record();
    check_record(1'b0, 22);
    end_case(failures_before);

    // counter sampled mid-transition
    failures_before = failures;
    begin_case("mid_transition", 15.0);
    set_rings(285.37, 25.0, 74.0);
    hold = 1'b1;
    reset_pulse(1'b1);
    windows(2);
    align_count = 0;
    align_on    = 1'b1;
    windows(24);
    align_on = 1'b0;
    windows(2);
    settle_record();
    check_record(1'b1, 24);
    if (near_total < 24 || near_early == 0 || near_late == 0)
      fail($sformatf("%0d edges near a REF45 fall (%0d early, %0d late), 24 of both kinds expected",
                     near_total, near_early, near_late));
    end_case(failures_before);

    // bits changing every period near 22.5 degrees
    failures_before = failures;
    begin_case("bits_alternate", 22.5);
    set_rings(285.37, 16.0, 74.0);
    hold = 1'b0;
    reset_pulse(1'b1);
    windows(24);
    settle_record();
    check_record(1'b0, 20);
    check_alternation(2);
    end_case(failures_before);

    // 70 counts of ring mismatch, the faster ring at up to 6.93 MHz
    failures_before = failures;
    begin_case("mismatch_70", 40.0);
    set_rings(434.25, 70.0, 101.0);
    hold = 1'b1;
    reset_pulse(1'b1);
    windows(3);
    @(posedge ref45) hold = 1'b0;
    windows(18);
    settle_record();
    check_record(1'b0, 18);
    check_hold_words();
    end_case(failures_before);

    // reset in the middle of a window, then a restart
    failures_before = failures;
    begin_case("reset_mid_window", 30.0);
    set_rings(285.37, -12.0, 74.0);
    hold = 1'b0;
    reset_pulse(1'b1);
    windows(8);
    reset_pulse(1'b0);
    windows(8);
    settle_record();
    check_record(1'b0, 12);
    check_restarts(2);
    end_case(failures_before);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_OUT);
    $fatal(1, "time-out: the cases did not finish");
  end

  //----------------------------------------------------------------------------
  // Case checks
  //----------------------------------------------------------------------------
  // At 22.5 degrees the REF0 and REF45 gains are equal and opposite, so the
  // loop must change its bit on nearly every conversion window.
  task automatic check_alternation(input int allowed_repeats);
    int windows_run, repeats, ones;
    windows_run = 0;
    repeats     = 0;
    ones        = 0;
    for (int k = 0; k < rec_count; k++)
      if (!rec_hold[k]) begin
        if (windows_run > 0 && rec_bit[k] == rec_bit[k - 1]) repeats++;
        ones += rec_bit[k];
        windows_run++;
      end
    if (windows_run < 16 || repeats > allowed_repeats)
      fail($sformatf("%0d conversion windows, %0d without a bit change, %0d ones",
                     windows_run, repeats, ones));
  endtask

  // Once the first HOLD swap pair has loaded the mismatch, the HOLD words of
  // either SWAP carry the same REF0 gain.
  task automatic check_hold_words();
    int holds, first, value;
    holds = 0;
    for (int k = 0; k < rec_count; k++)
      if (rec_hold[k]) begin
        if (holds == 2) first = rec_word[k];
        value = nearest(rec_word[k] - first, 0);
        if (holds > 2 && (value > 2 || value < -2))
          fail($sformatf("HOLD word %0d after the mismatch was taken, %0d before it", rec_word[k], first));
        holds++;
      end
    if (holds < 4) fail($sformatf("%0d HOLD windows, at least 4 expected", holds));
  endtask

  // Every restart begins with two HOLD windows (SWAP 0, then 1) and then a
  // conversion window with SWAP 0.
  task automatic check_restarts(input int least);
    int restarts;
    restarts = 0;
    for (int k = 0; k + 2 < rec_count; k++)
      if (rec_first[k]) begin
        restarts++;
        if (!(rec_hold[k] && rec_hold[k + 1] && !rec_hold[k + 2]
              && rec_swap[k] == 0 && rec_swap[k + 1] == 1 && rec_swap[k + 2] == 0))
          fail($sformatf("restart at window %0d: hold %b%b%b swap %b%b%b", k,
                         rec_hold[k], rec_hold[k + 1], rec_hold[k + 2],
                         rec_swap[k], rec_swap[k + 1], rec_swap[k + 2]));
      end
    if (restarts < least) fail($sformatf("%0d restarts, %0d expected", restarts, least));
  endtask

endmodule
