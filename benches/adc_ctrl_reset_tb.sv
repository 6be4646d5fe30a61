`timescale 1ns / 1ps

module adc_ctrl_reset_tb;

  localparam time HALF = 50;
  localparam time CHECK_DELAY = 25;

  logic CLK = 1'bx;
  logic RST_N = 1'bx;
  logic START = 1'bx;
  logic HI_A = 1'bx;
  logic LO_A = 1'bx;
  logic HI_B = 1'bx;
  logic LO_B = 1'bx;
  logic BIAS_EN, AMP_EN, CLK_EN, SAMPLE_IN, DONE;
  logic [9:0] DOUT;

  adc_ctrl controller (
      .CLK      (CLK),
      .RST_N    (RST_N),
      .START    (START),
      .HI_A     (HI_A),
      .LO_A     (LO_A),
      .HI_B     (HI_B),
      .LO_B     (LO_B),
      .BIAS_EN  (BIAS_EN),
      .AMP_EN   (AMP_EN),
      .CLK_EN   (CLK_EN),
      .SAMPLE_IN(SAMPLE_IN),
      .DONE     (DONE),
      .DOUT     (DOUT)
  );

  int unknown = 0;
  int checks = 0;

  task automatic check_outputs(input string moment);
    logic [14:0] outputs;
    int count;

    outputs = {BIAS_EN, AMP_EN, CLK_EN, SAMPLE_IN, DONE, DOUT};
    count = 0;
    for (int index = 0; index < 15; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        count++;
    if (count > 0)
      $display("at %0d ns, %s: BIAS_EN AMP_EN CLK_EN SAMPLE_IN DONE DOUT %b", $time, moment, outputs);
    unknown += count;
    checks++;
  endtask

  // 25 ns into each phase
  task automatic check_cycles(input int count, input string moment);
    repeat (count) begin
      @(posedge CLK);
      #CHECK_DELAY;
      check_outputs(moment);
      @(negedge CLK);
      #CHECK_DELAY;
      check_outputs(moment);
    end
  endtask

  task automatic set_inputs_unknown();
    START = 1'bx;
    HI_A = 1'bx;
    LO_A = 1'bx;
    HI_B = 1'bx;
    LO_B = 1'bx;
  endtask

  // RST_N rises and START falls 10 ns after a falling edge
  task automatic release_reset();
    @(negedge CLK);
    #10;
    START = 1'b0;
    RST_N = 1'b1;
  endtask

  // a conversion with every digit 0, reset 35 ns into phase 2 of the given cycle with its inputs unknown
  task automatic reset_in_conversion(input int cycle);
    @(negedge CLK);
    #10;
    {HI_A, LO_A, HI_B, LO_B} = 4'b0;
    START = 1'b1;
    @(posedge CLK);
    repeat (cycle) @(posedge CLK);
    #(HALF + 35);
    set_inputs_unknown();
    RST_N = 1'b0;
    #1;
    check_outputs($sformatf("1 ns after reset in cycle %0d", cycle));
    check_cycles(4, $sformatf("reset in cycle %0d held", cycle));
    release_reset();
    check_cycles(4, $sformatf("after reset in cycle %0d", cycle));
  endtask

  initial begin
    // reset with the clock and every input unknown
    #10 RST_N = 1'b0;
    #1 check_outputs("1 ns after reset, no clock");
    #20 check_outputs("reset, no clock");

    // clock running, reset held, inputs unknown
    #19 CLK = 1'b0;
    fork
      forever #HALF CLK = ~CLK;
    join_none
    check_cycles(4, "reset held");

    // idle after reset, digits unknown
    release_reset();
    check_cycles(4, "idle after reset");

    reset_in_conversion(7);
    reset_in_conversion(10);

    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
