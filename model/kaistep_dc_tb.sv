// DC conversions of the SV converter model on inputs read from a file.
`timescale 1ns / 1ps
module kaistep_dc_tb;

  localparam real PERIOD = 62.5;         // 16 MHz
  localparam int  TIMEOUT_CYCLES = 40;   // longest wait for a DONE

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       tm = 1'b0;
  logic [9:0] force_code = 10'd0;
  real        vinp, vinn;
  logic [9:0] code;
  logic       done, dec;

  real inputs [$];
  real vd;
  string path;
  integer file, status, cycles;

  kaistep_adc_top converter (
    .CLK(clk), .PD(pd), .TM(tm), .FORCE(force_code), .VINP(vinp), .VINN(vinn),
    .CODE(code), .DONE(done), .DEC(dec)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic apply(input real differential);
    vinp = converter.analog.vcm + differential / 2.0;
    vinn = converter.analog.vcm - differential / 2.0;
  endtask

  // INPUT FILE
  initial begin
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "no input file (+inputs=PATH)");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "input file '%s' cannot be opened", path);
    while (!$feof(file)) begin
      status = $fscanf(file, "%f\n", vd);
      if (status == 1) inputs.push_back(vd);
      else if (!$feof(file)) $fatal(1, "%s: unreadable line after %0d inputs", path, inputs.size());
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "%s holds no input", path);
  end

  // CONVERSIONS
  // Each input is applied at the DONE edge of the conversion before, five cycles ahead of its
  // sampling instant.
  initial begin
    #1;
    apply(inputs[0]);
    repeat (3) @(negedge clk);
    pd = 1'b0;

    for (int i = 0; i < inputs.size(); i++) begin
      cycles = 0;
      do begin
        @(posedge clk);
        #1;
        cycles++;
        if (cycles > TIMEOUT_CYCLES) $fatal(1, "no DONE for conversion %0d", i);
      end while (done !== 1'b1);
      $display("code %b", code);
      if (i + 1 < inputs.size()) apply(inputs[i + 1]);
    end

    $display("conversions = %0d", inputs.size());
    $finish;
  end

endmodule
