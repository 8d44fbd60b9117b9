`timescale 1ns / 1ps

module curwake_seq #(
    parameter int RELEASE = 24,
    parameter int CHOP_HALF = 1,
    parameter int SETTLE = 5
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pd,
    output logic rst_int,
    output logic clk_cmp,
    output logic chop,
    output logic valid
);

  localparam int COUNT_WIDTH = $clog2(RELEASE + 1);
  localparam int CHOP_WIDTH = (CHOP_HALF > 1) ? $clog2(CHOP_HALF) : 1;
  localparam int SETTLE_WIDTH = $clog2(SETTLE + 2);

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

  // release count
  logic [COUNT_WIDTH-1:0] count;
  logic released;

  always_ff @(posedge clk or negedge active_n) begin
    if (!active_n) begin
      count    <= '0;
      released <= 1'b0;
    end else if (powered && !released) begin
      count <= count + 1'b1;
      if (count == COUNT_WIDTH'(RELEASE - 1)) released <= 1'b1;
    end
  end

  // comparator clock gate
  // the gate enable is taken on the falling edge, so it changes only while
  // clk is low and clk_cmp never carries a runt pulse
  logic gate;

  always_ff @(negedge clk or negedge active_n) begin
    if (!active_n) gate <= 1'b0;
    else gate <= released;
  end

  assign clk_cmp = clk & gate;

  // chopper and valid, on the falling edges of clk_cmp
  // valid waits SETTLE decisions after the first, because the first dac
  // edges kick the bias lines by a few percent for about a microsecond
  logic [CHOP_WIDTH-1:0] chop_count;
  logic [SETTLE_WIDTH-1:0] settle_count;

  always_ff @(negedge clk or negedge active_n) begin
    if (!active_n) begin
      chop_count   <= '0;
      chop         <= 1'b0;
      settle_count <= '0;
      valid        <= 1'b0;
    end else if (gate) begin
      if (settle_count == SETTLE_WIDTH'(SETTLE)) valid <= 1'b1;
      else settle_count <= settle_count + 1'b1;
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
