// Readers for the block parameters that the model bench writes from this corner's simulations.
`timescale 1ns / 1ps

package parameter_files;
  import complex_math::*;

  function automatic int open_file(input string folder, input string name);
    int descriptor = $fopen({folder, "/", name}, "r");
    if (descriptor == 0) $fatal(1, "model: cannot open %s/%s", folder, name);
    return descriptor;
  endfunction

  function automatic int read_count(input int descriptor);
    int value, count;
    count = $fscanf(descriptor, "%d", value);
    if (count != 1) $fatal(1, "model: a count is missing in a parameter file");
    return value;
  endfunction

  function automatic real read_real(input int descriptor);
    real value;
    int  count;
    count = $fscanf(descriptor, "%f", value);
    if (count != 1) $fatal(1, "model: a number is missing in a parameter file");
    return value;
  endfunction

  function automatic complex_t read_complex(input int descriptor);
    real re_part = read_real(descriptor);
    real im_part = read_real(descriptor);
    return complex(re_part, im_part);
  endfunction

endpackage
