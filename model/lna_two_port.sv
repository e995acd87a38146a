// The LNA as a two-port from its Y-parameters, loaded by 50 ohm at rfout.
`timescale 1ns / 1ps

module lna_two_port
  import complex_math::*;
  import parameter_files::*;
#(
    parameter FOLDER = "."
) (
    input  int       frequency_index,
    input  complex_t input_voltage,
    output complex_t input_admittance,
    output complex_t output_voltage
);

  localparam int  MAX_FREQUENCIES = 64;
  localparam real LOAD_OHMS = 50.0;

  complex_t y11[MAX_FREQUENCIES], y12[MAX_FREQUENCIES], y21[MAX_FREQUENCIES], y22[MAX_FREQUENCIES];

  initial begin
    int descriptor, frequencies;
    descriptor  = open_file(FOLDER, "lna.txt");
    frequencies = read_count(descriptor);
    for (int f = 0; f < frequencies; f++) begin
      y11[f] = read_complex(descriptor);
      y12[f] = read_complex(descriptor);
      y21[f] = read_complex(descriptor);
      y22[f] = read_complex(descriptor);
    end
    $fclose(descriptor);
  end

  // y_in = y11 - y12 y21 / (y22 + G_L) and v_out = -y21 v_in / (y22 + G_L)
  always @* begin
    complex_t output_node;
    if (frequency_index < 0) begin
      input_admittance = not_a_number();
      output_voltage   = not_a_number();
    end else begin
      output_node      = c_add(y22[frequency_index], complex(1.0 / LOAD_OHMS, 0.0));
      input_admittance = c_sub(y11[frequency_index], c_div(c_mul(y12[frequency_index], y21[frequency_index]), output_node));
      output_voltage   = c_neg(c_div(c_mul(y21[frequency_index], input_voltage), output_node));
    end
  end

endmodule
