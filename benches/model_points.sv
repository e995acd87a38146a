// Evaluates the model at a list of points, each a beam state of the table, an arrival angle and a frequency.
`timescale 1ns / 1ps

module model_points #(
    parameter FOLDER = "."
);

  `include "beam_table.svh"

  logic [3:0] flip;
  logic [19:0] code;
  logic lna_en;
  logic awake;
  real theta_deg, frequency_hz, gain_db;

  pewsteer_model #(
      .FOLDER(FOLDER)
  ) model (
      .flip        (flip),
      .code        (code),
      .lna_en      (lna_en),
      .theta_deg   (theta_deg),
      .frequency_hz(frequency_hz),
      .gain_db     (gain_db),
      .awake       (awake)
  );

  initial begin
    string points_file;
    int descriptor, count, state;

    if (!$value$plusargs("points=%s", points_file)) $fatal(1, "model_points: no +points file");
    descriptor = $fopen(points_file, "r");
    if (descriptor == 0) $fatal(1, "model_points: cannot open %s", points_file);
    if ($fscanf(descriptor, "%d", count) != 1) $fatal(1, "model_points: no count");

    flip = '0;
    code = '0;
    theta_deg = 0.0;
    frequency_hz = 12.0e9;
    lna_en = 1'b1;
    wait (awake);

    for (int point = 0; point < count; point++) begin
      if ($fscanf(descriptor, "%d %f %f", state, theta_deg, frequency_hz) != 3)
        $fatal(1, "model_points: point %0d garbled", point);
      flip = BEAM_FLIP[4*state+:4];
      code = BEAM_CODE[20*state+:20];
      #1;
      $display("GAIN %0d %.6f", point, gain_db);
    end
    $fclose(descriptor);
    $finish;
  end

endmodule
