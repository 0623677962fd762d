// Testbench that prints the thermometer for every fine code.

`timescale 1ps / 1ps

module fine_decoder_tb;

  logic [5:0]  code;
  logic [62:0] fine;

  fine_decoder dut (.*);

  initial begin
    for (int value = 0; value < 64; value++) begin
      code = 6'(value);
      #10;
      $display("CODE %0d %b", code, fine);
    end
    $display("DONE 64");
    $finish;
  end

endmodule
