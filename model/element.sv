// One array element: antenna source, board feed line and phase-shifter slice as a Norton source into the stack.
`timescale 1ns / 1ps

module element
  import complex_math::*;
  import parameter_files::*;
#(
    parameter int    INDEX  = 1,   // 1 to 4, counted from the top of the stack
    parameter FOLDER = "."
) (
    input  logic       flip,
    input  logic [4:0] code,
    input  real        source_phase_rad,  // phase of the arriving wave at this antenna
    input  int         frequency_index,   // -1 where no parameters exist
    output vector2_t   current,           // into (sp, sn) with both held at 0 V, for 1 V open circuit
    output matrix2_t   admittance         // seen at (sp, sn)
);

  localparam int  MAX_FREQUENCIES = 64;
  localparam real SOURCE_OHMS = 50.0;

  // 4x4 admittances: feed line (inp inn outp outn), slice (ap an sp sn)
  complex_t feed   [MAX_FREQUENCIES][16];
  complex_t slice_y[2][32][MAX_FREQUENCIES][16];

  // PARAMETERS
  initial begin
    int descriptor, frequencies, entries, flip_read, code_read;

    descriptor  = open_file(FOLDER, "feed.txt");
    frequencies = read_count(descriptor);
    for (int f = 0; f < frequencies; f++)
      for (int k = 0; k < 16; k++) feed[f][k] = read_complex(descriptor);
    $fclose(descriptor);

    // States the bench did not simulate stay NaN, so using one shows in the result.
    for (int b = 0; b < 2; b++)
      for (int c = 0; c < 32; c++)
        for (int f = 0; f < MAX_FREQUENCIES; f++)
          for (int k = 0; k < 16; k++) slice_y[b][c][f][k] = not_a_number();
    descriptor = open_file(FOLDER, $sformatf("slice%0d.txt", INDEX));
    entries = read_count(descriptor);
    for (int e = 0; e < entries; e++) begin
      flip_read = read_count(descriptor);
      code_read = read_count(descriptor);
      for (int f = 0; f < frequencies; f++)
        for (int k = 0; k < 16; k++) slice_y[flip_read][code_read][f][k] = read_complex(descriptor);
    end
    $fclose(descriptor);
  end

  // 2x2 quarter of a 4x4 admittance, from row and column 0 (antenna side) or 2 (stack side)
  function automatic matrix2_t feed_part(input int f, input int row, input int column);
    return matrix2(feed[f][4 * row + column], feed[f][4 * row + column + 1],
                   feed[f][4 * row + column + 4], feed[f][4 * row + column + 5]);
  endfunction

  function automatic matrix2_t slice_part(input int f, input logic state, input logic [4:0] setting,
                                          input int row, input int column);
    return matrix2(slice_y[state][setting][f][4 * row + column], slice_y[state][setting][f][4 * row + column + 1],
                   slice_y[state][setting][f][4 * row + column + 4], slice_y[state][setting][f][4 * row + column + 5]);
  endfunction

  // NORTON REDUCTION
  always @* begin
    complex_t source;
    vector2_t source_current, antenna_current;
    matrix2_t through_feed, antenna_admittance, through_slice;

    if (frequency_index < 0) begin
      current    = vector2(not_a_number(), not_a_number());
      admittance = matrix2(not_a_number(), not_a_number(), not_a_number(), not_a_number());
    end else begin
      // 1 V open circuit behind 50 ohm, floating across the feed line's antenna end
      source         = polar(1.0 / SOURCE_OHMS, source_phase_rad);
      source_current = vector2(source, c_neg(source));

      // feed line seen from the chip end
      through_feed = m_inverse(m_add(feed_part(frequency_index, 0, 0), branch(complex(1.0 / SOURCE_OHMS, 0.0))));
      antenna_admittance = m_sub(feed_part(frequency_index, 2, 2),
                                 m_mul(feed_part(frequency_index, 2, 0),
                                       m_mul(through_feed, feed_part(frequency_index, 0, 2))));
      antenna_current = v_sub(vector2(complex(0, 0), complex(0, 0)),
                              m_apply(feed_part(frequency_index, 2, 0), m_apply(through_feed, source_current)));

      // slice seen from the stack side
      through_slice = m_inverse(m_add(slice_part(frequency_index, flip, code, 0, 0), antenna_admittance));
      admittance = m_sub(slice_part(frequency_index, flip, code, 2, 2),
                         m_mul(slice_part(frequency_index, flip, code, 2, 0),
                               m_mul(through_slice, slice_part(frequency_index, flip, code, 0, 2))));
      current = v_sub(vector2(complex(0, 0), complex(0, 0)),
                      m_apply(slice_part(frequency_index, flip, code, 2, 0), m_apply(through_slice, antenna_current)));
    end
  end

endmodule
