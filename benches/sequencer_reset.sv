// Reset test of the beam sequencer with unknown inputs, its clock running, held or unknown.
`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD_NS = 10.0;
  localparam int CASES = 4;
  localparam int OUTPUT_BITS = 30;

  // CLOCKS
  // Case 0 is clocked from power-up. Cases 1 to 3 hold their clock low, high or unknown until the
  // reset has been asserted for a while, then follow case 0.
  logic clock = 1'b0;
  logic running = 1'b0;
  logic [CASES-1:0] held = {1'bx, 1'b1, 1'b0, 1'b0};
  logic [CASES-1:0] clk;

  always #(PERIOD_NS / 2) clock = ~clock;

  assign clk[0] = clock;
  for (genvar c = 1; c < CASES; c++) begin : held_clocks
    assign clk[c] = running ? clock : held[c];
  end

  // SEQUENCERS
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic [7:0] dwell = 'x;
  logic [OUTPUT_BITS-1:0] outputs[CASES];  // busy, sample, beam[2:0], lna_en, code[19:0], flip[3:0]

  for (genvar c = 0; c < CASES; c++) begin : cases
    logic [3:0] flip;
    logic [19:0] code;
    logic lna_en, sample, busy;
    logic [2:0] beam;

    beam_sequencer sequencer (
        .clk   (clk[c]),
        .rst_n (rst_n),
        .start (start),
        .dwell (dwell),
        .flip  (flip),
        .code  (code),
        .lna_en(lna_en),
        .beam  (beam),
        .sample(sample),
        .busy  (busy)
    );

    assign outputs[c] = {busy, sample, beam, lna_en, code, flip};
  end

  // COUNTING
  int checks = 0;
  int failures = 0;

  function automatic string case_name(input int index);
    case (index)
      0: return "clock running";
      1: return "clock held low in reset";
      2: return "clock held high in reset";
      default: return "clock unknown in reset";
    endcase
  endfunction

  function automatic string bit_name(input int index);
    if (index < 4) return $sformatf("flip[%0d]", index);
    if (index < 24) return $sformatf("code[%0d]", index - 4);
    if (index == 24) return "lna_en";
    if (index < 28) return $sformatf("beam[%0d]", index - 25);
    if (index == 28) return "sample";
    return "busy";
  endfunction

  task automatic count_unknown(input string moment);
    for (int c = 0; c < CASES; c++) begin
      for (int b = 0; b < OUTPUT_BITS; b++) begin
        checks++;
        if (outputs[c][b] === 1'bx || outputs[c][b] === 1'bz) begin
          failures++;
          $display("FAIL %0.1f ns, %s, %s: %s is %b", $realtime, case_name(c), moment, bit_name(b),
                   outputs[c][b]);
        end
      end
    end
  endtask

  // SEQUENCE
  // Inputs change on falling edges of the running clock; outputs are read 2 ns after a rising edge.
  initial begin
    #10 rst_n = 1'b0;
    #1 count_unknown("1 ns after reset was asserted");
    #31 count_unknown("after three clock edges in reset");

    #8 running = 1'b1;
    #32 count_unknown("in reset, three edges after the clock started");

    #8 start = 1'b0;
    #10 rst_n = 1'b1;
    repeat (6) begin
      @(posedge clock);
      #2 count_unknown("after release with start low");
    end

    $display("DONE %0d checks %0d failures", checks, failures);
    $finish(0);
  end

endmodule
