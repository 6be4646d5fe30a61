`timescale 1ns / 1ps

// the analog core as the controller sees it: ideal residues in units of Vref, two comparators with offsets,
// and an output latch for each pair
module adc_core_model (
    input  logic CLK,
    input  logic BIAS_EN,
    input  logic AMP_EN,
    input  logic CLK_EN,
    input  logic SAMPLE_IN,
    output logic HI_A,
    output logic LO_A,
    output logic HI_B,
    output logic LO_B
);

  localparam time BIAS_SETTLE = 400;
  localparam time TRACK_MIN = 350;
  localparam time HOLD_CHECK = 25;

  // a pair's output latch opens 1 ns after the edge that starts its hold and shows the decision 4 ns after
  // it. it is unknown in between, so a read near the wrong edge cannot pass by chance
  localparam time LATCH_OPEN = 1;
  localparam time DECISION = 4;

  // next input and offsets, written by the testbench
  real vin = 0.0;
  real offset_high = 0.0;
  real offset_low = 0.0;

  // the conversion in progress, read by the scoreboard at finished
  event sampled;
  event finished;
  real sampled_vin;
  real threshold_high;
  real threshold_low;
  int raw_sum;
  logic residue_valid;

  real residue;
  int phase = 0;
  logic armed = 1'b0;
  logic tracking = 1'b0;
  logic tracked = 1'b0;
  time bias_since = 0;
  time track_since = 0;

  initial begin
    HI_A = 1'b0;
    LO_A = 1'b0;
    HI_B = 1'b0;
    LO_B = 1'b0;
  end

  task automatic present(input int digit, input logic known);
    logic high;
    logic low;

    high = known ? digit == 1 : 1'bx;
    low = known ? digit == -1 : 1'bx;
    if (phase % 2 == 1) begin
      HI_A <= #LATCH_OPEN 1'bx;
      LO_A <= #LATCH_OPEN 1'bx;
      HI_A <= #DECISION high;
      LO_A <= #DECISION low;
    end else begin
      HI_B <= #LATCH_OPEN 1'bx;
      LO_B <= #LATCH_OPEN 1'bx;
      HI_B <= #DECISION high;
      LO_B <= #DECISION low;
    end
  endtask

  // comparators at the end of a phase, and the residue of the hold that follows
  task automatic decide();
    int digit;

    digit = residue > threshold_high ? 1 : residue < threshold_low ? -1 : 0;
    raw_sum = raw_sum + digit * (1 << (10 - phase));
    residue = 2.0 * residue - digit;
    present(digit, residue_valid);
    if (phase == 10)
      ->finished;
  endtask

  always @(posedge BIAS_EN) begin
    bias_since = $time;
    armed = 1'b0;
  end

  // the digit latches are cleared while the bias is off
  always @(negedge BIAS_EN) begin
    phase = 0;
    armed = 1'b0;
    HI_A <= #LATCH_OPEN 1'b0;
    LO_A <= #LATCH_OPEN 1'b0;
    HI_B <= #LATCH_OPEN 1'b0;
    LO_B <= #LATCH_OPEN 1'b0;
  end

  always @(posedge SAMPLE_IN) begin
    track_since = $time;
    tracking = 1'b1;
    armed = 1'b0;
    phase = 0;
  end

  always @(negedge SAMPLE_IN) begin
    if (tracking) begin
      tracked = $time - track_since >= TRACK_MIN;
      armed = 1'b1;
    end
    tracking = 1'b0;
  end

  // pair a holds in phase 1 and pair b in phase 2; the clocks run only with CLK_EN
  always @(CLK) begin
    if (CLK_EN === 1'b1 && (CLK === 1'b0 || CLK === 1'b1)) begin
      if (CLK === 1'b1 && armed) begin
        armed = 1'b0;
        sampled_vin = vin;
        threshold_high = 0.25 + offset_high;
        threshold_low = -0.25 + offset_low;
        residue = vin;
        residue_valid = tracked && BIAS_EN === 1'b1 && $time - bias_since >= BIAS_SETTLE;
        raw_sum = 0;
        phase = 1;
        ->sampled;
        decide();
      end else if (phase >= 1 && phase < 10) begin
        phase = phase + 1;
        decide();
      end else if (phase == 10) begin
        phase = 0;
      end
    end
  end

  // a hold needs the bias, the clocks and the opamp, with the input switches open
  always @(CLK) begin
    #HOLD_CHECK;
    if (phase >= 1 && !(BIAS_EN === 1'b1 && CLK_EN === 1'b1 && AMP_EN === 1'b1 && SAMPLE_IN === 1'b0))
      residue_valid = 1'b0;
  end

endmodule


module adc_ctrl_tb;

  localparam time HALF = 50;
  localparam time CYCLE = 100;
  localparam time CONVERSION = 20 * CYCLE;
  localparam time MONITOR_DELAY = 25;
  localparam time HOST_DELAY = 10;
  localparam real MAX_OFFSET = 0.2;
  localparam time TIME_LIMIT = 50_000_000;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic START = 1'b0;
  logic HI_A, LO_A, HI_B, LO_B;
  logic BIAS_EN, AMP_EN, CLK_EN, SAMPLE_IN, DONE;
  logic [9:0] DOUT;

  always #HALF CLK = ~CLK;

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

  adc_core_model core (
      .CLK      (CLK),
      .BIAS_EN  (BIAS_EN),
      .AMP_EN   (AMP_EN),
      .CLK_EN   (CLK_EN),
      .SAMPLE_IN(SAMPLE_IN),
      .HI_A     (HI_A),
      .LO_A     (LO_A),
      .HI_B     (HI_B),
      .LO_B     (LO_B)
  );

  int failures = 0;
  int conversions = 0;
  int expected_conversions = 0;
  int seed = 20260;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30)
      $display("FAIL at %0d ns: %s", $time, message);
  endtask

  // inputs and offsets

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  int input_count = 0;
  real specials[8] = '{0.0, 1.0, -1.0, 0.5, -0.5, 1.0 / 512, -1.0 / 1024, 1023.0 / 1024};

  // most inputs lie within full scale, one in eight beyond it by up to a quarter of Vref, and every tenth
  // conversion has ideal thresholds
  always @(core.sampled) begin
    input_count++;
    if (input_count <= $size(specials))
      core.vin = specials[input_count - 1];
    else if (input_count % 8 == 0)
      core.vin = uniform(1.0, 1.25) * (input_count % 16 == 0 ? 1.0 : -1.0);
    else
      core.vin = uniform(-1.0, 1.0);

    if (input_count % 10 == 0) begin
      core.offset_high = 0.0;
      core.offset_low = 0.0;
    end else if (input_count % 10 == 5) begin
      core.offset_high = input_count % 20 == 5 ? MAX_OFFSET : -MAX_OFFSET;
      core.offset_low = input_count % 20 == 5 ? -MAX_OFFSET : MAX_OFFSET;
    end else begin
      core.offset_high = uniform(-MAX_OFFSET, MAX_OFFSET);
      core.offset_low = uniform(-MAX_OFFSET, MAX_OFFSET);
    end
  end

  // scoreboard

  int expected_raw[$];
  real expected_vin[$];
  logic expected_valid[$];
  logic expected_ideal[$];

  always @(core.finished) begin
    expected_raw.push_back(core.raw_sum);
    expected_vin.push_back(core.sampled_vin);
    expected_valid.push_back(core.residue_valid);
    expected_ideal.push_back(core.threshold_high == 0.25 && core.threshold_low == -0.25);
  end

  function automatic int code_of(input int raw);
    if (raw > 1023)
      raw = 1023;
    if (raw < -1023)
      raw = -1023;
    return (raw + 1023) >>> 1;
  endfunction

  // Within full scale every residue stays within plus and minus Vref for offsets inside the redundancy, so
  // the raw sum lies within one of 1024 vin/Vref and DOUT is the code of an integer in that interval. Beyond
  // full scale every digit is +1 or every digit -1. The digits the model gave fix the code exactly, and with
  // ideal thresholds the raw sum is 1024 vin/Vref rounded to the nearest integer.
  task automatic check_code();
    int raw;
    real vin;
    real scaled;
    int lowest;
    int highest;
    logic valid;
    logic ideal;

    conversions++;
    if (expected_raw.size() == 0) begin
      fail("DONE with no conversion finished in the core");
      return;
    end
    raw = expected_raw.pop_front();
    vin = expected_vin.pop_front();
    valid = expected_valid.pop_front();
    ideal = expected_ideal.pop_front();

    if (!valid) begin
      fail($sformatf("vin %f: the core converted without a settled bias, clocks, opamp or a full track", vin));
      return;
    end
    if (DOUT !== code_of(raw))
      fail($sformatf("vin %f: DOUT %0d, the digits give %0d", vin, DOUT, code_of(raw)));

    scaled = 1024.0 * vin;
    lowest = code_of($rtoi($ceil(scaled - 1.0)));
    highest = code_of($rtoi($floor(scaled + 1.0)));
    if (DOUT < lowest || DOUT > highest)
      fail($sformatf("vin %f: DOUT %0d outside %0d to %0d", vin, DOUT, lowest, highest));
    if (ideal && DOUT !== code_of($rtoi($floor(scaled + 0.5))))
      fail($sformatf("vin %f, ideal thresholds: DOUT %0d, expected %0d", vin, DOUT,
                     code_of($rtoi($floor(scaled + 0.5)))));
  endtask

  // monitor, in the middle of every phase

  // BIAS_EN CLK_EN AMP_EN SAMPLE_IN DONE, by half cycle from the rising edge that starts cycle 0
  function automatic logic [4:0] controls_at(input int half);
    return {half <= 20, half <= 19, half >= 10 && half <= 19, half >= 1 && half <= 8, half == 20 || half == 21};
  endfunction

  time starts[$];
  int done_count = 0;
  int half = -1;
  logic bias_before = 1'b0;
  logic done_before = 1'b0;
  logic [9:0] dout_before = '0;

  always @(CLK) begin
    logic [4:0] controls;
    logic [4:0] expected;

    #MONITOR_DELAY;
    controls = {BIAS_EN, CLK_EN, AMP_EN, SAMPLE_IN, DONE};
    if (RST_N !== 1'b1) begin
      if (controls !== 5'b0 || DOUT !== 10'd0)
        fail($sformatf("in reset, outputs %b and DOUT %b", controls, DOUT));
      half = -1;
      bias_before = 1'b0;
      done_before = 1'b0;
      dout_before = 10'd0;
    end else begin
      if ($isunknown(controls) || $isunknown(DOUT))
        fail($sformatf("unknown outputs %b, DOUT %b", controls, DOUT));

      if (BIAS_EN === 1'b1 && !bias_before) begin
        if (half >= 0 && half != 39)
          fail($sformatf("a conversion started %0d half cycles into the last one", half + 1));
        if (CLK !== 1'b1)
          fail("a conversion started on a falling edge");
        starts.push_back($time - MONITOR_DELAY);
        half = 0;
      end else if (half >= 0) begin
        half++;
        if (half >= 40)
          half = -1;
      end

      expected = half >= 0 ? controls_at(half) : 5'b0;
      if (controls !== expected)
        fail($sformatf("half cycle %0d: BIAS_EN CLK_EN AMP_EN SAMPLE_IN DONE %b, expected %b", half,
                       controls, expected));

      if (DONE === 1'b1 && !done_before) begin
        done_count++;
        check_code();
      end else if (DOUT !== dout_before) begin
        fail($sformatf("DOUT changed from %0d to %0d without DONE", dout_before, DOUT));
      end

      bias_before = BIAS_EN === 1'b1;
      done_before = DONE === 1'b1;
      dout_before = DOUT;
    end
  end

  // host

  // START changes 10 ns after a falling edge, so the next rising edge sees it
  task automatic host_edge();
    @(negedge CLK);
    #HOST_DELAY;
  endtask

  task automatic wait_until(input time moment);
    if (moment > $time)
      #(moment - $time);
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge CLK);
  endtask

  // every conversion since a given start, against a first start time and a fixed spacing
  task automatic check_starts(input string name, input int from, input int done_from, input int count,
                              input int dones, input time first, input time spacing);
    if (starts.size() - from != count)
      fail($sformatf("%s: %0d conversions, expected %0d", name, starts.size() - from, count));
    for (int index = 0; index < count && from + index < starts.size(); index++)
      if (starts[from + index] != first + index * spacing)
        fail($sformatf("%s: conversion %0d started at %0d ns, expected %0d ns", name, index, starts[from + index],
                       first + index * spacing));
    if (done_count - done_from != dones)
      fail($sformatf("%s: %0d DONE pulses, expected %0d", name, done_count - done_from, dones));
    expected_conversions += dones;
  endtask

  // START raised after the next host edge; the conversion it asks for starts at first
  task automatic raise_start(output int from, output int done_from, output time first);
    from = starts.size();
    done_from = done_count;
    host_edge();
    START = 1'b1;
    first = $time + HALF - HOST_DELAY;
  endtask

  // a pulse of some cycles from idle converts once
  task automatic idle_pulse(input int width);
    int from;
    int done_from;
    time first;

    raise_start(from, done_from, first);
    repeat (width) host_edge();
    START = 1'b0;
    wait_until(first + CONVERSION + 25 * CYCLE);
    check_starts($sformatf("pulse of %0d cycles", width), from, done_from, 1, 1, first, 0);
  endtask

  // a held START converts every 20 cycles until it falls in cycle drop_cycle of the last conversion
  task automatic held_run(input int count, input int drop_cycle);
    int from;
    int done_from;
    time first;

    raise_start(from, done_from, first);
    wait_until(first + (count - 1) * CONVERSION + drop_cycle * CYCLE + HALF + HOST_DELAY);
    START = 1'b0;
    wait_until(first + count * CONVERSION + 25 * CYCLE);
    check_starts($sformatf("held START dropped in cycle %0d", drop_cycle), from, done_from, count, count,
                 first, CONVERSION);
  endtask

  // a pulse that rises in cycle `cycle` of a conversion starts exactly one more at cycle 20
  task automatic pulse_during(input int cycle, input int width);
    int from;
    int done_from;
    time first;

    raise_start(from, done_from, first);
    host_edge();
    START = 1'b0;
    wait_until(first + cycle * CYCLE + HALF + HOST_DELAY);
    START = 1'b1;
    repeat (width) host_edge();
    START = 1'b0;
    wait_until(first + 2 * CONVERSION + 25 * CYCLE);
    check_starts($sformatf("pulse of %0d cycles in cycle %0d", width, cycle), from, done_from, 2, 2,
                 first, CONVERSION);
  endtask

  // a host that answers every DONE with a one-cycle pulse
  task automatic answered_run(input int count);
    int from;
    int done_from;
    time first;

    raise_start(from, done_from, first);
    host_edge();
    START = 1'b0;
    repeat (count - 1) begin
      @(posedge DONE);
      host_edge();
      START = 1'b1;
      host_edge();
      START = 1'b0;
    end
    wait_until(first + count * CONVERSION + 25 * CYCLE);
    check_starts("START answering DONE", from, done_from, count, count, first, CONVERSION);
  endtask

  // RST_N falls 35 ns into a phase of a conversion, optionally one with a request pending
  task automatic reset_during(input int cycle, input int phase, input logic with_request);
    int from;
    int done_from;
    time first;
    time moment;

    raise_start(from, done_from, first);
    host_edge();
    START = 1'b0;
    if (with_request) begin
      wait_until(first + 2 * CYCLE + HALF + HOST_DELAY);
      START = 1'b1;
      host_edge();
      START = 1'b0;
    end

    moment = first + cycle * CYCLE + (phase - 1) * HALF + 35;
    wait_until(moment);
    RST_N = 1'b0;
    #1;
    if ({BIAS_EN, AMP_EN, CLK_EN, SAMPLE_IN, DONE} !== 5'b0 || DOUT !== 10'd0)
      fail($sformatf("reset in cycle %0d: outputs %b and DOUT %b 1 ns later", cycle,
                     {BIAS_EN, AMP_EN, CLK_EN, SAMPLE_IN, DONE}, DOUT));

    // an unfinished conversion never reaches DONE
    expected_raw.delete();
    expected_vin.delete();
    expected_valid.delete();
    expected_ideal.delete();

    wait_cycles(2);
    host_edge();
    RST_N = 1'b1;
    wait_cycles(25);
    check_starts($sformatf("reset in cycle %0d phase %0d", cycle, phase), from, done_from, 1,
                 cycle >= 10 ? 1 : 0, first, 0);

    idle_pulse(1);
  endtask

  initial begin : watchdog
    #TIME_LIMIT;
    fail("time limit reached");
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

  int held_drops[6] = '{0, 1, 7, 10, 18, 19};
  int widths[3] = '{1, 2, 11};
  int reset_cycles[12] = '{0, 0, 3, 4, 5, 7, 9, 9, 10, 10, 15, 19};
  int reset_phases[12] = '{1, 2, 2, 2, 1, 2, 1, 2, 1, 2, 1, 2};
  int pulsed = 0;
  int resets = 0;

  initial begin : host
    #5 RST_N = 1'b0;
    wait_cycles(2);
    host_edge();
    RST_N = 1'b1;
    wait_cycles(3);

    foreach (widths[index])
      idle_pulse(widths[index]);

    foreach (held_drops[index])
      held_run(250, held_drops[index]);

    for (int cycle = 1; cycle <= 19; cycle++)
      foreach (widths[index])
        pulse_during(cycle, widths[index]);

    answered_run(300);

    // pulses of 1 to 20 cycles from idle after gaps of up to 30 cycles
    for (pulsed = 0; pulsed < 1500; pulsed++) begin
      wait_cycles($unsigned($random(seed)) % 31);
      idle_pulse(pulsed < 3 ? widths[pulsed] : 1 + $unsigned($random(seed)) % 20);
    end

    foreach (reset_cycles[index]) begin
      reset_during(reset_cycles[index], reset_phases[index], 1'b0);
      resets++;
    end
    reset_during(7, 2, 1'b1);
    resets++;

    if (expected_raw.size() != 0)
      fail($sformatf("%0d conversions finished in the core without DONE", expected_raw.size()));
    if (conversions != expected_conversions)
      fail($sformatf("%0d codes checked, the cases expect %0d", conversions, expected_conversions));

    $display("cases: idle pulses of 1, 2 and 11 cycles; %0d held runs of 250 dropped in cycles 0 to 19;",
             $size(held_drops));
    $display("cases: pulses of 1, 2 and 11 cycles in each of cycles 1 to 19; 300 answers to DONE;");
    $display("cases: %0d pulses of 1 to 20 cycles from idle; %0d resets in a conversion", pulsed, resets);
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
