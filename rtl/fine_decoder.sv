// Binary fine code to the ring's thermometer fine loads.

`timescale 1ps / 1ps

module fine_decoder (
  input  logic [5:0]  code,
  output logic [62:0] fine
);

  for (genvar k = 0; k < 63; k++) begin : g_line
    assign fine[k] = code > 6'(k);
  end

endmodule
