// Real-number model of the Pewsteer receive chain: cascade gain of any control state at any arrival angle.
`timescale 1ns / 1ps

module pewsteer_model #(
    parameter FOLDER = ".",  // block parameters of one corner; untyped, as Icarus passes no string parameter down
    parameter real   WAKE_NS            = 13.0,  // LNA wake budget
    parameter real   SLEEP_ISOLATION_DB = 69.0   // least gain drop with lna_en low, over the corners
) (
    input  logic [3:0]  flip,          // bit 0 is element 1
    input  logic [19:0] code,          // element k at [5*(k-1) +: 5]
    input  logic        lna_en,
    input  real         theta_deg,     // arrival angle from broadside
    input  real         frequency_hz,  // one of the simulated frequencies
    output real         gain_db,       // output power over the available power of four coherent sources
    output logic        awake
);

  import complex_math::*;
  import parameter_files::*;

  localparam int  MAX_FREQUENCIES = 64;
  localparam real PI = 3.14159265358979;
  localparam real SPACING_HZ = 12.0e9;  // antennas half a wavelength apart here
  localparam real SOURCE_OHMS = 50.0;
  localparam real LOAD_OHMS = 50.0;

  real frequencies[MAX_FREQUENCIES];
  int  frequency_count;

  initial begin
    int descriptor;
    descriptor = open_file(FOLDER, "frequencies.txt");
    frequency_count = read_count(descriptor);
    for (int f = 0; f < frequency_count; f++) frequencies[f] = read_real(descriptor);
    $fclose(descriptor);
  end

  // FREQUENCY AND ANGLE
  int  frequency_index;
  real psi_rad;  // progressive phase between adjacent elements

  always @* begin
    frequency_index = -1;
    for (int f = 0; f < frequency_count; f++)
      if ($abs(frequencies[f] - frequency_hz) < 1.0e3) frequency_index = f;
    psi_rad = PI * $sin(theta_deg * PI / 180.0) * frequency_hz / SPACING_HZ;
  end

  // ELEMENTS
  vector2_t current[4];
  matrix2_t admittance[4];

  genvar k;
  for (k = 0; k < 4; k++) begin : elements
    element #(
        .INDEX (k + 1),
        .FOLDER(FOLDER)
    ) element (
        .flip            (flip[k]),
        .code            (code[5*k+:5]),
        .source_phase_rad(-k * psi_rad),
        .frequency_index (frequency_index),
        .current         (current[k]),
        .admittance      (admittance[k])
    );
  end

  // STACK, BALUN AND LNA
  complex_t lna_input_admittance, lna_input_voltage, output_voltage;

  stack #(
      .FOLDER(FOLDER)
  ) stack (
      .current1            (current[0]),
      .current2            (current[1]),
      .current3            (current[2]),
      .current4            (current[3]),
      .admittance1         (admittance[0]),
      .admittance2         (admittance[1]),
      .admittance3         (admittance[2]),
      .admittance4         (admittance[3]),
      .lna_input_admittance(lna_input_admittance),
      .frequency_index     (frequency_index),
      .lna_input_voltage   (lna_input_voltage)
  );

  lna_two_port #(
      .FOLDER(FOLDER)
  ) lna (
      .frequency_index (frequency_index),
      .input_voltage   (lna_input_voltage),
      .input_admittance(lna_input_admittance),
      .output_voltage  (output_voltage)
  );

  // WAKE
  // Each rise of lna_en schedules its own wake, and any later edge of lna_en voids it.
  int unsigned wake_count = 0;
  int unsigned wake_due = 0;

  always @(lna_en) begin
    wake_count++;
    awake = 1'b0;
    if (lna_en) wake_due <= #(WAKE_NS) wake_count;
  end

  always @(wake_due) if (wake_due == wake_count && lna_en) awake = 1'b1;

  // GAIN
  always @* begin
    real output_w, available_w;
    output_w    = c_abs2(output_voltage) / (2.0 * LOAD_OHMS);
    available_w = 4.0 / (8.0 * SOURCE_OHMS);
    gain_db     = 10.0 * $log10(output_w / available_w) - (awake ? 0.0 : SLEEP_ISOLATION_DB);
  end

endmodule
