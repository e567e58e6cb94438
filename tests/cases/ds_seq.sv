// datasheet test sequencer

module midcol_seq #(
  parameter int LINE_TICKS  = 600,
  parameter int SLOTS       = 16,
  parameter int SLOT_TICKS  = 20
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [SLOTS-1:0] col_sel,
  output logic             shutter
);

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
  localparam int SEL_ON      = 1;
  localparam int P1_ON       = 1;
  localparam int P1_OFF      = 3;
  localparam int P2_ON       = 4;
  localparam int RESET_OFF   = 9;
  localparam int CROWBAR_ON  = 10;
  localparam int SAMPLE_ON   = SLOT_TICKS - 1;
  localparam int TICK_BITS   = $clog2(LINE_TICKS);

endmodule
