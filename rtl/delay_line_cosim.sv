// Co-simulation wrapper with one input and one output vector, as d_cosim needs.
module delay_line_cosim (
  input  logic [2:0]  controls,  // {clk, rst_n, din}
  output logic [31:0] taps
);

  // d_cosim maps the first node of a vector to its most significant bit
  delay_line line (
    .clk   (controls[2]),
    .rst_n (controls[1]),
    .din   (controls[0]),
    .q     (taps)
  );

endmodule
