`timescale 1ns / 1ps

module curwake_seq #(
    parameter int RELEASE = 24,
    parameter int CHOP_HALF = 1,
    parameter int SETTLE = 5,
    parameter int PRIME = 2,
    parameter int OVERLOAD_RUN = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic bit_in,
    output logic pd,
    output logic rst_int,
    output logic clk_cmp,
    output logic chop,
    output logic valid
);

  localparam int COUNT_WIDTH = $clog2(RELEASE + 1);
  localparam int CHOP_WIDTH = (CHOP_HALF > 1) ? $clog2(CHOP_HALF) : 1;
  localparam int SETTLE_WIDTH = $clog2(SETTLE + 2);
  localparam int RUN_WIDTH = $clog2(OVERLOAD_RUN);

  // en low clears every flop at once, with or without a clock
  logic active_n;
  assign active_n = rst_n & en;

  // enable synchroniser, power-up only
  logic enable_meta, powered;

  always_ff @(posedge clk or negedge active_n) begin
    if (!active_n) begin
      enable_meta <= 1'b0;
      powered     <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      powered     <= enable_meta;
    end
  end

  // release count, restarted by an overload
  logic [COUNT_WIDTH-1:0] count;
  logic released;
  logic tripped;

  always_ff @(posedge clk or negedge active_n) begin
    if (!active_n) begin
      count    <= '0;
      released <= 1'b0;
    end else if (tripped) begin
      count    <= '0;
      released <= 1'b0;
    end else if (powered && !released) begin
      count <= count + 1'b1;
      if (count == COUNT_WIDTH'(RELEASE - 1)) released <= 1'b1;
    end
  end

  // overload detection
  // bit is sampled at the falling edge, before the retiming flip-flop's new
  // decision reaches it; the first sample after release is skipped because
  // it holds a priming decision
  logic gate;
  logic priming;
  logic converting;
  logic primed;
  logic last_bit;
  logic [RUN_WIDTH-1:0] run;
  logic overload;
  logic moved;

  assign overload = converting && primed && run == RUN_WIDTH'(OVERLOAD_RUN - 1) && bit_in == last_bit;
  assign moved = converting && primed && run != '0 && bit_in != last_bit;

  always_ff @(negedge clk or negedge active_n) begin
    if (!active_n) begin
      primed   <= 1'b0;
      last_bit <= 1'b0;
      run      <= '0;
      tripped  <= 1'b0;
    end else begin
      tripped <= overload;
      if (!converting || overload) begin
        primed <= 1'b0;
        run    <= '0;
      end else if (!primed) begin
        primed <= 1'b1;
      end else if (run == '0 || bit_in != last_bit) begin
        last_bit <= bit_in;
        run      <= RUN_WIDTH'(1);
      end else begin
        run <= run + 1'b1;
      end
    end
  end

  // comparator clock gate
  // the gate enable is taken on the falling edge, so it changes only while
  // clk is low and clk_cmp never carries a runt pulse
  // the comparator runs for the last PRIME cycles of every reset, so the
  // retiming flip-flop holds fresh decisions at release and no state from
  // power-up or from an overload reaches the dacs after it
  assign priming = powered && !released && count >= COUNT_WIDTH'(RELEASE - PRIME - 1);

  always_ff @(negedge clk or negedge active_n) begin
    if (!active_n) gate <= 1'b0;
    else gate <= (released || priming) && !overload;
  end

  assign clk_cmp = clk & gate;
  assign converting = gate && released;

  // chopper and valid, on the falling edges of clk_cmp after release
  // valid rises SETTLE decisions after release, because the first dac edges
  // kick the bias lines by a few percent for about a microsecond; after an
  // overload it then also waits until bit changes, which the first decisions
  // after the release do, so a lasting overload gives valid windows between
  // trips; after power-up it does not wait for a change of bit
  logic [CHOP_WIDTH-1:0] chop_count;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic recovering;

  always_ff @(negedge clk or negedge active_n) begin
    if (!active_n) begin
      chop_count   <= '0;
      chop         <= 1'b0;
      settle_count <= '0;
      valid        <= 1'b0;
      recovering   <= 1'b0;
    end else if (!converting || overload) begin
      chop_count   <= '0;
      chop         <= 1'b0;
      settle_count <= '0;
      valid        <= 1'b0;
      if (overload) recovering <= 1'b1;
    end else begin
      if (settle_count == SETTLE_WIDTH'(SETTLE)) begin
        if (!recovering || moved) begin
          valid      <= 1'b1;
          recovering <= 1'b0;
        end
      end else begin
        settle_count <= settle_count + 1'b1;
      end
      if (chop_count == CHOP_WIDTH'(CHOP_HALF - 1)) begin
        chop_count <= '0;
        chop       <= ~chop;
      end else begin
        chop_count <= chop_count + 1'b1;
      end
    end
  end

  assign pd = ~powered;
  assign rst_int = ~released;

endmodule
