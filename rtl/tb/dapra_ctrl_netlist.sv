// =============================================================================
// dapra_ctrl_netlist.sv  Synthesised dapra_ctrl with bus ports
// =============================================================================

// The netlist keeps one port a bit (splitnets -ports for the SPICE netlister),
// so this wrapper gives it the buses of the RTL.
module dapra_ctrl_netlist (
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

  dapra_ctrl_gates gates (
    .CLK        (CLK),
    .RST_N      (RST_N),
    .SPEED      (SPEED),
    .\FLASH[0]  (FLASH[0]),
    .\FLASH[1]  (FLASH[1]),
    .\FLASH[2]  (FLASH[2]),
    .\FLASH[3]  (FLASH[3]),
    .\FLASH[4]  (FLASH[4]),
    .\FLASH[5]  (FLASH[5]),
    .CMP        (CMP),
    .TRACK      (TRACK),
    .AMP        (AMP),
    .SAMP       (SAMP),
    .\FB[1]     (FB[1]),
    .\FB[2]     (FB[2]),
    .\FB[3]     (FB[3]),
    .\BP[0]     (BP[0]),
    .\BP[1]     (BP[1]),
    .\BP[2]     (BP[2]),
    .\BP[3]     (BP[3]),
    .\BP[4]     (BP[4]),
    .\BP[5]     (BP[5]),
    .\BP[6]     (BP[6]),
    .\BN[0]     (BN[0]),
    .\BN[1]     (BN[1]),
    .\BN[2]     (BN[2]),
    .\BN[3]     (BN[3]),
    .\BN[4]     (BN[4]),
    .\BN[5]     (BN[5]),
    .\BN[6]     (BN[6]),
    .IBSEL      (IBSEL),
    .\D[0]      (D[0]),
    .\D[1]      (D[1]),
    .\D[2]      (D[2]),
    .\D[3]      (D[3]),
    .\D[4]      (D[4]),
    .\D[5]      (D[5]),
    .\D[6]      (D[6]),
    .\D[7]      (D[7]),
    .\D[8]      (D[8]),
    .\D[9]      (D[9]),
    .DRDY       (DRDY)
  );

endmodule
