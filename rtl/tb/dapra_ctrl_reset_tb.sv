// =============================================================================
// dapra_ctrl_reset_tb.sv  Unknown outputs of dapra_ctrl after reset
// =============================================================================

`timescale 1ns / 1ps

module dapra_ctrl_reset_tb;

  localparam int          PERIOD  = 100;
  localparam int          COPIES  = 16;
  localparam int          AFTER   = 8;
  localparam logic [31:0] SEED    = 32'h7a41_0c5d;
  localparam int          SHOWN   = 20;

  // ---- copies ---------------------------------------------------------------
  // Each copy of the RTL and of the netlist starts from its own power-up state
  // (unknown) and sees its own inputs, which are never unknown.
  logic               clk   = 1'b0;
  logic               rst_n = 1'b1;
  logic [COPIES-1:0]  speed;
  logic [COPIES-1:0]  cmp;
  logic [5:0]         flash   [COPIES];
  logic [31:0]        rtl_out [COPIES];
  logic [31:0]        gate_out[COPIES];

  for (genvar i = 0; i < COPIES; i++) begin : copy
    logic       rtl_track,  rtl_amp,  rtl_samp,  rtl_ibsel,  rtl_drdy;
    logic [3:1] rtl_fb;
    logic [6:0] rtl_bp,     rtl_bn;
    logic [9:0] rtl_d;
    logic       gate_track, gate_amp, gate_samp, gate_ibsel, gate_drdy;
    logic [3:1] gate_fb;
    logic [6:0] gate_bp,    gate_bn;
    logic [9:0] gate_d;

    dapra_ctrl rtl (
      .CLK   (clk),       .RST_N (rst_n),     .SPEED (speed[i]), .FLASH (flash[i]),
      .CMP   (cmp[i]),    .TRACK (rtl_track), .AMP   (rtl_amp),  .SAMP  (rtl_samp),
      .FB    (rtl_fb),    .BP    (rtl_bp),    .BN    (rtl_bn),   .IBSEL (rtl_ibsel),
      .D     (rtl_d),     .DRDY  (rtl_drdy)
    );

    dapra_ctrl_netlist netlist (
      .CLK   (clk),       .RST_N (rst_n),      .SPEED (speed[i]), .FLASH (flash[i]),
      .CMP   (cmp[i]),    .TRACK (gate_track), .AMP   (gate_amp), .SAMP  (gate_samp),
      .FB    (gate_fb),   .BP    (gate_bp),    .BN    (gate_bn),  .IBSEL (gate_ibsel),
      .D     (gate_d),    .DRDY  (gate_drdy)
    );

    assign rtl_out[i]  = {rtl_track,  rtl_amp,  rtl_samp,  rtl_fb,  rtl_bp,  rtl_bn,
                          rtl_ibsel,  rtl_d,    rtl_drdy};
    assign gate_out[i] = {gate_track, gate_amp, gate_samp, gate_fb, gate_bp, gate_bn,
                          gate_ibsel, gate_d,   gate_drdy};
  end

  // ---- inputs ---------------------------------------------------------------
  logic [31:0] random_state = SEED;

  function automatic logic [31:0] random_word();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  task automatic new_inputs();
    logic [31:0] draw;
    for (int i = 0; i < COPIES; i++) begin
      draw     = random_word();
      speed[i] = draw[0];
      cmp[i]   = draw[1];
      flash[i] = draw[7:2];
    end
  endtask

  // ---- checks ---------------------------------------------------------------
  int unknown = 0;
  int checks  = 0;

  task automatic check(input string when);
    for (int i = 0; i < COPIES; i++)
      for (int position = 0; position < 32; position++) begin
        checks += 2;
        if (rtl_out[i][position] !== 1'b0 && rtl_out[i][position] !== 1'b1) begin
          unknown++;
          if (unknown <= SHOWN)
            $display("unknown at %0d ns, %s: RTL copy %0d, output bit %0d", $time, when, i, position);
        end
        if (gate_out[i][position] !== 1'b0 && gate_out[i][position] !== 1'b1) begin
          unknown++;
          if (unknown <= SHOWN)
            $display("unknown at %0d ns, %s: netlist copy %0d, output bit %0d", $time, when, i, position);
        end
      end
  endtask

  // ---- sequence -------------------------------------------------------------
  // One clock period from a rising edge. Inputs move 20 ns after the edge and
  // reset releases at 70 ns, in the low half.
  task automatic clock_cycle(input string phase, input bit release_reset);
    clk = 1'b1;
    #20 new_inputs();
    #25 check({phase, ", clock high"});
    #5  clk = 1'b0;
    #20 if (release_reset) rst_n = 1'b1;
    #25 check({phase, ", clock low"});
    #5;
  endtask

  // Reset asserts with the clock stopped, so only the asynchronous reset can
  // clear the power-up state.
  initial begin
    new_inputs();
    #10 rst_n = 1'b0;
    #40 check("in reset, clock stopped");
    #50;

    repeat (3)
      clock_cycle("in reset", 1'b0);
    clock_cycle("at release", 1'b1);
    repeat (AFTER)
      clock_cycle("after release", 1'b0);

    $display("reset: %0d output bits checked on %0d RTL and %0d netlist copies", checks, COPIES, COPIES);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin
    #(64'd1_000_000);
    $fatal(1, "reset test: the sequence did not finish");
  end

endmodule
