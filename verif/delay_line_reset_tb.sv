// Reset test of the delay line: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps

module delay_line_reset_tb;

  localparam int STAGES = 32;
  localparam int CLOCKS_IN_RESET = 3;
  localparam int CLOCKS_AFTER = 40;
  localparam realtime PERIOD = 81.380ns;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              din = 1'b0;
  logic [STAGES-1:0] q;

  int unknown_before = 0;
  int checks = 0;
  int unknown = 0;

  delay_line dut (
    .clk   (clk),
    .rst_n (rst_n),
    .din   (din),
    .q     (q)
  );

  function automatic int count_unknown();
    int count = 0;
    for (int k = 0; k < STAGES; k++)
      if (q[k] === 1'bx || q[k] === 1'bz) count++;
    return count;
  endfunction

  task automatic check(input string where);
    int count = count_unknown();
    checks++;
    unknown += count;
    if (count > 0) $display("%0d unknown outputs %s at %0.3f ns: q = %b", count, where, $realtime, q);
  endtask

  task automatic clock_once();
    #(PERIOD / 2) clk = 1'b1;
    #1ns check("after a rising edge");
    #(PERIOD / 2 - 1ns) clk = 1'b0;
    din = ~din;
    check("at a falling edge");
  endtask

  initial begin
    // Reset arrives with the clock stopped, so only the asynchronous clear can
    // make the outputs known here.
    #10ns unknown_before = count_unknown();
    rst_n = 1'b0;
    #1ns check("after reset with the clock stopped");

    repeat (CLOCKS_IN_RESET) clock_once();

    #(PERIOD / 4) rst_n = 1'b1;
    check("at release");
    repeat (CLOCKS_AFTER) clock_once();

    $display("delay_line_reset_tb: %0d unknown before reset, %0d checks, %0d unknown outputs",
             unknown_before, checks, unknown);
    $finish;
  end

endmodule
