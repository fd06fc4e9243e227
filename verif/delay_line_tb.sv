// Self-checking testbench of the delay line against a queue of the last 32 bits.
`timescale 1ns / 1ps

module delay_line_tb;

  localparam int STAGES = 32;
  localparam int CLOCKS = 5000;
  localparam realtime PERIOD = 81.380ns;
  localparam int unsigned SEED = 32'h0dac_1288;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              din = 1'b0;
  logic [STAGES-1:0] q;

  bit          history[$];       // newest bit first
  int unsigned state = SEED;
  int          clocks = 0;
  int          resets = 0;
  int          compared = 0;
  int          mismatches = 0;

  delay_line dut (
    .clk   (clk),
    .rst_n (rst_n),
    .din   (din),
    .q     (q)
  );

  // RANDOM SOURCE
  // A plain xorshift keeps the stream identical in every simulator.
  function automatic int unsigned next_random();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  // REFERENCE MODEL
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history.delete();
    end else begin
      history.push_front(din);
      if (history.size() > STAGES) void'(history.pop_back());
    end
  end

  task automatic compare(input string where);
    logic [STAGES-1:0] expected = '0;
    foreach (history[k]) expected[k] = history[k];
    for (int k = 0; k < STAGES; k++) begin
      compared++;
      if (q[k] !== expected[k]) begin
        mismatches++;
        if (mismatches <= 10)
          $display("mismatch %s at %0.3f ns: q[%0d] = %b, expected %b", where, $realtime, k, q[k], expected[k]);
      end
    end
  endtask

  // CLOCK AND DATA
  always #(PERIOD / 2) clk = ~clk;

  always @(negedge clk) begin
    compare("at falling edge");
    din <= next_random() % 2 == 1;
    clocks++;
  end

  // RESETS
  // Each reset is asserted and released at a random time between the edges,
  // never on one, so the model's order of events is defined.
  task automatic off_edge_delay();
    int unsigned picoseconds = 1000 + next_random() % 38000;
    if (next_random() % 2 == 1) picoseconds += 40690;
    #(picoseconds * 1ps);
  endtask

  initial begin
    rst_n = 1'b0;
    #(PERIOD * 2.3);
    rst_n = 1'b1;
    while (clocks < CLOCKS - 200) begin
      repeat (50 + next_random() % 400) @(posedge clk);
      off_edge_delay();
      rst_n = 1'b0;
      resets++;
      #1ns compare("after reset");
      repeat (next_random() % 3) @(posedge clk);
      off_edge_delay();
      rst_n = 1'b1;
    end
  end

  initial begin
    wait (clocks == CLOCKS);
    $display("delay_line_tb: %0d clocks, %0d resets, %0d outputs compared, %0d mismatches",
             clocks, resets, compared, mismatches);
    $finish;
  end

endmodule
