// midcol line and slot sequencer

`timescale 1ns / 1ps

module midcol_seq #(
  parameter int START_TICKS = 200,
  parameter int LINE_TICKS  = 600,
  parameter int SLOTS       = 16,
  parameter int SLOT_TICKS  = 20,
  parameter int ROW_BITS    = 9
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                hold,
  input  logic [ROW_BITS-1:0] shutter_lines,
  output logic                rst,
  output logic                sel,
  output logic                ld_en,
  output logic                shs,
  output logic                shr,
  output logic                clamp,
  output logic                bpgnd,
  output logic [SLOTS-1:0]    col_sel,
  output logic [SLOTS-1:0]    crowbar,
  output logic                amp_rst,
  output logic                cmfb_p1,
  output logic                cmfb_p2,
  output logic                sample,
  output logic                shutter
);

  // Line phases, in clocks from the line start
  localparam int SHS_ON      = 20;
  localparam int SHS_OFF     = 120;
  localparam int RST_ON      = 121;
  localparam int RST_OFF     = 151;
  localparam int SHUTTER_ON  = RST_ON;
  localparam int SHUTTER_OFF = RST_OFF;
  localparam int SHR_ON      = 152;
  localparam int SHR_OFF     = 249;
  localparam int ROW_OFF     = 250;
  localparam int BPGND_ON    = 252;
  localparam int SLOTS_ON    = 260;
  localparam int SLOTS_OFF   = SLOTS_ON + SLOTS * SLOT_TICKS;
  localparam int BPGND_OFF   = SLOTS_OFF + 5;

  // Slot events, in clocks from the slot start
  localparam int SEL_ON     = 1;
  localparam int P1_ON      = 1;
  localparam int P1_OFF     = 3;
  localparam int P2_ON      = 4;
  localparam int RESET_OFF  = 9;
  localparam int CROWBAR_ON = 10;
  localparam int SAMPLE_ON  = SLOT_TICKS - 1;

  // Start: one row reset, selected, while the amplifier is held
  localparam int START_SEL_ON  = 10;
  localparam int START_RST_ON  = 20;
  localparam int START_RST_OFF = 50;
  localparam int START_SEL_OFF = 150;

  // The line counts in whole slots, so the start, the line and the first
  // slot must each be a multiple of SLOT_TICKS
  localparam int START_SEGMENTS = START_TICKS / SLOT_TICKS;
  localparam int LINE_SEGMENTS  = LINE_TICKS / SLOT_TICKS;
  localparam int FIRST_SLOT     = SLOTS_ON / SLOT_TICKS;

  localparam int TICK_BITS    = $clog2(LINE_TICKS);
  localparam int SEGMENT_BITS = $clog2(LINE_SEGMENTS);
  localparam int SLOT_BITS    = $clog2(SLOTS);
  localparam int STEP_BITS    = $clog2(SLOT_TICKS);

  // Synchronise the release of the reset. Every register below this one is
  // reset by released, so the reset still acts at once but ends on a clock.
  logic [1:0] reset_sync;
  logic       released;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign released = reset_sync[1];

  // Synchronise hold through two registers. They come out of reset held,
  // so the counters wait for the first hold that has passed both stages.
  logic [1:0] hold_sync;
  logic       held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) hold_sync <= '1;
    else        hold_sync <= {hold_sync[0], hold};
  end

  assign held = hold_sync[1];

  // Count the line in 20-clock segments and the step inside each. The slot
  // and its step are both read from this one counter, so they never disagree.
  // shutter_lines is taken once a line, as the line starts, so that a change
  // never cuts a strobe short. Zero turns the shutter off.
  logic                    starting;
  logic [SEGMENT_BITS-1:0] segment;
  logic [STEP_BITS-1:0]    step;
  logic                    armed;
  logic                    last_segment;

  assign last_segment = starting ? (segment == SEGMENT_BITS'(START_SEGMENTS - 1))
                                 : (segment == SEGMENT_BITS'(LINE_SEGMENTS - 1));

  always_ff @(posedge clk or negedge released) begin
    if (!released) begin
      starting <= 1'b1;
      segment  <= '0;
      step     <= '0;
      armed    <= 1'b0;
    end else if (!held) begin
      if (step != STEP_BITS'(SLOT_TICKS - 1)) begin
        step <= step + 1'b1;
      end else begin
        step <= '0;
        if (last_segment) begin
          starting <= 1'b0;
          segment  <= '0;
          armed    <= (shutter_lines != '0);
        end else begin
          segment <= segment + 1'b1;
        end
      end
    end
  end

  // Form the line tick and the slot from the counter
  logic [TICK_BITS-1:0] tick;
  logic                 in_slots;
  logic [SLOT_BITS-1:0] slot;

  assign tick     = TICK_BITS'(segment) * TICK_BITS'(SLOT_TICKS) + TICK_BITS'(step);
  assign in_slots = !starting && (segment >= SEGMENT_BITS'(FIRST_SLOT))
                    && (segment < SEGMENT_BITS'(FIRST_SLOT + SLOTS));
  assign slot     = SLOT_BITS'(segment - SEGMENT_BITS'(FIRST_SLOT));

  // Decode the outputs of the present clock
  logic             rst_d, sel_d, shs_d, shr_d, clamp_d, bpgnd_d;
  logic [SLOTS-1:0] col_sel_d, crowbar_d;
  logic             amp_rst_d, p1_d, p2_d, sample_d, shutter_d;

  always_comb begin
    rst_d     = 1'b0;
    sel_d     = 1'b0;
    shs_d     = 1'b0;
    shr_d     = 1'b0;
    clamp_d   = 1'b0;
    bpgnd_d   = 1'b0;
    col_sel_d = '0;
    crowbar_d = '0;
    amp_rst_d = 1'b1;
    sample_d  = 1'b0;
    shutter_d = 1'b0;

    // Refresh the CMFB once a segment
    p1_d = (step >= STEP_BITS'(P1_ON)) && (step < STEP_BITS'(P1_OFF));
    p2_d = (step >= STEP_BITS'(P2_ON));

    // Select the row through its reset in the start, so that the first
    // line finds its column at the reset level and not at 0 V
    if (starting) begin
      sel_d = (tick >= TICK_BITS'(START_SEL_ON)) && (tick < TICK_BITS'(START_SEL_OFF));
      rst_d = (tick >= TICK_BITS'(START_RST_ON)) && (tick < TICK_BITS'(START_RST_OFF));
    end else begin
      sel_d   = (tick < TICK_BITS'(ROW_OFF));
      clamp_d = sel_d;
      shs_d   = (tick >= TICK_BITS'(SHS_ON)) && (tick < TICK_BITS'(SHS_OFF));
      rst_d   = (tick >= TICK_BITS'(RST_ON)) && (tick < TICK_BITS'(RST_OFF));
      shr_d   = (tick >= TICK_BITS'(SHR_ON)) && (tick < TICK_BITS'(SHR_OFF));
      bpgnd_d = (tick >= TICK_BITS'(BPGND_ON)) && (tick < TICK_BITS'(BPGND_OFF));

      // Reset the shutter row under the read row's own reset, while the
      // column follows a pixel held at VDDA and no sample is open
      shutter_d = armed
                  && (tick >= TICK_BITS'(SHUTTER_ON)) && (tick < TICK_BITS'(SHUTTER_OFF));

      if (in_slots) begin
        col_sel_d = SLOTS'(step >= STEP_BITS'(SEL_ON)) << slot;
        crowbar_d = SLOTS'(step >= STEP_BITS'(CROWBAR_ON)) << slot;
        amp_rst_d = (step < STEP_BITS'(RESET_OFF));
        sample_d  = (step == STEP_BITS'(SAMPLE_ON));
      end
    end
  end

  // Register every output so that no decode glitch reaches a switch
  always_ff @(posedge clk or negedge released) begin
    if (!released) begin
      rst     <= 1'b0;
      sel     <= 1'b0;
      ld_en   <= 1'b0;
      shs     <= 1'b0;
      shr     <= 1'b0;
      clamp   <= 1'b0;
      bpgnd   <= 1'b0;
      col_sel <= '0;
      crowbar <= '0;
      amp_rst <= 1'b1;
      cmfb_p1 <= 1'b0;
      cmfb_p2 <= 1'b0;
      sample  <= 1'b0;
      shutter <= 1'b0;
    end else begin
      rst     <= rst_d;
      sel     <= sel_d;
      ld_en   <= sel_d;
      shs     <= shs_d;
      shr     <= shr_d;
      clamp   <= clamp_d;
      bpgnd   <= bpgnd_d;
      col_sel <= col_sel_d;
      crowbar <= crowbar_d;
      amp_rst <= amp_rst_d;
      cmfb_p1 <= p1_d;
      cmfb_p2 <= p2_d;
      sample  <= sample_d;
      shutter <= shutter_d;
    end
  end

endmodule
