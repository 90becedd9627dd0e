// Sequencer reset testbench
`timescale 1ns/1ps

module sequencer_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic test_en = 1'bx;
  logic dec = 1'bx;
  logic cal, rst, intg, dump, samp, chg, bottom, eq, park, shp, shn, jp, jn, dp, dn, alt;
  logic cmp, inj, atg, ped, valid;
  logic [9:0] code;

  always #2.5 clk = !clk;

  sequencer dut (
    .clk, .rst_n, .start, .test_en, .dec,
    .cal, .rst, .intg, .dump, .samp, .chg, .bottom, .eq, .park, .shp, .shn, .jp, .jn,
    .dp, .dn, .alt, .cmp, .inj, .atg, .ped, .code, .valid
  );

  int unknowns = 0;
  int samples = 0;
  int seed = 11;
  bit checking = 1'b0;

  // Count unknown output bits
  task automatic sample_outputs();
    logic [30:0] outputs;
    outputs = {cal, rst, intg, dump, samp, chg, bottom, eq, park, shp, shn, jp, jn, dp, dn, alt,
               cmp, inj, atg, ped, valid, code};
    samples++;
    for (int i = 0; i < 31; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
  endtask

  always @(posedge clk) if (checking) #1 sample_outputs();
  always @(negedge clk) if (checking) sample_outputs();

  // Draw 0, 1 or X
  function automatic logic random_level(input bit allow_unknown);
    int draw;
    draw = $dist_uniform(seed, 0, allow_unknown ? 2 : 1);
    return draw == 2 ? 1'bx : draw[0];
  endfunction

  task automatic drive_inputs(input int cycles, input bit allow_unknown);
    repeat (cycles) begin
      @(negedge clk);
      #0.5;
      start   = random_level(allow_unknown);
      test_en = random_level(allow_unknown);
      dec     = random_level(allow_unknown);
    end
  endtask

  task automatic assert_reset();
    #1.3 rst_n = 1'b0;
    #0.2 sample_outputs();
    @(posedge clk) checking = 1'b1;
  endtask

  initial begin
    // Power up with every input unknown
    $display("sequencer_reset_tb: power-up with unknown inputs");
    drive_inputs(4, 1'b1);

    // Assert reset with random inputs
    $display("sequencer_reset_tb: reset with random 0, 1 and X inputs");
    assert_reset();
    drive_inputs(40, 1'b1);

    // Release and run three frames
    $display("sequencer_reset_tb: release and run");
    @(negedge clk) rst_n = 1'b1;
    drive_inputs(650, 1'b0);

    // Reset again in the middle of a frame
    $display("sequencer_reset_tb: reset during a frame");
    assert_reset();
    drive_inputs(40, 1'b1);
    @(negedge clk) rst_n = 1'b1;
    drive_inputs(250, 1'b0);

    $display("sequencer_reset_tb: %0d output samples", samples);
    if (samples == 0) unknowns = 1;
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
