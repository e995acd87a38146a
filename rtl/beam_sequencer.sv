// Steps the eight beam states of the table once per start, with the LNA woken ahead of them.
`timescale 1ns / 1ps

module beam_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  dwell,   // cycles per state, below 2 counts as 2
    output logic [3:0]  flip,    // bit 0 is element 1
    output logic [19:0] code,    // element k at [5*(k-1) +: 5]
    output logic        lna_en,
    output logic [2:0]  beam,
    output logic        sample,
    output logic        busy
);

  `include "beam_table.svh"

  localparam int WAKE_CYCLES = 4;  // 40 ns, at least three times the slowest LNA wake
  localparam logic [7:0] DWELL_MIN = 8'd2;

  typedef enum logic [1:0] {
    IDLE,
    WAKE,
    STEP
  } mode_t;

  // RESET SYNCHRONIZER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // SEQUENCE
  mode_t      mode;
  logic [7:0] count;
  logic [7:0] dwell_latched;
  logic [2:0] next_beam;

  assign next_beam = beam + 3'd1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode          <= IDLE;
      count         <= '0;
      dwell_latched <= '0;
      flip          <= '0;
      code          <= '0;
      lna_en        <= 1'b0;
      beam          <= '0;
      sample        <= 1'b0;
      busy          <= 1'b0;
    end else begin
      case (mode)
        IDLE: begin
          if (start) begin
            mode          <= WAKE;
            count         <= 8'(WAKE_CYCLES - 1);
            dwell_latched <= (dwell < DWELL_MIN) ? DWELL_MIN : dwell;
            lna_en        <= 1'b1;
            busy          <= 1'b1;
          end
        end

        WAKE: begin
          if (count == '0) begin
            mode  <= STEP;
            count <= dwell_latched - 8'd1;
            beam  <= '0;
            flip  <= BEAM_FLIP[0 +: 4];
            code  <= BEAM_CODE[0 +: 20];
          end else begin
            count <= count - 8'd1;
          end
        end

        STEP: begin
          if (count != '0) begin
            count  <= count - 8'd1;
            sample <= 1'b1;
          end else if (beam != 3'd7) begin
            count  <= dwell_latched - 8'd1;
            sample <= 1'b0;
            beam   <= next_beam;
            flip   <= BEAM_FLIP[4 * next_beam +: 4];
            code   <= BEAM_CODE[20 * next_beam +: 20];
          end else begin
            // Back to the reset levels, so the array idles in one known state between bursts.
            mode   <= IDLE;
            sample <= 1'b0;
            beam   <= '0;
            flip   <= '0;
            code   <= '0;
            lna_en <= 1'b0;
            busy   <= 1'b0;
          end
        end

        default: mode <= IDLE;
      endcase
    end
  end

endmodule
