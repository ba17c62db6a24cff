// =============================================================================
// dapra_ctrl.sv  Dapra sequencer, exponent latch and SAR register
// =============================================================================

module dapra_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       SPEED,
  input  logic [5:0] FLASH,
  input  logic       CMP,
  output logic       TRACK,
  output logic       AMP,
  output logic       SAMP,
  output logic [3:1] FB,
  output logic [6:0] BP,
  output logic [6:0] BN,
  output logic       IBSEL,
  output logic [9:0] D,
  output logic       DRDY
);

  // ---- frame counter --------------------------------------------------------
  // The count starts each frame at 5 (500 kS/s) or 93 (100 kS/s) and wraps
  // through 127, so amplify always ends at 15 and the eight SAR decisions
  // always fall in 16 to 23. Only the last count of a frame depends on speed.
  localparam logic [6:0] START_FAST = 7'd5;
  localparam logic [6:0] START_SLOW = 7'd93;
  localparam logic [6:0] LAST_FAST  = 7'd24;
  localparam logic [6:0] LAST_SLOW  = 7'd64;
  localparam logic [6:0] AMP_END    = 7'd15;

  logic [1:0] speed_sync;
  logic       speed;
  logic       first_frame;
  logic       settle;
  logic [6:0] count;
  logic       last;
  logic       amp_end;
  logic       sar;
  logic [2:0] step;
  logic       sar_end;
  logic       hold;
  logic       valid;
  logic [1:0] exponent;
  logic       track;
  logic       amp;
  logic       ibsel;
  logic [3:1] fb;
  logic [6:0] bp;
  logic [6:0] bn;

  assign last    = count == (ibsel ? LAST_FAST : LAST_SLOW);
  assign amp_end = count == AMP_END;
  assign sar     = count[6:3] == 4'b0010;
  assign step    = count[2:0];
  assign sar_end = sar && step == 3'd7;
  assign hold    = !track && !amp;

  // ---- speed synchroniser and count -----------------------------------------
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      speed_sync <= 2'b11;
    else
      speed_sync <= {speed_sync[0], SPEED};
  end

  assign speed = speed_sync[1];

  // The synchroniser still holds its reset value at the first edge, so the
  // first frame after a reset always starts at 500 kS/s. Cycle 1 of that frame
  // is the first to see the pin, and at 100 kS/s the count moves on from there
  // as cycle 2 of a slow frame, so the frame keeps the 100 kS/s timing.
  assign settle = first_frame && count == START_FAST + 7'd1;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      first_frame <= 1'b1;
    else if (settle)
      first_frame <= 1'b0;
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      count <= LAST_FAST;
      ibsel <= 1'b1;
    end else if (last) begin
      count <= speed ? START_FAST : START_SLOW;
      ibsel <= speed;
    end else if (settle && !speed) begin
      count <= START_SLOW + 7'd2;
      ibsel <= 1'b0;
    end else begin
      count <= count + 7'd1;
    end
  end

  // ---- phases ---------------------------------------------------------------
  // Cycle 0 is the only cycle with TRACK and AMP both low.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      track <= 1'b1;
      amp   <= 1'b0;
    end else begin
      track <= !last && (track || (amp && amp_end));
      amp   <= hold || (amp && !amp_end);
    end
  end

  // ---- exponent latch -------------------------------------------------------
  // The highest threshold set wins, so a bubble in the flash still gives a
  // valid exponent.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N)
      exponent <= 2'd0;
    else if (hold)
      exponent <= (FLASH[2] || FLASH[5]) ? 2'd3 :
                  (FLASH[1] || FLASH[4]) ? 2'd2 :
                  (FLASH[0] || FLASH[3]) ? 2'd1 : 2'd0;
  end

  assign fb[1] = exponent != 2'd0;
  assign fb[2] = exponent[1];
  assign fb[3] = &exponent;

  // ---- SAR register ---------------------------------------------------------
  // Decision k (0 is the sign) switches capacitor 6 - k towards the residue:
  // BP when the comparator found the top plates below zero, BN otherwise.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      bp <= 7'd0;
      bn <= 7'd0;
    end else if (sar_end) begin
      bp <= 7'd0;
      bn <= 7'd0;
    end else if (sar) begin
      bp[3'd6 - step] <= !CMP;
      bn[3'd6 - step] <=  CMP;
    end
  end

  // ---- output word ----------------------------------------------------------
  // The offset-binary code is {!BN[6], BP[5:0], !CMP}, so the two's complement
  // mantissa takes BN[6] as its sign. DRDY waits for one whole frame after a
  // reset or a change of speed.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      D     <= 10'd0;
      DRDY  <= 1'b0;
      valid <= 1'b0;
    end else begin
      DRDY <= sar_end && valid;
      if (sar_end) begin
        D     <= {exponent, bn[6], bp[5:0], !CMP};
        valid <= 1'b1;
      end else if (last && speed != ibsel) begin
        valid <= 1'b0;
      end
    end
  end

  // ---- analog drivers -------------------------------------------------------
  // Every output to an analog net leaves through a kit buffer of its own, so no
  // flip-flop drives an analog load or takes its kick. Synthesis keeps them and
  // the flow marks them dont_touch. Loads are gate width at 1.6 fF/um plus
  // 1 fF of wire, well inside the 130 fF that a buf_1 may drive.

  // clkgen trackb inverter, 0.42/0.84 um, 3 fF
  (* keep *) sky130_fd_sc_hd__buf_1 track_driver (.A(track), .X(TRACK));

  // clkgen PH2 NOR, 0.84 um n and 3.36 um p, 8 fF
  (* keep *) sky130_fd_sc_hd__buf_1 amp_driver   (.A(amp),   .X(AMP));

  // clkgen sampb inverter, 0.84/1.68 um, 5 fF
  (* keep *) sky130_fd_sc_hd__buf_1 samp_driver  (.A(amp),   .X(SAMP));

  // bias speed inverter, 0.42/0.84 um, 3 fF
  (* keep *) sky130_fd_sc_hd__buf_1 ibsel_driver (.A(ibsel), .X(IBSEL));

  // gs_core feedback NAND and NOR, 11.3 um, 19 fF before the route to the
  // gain stage, so a buf_2
  for (genvar index = 1; index <= 3; index++) begin : fb_drivers
    (* keep *) sky130_fd_sc_hd__buf_2 driver (.A(fb[index]), .X(FB[index]));
  end

  // CDAC local driver, 0.42/0.84 um (3 fF) for bits 0 to 4, 0.84/1.68 um
  // (5 fF) for bits 5 and 6
  for (genvar index = 0; index < 7; index++) begin : cdac_drivers
    (* keep *) sky130_fd_sc_hd__buf_1 bp_driver (.A(bp[index]), .X(BP[index]));
    (* keep *) sky130_fd_sc_hd__buf_1 bn_driver (.A(bn[index]), .X(BN[index]));
  end

endmodule
