// Beam sequencer with its pins packed into one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

module beam_sequencer_cosim (
    input  logic [10:0] pins_in,   // dwell[7:0], start, rst_n, clk
    output logic [29:0] pins_out   // busy, sample, beam[2:0], lna_en, code[19:0], flip[3:0]
);

  beam_sequencer sequencer (
      .clk   (pins_in[0]),
      .rst_n (pins_in[1]),
      .start (pins_in[2]),
      .dwell (pins_in[10:3]),
      .flip  (pins_out[3:0]),
      .code  (pins_out[23:4]),
      .lna_en(pins_out[24]),
      .beam  (pins_out[27:25]),
      .sample(pins_out[28]),
      .busy  (pins_out[29])
  );

endmodule
