// midcol sequencer for d_cosim

`timescale 1ns / 1ps

// Split the outputs into two vectors because ivlng hangs when a bit
// from 11 to 31 of a vector wider than 32 bits changes.
module midcol_seq_cosim #(
  // Any value but zero strobes the shutter in every line. The row decoder
  // outside the channel picks the row, so the benches need no other value.
  parameter int SHUTTER_LINES = 33
) (
  input  wire [2:0]  inputs,
  output wire [11:0] controls,
  output wire [31:0] columns
);

  wire rst, sel, ld_en, shs, shr, clamp, bpgnd;
  wire [15:0] col_sel, crowbar;
  wire amp_rst, cmfb_p1, cmfb_p2, sample, shutter;

  midcol_seq sequencer (
    .clk(inputs[2]), .rst_n(inputs[1]), .hold(inputs[0]),
    .shutter_lines(9'(SHUTTER_LINES)),
    .rst, .sel, .ld_en, .shs, .shr, .clamp, .bpgnd,
    .col_sel, .crowbar,
    .amp_rst, .cmfb_p1, .cmfb_p2, .sample, .shutter
  );

  // Pack the outputs, the first node listed in the deck is the top bit
  assign controls = {rst, sel, ld_en, shs, shr, clamp, bpgnd, amp_rst, cmfb_p1, cmfb_p2, sample, shutter};
  assign columns  = {col_sel, crowbar};

endmodule
