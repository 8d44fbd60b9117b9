`timescale 1ns / 1ps

module seq_reset_tb;

  localparam realtime HALF = 195.3125;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;
  logic bit_in = 1'bx;
  logic pd, rst_int, clk_cmp, chop, valid;
  bit running = 1'b1;
  bit watching = 1'b0;
  int unknown = 0;
  int samples = 0;

  curwake_seq dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .bit_in (bit_in),
      .pd     (pd),
      .rst_int(rst_int),
      .clk_cmp(clk_cmp),
      .chop   (chop),
      .valid  (valid)
  );

  always begin
    #(HALF);
    if (running) clk = ~clk;
  end

  // bit is unknown while the macro is powered down and until its first
  // decision, then moves after each clk_cmp pulse
  bit pulsed = 1'b0;

  always @(posedge clk_cmp) pulsed = 1'b1;

  always @(negedge clk)
    if (pulsed) begin
      pulsed = 1'b0;
      #5 bit_in = (bit_in === 1'b1) ? 1'b0 : 1'b1;
    end

  always @(pd) if (pd !== 1'b0) bit_in = 1'bx;

  task automatic sample();
    logic [4:0] outputs;
    outputs = {pd, rst_int, clk_cmp, chop, valid};
    samples++;
    for (int i = 0; i < 5; i++)
      if ($isunknown(outputs[i])) begin
        unknown++;
        $display("unknown output at %0t: pd rst_int clk_cmp chop valid = %b", $realtime, outputs);
      end
  endtask

  // sample in mid-phase and after every output change
  always begin
    #(HALF / 2);
    if (watching) sample();
    #(HALF / 2);
  end

  always @(pd or rst_int or clk_cmp or chop or valid)
    if (watching) #0.01 sample();

  initial begin
    // reset needs one whole clock period to reach every flop, because rst_n
    // is low from time 0 and gives no falling edge
    #(2 * HALF + 1.0);
    watching = 1'b1;

    repeat (4) @(posedge clk);
    #7 rst_n = 1'b1;
    repeat (40) @(posedge clk);
    #3 en = 1'b0;
    repeat (3) @(posedge clk);
    #90 en = 1'b1;
    repeat (30) @(posedge clk);

    // clock and en stopped together, then rst_n pulsed without a clock
    running = 1'b0;
    en = 1'b0;
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    #1000 running = 1'b1;
    en = 1'b1;
    repeat (30) @(posedge clk);

    $display("unknown_outputs = %0d", unknown);
    if (samples < 100) begin
      $display("too few samples: %0d", samples);
      $fatal(1);
    end
    $finish;
  end

endmodule
