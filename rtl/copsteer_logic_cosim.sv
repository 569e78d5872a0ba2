// ============================================================================
// copsteer_logic_cosim.sv
// Single-vector d_cosim wrapper of the logic
// ============================================================================

`timescale 1ps / 1ps

// Vector order
//   in[0]       clk
//   in[1]       rst_n
//   in[2]       dem_en
//   in[10:3]    code[7:0]
//   out[14:0]   u[14:0]
//   out[18:15]  b[3:0]
//
// The clock-to-output delay is not modelled here. It is d_cosim's own
// parameter, delay=105.849p on the model card, which is the CLK to Q rise
// delay of sg13g2_dfrbpq_1, the register that the flow maps the outputs to,
// in the kit's fast library (sg13g2_stdcell_fast_1p32V_m40C.lib) at its
// smallest table entry, 18.6 ps slew and 1 fF load. The fall delay there is
// 105.995 ps. A Verilog delay here would add to d_cosim's, which cannot be
// set below 1 ps.

module copsteer_logic_cosim (
  input  wire [10:0] in,
  output wire [18:0] out
);

  copsteer_logic core (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .dem_en (in[2]),
    .code   (in[10:3]),
    .u      (out[14:0]),
    .b      (out[18:15])
  );

endmodule
