`timescale 1ns / 1ps

module adc_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       HI_A,
    input  logic       LO_A,
    input  logic       HI_B,
    input  logic       LO_B,
    output logic       BIAS_EN,
    output logic       AMP_EN,
    output logic       CLK_EN,
    output logic       SAMPLE_IN,
    output logic       DONE,
    output logic [9:0] DOUT
);

  localparam int LAST_CYCLE = 19;
  localparam int FIRST_HOLD = 5;
  localparam int DONE_CYCLE = 10;

  logic        busy;
  logic [4:0]  cycle;
  logic        pending;
  logic        start_previous;
  logic        bias_rise;
  logic        bias_fall;
  logic signed [11:0] sum_a;
  logic signed [11:0] sum_b;

  // next state
  logic        busy_next;
  logic [4:0]  cycle_next;

  always_comb begin
    busy_next  = busy;
    cycle_next = cycle;
    if (!busy) begin
      if (START) begin
        busy_next  = 1'b1;
        cycle_next = '0;
      end
    end else if (cycle == LAST_CYCLE) begin
      busy_next  = START || pending;
      cycle_next = '0;
    end else begin
      cycle_next = cycle + 5'd1;
    end
  end

  function automatic logic signed [11:0] digit(input logic hi, input logic lo);
    return hi ? 12'sd1 : lo ? -12'sd1 : 12'sd0;
  endfunction

  // the raw sum of all ten digits, D10 taken straight from the pair b latch
  logic signed [11:0] raw_sum;
  logic signed [12:0] code_sum;

  assign raw_sum  = sum_a + sum_b + digit(HI_B, LO_B);
  assign code_sum = 13'(raw_sum) + 13'sd1023;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      busy      <= 1'b0;
      cycle     <= '0;
      pending   <= 1'b0;
      start_previous <= 1'b0;
      bias_rise <= 1'b0;
      AMP_EN    <= 1'b0;
      CLK_EN    <= 1'b0;
      DONE      <= 1'b0;
      DOUT      <= '0;
      sum_b     <= '0;
    end else begin
      busy  <= busy_next;
      cycle <= cycle_next;

      // only a rising edge of START is kept for cycle 20, because a START still high from cycle 0 is
      // the request of this conversion, and a held START goes on by its level at cycle 19
      start_previous <= START;
      if (busy && cycle != LAST_CYCLE && START && !start_previous)
        pending <= 1'b1;
      else if (busy && cycle == LAST_CYCLE)
        pending <= 1'b0;

      bias_rise <= busy_next && cycle_next < DONE_CYCLE;
      CLK_EN    <= busy_next && cycle_next < DONE_CYCLE;
      AMP_EN    <= busy_next && cycle_next >= FIRST_HOLD && cycle_next < DONE_CYCLE;

      // pair b digits D2, D4 ... D10 at the rising edges that end cycles 5 to 9
      if (busy && cycle == 0)
        sum_b <= '0;
      else if (busy && cycle >= FIRST_HOLD && cycle < DONE_CYCLE - 1)
        sum_b <= sum_b + (digit(HI_B, LO_B) <<< (2 * (DONE_CYCLE - 1 - cycle)));

      DONE <= busy && cycle == DONE_CYCLE - 1;
      if (busy && cycle == DONE_CYCLE - 1) begin
        if (code_sum < 0)
          DOUT <= '0;
        else if (code_sum > 13'sd2047)
          DOUT <= 10'd1023;
        else
          DOUT <= code_sum[10:1];
      end
    end
  end

  // falling-edge half: pair a digits, the end of the input lead and the bias
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      SAMPLE_IN <= 1'b0;
      bias_fall <= 1'b0;
      sum_a     <= '0;
    end else begin
      SAMPLE_IN <= busy && cycle < FIRST_HOLD - 1;
      bias_fall <= busy && cycle < DONE_CYCLE;

      // pair a digits D1, D3 ... D9 at the falling edges of cycles 5 to 9
      if (busy && cycle == 0)
        sum_a <= '0;
      else if (busy && cycle >= FIRST_HOLD && cycle < DONE_CYCLE)
        sum_a <= sum_a + (digit(HI_A, LO_A) <<< (2 * (DONE_CYCLE - cycle) - 1));
    end
  end

  // the bias rises with cycle 0 and falls half a cycle into cycle 10, after D10 has been read
  assign BIAS_EN = bias_rise || bias_fall;

endmodule
