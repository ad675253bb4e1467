// Self-checking testbench of the controller around the real-number converter model.
`timescale 1ns / 1ps
module kaistep_logic_tb;

  localparam real PERIOD = 62.5;         // 16 MHz
  localparam real LSB = 2.0 / 1024;
  localparam real SIGMAS = 4.0;          // noise band around a threshold where ±1 is allowed
  localparam int  RANDOM_CONVERSIONS = 300;
  localparam int  TEST_CONVERSIONS = 40;
  localparam int  PD_HOLD_CYCLES = 3;

  localparam int NONE = 0;
  localparam int TOGGLE_TM = 1;
  localparam int ASSERT_PD = 2;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       tm = 1'b0;
  logic [9:0] force_code = 10'd0;
  real        vinp = 0.8;
  real        vinn = 0.8;
  logic [9:0] code;
  logic       done, dec;

  integer failures = 0;
  integer checks = 0;
  integer noise_misses = 0;
  real    expected_misses = 0.0;         // sum of each conversion's chance of a noise miss
  integer seed = 7;
  integer cycle = 0;                     // the bench's own count, set to 15 by every DONE
  integer last_comparisons = 0;
  logic   decision [16];                 // the model's decision in each cycle
  bit     decided [16];

  kaistep_adc_top converter (
    .CLK(clk), .PD(pd), .TM(tm), .FORCE(force_code), .VINP(vinp), .VINN(vinn),
    .CODE(code), .DONE(done), .DEC(dec)
  );

  always #(PERIOD / 2) clk = ~clk;

  // MODEL DECISIONS
  always @(negedge clk) begin
    #1;
    if (converter.analog.comparisons != last_comparisons) begin
      last_comparisons = converter.analog.comparisons;
      decision[cycle] = converter.analog.decision;
      decided[cycle] = 1'b1;
    end
  end

  // CHECKS
  task automatic fail(input string check, input string detail);
    failures++;
    $display("FAIL %s: %s (at %0t ps)", check, detail, $time);
  endtask

  function automatic real offset_v();
    return converter.analog.offset_v;
  endfunction

  function automatic real noise_v();
    return converter.analog.noise_v;
  endfunction

  function automatic int ideal_code(input real vd);
    real steps;
    steps = $floor((vd - offset_v()) / LSB) + 512;
    if (steps < 0) return 0;
    if (steps > 1023) return 1023;
    return int'(steps);
  endfunction

  // A threshold within SIGMAS noise sigmas of the input allows a code one off.
  function automatic bit near_threshold(input real vd);
    real position, nearest;
    position = (vd - offset_v()) / LSB;
    nearest = $floor(position + 0.5);
    if (nearest < -511 || nearest > 511) return 0;
    return ((position - nearest) * LSB) ** 2 < (SIGMAS * noise_v()) ** 2;
  endfunction

  // Tail of the unit Gaussian (Abramowitz and Stegun 7.1.26, error under 1.5e-7)
  function automatic real gaussian_tail(input real x);
    real t, erfc;
    t = 1.0 / (1.0 + 0.3275911 * x / $sqrt(2.0));
    erfc = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027
           + t * 1.061405429)))) * $exp(-x * x / 2.0);
    return erfc / 2.0;
  endfunction

  // Chance that noise moves the code of this input to a neighbour
  function automatic real miss_chance(input real vd);
    real position, below, chance;
    position = (vd - offset_v()) / LSB;
    below = $floor(position);
    chance = 0.0;
    if (noise_v() <= 0.0) return 0.0;
    if (below >= -511 && below <= 511)
      chance += gaussian_tail((position - below) * LSB / noise_v());
    if (below + 1 >= -511 && below + 1 <= 511)
      chance += gaussian_tail((below + 1 - position) * LSB / noise_v());
    return chance;
  endfunction

  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  task automatic check_code(input string check, input real vd);
    int expected;
    checks++;
    expected = ideal_code(vd);
    expected_misses += miss_chance(vd);
    if ((^code) === 1'bx)
      fail(check, $sformatf("CODE %b is unknown for Vd = %.6f V", code, vd));
    else if (code == expected)
      ;
    else if (near_threshold(vd) && distance(code, expected) == 1)
      noise_misses++;
    else
      fail(check, $sformatf("CODE %0d for Vd = %.6f V, expected %0d", code, vd, expected));
  endtask

  // Test mode decides on the same charge ten times: d = 1 if Vd lies above the threshold of F.
  task automatic check_forced_decisions(input string check, input real vd, input logic [9:0] forced);
    real threshold, margin;
    logic expected;
    threshold = (2.0 * forced[9:1] - 511.0) * LSB + offset_v();
    margin = vd - threshold;
    expected = margin > 0.0;
    for (int c = 5; c <= 14; c++) begin
      checks++;
      if (!decided[c])
        fail(check, $sformatf("no comparison in cycle %0d", c));
      else if (decision[c] !== expected && margin ** 2 >= (SIGMAS * noise_v()) ** 2)
        fail(check, $sformatf("decision %b in cycle %0d for Vd = %.6f V and FORCE[9:1] = %0d, expected %b",
                              decision[c], c, vd, forced[9:1], expected));
    end
  endtask

  task automatic check_comparison_cycles(input string check);
    int count;
    count = 0;
    foreach (decided[c]) if (decided[c]) count++;
    checks++;
    if (count != 10) fail(check, $sformatf("%0d comparisons in the conversion, expected 10", count));
    for (int c = 0; c < 16; c++) begin
      if (decided[c] && (c < 5 || c > 14))
        fail(check, $sformatf("comparison in cycle %0d, outside cycles 5 to 14", c));
    end
  endtask

  task automatic check_power_down_state(input string check);
    logic [38:0] lines;
    lines = {converter.track, converter.topsw, converter.hiz, converter.chgen, converter.cmpen,
             converter.up, converter.dn, code, done, dec};
    checks++;
    if (lines !== 39'd0) fail(check, $sformatf("controller outputs %b in power-down", lines));
  endtask

  // SEQUENCING
  task automatic step();
    @(posedge clk);
    #1;
    cycle = done === 1'b1 ? 15 : (cycle + 1) % 16;
  endtask

  task automatic apply(input real vd, input bit test, input logic [9:0] forced);
    vinp = converter.analog.vcm + vd / 2.0;
    vinn = converter.analog.vcm - vd / 2.0;
    tm = test;
    force_code = forced;
  endtask

  task automatic clear_decisions();
    foreach (decided[c]) decided[c] = 1'b0;
  endtask

  // PD is released through two flops and tracking then starts in cycle 15, so the first DONE
  // closes the whole conversion that follows, 19 edges after PD falls.
  task automatic wake(input string check);
    int edges;
    edges = 0;
    do begin
      step();
      edges++;
      if (edges > 40) $fatal(1, "%s: no DONE within 40 cycles of PD falling", check);
    end while (done !== 1'b1);
    checks++;
    if (edges != 19) fail(check, $sformatf("first DONE %0d edges after PD falls, expected 19", edges));
  endtask

  // One conversion from a DONE edge to the next. The inputs change a quarter period into cycle 15
  // so that no change meets a clock edge. An action (TM toggled or PD asserted) takes place a
  // quarter period into cycle action_cycle.
  task automatic convert(input string check, input real vd, input bit test, input logic [9:0] forced,
                         input int action = NONE, input int action_cycle = 0);
    #(PERIOD / 4);
    apply(vd, test, forced);
    clear_decisions();

    for (int c = 0; c <= 15; c++) begin
      step();
      if (c < 15 && done === 1'b1) fail(check, $sformatf("DONE in cycle %0d", c));
      if (c == 15 && done !== 1'b1) begin
        fail(check, "no DONE in cycle 15");
        $fatal(1, "%s: conversion out of step", check);
      end
      checks++;
      if (test && c >= 6 && decided[c - 1] && dec !== decision[c - 1])
        fail(check, $sformatf("DEC %b in cycle %0d, the model decided %b in cycle %0d",
                              dec, c, decision[c - 1], c - 1));
      if (!test && dec !== 1'b0) fail(check, $sformatf("DEC %b in cycle %0d of a normal conversion", dec, c));

      if (action != NONE && c == action_cycle) begin
        #(PERIOD / 4 - 1);
        if (action == TOGGLE_TM) tm = !tm;
        if (action == ASSERT_PD) begin
          pd = 1'b1;
          #1;
          check_power_down_state(check);
          return;
        end
      end
    end

    check_comparison_cycles(check);
    if (test) begin
      checks++;
      if (code !== forced)
        fail(check, $sformatf("CODE %b in test mode, FORCE %b", code, forced));
      check_forced_decisions(check, vd, forced);
    end else begin
      check_code(check, vd);
    end
  endtask

  task automatic power_down_at(input int pd_cycle, input real vd_before, input real vd_first,
                               input real vd_second);
    string name;
    name = $sformatf("pd_in_cycle_%0d", pd_cycle);
    convert(name, vd_before, 1'b0, 10'd0, ASSERT_PD, pd_cycle);
    repeat (PD_HOLD_CYCLES) begin
      @(posedge clk);
      #1;
      check_power_down_state(name);
    end
    @(negedge clk);
    apply(vd_first, 1'b0, 10'd0);
    pd = 1'b0;
    clear_decisions();
    wake(name);
    check_code({name, "_first"}, vd_first);
    convert({name, "_second"}, vd_second, 1'b0, 10'd0);
  endtask

  // STIMULUS
  function automatic real random_input(input real limit);
    return limit * $dist_uniform(seed, -1000000, 1000000) / 1.0e6;
  endfunction

  function automatic logic [9:0] random_force();
    return $dist_uniform(seed, 0, 1023);
  endfunction

  // Mid-code inputs stay clear of every threshold, so any code off is a failure.
  function automatic real mid_code(input int target);
    return (target - 511.5) * LSB + offset_v();
  endfunction

  real thresholds [$];
  logic [9:0] forced;
  real vd;

  initial begin
    thresholds = '{-511, -510, -384, -256, -255, -128, -64, -1, 0, 1, 2, 64, 128, 255, 256, 384,
                   510, 511};

    // RESET AND FIRST CONVERSION
    repeat (3) @(negedge clk);
    pd = 1'b0;
    wake("start");

    // RANDOM INPUTS
    for (int i = 0; i < RANDOM_CONVERSIONS; i++) convert("random", random_input(1.0), 1'b0, 10'd0);

    // EDGE INPUTS
    convert("edge_bottom", -1.0 + 0.5 * LSB, 1'b0, 10'd0);
    convert("edge_bottom", -1.0 + 1.5 * LSB, 1'b0, 10'd0);
    convert("edge_top", 1.0 - 0.5 * LSB, 1'b0, 10'd0);
    convert("edge_top", 1.0 - 1.5 * LSB, 1'b0, 10'd0);
    foreach (thresholds[i]) begin
      convert("threshold", (thresholds[i] - 0.6) * LSB, 1'b0, 10'd0);
      convert("threshold", (thresholds[i] - 0.1) * LSB, 1'b0, 10'd0);
      convert("threshold", (thresholds[i] + 0.1) * LSB, 1'b0, 10'd0);
      convert("threshold", (thresholds[i] + 0.6) * LSB, 1'b0, 10'd0);
    end

    // OVER-RANGE INPUTS
    convert("over_range_low", -1.0, 1'b0, 10'd0);
    convert("over_range_low", -1.05, 1'b0, 10'd0);
    convert("over_range_low", -1.6, 1'b0, 10'd0);
    convert("over_range_high", 1.0, 1'b0, 10'd0);
    convert("over_range_high", 1.05, 1'b0, 10'd0);
    convert("over_range_high", 1.6, 1'b0, 10'd0);

    // TEST MODE
    // The fixed cases have Vd between zero and the forced threshold, so a decision taken before
    // the groups move is wrong.
    convert("test_mode", 0.5, 1'b1, 10'b1111111111);
    convert("test_mode", -0.5, 1'b1, 10'b0000000000);
    convert("test_mode", 0.2, 1'b1, 10'b1100000001);
    convert("test_mode", -0.2, 1'b1, 10'b0100000000);
    for (int i = 0; i < TEST_CONVERSIONS; i++)
      convert("test_mode", random_input(1.0), 1'b1, random_force());
    convert("after_test_mode", mid_code(700), 1'b0, 10'd0);

    // POWER-DOWN IN EVERY CYCLE
    for (int c = 0; c < 16; c++)
      power_down_at(c, mid_code(300 + c), mid_code(600 - c), mid_code(100 + 40 * c));

    // TEST MODE CHANGED IN EVERY CYCLE
    // TM is sampled at cycle 0, so the conversion in progress keeps its mode and the next one
    // takes the new mode.
    for (int c = 0; c < 15; c++) begin
      forced = random_force();
      vd = random_input(0.9);
      convert($sformatf("tm_rises_in_cycle_%0d", c), mid_code(200 + 30 * c), 1'b0, 10'd0, TOGGLE_TM, c);
      convert($sformatf("tm_rises_in_cycle_%0d_next", c), vd, 1'b1, forced);
      forced = random_force();
      convert($sformatf("tm_falls_in_cycle_%0d", c), random_input(0.9), 1'b1, forced, TOGGLE_TM, c);
      convert($sformatf("tm_falls_in_cycle_%0d_next", c), mid_code(800 - 30 * c), 1'b0, 10'd0);
    end
    convert("tm_rises_in_cycle_15_next", 0.3, 1'b1, 10'b1110000000);
    convert("tm_falls_in_cycle_15_next", mid_code(450), 1'b0, 10'd0);

    // With 0.25 mV of noise four sigmas exceed half an LSB, so the band above lets every input
    // off by one. The count of such misses is held to what the noise explains.
    checks++;
    if (noise_misses > expected_misses + 4.0 * $sqrt(expected_misses) + 3.0)
      fail("noise_miss_count", $sformatf("%0d codes one off, %.1f expected from the noise",
                                         noise_misses, expected_misses));

    $display("checks = %0d", checks);
    $display("noise_misses = %0d", noise_misses);
    $display("expected_noise_misses = %.1f", expected_misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
