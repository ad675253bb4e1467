// Reset test of the SAR controller: no output may be unknown once PD has been asserted.
`timescale 1ns / 1ps
module kaistep_reset_tb;

  localparam real PERIOD = 62.5;
  localparam int  OUTPUTS = 35;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       pd;
  logic       tm = 1'b0;
  logic [9:0] force_code = 10'b1010011001;
  logic       cmp = 1'b0;
  logic       track, topsw, hiz, chgen, cmpen, done, dec;
  logic [8:0] up, dn;
  logic [9:0] code;

  integer unknown_bits = 0;
  integer samples = 0;
  integer seed = 3;
  bit     watching = 1'b0;

  kaistep_sar controller (
    .clk(clk), .pd(pd), .tm(tm), .force_code(force_code), .cmp(cmp),
    .track(track), .topsw(topsw), .hiz(hiz), .chgen(chgen), .cmpen(cmpen),
    .up(up), .dn(dn), .code(code), .done(done), .dec(dec)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // COMPARATOR STAND-IN
  always @(negedge clk) cmp <= $dist_uniform(seed, 0, 1);

  // OUTPUT CHECK
  task automatic sample(input string window);
    logic [OUTPUTS-1:0] outputs;
    int count;
    outputs = {track, topsw, hiz, chgen, cmpen, up, dn, code, done, dec};
    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    samples++;
    if (count > 0) begin
      unknown_bits += count;
      $display("UNKNOWN %s: outputs %b at %0t ps", window, outputs, $time);
    end
  endtask

  string window = "reset";

  always @(clk) if (watching) begin
    #1;
    sample(window);
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // PD rises a quarter period into the cycle that follows the given number of edges after DONE.
  task automatic power_down_running(input int edges);
    window = $sformatf("pd_running_%0d", edges);
    @(posedge done);
    cycles(edges);
    #(PERIOD / 4);
    pd = 1'b1;
    #1;
    sample(window);
    cycles(3);
    @(negedge clk);
    pd = 1'b0;
    cycles(40);
  endtask

  // The clock stops low or high, PD rises and falls while it is stopped, then the clock restarts.
  task automatic power_down_stopped(input int edges, input bit level);
    window = $sformatf("pd_stopped_%0d_%0d", edges, level);
    @(posedge done);
    cycles(edges);
    if (level) @(posedge clk);
    else @(negedge clk);
    clock_on = 1'b0;
    #(PERIOD);
    sample(window);
    pd = 1'b1;
    #1;
    sample(window);
    repeat (4) begin
      #(PERIOD / 2);
      sample(window);
    end
    pd = 1'b0;
    repeat (4) begin
      #(PERIOD / 2);
      sample(window);
    end
    clock_on = 1'b1;
    cycles(40);
  endtask

  // The clock starts only after PD has been high for two periods, so the reset must not need it.
  initial begin
    pd = 1'b1;
    #1;
    watching = 1'b1;
    repeat (4) begin
      sample(window);
      #(PERIOD / 2);
    end
    clock_on = 1'b1;
    cycles(4);
    @(negedge clk);
    pd = 1'b0;
    cycles(40);

    for (int edges = 0; edges < 16; edges++) power_down_running(edges);

    tm = 1'b1;
    for (int edges = 0; edges < 16; edges += 5) power_down_running(edges);
    tm = 1'b0;

    for (int edges = 0; edges < 16; edges += 3) begin
      power_down_stopped(edges, 1'b0);
      power_down_stopped(edges, 1'b1);
    end

    $display("samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
