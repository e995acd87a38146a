// Complex numbers, two-element vectors and 2x2 matrices for the real-number model.
`timescale 1ns / 1ps

package complex_math;

  // Icarus has no unpacked structs and passes no unpacked arrays or reals by output argument, so a complex
  // number is kept as the 64-bit images of its real and imaginary parts, side by side in one packed word.
  typedef logic [127:0] complex_t;
  typedef logic [255:0] vector2_t;  // element i at [128*i +: 128]
  typedef logic [511:0] matrix2_t;  // element (i, j) at [128*(2*i+j) +: 128]

  // SCALARS
  function automatic complex_t complex(input real re_part, input real im_part);
    return {$realtobits(re_part), $realtobits(im_part)};
  endfunction

  function automatic real re(input complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(input complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t polar(input real magnitude, input real angle_rad);
    return complex(magnitude * $cos(angle_rad), magnitude * $sin(angle_rad));
  endfunction

  function automatic complex_t c_add(input complex_t a, input complex_t b);
    return complex(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t c_sub(input complex_t a, input complex_t b);
    return complex(re(a) - re(b), im(a) - im(b));
  endfunction

  function automatic complex_t c_neg(input complex_t a);
    return complex(-re(a), -im(a));
  endfunction

  function automatic complex_t c_mul(input complex_t a, input complex_t b);
    return complex(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t c_div(input complex_t a, input complex_t b);
    real denominator = re(b) * re(b) + im(b) * im(b);
    return complex((re(a) * re(b) + im(a) * im(b)) / denominator,
                   (im(a) * re(b) - re(a) * im(b)) / denominator);
  endfunction

  function automatic real c_abs2(input complex_t a);
    return re(a) * re(a) + im(a) * im(a);
  endfunction

  function automatic complex_t not_a_number();
    return {64'h7ff8000000000000, 64'h7ff8000000000000};
  endfunction

  // VECTORS AND MATRICES
  function automatic complex_t v_at(input vector2_t v, input int i);
    return v[128 * i +: 128];
  endfunction

  function automatic complex_t m_at(input matrix2_t m, input int i, input int j);
    return m[128 * (2 * i + j) +: 128];
  endfunction

  function automatic vector2_t vector2(input complex_t v0, input complex_t v1);
    return {v1, v0};
  endfunction

  function automatic matrix2_t matrix2(input complex_t m00, input complex_t m01, input complex_t m10,
                                       input complex_t m11);
    return {m11, m10, m01, m00};
  endfunction

  function automatic vector2_t v_sub(input vector2_t a, input vector2_t b);
    return vector2(c_sub(v_at(a, 0), v_at(b, 0)), c_sub(v_at(a, 1), v_at(b, 1)));
  endfunction

  function automatic matrix2_t m_add(input matrix2_t a, input matrix2_t b);
    return matrix2(c_add(m_at(a, 0, 0), m_at(b, 0, 0)), c_add(m_at(a, 0, 1), m_at(b, 0, 1)),
                   c_add(m_at(a, 1, 0), m_at(b, 1, 0)), c_add(m_at(a, 1, 1), m_at(b, 1, 1)));
  endfunction

  function automatic matrix2_t m_sub(input matrix2_t a, input matrix2_t b);
    return matrix2(c_sub(m_at(a, 0, 0), m_at(b, 0, 0)), c_sub(m_at(a, 0, 1), m_at(b, 0, 1)),
                   c_sub(m_at(a, 1, 0), m_at(b, 1, 0)), c_sub(m_at(a, 1, 1), m_at(b, 1, 1)));
  endfunction

  function automatic matrix2_t m_mul(input matrix2_t a, input matrix2_t b);
    matrix2_t product;
    for (int i = 0; i < 2; i++)
      for (int j = 0; j < 2; j++)
        product[128 * (2 * i + j) +: 128] = c_add(c_mul(m_at(a, i, 0), m_at(b, 0, j)),
                                                 c_mul(m_at(a, i, 1), m_at(b, 1, j)));
    return product;
  endfunction

  function automatic vector2_t m_apply(input matrix2_t a, input vector2_t v);
    return vector2(c_add(c_mul(m_at(a, 0, 0), v_at(v, 0)), c_mul(m_at(a, 0, 1), v_at(v, 1))),
                   c_add(c_mul(m_at(a, 1, 0), v_at(v, 0)), c_mul(m_at(a, 1, 1), v_at(v, 1))));
  endfunction

  function automatic matrix2_t m_inverse(input matrix2_t a);
    complex_t determinant = c_sub(c_mul(m_at(a, 0, 0), m_at(a, 1, 1)), c_mul(m_at(a, 0, 1), m_at(a, 1, 0)));
    return matrix2(c_div(m_at(a, 1, 1), determinant), c_div(c_neg(m_at(a, 0, 1)), determinant),
                   c_div(c_neg(m_at(a, 1, 0)), determinant), c_div(m_at(a, 0, 0), determinant));
  endfunction

  // Two-port of a branch between two nodes
  function automatic matrix2_t branch(input complex_t y);
    return matrix2(y, c_neg(y), c_neg(y), y);
  endfunction

endpackage
