// The whole Kaistep converter in SystemVerilog: the controller and the real-number analog model.
`timescale 1ns / 1ps
module kaistep_adc_top #(
  parameter PARAMETER_FILE = "",
  parameter int    SEED = 1
) (
  input  logic       CLK,
  input  logic       PD,
  input  logic       TM,
  input  logic [9:0] FORCE,
  input  real        VINP,
  input  real        VINN,
  output logic [9:0] CODE,
  output logic       DONE,
  output logic       DEC
);

  logic       track, topsw, hiz, chgen, cmpen, cmp;
  logic [8:0] up, dn;

  kaistep_sar controller (
    .clk(CLK), .pd(PD), .tm(TM), .force_code(FORCE), .cmp(cmp),
    .track(track), .topsw(topsw), .hiz(hiz), .chgen(chgen), .cmpen(cmpen),
    .up(up), .dn(dn), .code(CODE), .done(DONE), .dec(DEC)
  );

  kaistep_adc #(.PARAMETER_FILE(PARAMETER_FILE), .SEED(SEED)) analog (
    .CLK(CLK), .TRACK(track), .TOPSW(topsw), .HIZ(hiz), .CHGEN(chgen), .CMPEN(cmpen),
    .UP(up), .DN(dn), .VINP(VINP), .VINN(VINN), .CMP(cmp)
  );

endmodule
