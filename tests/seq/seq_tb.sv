`timescale 1ns / 1ps

module seq_case #(
    parameter int RELEASE = 24,
    parameter int CHOP_HALF = 1,
    parameter int SETTLE_CYCLES = 5
) (
    output int failures,
    output bit done
);

  localparam realtime HALF = 195.3125;
  localparam realtime SETTLE = 20.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic pd, rst_int, clk_cmp, chop, valid;
  bit running = 1'b1;

  curwake_seq #(
      .RELEASE  (RELEASE),
      .CHOP_HALF(CHOP_HALF),
      .SETTLE   (SETTLE_CYCLES)
  ) dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .pd     (pd),
      .rst_int(rst_int),
      .clk_cmp(clk_cmp),
      .chop   (chop),
      .valid  (valid)
  );

  // clock on a fixed grid, held wherever it stands while stopped
  always begin
    #(HALF);
    if (running) clk = ~clk;
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t RELEASE=%0d CHOP_HALF=%0d: %s", $realtime, RELEASE, CHOP_HALF, what);
  endtask

  task automatic expect_state(input string where, input logic [4:0] want);
    logic [4:0] seen;
    seen = {pd, rst_int, clk_cmp, chop, valid};
    if (seen !== want)
      fail($sformatf("%s: pd rst_int clk_cmp chop valid = %b, expected %b", where, seen, want));
  endtask

  task automatic expect_off(input string where);
    expect_state(where, 5'b11000);
  endtask

  // edge alignment
  // outside an asynchronous clear, pd and rst_int may only move at a rising
  // edge of clk, and chop and valid only at a falling edge
  realtime clk_rise_time = -1.0, clk_fall_time = -1.0, clear_time = -1.0;
  int cmp_rises = 0;

  always @(posedge clk) clk_rise_time = $realtime;
  always @(negedge clk) clk_fall_time = $realtime;
  always @(negedge en or negedge rst_n) clear_time = $realtime;

  always @(posedge clk_cmp) begin
    cmp_rises++;
    if (clk_rise_time != $realtime) fail("clk_cmp rose away from a clk rising edge");
  end

  always @(negedge clk_cmp)
    if (clk_fall_time != $realtime && clear_time != $realtime)
      fail("clk_cmp fell away from a clk falling edge or a clear");

  always @(pd or rst_int)
    if ($realtime > 0 && clk_rise_time != $realtime && clear_time != $realtime)
      fail("pd or rst_int moved away from a clk rising edge or a clear");

  always @(chop or valid)
    if ($realtime > 0 && clk_fall_time != $realtime && clear_time != $realtime)
      fail("chop or valid moved away from a clk falling edge or a clear");

  // wake-up from en, checked phase by phase against the step table
  task automatic wake(input realtime en_offset, input int cycles);
    logic [4:0] want;
    int n;

    @(posedge clk);
    #(en_offset) en = 1'b1;

    @(posedge clk);
    #(SETTLE) expect_off("first synchroniser edge");

    cmp_rises = 0;
    for (int k = 0; k < cycles; k++) begin
      @(posedge clk);
      #(SETTLE);
      n = k - RELEASE - 1;
      want = {1'b0, k < RELEASE, k > RELEASE, (n >= 0) && ((n / CHOP_HALF) % 2 == 1), k > RELEASE + 1 + SETTLE_CYCLES};
      expect_state($sformatf("cycle %0d, clk high", k), want);

      @(negedge clk);
      #(SETTLE);
      n = k - RELEASE;
      want = {1'b0, k < RELEASE, 1'b0, (n >= 0) && ((n / CHOP_HALF) % 2 == 1), k > RELEASE + SETTLE_CYCLES};
      expect_state($sformatf("cycle %0d, clk low", k), want);
    end

    if (cmp_rises != cycles - RELEASE - 1)
      fail($sformatf("%0d clk_cmp pulses, expected %0d", cmp_rises, cycles - RELEASE - 1));
  endtask

  task automatic idle(input int cycles, input string where);
    repeat (cycles) begin
      @(posedge clk);
      #(SETTLE) expect_off(where);
    end
  endtask

  // stop clk at the given level and drop en in the same step
  task automatic stop_and_disable(input logic level);
    wait (clk == level);
    #(HALF / 2);
    running = 1'b0;
    en = 1'b0;
    #1 expect_off($sformatf("en fell with clk stopped at %b", level));
    #(20 * HALF) expect_off("clock still stopped");
    running = 1'b1;
  endtask

  initial begin
    failures = 0;
    done = 1'b0;

    $timeformat(-9, 1, " ns", 12);

    // power-on reset, en low and high
    // the flops are not cleared before the first clock edges, because rst_n
    // is low from time 0 and gives no falling edge
    #(2 * HALF + SETTLE) expect_off("power-on reset");
    idle(4, "rst_n low, en low");
    en = 1'b1;
    idle(8, "rst_n low, en high");
    en = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    idle(4, "en low");

    // en rising in the low phase, then in the high phase
    wake(HALF + 40.0, RELEASE + 40);
    @(posedge clk);
    #1 en = 1'b0;
    #1 expect_off("en fell with clk high and clk_cmp running");
    idle(5, "after disable");
    wake(60.0, RELEASE + 12);

    // en falling in the low phase
    @(negedge clk);
    #10 en = 1'b0;
    #1 expect_off("en fell with clk low");
    idle(3, "after disable");

    // en dropped mid-way through power-up
    @(posedge clk);
    #30 en = 1'b1;
    repeat (RELEASE / 2 + 2) @(posedge clk);
    #5 en = 1'b0;
    #1 expect_off("en fell before release");
    idle(3, "after early disable");

    // clock stopped together with en, at either level, then woken again
    wake(100.0, RELEASE + 6 + SETTLE_CYCLES);
    stop_and_disable(1'b1);
    idle(3, "clock restarted high");
    wake(250.0, RELEASE + 6 + SETTLE_CYCLES);
    stop_and_disable(1'b0);
    idle(3, "clock restarted low");
    wake(10.0, RELEASE + 6 + SETTLE_CYCLES);

    // power-on reset during conversion
    @(posedge clk);
    #50 rst_n = 1'b0;
    #1 expect_off("rst_n fell during conversion");
    idle(3, "rst_n low with en high");
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #(SETTLE) expect_off("first synchroniser edge after rst_n");
    repeat (RELEASE + 3 + SETTLE_CYCLES) @(posedge clk);
    #(SETTLE) expect_state("valid after rst_n", {3'b001, chop, 1'b1});

    done = 1'b1;
  end

endmodule

module seq_tb;
  int failures_default, failures_short;
  bit done_default, done_short;

  seq_case #(.RELEASE(24), .CHOP_HALF(1)) default_case (failures_default, done_default);
  seq_case #(.RELEASE(3), .CHOP_HALF(4), .SETTLE_CYCLES(0)) short_case (failures_short, done_short);

  initial begin
    wait (done_default && done_short);
    $display("failures = %0d", failures_default + failures_short);
    $finish;
  end

  initial begin
    #20ms;
    $display("seq_tb did not finish");
    $fatal(1);
  end
endmodule
