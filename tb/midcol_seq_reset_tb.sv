// midcol sequencer reset testbench

`timescale 1ns / 1ps

module midcol_seq_reset_tb;

  localparam int SLOTS = 16;
  localparam int WINDOW = 1000;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic hold = 1'bx;
  logic [8:0] shutter_lines = 'x;

  logic rst, sel, ld_en, shs, shr, clamp, bpgnd;
  logic [SLOTS-1:0] col_sel, crowbar;
  logic amp_rst, cmfb_p1, cmfb_p2, sample, shutter;

  midcol_seq dut (
    .clk, .rst_n, .hold, .shutter_lines,
    .rst, .sel, .ld_en, .shs, .shr, .clamp, .bpgnd,
    .col_sel, .crowbar,
    .amp_rst, .cmfb_p1, .cmfb_p2, .sample, .shutter
  );

  always #5 clk = ~clk;

  logic [2*SLOTS+11:0] outputs;
  logic [2*SLOTS+11:0] ever_unknown = '0;
  logic checking = 1'b0;
  int checks = 0;

  assign outputs = {rst, sel, ld_en, shs, shr, clamp, bpgnd, col_sel, crowbar,
                    amp_rst, cmfb_p1, cmfb_p2, sample, shutter};

  // Mark each output bit that is X or Z at any check
  task automatic check_outputs();
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
    checks++;
  endtask

  always @(posedge clk) if (checking) #1 check_outputs();
  always @(negedge clk) if (checking) #1 check_outputs();

  initial begin
    // Run the clock with every input unknown
    $display("midcol_seq_reset_tb: clock with unknown inputs");
    repeat (3) @(posedge clk);

    // Assert the reset between edges and check at once, with no clock edge
    #2.3 rst_n = 1'b0;
    #0.1 checking = 1'b1;
    check_outputs();
    $display("midcol_seq_reset_tb: reset asserted, hold and shutter_lines still unknown");
    repeat (4) @(posedge clk);

    // Release the reset between edges, with the inputs known from then on
    #3.7;
    rst_n = 1'b1;
    hold = 1'b0;
    shutter_lines = 9'd33;
    $display("midcol_seq_reset_tb: reset released, checking %0d clocks", WINDOW);
    repeat (WINDOW) @(posedge clk);
    #2;

    for (int i = 0; i < $bits(outputs); i++)
      if (ever_unknown[i]) $display("output bit %0d was unknown", $bits(outputs) - 1 - i);
    $display("outputs checked %0d times", checks);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

  // Stop a run that hangs, without a figure
  initial begin
    #50000;
    $display("midcol_seq_reset_tb: time-out");
    $finish;
  end

endmodule
