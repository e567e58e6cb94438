// midcol sequencer testbench

`timescale 1ns / 1ps

module midcol_seq_tb;

  localparam int SLOTS = 16;
  localparam int LINES = 6;

  // Clocks that the reset and hold synchronisers add
  localparam int RESET_CLOCKS = 2;
  localparam int HOLD_CLOCKS  = 2;

  // Line and slot timing in 10 ns clocks
  localparam int START = 200;
  localparam int LINE  = 600;
  localparam int SLOT0 = 260;
  localparam int SLOT  = 20;

  // Shutter strobe and the clear time it must leave before a sample closes
  localparam int SHUTTER_ON    = 121;
  localparam int SHUTTER_OFF   = 151;
  localparam int SHUTTER_CLEAR = 30;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic hold = 1'b0;
  logic [8:0] shutter_lines = 9'd33;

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

  int failures = 0;
  int reported = 0;

  task automatic fail(input string what);
    failures++;
    if (reported < 40) $display("FAIL at %0t ns: %s", $time, what);
    reported++;
  endtask

  // Expected outputs, from the line and slot tables
  typedef struct packed {
    logic rst, sel, ld_en, shs, shr, clamp, bpgnd;
    logic [SLOTS-1:0] col_sel, crowbar;
    logic amp_rst, cmfb_p1, cmfb_p2, sample, shutter;
  } outputs_t;

  // Whether the line under way strobes the shutter, from shutter_lines at its start
  logic armed = 1'b0;

  function automatic outputs_t expected(input int e);
    outputs_t o;
    int t, k, s;
    o = '0;
    o.amp_rst = 1'b1;
    if (e < START) begin
      t = e;
      o.rst   = (t >= 20 && t < 50);
      o.sel   = (t >= 10 && t < 150);
      o.ld_en = o.sel;
    end else begin
      t = (e - START) % LINE;
      o.sel   = (t < 250);
      o.ld_en = o.sel;
      o.clamp = o.sel;
      o.shs   = (t >= 20 && t < 120);
      o.rst   = (t >= 121 && t < 151);
      o.shr   = (t >= 152 && t < 249);
      o.shutter = armed && (t >= SHUTTER_ON && t < SHUTTER_OFF);
      o.bpgnd = (t >= 252 && t < SLOT0 + SLOTS * SLOT + 5);
    end
    if (e >= START && t >= SLOT0 && t < SLOT0 + SLOTS * SLOT) begin
      k = (t - SLOT0) / SLOT;
      s = (t - SLOT0) % SLOT;
      o.col_sel    = SLOTS'(s >= 1) << k;
      o.crowbar    = SLOTS'(s >= 10) << k;
      o.amp_rst    = (s < 9);
      o.cmfb_p1    = (s >= 1 && s < 3);
      o.cmfb_p2    = (s >= 4);
      o.sample     = (s == 19);
    end else begin
      o.cmfb_p1 = (t % SLOT >= 1 && t % SLOT < 3);
      o.cmfb_p2 = (t % SLOT >= 4);
    end
    return o;
  endfunction

  function automatic outputs_t observed();
    outputs_t o;
    o.rst = rst; o.sel = sel; o.ld_en = ld_en; o.shs = shs; o.shr = shr;
    o.clamp = clamp; o.bpgnd = bpgnd; o.col_sel = col_sel; o.crowbar = crowbar;
    o.amp_rst = amp_rst; o.cmfb_p1 = cmfb_p1; o.cmfb_p2 = cmfb_p2; o.sample = sample;
    o.shutter = shutter;
    return o;
  endfunction

  // Sample hold on each rising edge. The bench never moves hold on an edge,
  // so each sample is the level that the sequencer's first stage takes.
  logic [HOLD_CLOCKS+1:0] hold_seen = '0;

  always @(posedge clk) hold_seen <= {hold_seen[HOLD_CLOCKS:0], hold};

  // Track effective clocks: a held clock repeats the previous outputs
  int eff = -1;
  int released_clocks = 0;
  logic was_held;
  logic running = 1'b0;
  outputs_t previous;
  int table_misses = 0;

  // Counters for the structural checks
  int rst_pulses_in_start = 0;
  int p1_pulses_in_start = 0;
  int samples_in_line = 0;
  int lines_done = 0;
  int line_start_clock = -1;
  int clocks = 0;
  int sel_fall_clock = -1;
  int shr_fall_clock = -1;
  int slot_order = 0;
  int shutter_edge_clock = -1000;
  int shutter_length = 0;
  int shutter_strobes = 0;
  int shutter_lines_armed = 0;
  int shutter_lines_off = 0;
  int line_strobes = 0;

  always @(posedge clk) begin
    #1;
    clocks++;
    was_held = 1'b0;
    if (rst_n) begin
      released_clocks++;
      if (released_clocks == RESET_CLOCKS + 1) begin
        running = 1'b1;
        eff = 0;
      end else if (running) begin
        was_held = hold_seen[HOLD_CLOCKS+1];
        if (!was_held) eff++;
      end
    end

    if (running) begin
      outputs_t now, want;

      // Count the strobes of the line just ended, then take shutter_lines
      if (eff >= START && (eff - START) % LINE == 0 && !was_held) begin
        if (eff > START) begin
          if (line_strobes != int'(armed))
            fail($sformatf("%0d shutter strobes in a line armed %0d", line_strobes, armed));
          if (armed) shutter_lines_armed++;
          else shutter_lines_off++;
        end
        line_strobes = 0;
        armed = (shutter_lines != '0);
      end

      now  = observed();
      want = expected(eff);

      // Check outputs stay frozen while held
      if (was_held && now !== previous) fail("outputs moved while held");

      // Check no unknown output
      if ($isunknown(now)) fail("unknown output");

      // Compare with the timing tables
      if (now !== want) begin
        table_misses++;
        if (table_misses <= 5)
          fail($sformatf("outputs differ from the tables at clock %0d: got %h want %h", eff, now, want));
      end

      // Check the structural rules
      if ($countones(col_sel) > 1) fail("more than one column selected");
      if ((crowbar & ~col_sel) != '0) fail("crowbar outside its own column select");
      if (clamp && bpgnd) fail("clamp and bpgnd overlap");
      if (cmfb_p1 && cmfb_p2) fail("CMFB phases overlap");
      if (clocks > 1 && ((cmfb_p1 && previous.cmfb_p2) || (cmfb_p2 && previous.cmfb_p1)))
        fail("CMFB phases without a gap");
      if (!amp_rst && col_sel == '0) fail("amplifier out of reset with no column");
      if (sample && (amp_rst || crowbar == '0)) fail("sample outside a transfer");
      if ((shs || shr) && !sel) fail("sample without a selected row");
      if (shs && shr) fail("both samples at once");
      if (rst && shr) fail("SHR during the row reset");
      if (ld_en !== sel) fail("ld_en differs from sel");

      // Check the shutter sits inside the read row's reset, clear of both samples
      if (shutter && !rst) fail("shutter outside the row reset");
      if (shutter && (shs || shr)) fail("shutter during a sample");
      if (shutter != previous.shutter) shutter_edge_clock = eff;
      if ((!shs && previous.shs) || (!shr && previous.shr)) begin
        if (eff - shutter_edge_clock < SHUTTER_CLEAR)
          fail($sformatf("sample closed %0d clocks after a shutter edge", eff - shutter_edge_clock));
      end

      // Check each strobe is as long as the row reset
      if (shutter && !was_held) shutter_length++;
      if (!shutter && previous.shutter) begin
        if (shutter_length != SHUTTER_OFF - SHUTTER_ON)
          fail($sformatf("shutter strobe of %0d clocks", shutter_length));
        shutter_strobes++;
        line_strobes++;
        shutter_length = 0;
      end

      // Count the start sequence
      if (eff < START) begin
        if (rst && !previous.rst) rst_pulses_in_start++;
        if (cmfb_p1 && !previous.cmfb_p1) p1_pulses_in_start++;
        if (!amp_rst) fail("amplifier released during the start");
        if (shs || shr || clamp || col_sel != '0) fail("sample or column active during the start");
        if (shutter) fail("shutter during the start");
        if (rst && !sel) fail("start reset of an unselected row");
      end

      // Check SHR opens one clock before sel
      if (!shr && previous.shr) shr_fall_clock = eff;
      if (!sel && previous.sel && eff > START) begin
        sel_fall_clock = eff;
        if (sel_fall_clock - shr_fall_clock != 1)
          fail($sformatf("SHR opened %0d clocks before sel", sel_fall_clock - shr_fall_clock));
      end

      // Check the column order inside a line
      if (col_sel != '0 && previous.col_sel == '0) begin
        if (col_sel != (SLOTS'(1) << slot_order)) fail("columns out of order");
        slot_order = (slot_order + 1) % SLOTS;
      end

      // Count slots and line length
      if (sample && !previous.sample) samples_in_line++;
      if (sel && !previous.sel && eff >= START) begin
        if (line_start_clock >= 0) begin
          if (eff - line_start_clock != LINE)
            fail($sformatf("line of %0d clocks", eff - line_start_clock));
          if (samples_in_line != SLOTS)
            fail($sformatf("%0d samples in a line", samples_in_line));
          lines_done++;
        end
        line_start_clock = eff;
        samples_in_line = 0;
      end
      previous = now;
    end else begin
      previous = observed();
    end
  end

  // Hold a slot at a given step for a number of clocks
  task automatic hold_at(input int line, input int slot, input int step, input int length);
    int target;
    target = START + line * LINE + SLOT0 + slot * SLOT + step;
    wait (eff == target - 1 - HOLD_CLOCKS);
    @(negedge clk) hold = 1'b1;
    repeat (length) @(negedge clk);
    hold = 1'b0;
    $display("held line %0d slot %0d step %0d for %0d clocks", line, slot, step, length);
  endtask

  // Hold a line at a given clock, for a number of clocks
  task automatic hold_in_line(input int line, input int tick, input int length);
    wait (eff == START + line * LINE + tick - 1 - HOLD_CLOCKS);
    @(negedge clk) hold = 1'b1;
    repeat (length) @(negedge clk);
    hold = 1'b0;
    $display("held line %0d clock %0d for %0d clocks", line, tick, length);
  endtask

  // Raise hold a given time after a rising edge and drop it another time
  // after a later one, starting at a given effective clock
  task automatic hold_at_phase(input int at, input realtime rise_ns, input realtime fall_ns,
                               input int length);
    wait (eff == at);
    @(posedge clk) #(rise_ns) hold = 1'b1;
    repeat (length) @(posedge clk);
    #(fall_ns) hold = 1'b0;
  endtask

  // Toggle hold at seeded random times from one effective clock to another.
  // It starts 0.05 ns after an edge and moves in whole 0.1 ns steps, so no
  // hold edge lands on a clock edge.
  int hold_seed = 15;
  int hold_edges = 0;

  task automatic hold_random(input int from, input int to);
    wait (eff == from);
    @(posedge clk) #0.05;
    while (eff < to) begin
      #(0.1 * (1 + $unsigned($random(hold_seed)) % 400));
      hold = ~hold;
      hold_edges++;
    end
    if (hold) begin
      hold = 1'b0;
      hold_edges++;
    end
  endtask

  // Change shutter_lines at a given clock of a line
  task automatic set_shutter(input int line, input int tick, input int lines);
    wait (eff == START + line * LINE + tick);
    @(negedge clk) shutter_lines = 9'(lines);
    $display("shutter_lines set to %0d in line %0d clock %0d", lines, line, tick);
  endtask

  initial begin
    $display("midcol_seq_tb: reset");
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    $display("midcol_seq_tb: start and %0d lines", LINES);

    // Change the shutter inside a strobe, off and on again
    fork
      begin
        set_shutter(1, 140, 511);
        set_shutter(2, 130, 0);
        set_shutter(3, 300, 1);
      end
    join_none

    // Hold once in a shutter strobe, once in reset and once in transfer
    hold_in_line(1, 135, 40);
    hold_at(1, 5, 3, 50);
    hold_at(2, 9, 15, 100);

    // Step both hold edges through the clock period in 0.25 ns steps, over
    // the slots of line 3
    for (int i = 0; i < 40; i++)
      hold_at_phase(START + 3 * LINE + 250 + 8 * i, 0.125 + 0.25 * i, 9.875 - 0.25 * i, 1 + i % 3);
    $display("held 40 times with edges stepped through the clock period");

    // Hold at random times through lines 4 and 5
    hold_random(START + 4 * LINE, START + 6 * LINE - 20);
    $display("held at random times, %0d hold edges", hold_edges);

    wait (eff >= START + LINES * LINE + 2);
    @(negedge clk);

    if (rst_pulses_in_start != 1) fail($sformatf("%0d row resets in the start", rst_pulses_in_start));
    if (p1_pulses_in_start != START / SLOT) fail($sformatf("%0d CMFB refreshes in the start", p1_pulses_in_start));
    if (lines_done < LINES - 1) fail($sformatf("only %0d whole lines", lines_done));
    if (shutter_lines_armed != LINES - 1 || shutter_lines_off != 1)
      fail($sformatf("%0d lines with a shutter strobe and %0d without, want %0d and 1",
                     shutter_lines_armed, shutter_lines_off, LINES - 1));
    if (table_misses > 0) $display("%0d clocks differ from the tables", table_misses);

    $display("lines = %0d", lines_done);
    $display("shutter strobes = %0d", shutter_strobes);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #200000;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
