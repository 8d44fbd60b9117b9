`timescale 1ns / 1ps

module seq_case #(
    parameter int RELEASE = 24,
    parameter int CHOP_HALF = 1,
    parameter int SETTLE_CYCLES = 5,
    parameter int PRIME = 2,
    parameter int OVERLOAD_RUN = 64
) (
    output int failures,
    output bit done
);

  localparam realtime HALF = 195.3125;
  localparam realtime PERIOD = 2 * HALF;
  localparam realtime SETTLE = 20.0;
  localparam realtime BIT_DELAY = 5.0;

  // with an alternating stream the first change is seen at the third
  // decision, so valid cannot come earlier
  localparam int FIRST_VALID = (SETTLE_CYCLES > 2) ? SETTLE_CYCLES : 2;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic bit_in = 1'b0;
  logic pd, rst_int, clk_cmp, chop, valid;
  bit running = 1'b1;

  curwake_seq #(
      .RELEASE     (RELEASE),
      .CHOP_HALF   (CHOP_HALF),
      .SETTLE      (SETTLE_CYCLES),
      .PRIME       (PRIME),
      .OVERLOAD_RUN(OVERLOAD_RUN)
  ) dut (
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

  // clock on a fixed grid, held wherever it stands while stopped
  always begin
    #(HALF);
    if (running) clk = ~clk;
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t RELEASE=%0d CHOP_HALF=%0d OVERLOAD_RUN=%0d: %s", $realtime, RELEASE,
             CHOP_HALF, OVERLOAD_RUN, what);
  endtask

  // reference model of the wake-up table
  // since counts rising edges from pd falling or from an overload, the
  // comparator runs from PRIME cycles before release, and decisions counts
  // falling edges with the comparator clocked after release
  // valid rises with the decision after the settling ones, or after an
  // overload at the first later sample of bit that differs from the one
  // before it
  int synced, since, decisions, run;
  bit comparing, restart, last_sample, flagged, recovering;
  logic [4:0] model;

  function automatic bit powered_on();
    return en === 1'b1 && rst_n === 1'b1;
  endfunction

  task automatic model_clear();
    synced = 0;
    since = 0;
    decisions = 0;
    run = 0;
    comparing = 1'b0;
    restart = 1'b0;
    flagged = 1'b0;
    recovering = 1'b0;
  endtask

  function automatic logic [4:0] model_outputs();
    bit off, in_reset;
    off = !powered_on() || synced < 2;
    in_reset = off || since < RELEASE;
    return {off, in_reset, clk === 1'b1 && comparing,
            (decisions / CHOP_HALF) % 2 == 1, flagged};
  endfunction

  initial model_clear();

  always @(negedge en or negedge rst_n) model_clear();

  always @(posedge clk) begin
    if (!powered_on()) model_clear();
    else if (synced < 2) synced++;
    else if (restart) begin
      since = 0;
      restart = 1'b0;
    end else since++;
  end

  always @(negedge clk) begin
    bit tripped;
    tripped = 1'b0;
    if (powered_on() && comparing && since >= RELEASE) begin
      decisions++;
      if (!recovering && decisions > SETTLE_CYCLES) flagged = 1'b1;
      // the first falling edge after release is not sampled
      if (decisions > 1) begin
        if (run > 0 && bit_in === last_sample) run++;
        else begin
          if (run > 0 && decisions > SETTLE_CYCLES && recovering) begin
            flagged = 1'b1;
            recovering = 1'b0;
          end
          run = 1;
          last_sample = bit_in;
        end
        tripped = run == OVERLOAD_RUN;
      end
    end
    if (tripped) begin
      decisions = 0;
      run = 0;
      flagged = 1'b0;
      recovering = 1'b1;
      restart = 1'b1;
    end
    comparing = powered_on() && synced == 2 && since >= RELEASE - PRIME - 1 && !restart;
  end

  task automatic compare(input string where);
    logic [4:0] seen, want;
    seen = {pd, rst_int, clk_cmp, chop, valid};
    want = model_outputs();
    if (seen !== want)
      fail($sformatf("%s: pd rst_int clk_cmp chop valid = %b, model %b", where, seen, want));
  endtask

  // the flops are not cleared before the first clock edges, because rst_n
  // is low from time 0 and gives no falling edge
  bit checking = 1'b0;

  always @(posedge clk) #(SETTLE) if (checking) compare("clk high");
  always @(negedge clk) #(SETTLE) if (checking) compare("clk low");
  always @(en or rst_n) #1 if (checking) compare("after en or rst_n");

  task automatic expect_off(input string where);
    if ({pd, rst_int, clk_cmp, chop, valid} !== 5'b11000)
      fail($sformatf("%s: pd rst_int clk_cmp chop valid = %b, expected 11000", where,
                     {pd, rst_int, clk_cmp, chop, valid}));
  endtask

  // edge alignment
  // outside an asynchronous clear, pd and rst_int may only move at a rising
  // edge of clk, and chop and valid only at a falling edge
  realtime clk_rise_time = -1.0, clk_fall_time = -1.0, clear_time = -1.0;

  always @(posedge clk) clk_rise_time = $realtime;
  always @(negedge clk) clk_fall_time = $realtime;
  always @(negedge en or negedge rst_n) clear_time = $realtime;

  always @(posedge clk_cmp)
    if (clk_rise_time != $realtime) fail("clk_cmp rose away from a clk rising edge");

  always @(negedge clk_cmp)
    if (clk_fall_time != $realtime && clear_time != $realtime)
      fail("clk_cmp fell away from a clk falling edge or a clear");

  always @(pd or rst_int)
    if ($realtime > 0 && clk_rise_time != $realtime && clear_time != $realtime)
      fail("pd or rst_int moved away from a clk rising edge or a clear");

  always @(chop or valid)
    if ($realtime > 0 && clk_fall_time != $realtime && clear_time != $realtime)
      fail("chop or valid moved away from a clk falling edge or a clear");

  // retimed bit
  // bit moves shortly after each falling edge that ends a clk_cmp pulse, as
  // the retiming flip-flop and level shifter would move it; queued bits go
  // first, then the stream alternates or holds
  logic queue[$];
  bit holding = 1'b0;
  bit pulsed = 1'b0;
  int driven = 0;

  always @(posedge clk_cmp) pulsed = 1'b1;

  always @(negedge clk)
    if (pulsed) begin
      pulsed = 1'b0;
      #(BIT_DELAY);
      if (queue.size() > 0) bit_in = queue.pop_front();
      else if (!holding) bit_in = ~bit_in;
      driven++;
    end

  // overload events and their recovery times, from the outputs alone
  int overloads = 0;
  realtime trip_time = -1.0, reset_cycles = -1.0, recovery_cycles = -1.0;

  always @(posedge rst_int)
    if (pd === 1'b0) begin
      overloads++;
      trip_time = $realtime;
    end

  always @(negedge rst_int)
    if (trip_time >= 0 && pd === 1'b0) reset_cycles = ($realtime - trip_time) / PERIOD;

  always @(posedge valid)
    if (trip_time >= 0) begin
      recovery_cycles = ($realtime - trip_time) / PERIOD;
      trip_time = -1.0;
    end

  always @(negedge en or negedge rst_n) trip_time = -1.0;

  // queue runs of equal bits, the first fresh against the bit now driven
  task automatic push_run(input logic value, input int length);
    if (queue.size() == 0 && bit_in === value) queue.push_back(~value);
    repeat (length) queue.push_back(value);
  endtask

  // end the queued runs with one opposite bit, then wait until the sequencer
  // has sampled the last run bit and could have reacted
  task automatic finish_runs();
    int target;
    queue.push_back(~queue[$]);
    target = driven + queue.size();
    wait (driven >= target);
    @(posedge clk);
    #(SETTLE);
  endtask

  task automatic play_run(input logic value, input int length);
    wait (queue.size() == 0);
    @(posedge clk);
    push_run(value, length);
    finish_runs();
  endtask

  task automatic expect_overloads(input string where, input int want);
    if (overloads != want)
      fail($sformatf("%s: %0d overloads, expected %0d", where, overloads, want));
  endtask

  function automatic bit near(input realtime value, input realtime want);
    return value > want - 0.01 && value < want + 0.01;
  endfunction

  task automatic expect_recovery(input string where);
    wait (valid === 1'b1);
    @(posedge clk);
    if (!near(reset_cycles, RELEASE))
      fail($sformatf("%s: rst_int high for %0.2f cycles, expected %0d", where, reset_cycles, RELEASE));
    if (!near(recovery_cycles, RELEASE + FIRST_VALID + 0.5))
      fail($sformatf("%s: valid back %0.2f cycles after rst_int rose, expected %0.1f", where,
                     recovery_cycles, RELEASE + FIRST_VALID + 0.5));
    reset_cycles = -1.0;
    recovery_cycles = -1.0;
  endtask

  // wake-up from en, with the enable's edge at an offset from a rising edge
  task automatic wake(input realtime en_offset, input int cycles);
    @(posedge clk);
    #(en_offset) en = 1'b1;
    @(posedge clk);
    #(SETTLE) expect_off("first synchroniser edge");
    repeat (cycles) @(posedge clk);
    #(SETTLE);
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

  task automatic wake_to_valid(input realtime en_offset);
    wake(en_offset, RELEASE + FIRST_VALID + 3);
    if (valid !== 1'b1) fail("valid not raised after wake-up");
  endtask

  initial begin
    int seen;

    failures = 0;
    done = 1'b0;

    $timeformat(-9, 1, " ns", 12);

    // power-on reset, en low and high
    #(2 * HALF + SETTLE) expect_off("power-on reset");
    checking = 1'b1;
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
    wake(100.0, RELEASE + 6 + FIRST_VALID);
    stop_and_disable(1'b1);
    idle(3, "clock restarted high");
    wake(250.0, RELEASE + 6 + FIRST_VALID);
    stop_and_disable(1'b0);
    idle(3, "clock restarted low");
    wake(10.0, RELEASE + 6 + FIRST_VALID);

    // power-on reset during conversion
    @(posedge clk);
    #50 rst_n = 1'b0;
    #1 expect_off("rst_n fell during conversion");
    idle(3, "rst_n low with en high");
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #(SETTLE) expect_off("first synchroniser edge after rst_n");
    repeat (RELEASE + 3 + FIRST_VALID) @(posedge clk);
    #(SETTLE);
    if (valid !== 1'b1) fail("valid not raised after rst_n");

    // runs one short of overload, of either polarity, each broken by the
    // first bit of the next, which must start the count again
    seen = overloads;
    wait (queue.size() == 0);
    @(posedge clk);
    push_run(1'b1, OVERLOAD_RUN - 1);
    push_run(1'b0, OVERLOAD_RUN - 1);
    push_run(1'b1, OVERLOAD_RUN - 1);
    push_run(1'b0, OVERLOAD_RUN - 1);
    finish_runs();
    expect_overloads("runs one short", seen);
    if (valid !== 1'b1) fail("valid fell without an overload");

    // overload of either polarity, and recovery
    play_run(1'b1, OVERLOAD_RUN);
    expect_overloads("run of ones", seen + 1);
    expect_recovery("ones");
    play_run(1'b0, OVERLOAD_RUN);
    expect_overloads("run of zeros", seen + 2);
    expect_recovery("zeros");

    // an overload that lasts trips again every RELEASE + 1 + OVERLOAD_RUN
    // cycles; the hold ends half-way to a third trip
    seen = overloads;
    wait (queue.size() == 0);
    holding = 1'b1;
    repeat (OVERLOAD_RUN + 1 + 3 * (RELEASE + 1 + OVERLOAD_RUN) / 2) @(posedge clk);
    #(SETTLE);
    expect_overloads("held bit", seen + 2);
    holding = 1'b0;

    // valid waits for the stream to move once the hold ends, which the
    // reference model checks edge by edge
    wait (valid === 1'b1);
    reset_cycles = -1.0;
    recovery_cycles = -1.0;

    // a bit held from before release counts from the second falling edge
    // after release
    seen = overloads;
    @(negedge clk);
    #10 en = 1'b0;
    idle(2, "before the stale-bit case");
    holding = 1'b1;
    @(posedge clk);
    #30 en = 1'b1;
    @(negedge rst_int);
    repeat (OVERLOAD_RUN) @(posedge clk);
    #(SETTLE) expect_overloads("held from release, one short", seen);
    @(posedge clk);
    #(SETTLE) expect_overloads("held from release", seen + 1);
    holding = 1'b0;
    expect_recovery("held from release");

    // en and rst_n falling while an overload holds the integrators
    play_run(1'b1, OVERLOAD_RUN);
    repeat (RELEASE / 2) @(posedge clk);
    #7 en = 1'b0;
    #1 expect_off("en fell during an overload");
    idle(3, "after disable in overload");
    wake_to_valid(80.0);
    play_run(1'b0, OVERLOAD_RUN);
    repeat (2) @(posedge clk);
    #9 rst_n = 1'b0;
    #1 expect_off("rst_n fell during an overload");
    idle(2, "rst_n low in overload");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (RELEASE + FIRST_VALID + 4) @(posedge clk);
    #(SETTLE);
    if (valid !== 1'b1) fail("valid not raised after rst_n in overload");

    done = 1'b1;
  end

endmodule

module seq_tb;
  int failures_default, failures_short;
  bit done_default, done_short;

  seq_case #(.RELEASE(24), .CHOP_HALF(1)) default_case (failures_default, done_default);
  seq_case #(.RELEASE(3), .CHOP_HALF(4), .SETTLE_CYCLES(0), .OVERLOAD_RUN(5)) short_case (
      failures_short,
      done_short
  );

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
