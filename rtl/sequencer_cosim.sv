// Sequencer wrapper for d_cosim
`timescale 1ns/1ps
module sequencer_cosim(input clk, rst_n, start, test_en, dec,
  output cal, rst, intg, dump, samp, chg, bottom, eq, park, shp, shn, jp, jn, dp, dn, alt, cmp, inj, atg, ped, valid,
  output code9, code8, code7, code6, code5, code4, code3, code2, code1, code0);
  wire [9:0] code;
  sequencer u(.clk, .rst_n, .start, .test_en, .dec, .cal, .rst, .intg, .dump, .samp, .chg, .bottom, .eq, .park, .shp, .shn,
    .jp, .jn, .dp, .dn, .alt, .cmp, .inj, .atg, .ped, .code, .valid);
  assign {code9, code8, code7, code6, code5, code4, code3, code2, code1, code0} = code;
endmodule
