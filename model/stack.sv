// The series stack in nodal form: four element Norton sources, shunt inductors, summing wires, balun and LNA input.
`timescale 1ns / 1ps

module stack
  import complex_math::*;
  import parameter_files::*;
#(
    parameter FOLDER = "."
) (
    input  vector2_t current1, current2, current3, current4,
    input  matrix2_t admittance1, admittance2, admittance3, admittance4,
    input  complex_t lna_input_admittance,
    input  int       frequency_index,
    output complex_t lna_input_voltage
);

  localparam int MAX_FREQUENCIES = 64;
  localparam int NODES = 8;
  localparam int TOP = 0, NODE_A = 1, NODE_B = 2, NODE_C = 3, BOTTOM = 4, PIN_TOP = 5, PIN_BOTTOM = 6, LNA_IN = 7;

  complex_t inductor[MAX_FREQUENCIES][6];  // shunt inductors 1 to 4, then the top and bottom summing wires
  complex_t balun   [MAX_FREQUENCIES][9];  // pin_top pin_bottom lna_in

  // PARAMETERS
  initial begin
    int descriptor, frequencies;

    descriptor  = open_file(FOLDER, "summing.txt");
    frequencies = read_count(descriptor);
    for (int f = 0; f < frequencies; f++)
      for (int k = 0; k < 6; k++) inductor[f][k] = read_complex(descriptor);
    $fclose(descriptor);

    descriptor  = open_file(FOLDER, "balun.txt");
    frequencies = read_count(descriptor);
    for (int f = 0; f < frequencies; f++)
      for (int k = 0; k < 9; k++) balun[f][k] = read_complex(descriptor);
    $fclose(descriptor);
  end

  // NODAL EQUATIONS
  // The ports (sp, sn) of slices 1 to 4 are (A, top), (A, B), (C, B) and (C, bottom), and shunt inductor k
  // lies across slice k's port. Without common-mode paths this reduces to the series sum of the reference.
  function automatic complex_t solve_lna_input(
      input vector2_t j1, j2, j3, j4, input matrix2_t y1, y2, y3, y4, input complex_t y_lna, input int f);
    complex_t y[NODES][NODES];
    complex_t i[NODES];
    complex_t v[NODES];
    complex_t factor;
    int sp[4], sn[4], pivot;
    vector2_t j[4];
    matrix2_t y_element[4], y_inductor;

    if (f < 0) return not_a_number();

    sp = '{NODE_A, NODE_A, NODE_C, NODE_C};
    sn = '{TOP, NODE_B, NODE_B, BOTTOM};
    j = '{j1, j2, j3, j4};
    y_element = '{y1, y2, y3, y4};
    for (int r = 0; r < NODES; r++) begin
      i[r] = complex(0, 0);
      for (int c = 0; c < NODES; c++) y[r][c] = complex(0, 0);
    end

    // elements and their shunt inductors
    for (int k = 0; k < 4; k++) begin
      y_inductor = m_add(y_element[k], branch(inductor[f][k]));
      y[sp[k]][sp[k]] = c_add(y[sp[k]][sp[k]], m_at(y_inductor, 0, 0));
      y[sp[k]][sn[k]] = c_add(y[sp[k]][sn[k]], m_at(y_inductor, 0, 1));
      y[sn[k]][sp[k]] = c_add(y[sn[k]][sp[k]], m_at(y_inductor, 1, 0));
      y[sn[k]][sn[k]] = c_add(y[sn[k]][sn[k]], m_at(y_inductor, 1, 1));
      i[sp[k]] = c_add(i[sp[k]], v_at(j[k], 0));
      i[sn[k]] = c_add(i[sn[k]], v_at(j[k], 1));
    end

    // summing wires from the stack ends to the balun's pins
    y[TOP][TOP]               = c_add(y[TOP][TOP], inductor[f][4]);
    y[PIN_TOP][PIN_TOP]       = c_add(y[PIN_TOP][PIN_TOP], inductor[f][4]);
    y[TOP][PIN_TOP]           = c_sub(y[TOP][PIN_TOP], inductor[f][4]);
    y[PIN_TOP][TOP]           = c_sub(y[PIN_TOP][TOP], inductor[f][4]);
    y[BOTTOM][BOTTOM]         = c_add(y[BOTTOM][BOTTOM], inductor[f][5]);
    y[PIN_BOTTOM][PIN_BOTTOM] = c_add(y[PIN_BOTTOM][PIN_BOTTOM], inductor[f][5]);
    y[BOTTOM][PIN_BOTTOM]     = c_sub(y[BOTTOM][PIN_BOTTOM], inductor[f][5]);
    y[PIN_BOTTOM][BOTTOM]     = c_sub(y[PIN_BOTTOM][BOTTOM], inductor[f][5]);

    // balun and LNA input
    for (int r = 0; r < 3; r++)
      for (int c = 0; c < 3; c++) y[PIN_TOP + r][PIN_TOP + c] = c_add(y[PIN_TOP + r][PIN_TOP + c], balun[f][3 * r + c]);
    y[LNA_IN][LNA_IN] = c_add(y[LNA_IN][LNA_IN], y_lna);

    // Gaussian elimination with partial pivoting
    for (int c = 0; c < NODES; c++) begin
      pivot = c;
      for (int r = c + 1; r < NODES; r++) if (c_abs2(y[r][c]) > c_abs2(y[pivot][c])) pivot = r;
      if (pivot != c) begin
        for (int k = 0; k < NODES; k++) begin
          factor = y[c][k];
          y[c][k] = y[pivot][k];
          y[pivot][k] = factor;
        end
        factor = i[c];
        i[c] = i[pivot];
        i[pivot] = factor;
      end
      for (int r = c + 1; r < NODES; r++) begin
        factor = c_div(y[r][c], y[c][c]);
        for (int k = c; k < NODES; k++) y[r][k] = c_sub(y[r][k], c_mul(factor, y[c][k]));
        i[r] = c_sub(i[r], c_mul(factor, i[c]));
      end
    end
    for (int r = NODES - 1; r >= 0; r--) begin
      v[r] = i[r];
      for (int k = r + 1; k < NODES; k++) v[r] = c_sub(v[r], c_mul(y[r][k], v[k]));
      v[r] = c_div(v[r], y[r][r]);
    end
    return v[LNA_IN];
  endfunction

  always @*
    lna_input_voltage = solve_lna_input(current1, current2, current3, current4, admittance1, admittance2, admittance3,
                                        admittance4, lna_input_admittance, frequency_index);

endmodule
