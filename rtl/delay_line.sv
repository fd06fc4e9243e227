// Shift register that holds the last 32 bits of the modulator stream for the taps.
module delay_line (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        din,
  output logic [31:0] q      // q[k] drives tap k; q[0] is the newest bit
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= '0;
    else        q <= {q[30:0], din};
  end

endmodule
