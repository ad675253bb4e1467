// Normal-mode conversions with a seeded pseudo-random comparator, dumped for power analysis.
`timescale 1ns / 1ps
module kaistep_activity_tb;

  localparam real PERIOD = 62.5;
  localparam int CONVERSIONS = 300;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       tm = 1'b0;
  logic [9:0] force_code = 10'd0;
  logic       cmp = 1'b0;
  logic       track, topsw, hiz, chgen, cmpen, done, dec;
  logic [8:0] up, dn;
  logic [9:0] code;
  logic [31:0] lfsr = 32'hACE1_2024;  // fixed seed
  int          count = 0;

  kaistep_sar dut (
    .clk(clk), .pd(pd), .tm(tm), .force_code(force_code), .cmp(cmp),
    .track(track), .topsw(topsw), .hiz(hiz), .chgen(chgen), .cmpen(cmpen),
    .up(up), .dn(dn), .code(code), .done(done), .dec(dec)
  );

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR
  // A new decision 5 ns after each falling edge, as from the comparator's output latch.
  always @(negedge clk) begin
    lfsr <= {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    #5 cmp = lfsr[0];
  end

  // SEQUENCE
  // The dump starts at the first DONE after PD falls, so it holds whole conversions only.
  initial begin
    repeat (4) @(posedge clk);
    #10 pd = 1'b0;
    @(posedge done);
    @(posedge clk);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    while (count < CONVERSIONS) begin
      @(posedge clk);
      if ((^{track, topsw, hiz, chgen, cmpen, up, dn, code, done, dec}) === 1'bx)
        $fatal(1, "unknown output at %0t", $time);
      if (done) count++;
    end
    #1 $dumpflush;
    $display("conversions = %0d", count);
    $finish;
  end

endmodule
