// =============================================================================
// dapra_ctrl_tb.sv  dapra_ctrl and its netlist against a frame model
// =============================================================================

`timescale 1ns / 1ps

module dapra_ctrl_tb;

  localparam int          PERIOD     = 100;
  localparam int          FAST_FRAME = 20;
  localparam int          SLOW_FRAME = 100;
  localparam int          FAST_AMP   = 10;
  localparam int          SLOW_AMP   = 50;
  localparam logic [31:0] SEED       = 32'h2f6b_91c3;
  localparam int          SHOWN      = 20;

  // ---- pins -----------------------------------------------------------------
  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       speed = 1'b1;
  logic [5:0] flash = 6'd0;
  logic       cmp   = 1'b0;

  logic       rtl_track,  rtl_amp,  rtl_samp,  rtl_ibsel,  rtl_drdy;
  logic [3:1] rtl_fb;
  logic [6:0] rtl_bp,     rtl_bn;
  logic [9:0] rtl_d;

  logic       gate_track, gate_amp, gate_samp, gate_ibsel, gate_drdy;
  logic [3:1] gate_fb;
  logic [6:0] gate_bp,    gate_bn;
  logic [9:0] gate_d;

  dapra_ctrl rtl (
    .CLK   (clk),       .RST_N (rst_n),     .SPEED (speed),    .FLASH (flash),
    .CMP   (cmp),       .TRACK (rtl_track), .AMP   (rtl_amp),  .SAMP  (rtl_samp),
    .FB    (rtl_fb),    .BP    (rtl_bp),    .BN    (rtl_bn),   .IBSEL (rtl_ibsel),
    .D     (rtl_d),     .DRDY  (rtl_drdy)
  );

  dapra_ctrl_netlist netlist (
    .CLK   (clk),       .RST_N (rst_n),      .SPEED (speed),    .FLASH (flash),
    .CMP   (cmp),       .TRACK (gate_track), .AMP   (gate_amp), .SAMP  (gate_samp),
    .FB    (gate_fb),   .BP    (gate_bp),    .BN    (gate_bn),  .IBSEL (gate_ibsel),
    .D     (gate_d),    .DRDY  (gate_drdy)
  );

  // Every output in one word: TRACK AMP SAMP FB BP BN IBSEL D DRDY.
  wire [31:0] rtl_outputs  = {rtl_track,  rtl_amp,  rtl_samp,  rtl_fb,  rtl_bp,  rtl_bn,
                              rtl_ibsel,  rtl_d,    rtl_drdy};
  wire [31:0] gate_outputs = {gate_track, gate_amp, gate_samp, gate_fb, gate_bp, gate_bn,
                              gate_ibsel, gate_d,   gate_drdy};

  // ---- reference model ------------------------------------------------------
  // Cycle 0 of a frame is the sampling instant. Amplify takes the next 10
  // (500 kS/s) or 50 (100 kS/s) cycles, and the eight SAR decisions the
  // cycles after that. SPEED is read through two flip-flops.
  int         cycle;
  bit         slow;
  bit   [1:0] speed_seen;
  bit         first;
  bit         valid;
  bit   [1:0] exponent;
  bit   [7:0] decision;
  int         decided;
  bit   [9:0] word;
  bit         ready;
  int         pattern;

  function automatic int frame_cycles();
    return slow ? SLOW_FRAME : FAST_FRAME;
  endfunction

  function automatic int amp_cycles();
    return slow ? SLOW_AMP : FAST_AMP;
  endfunction

  function automatic void model_reset();
    slow       = 1'b0;
    cycle      = FAST_FRAME - 1;
    speed_seen = 2'b11;
    first      = 1'b1;
    valid      = 1'b0;
    exponent   = 2'd0;
    decision   = 8'd0;
    decided    = 0;
    word       = 10'd0;
    ready      = 1'b0;
  endfunction

  // highest threshold set, counted from 1 on either sign
  function automatic bit [1:0] flash_exponent(input bit [5:0] levels);
    bit [1:0] found = 2'd0;
    for (int i = 0; i < 6; i++)
      if (levels[i] && i % 3 + 1 > found)
        found = i % 3 + 1;
    return found;
  endfunction

  function automatic bit [31:0] model_outputs();
    bit       track = cycle > amp_cycles();
    bit       amp   = cycle >= 1 && cycle <= amp_cycles();
    bit [3:1] fb;
    bit [6:0] bp = 7'd0;
    bit [6:0] bn = 7'd0;
    for (int k = 1; k <= 3; k++)
      fb[k] = exponent >= k;
    for (int k = 0; k < decided; k++) begin
      bp[6 - k] = !decision[k];
      bn[6 - k] =  decision[k];
    end
    return {track, amp, amp, fb, bp, bn, !slow, word, ready};
  endfunction

  int covered_patterns [2][64];

  function automatic void model_rise(input bit comparator, input bit speed_pin);
    int k = cycle - amp_cycles() - 1;
    ready = 1'b0;

    // SAR decisions
    if (k >= 0 && k < 7) begin
      decision[k] = comparator;
      decided     = k + 1;
    end else if (k == 7) begin
      decision[7] = comparator;
      word[9:8]   = exponent;
      word[7]     = decision[0];
      for (int bit_index = 1; bit_index < 8; bit_index++)
        word[7 - bit_index] = !decision[bit_index];
      decided = 0;
      ready   = valid;
      valid   = 1'b1;
      if (ready)
        covered_patterns[slow][pattern]++;
    end

    // frame boundary and the first frame after reset
    if (cycle == frame_cycles() - 1) begin
      if (speed_seen[1] == slow)
        valid = 1'b0;
      slow  = !speed_seen[1];
      cycle = 0;
    end else begin
      if (first && cycle == 1) begin
        first = 1'b0;
        slow  = !speed_seen[1];
      end
      cycle++;
    end

    speed_seen = {speed_seen[0], speed_pin};
  endfunction

  function automatic void model_fall(input bit [5:0] levels);
    if (cycle == 0) begin
      exponent = flash_exponent(levels);
      pattern  = levels;
    end
  endfunction

  // ---- comparison -----------------------------------------------------------
  int failures = 0;
  int checks   = 0;

  function automatic string field_name(input int position);
    if (position == 31)      return "TRACK";
    else if (position == 30) return "AMP";
    else if (position == 29) return "SAMP";
    else if (position >= 26) return "FB";
    else if (position >= 19) return "BP";
    else if (position >= 12) return "BN";
    else if (position == 11) return "IBSEL";
    else if (position >= 1)  return "D";
    else                     return "DRDY";
  endfunction

  function automatic void compare(input string view, input bit [31:0] expected,
                                  input logic [31:0] seen);
    string last_field = "";
    checks++;
    for (int position = 31; position >= 0; position--) begin
      string field = field_name(position);
      if (seen[position] !== expected[position] && field != last_field) begin
        failures++;
        last_field = field;
        if (failures <= SHOWN)
          $display("mismatch at %0d ns, %s, cycle %0d of a %0s frame: %s",
                   $time, view, cycle, slow ? "100 kS/s" : "500 kS/s", field);
      end
    end
  endfunction

  task automatic compare_all();
    bit [31:0] expected = model_outputs();
    compare("RTL", expected, rtl_outputs);
    compare("netlist", expected, gate_outputs);
  endtask

  // ---- stimulus -------------------------------------------------------------
  logic [31:0] random_state = SEED;
  logic        speed_pin    = 1'b1;
  logic        reset_pin    = 1'b0;
  logic [5:0]  sweep        = 6'd0;

  function automatic logic [31:0] random_word();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  // One clock period from a rising edge. Inputs move 20 ns after the edge,
  // reset asserts at 30 ns and releases at 70 ns, in the low half.
  task automatic clock_cycle();
    logic [31:0] draw;

    clk = 1'b1;
    if (rst_n)
      model_rise(cmp, speed);

    #20;
    draw  = random_word();
    cmp   = draw[0];
    speed = speed_pin;
    if (rst_n && cycle == 0) begin
      flash = sweep;
      sweep++;
    end else begin
      flash = draw[6:1];
    end

    #10;
    if (!reset_pin && rst_n) begin
      rst_n = 1'b0;
      model_reset();
    end

    #15;
    compare_all();

    #5;
    clk = 1'b0;
    if (rst_n)
      model_fall(flash);

    #20;
    if (reset_pin && !rst_n)
      rst_n = 1'b1;

    #25;
    compare_all();
    #5;
  endtask

  task automatic run(input int cycles);
    repeat (cycles) clock_cycle();
  endtask

  // Runs until the next cycle is cycle `target` of the current frame.
  task automatic run_before(input int target);
    while (cycle != (target == 0 ? frame_cycles() - 1 : target - 1))
      clock_cycle();
  endtask

  task automatic run_frames(input int frames);
    repeat (frames) begin
      clock_cycle();
      while (cycle != 0)
        clock_cycle();
    end
  endtask

  task automatic settle_at(input bit fast);
    speed_pin = fast;
    run_frames(3);
  endtask

  task automatic restart(input bit fast);
    speed_pin = fast;
    reset_pin = 1'b0;
    run(2);
    reset_pin = 1'b1;
    run(1);
  endtask

  // ---- sequence -------------------------------------------------------------
  initial begin
    int frame;
    int missing;

    model_reset();
    restart(1'b1);

    // every FLASH pattern into a marked word at both speeds
    run(67 * FAST_FRAME);
    speed_pin = 1'b0;
    run(67 * SLOW_FRAME);

    // SPEED steps and one- and two-cycle pulses at every cycle of a frame
    for (int fast = 0; fast < 2; fast++) begin
      settle_at(fast);
      frame = frame_cycles();
      for (int c = 0; c < frame; c++) begin
        settle_at(fast);
        run_before(c);
        speed_pin = !fast;
        run_frames(3);
        for (int width = 1; width <= 2; width++) begin
          settle_at(fast);
          run_before(c);
          speed_pin = !fast;
          run(width);
          speed_pin = fast;
          run_frames(3);
        end
      end
    end

    // reset at every cycle of a frame, and SPEED steps in the frame after it
    for (int fast = 0; fast < 2; fast++) begin
      settle_at(fast);
      frame = frame_cycles();
      for (int c = 0; c < frame; c++) begin
        settle_at(fast);
        run_before(c);
        reset_pin = 1'b0;
        run(2);
        reset_pin = 1'b1;
        run_frames(3);
      end
      for (int c = 0; c < 6; c++) begin
        restart(fast);
        run_before(c);
        speed_pin = !fast;
        run_frames(3);
      end
    end

    missing = 0;
    for (int rate = 0; rate < 2; rate++)
      for (int levels = 0; levels < 64; levels++)
        if (covered_patterns[rate][levels] == 0)
          missing++;
    if (missing > 0) begin
      $display("coverage: %0d FLASH patterns at a speed never reached a marked word", missing);
      failures += missing;
    end

    $display("logic: %0d checks of every output over %0d cycles", checks, $time / PERIOD);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(64'd200_000_000);
    $fatal(1, "logic bench: the sequence did not finish");
  end

endmodule
