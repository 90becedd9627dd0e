// Sequencer testbench
`timescale 1ns/1ps

module sequencer_tb;

  localparam real LSB_FC     = 600.0 / 1024.0;
  localparam real PED_FC     = 20.0;
  localparam real INJ_FC     = 250.0;
  localparam int  START_DELAY = 2;
  localparam int  MAX_CYCLES = 200000;
  localparam int  MAX_PRINTS = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic test_en = 1'b0;
  logic dec;
  logic cal, rst, intg, dump, samp, chg, bottom, eq, park, shp, shn, jp, jn, dp, dn, alt;
  logic cmp, inj, atg, ped, valid;
  logic [9:0] code;

  always #2.5 clk = !clk;

  sequencer dut (
    .clk, .rst_n, .start, .test_en, .dec,
    .cal, .rst, .intg, .dump, .samp, .chg, .bottom, .eq, .park, .shp, .shn, .jp, .jn,
    .dp, .dn, .alt, .cmp, .inj, .atg, .ped, .code, .valid
  );

  converter_model model (
    .clk, .cal, .rst, .intg, .samp, .chg, .bottom, .eq, .park, .shp, .shn, .jp, .jn,
    .dp, .dn, .alt, .cmp, .inj, .ped, .dec
  );

  int failures = 0;
  int cycle = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_PRINTS) $display("FAIL cycle %0d: %s", cycle, message);
    else if (failures == MAX_PRINTS + 1) $display("FAIL further failures not printed");
  endtask


  // Frame plan, one entry per requested frame
  real plan_charge [$];
  real plan_offset [$];
  bit  plan_test [$];
  int  plan_id [$];
  int  next_id = 0;
  int  result_code [0:255];

  real frame_charge, frame_offset;
  bit  frame_test;
  int  frame_id = -1;

  function automatic int request_frame(input real charge, input real offset_mv, input bit test);
    plan_charge.push_back(charge);
    plan_offset.push_back(offset_mv);
    plan_test.push_back(test);
    plan_id.push_back(next_id);
    result_code[next_id] = -1;
    next_id++;
    return next_id - 1;
  endfunction

  // Predict frame starts from START
  int demands [$];
  int predicted_begins [$];
  int last_begin = -1000;
  int observed_begin = -1000;

  // Count clock edges and stop a runaway bench
  always @(posedge clk) begin
    cycle++;
    if (cycle > MAX_CYCLES) begin
      fail("bench did not finish within its cycle limit");
      $display("failures = %0d", failures);
      $finish;
    end

    if (!rst_n) begin
      demands.delete();
    end else begin
      if (start === 1'b1) demands.push_back(cycle + START_DELAY);
      if (demands.size() > 0 && demands[0] <= cycle && cycle >= last_begin + 200) begin
        last_begin = cycle;
        predicted_begins.push_back(cycle);
        while (demands.size() > 0 && demands[0] <= cycle) void'(demands.pop_front());
      end
    end
  end

  // Check every tick after the model has settled
  logic [19:0] now, previous;
  int tick;
  int discharges_p, discharges_n;

  localparam int CAL = 0, RST = 1, INTG = 2, DUMP = 3, SAMP = 4, CHG = 5, EQ = 6, PARK = 7,
                 SHP = 8, SHN = 9, JP = 10, JN = 11, DP = 12, DN = 13, ALT = 14, CMP = 15,
                 INJ = 16, ATG = 17, PED = 18, BOTTOM = 19;
  string names [0:19] = '{"cal", "rst", "intg", "dump", "samp", "chg", "eq", "park", "shp",
                          "shn", "jp", "jn", "dp", "dn", "alt", "cmp", "inj", "atg", "ped",
                          "bottom"};
  int conflicts [0:15][0:1] = '{'{CAL, RST}, '{CHG, EQ}, '{BOTTOM, EQ}, '{INTG, DUMP}, '{SHP, SHN},
                                '{PARK, SHP}, '{PARK, SHN}, '{SHP, JP}, '{SHN, JN},
                                '{SHP, DP}, '{SHN, DN}, '{DP, JP}, '{DN, JN},
                                '{SAMP, PARK}, '{CMP, PARK}, '{ATG, INTG}};

  function automatic bit is_strobe(input int t);
    return t == 115 || (t >= 116 && t < 156 && (t - 116) % 10 == 9)
                    || (t >= 156 && t < 196 && (t - 156) % 8 == 7);
  endfunction

  function automatic string mode_name(input bit test);
    return test ? "test" : "normal";
  endfunction

  task automatic expect_output(input int index, input bit expected);
    if (now[index] !== expected)
      fail($sformatf("%s is %b at tick %0d of a %s frame", names[index], now[index], tick,
                     mode_name(frame_test)));
  endtask

  logic [19:0] history [0:9];

  initial begin
    previous = 20'd0;
    for (int k = 0; k <= 9; k++) history[k] = 20'd0;
  end

  always @(posedge clk) begin
    #2;
    now = {bottom, ped, atg, inj, cmp, alt, dn, dp, jn, jp, shn, shp, park, eq, chg, samp, dump, intg, rst, cal};

    if (rst_n) begin
      // Start a frame at the rise of rst
      if (now[RST] && !previous[RST]) begin
        observed_begin = cycle - 9;

        // Check the boost refresh in the tick before tick 0
        if (history[9][CAL] || history[9][PARK] || history[9][SAMP])
          fail($sformatf("cal, park or samp high in the tick before the frame at cycle %0d",
                         observed_begin));
        if (!history[8][CAL] || !history[8][PARK] || !history[8][SAMP])
          fail($sformatf("cal, park or samp low at tick 0 of the frame at cycle %0d",
                         observed_begin));
        if (predicted_begins.size() == 0) begin
          fail($sformatf("frame began at cycle %0d without a request", observed_begin));
        end else begin
          if (predicted_begins[0] != observed_begin)
            fail($sformatf("frame began at cycle %0d, expected %0d", observed_begin,
                           predicted_begins[0]));
          void'(predicted_begins.pop_front());
        end
        if (plan_id.size() == 0) begin
          fail("frame began with nothing planned");
          frame_id = -1;
        end else begin
          frame_charge = plan_charge.pop_front();
          frame_offset = plan_offset.pop_front();
          frame_test   = plan_test.pop_front();
          frame_id     = plan_id.pop_front();
          model.burst_fc  = frame_charge;
          model.offset_mv = frame_offset;
        end
      end
      tick = cycle - observed_begin;

      // Check conflicting pairs
      for (int k = 0; k <= 15; k++) begin
        int a, b;
        a = conflicts[k][0];
        b = conflicts[k][1];
        // The hold tracks OUT with T parked in idle and CAL, and lets go as CAL ends
        if (a == SAMP && b == PARK && (now[CAL] || (previous[CAL] && !now[SAMP])))
          continue;
        if (now[a] && now[b])
          fail($sformatf("%s and %s both high at tick %0d", names[a], names[b], tick));
        else if ((previous[a] && now[b]) || (previous[b] && now[a]))
          fail($sformatf("no idle tick between %s and %s at tick %0d", names[a], names[b], tick));
      end

      // Check that the tops leave SUM before their bottoms are let go
      if (previous[CHG] && !now[CHG] && !now[BOTTOM])
        fail($sformatf("bottom fell with chg at tick %0d", tick));
      if (previous[BOTTOM] && !now[BOTTOM] && previous[CHG])
        fail($sformatf("bottom fell in the tick after chg at tick %0d, not a tick later", tick));

      // Check alt around discharges
      if (now[ALT] != previous[ALT] && (now[DP] || now[DN] || previous[DP] || previous[DN]))
        fail($sformatf("alt changed next to a discharge at tick %0d", tick));
      if (now[CAL]) begin
        discharges_p = 0;
        discharges_n = 0;
      end
      if (now[DP] && !previous[DP]) begin
        if (now[ALT] != discharges_p[0])
          fail($sformatf("alt is %b for discharge %0d of P", now[ALT], discharges_p + 1));
        discharges_p++;
      end
      if (now[DN] && !previous[DN]) begin
        if (now[ALT] != discharges_n[0])
          fail($sformatf("alt is %b for discharge %0d of N", now[ALT], discharges_n + 1));
        discharges_n++;
      end

      // Check the mode and strobe ticks
      if (tick >= 9 && tick <= 199) begin
        expect_output(INTG, !frame_test && tick >= 32 && tick <= 111);
        expect_output(DUMP, frame_test || tick < 31 || tick > 112);
        expect_output(INJ, frame_test && tick >= 32);
        expect_output(ATG, frame_test && tick >= 32 && tick <= 111);
        expect_output(PED, tick >= 23);
        expect_output(CMP, is_strobe(tick));
        if (valid !== (tick >= 196))
          fail($sformatf("valid is %b at tick %0d", valid, tick));
      end

      // Check the idle pattern
      if (tick >= 200 && now[CAL]) begin
        if (now !== ((20'd1 << CAL) | (20'd1 << CHG) | (20'd1 << BOTTOM) | (20'd1 << PARK) | (20'd1 << DUMP)
                    | (20'd1 << SAMP))
            || valid)
          fail($sformatf("idle pattern is %b", now));
      end

      // Check the code
      if (valid && tick == 196 && frame_id >= 0) begin
        real effective;
        int expected;
        effective = (frame_test ? INJ_FC : frame_charge) + PED_FC - frame_offset;
        expected  = $rtoi(effective / LSB_FC + 0.5);
        if (effective < 0.0) expected = 0;
        if (expected > 1023) expected = 1023;
        result_code[frame_id] = code;
        if ($test$plusargs("verbose"))
          $display("sequencer_tb: frame %0d, %.2f fC, %s, offset %.1f mV, code %0d, expected %0d",
                   frame_id, frame_charge, mode_name(frame_test), frame_offset, code,
                   expected);
        if (code > expected + 1 || code + 1 < expected)
          fail($sformatf("code %0d for %.2f fC (%s, offset %.1f mV), expected %0d", code,
                         frame_charge, mode_name(frame_test), frame_offset, expected));
      end
    end
    for (int k = 9; k >= 1; k--) history[k] = history[k - 1];
    history[0] = now;
    previous = now;
  end

  // Stimulus helpers
  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_tick(input int target);
    int waited;
    waited = 0;
    while (tick != target && waited < 400) begin
      @(negedge clk);
      waited++;
    end
    if (tick != target) fail($sformatf("tick %0d never came", target));
  endtask

  task automatic wait_frame();
    int begins, waited;
    begins = observed_begin;
    waited = 0;
    while (observed_begin == begins && waited < 450) begin
      @(negedge clk);
      waited++;
    end
    if (observed_begin == begins) fail("no frame began after a request");
  endtask

  task automatic wait_idle();
    int waited;
    waited = 0;
    while (!(tick >= 200 && predicted_begins.size() == 0 && plan_id.size() == 0 && cal)
           && waited < 2000) begin
      @(negedge clk);
      waited++;
    end
    if (waited >= 2000) begin
      fail("sequencer did not return to idle with its requests served");
      predicted_begins.delete();
      plan_charge.delete();
      plan_offset.delete();
      plan_test.delete();
      plan_id.delete();
    end
    repeat (20) @(negedge clk);
  endtask

  // Stimulus
  initial begin
    int id;
    int sampled;
    int seed;
    int offset_ids [0:1][0:3];
    real offsets [0:1];
    real bursts [0:3];

    seed = 7;
    offsets[0] = 6.0;
    offsets[1] = -6.0;
    bursts[0] = 0.0;
    bursts[1] = 2.0;
    bursts[2] = 5.0;
    bursts[3] = 500.0;

    $display("sequencer_tb: reset");
    repeat (10) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);

    // One pulse from idle
    $display("sequencer_tb: START pulse from idle");
    id = request_frame(0.0, 0.0, 1'b0);
    @(negedge clk) start = 1'b1;
    sampled = cycle + 1;
    @(negedge clk) start = 1'b0;
    wait_frame();
    if (observed_begin - sampled != START_DELAY)
      fail($sformatf("tick 0 came %0d edges after START, expected %0d",
                     observed_begin - sampled, START_DELAY));
    wait_idle();

    // Held START and edge charges
    $display("sequencer_tb: START held, edge charges");
    id = request_frame(500.0, 0.0, 1'b0);
    id = request_frame(650.0, 0.0, 1'b0);
    id = request_frame(250.0, 0.0, 1'b0);
    id = request_frame(100.0, 0.0, 1'b0);
    @(negedge clk) start = 1'b1;
    repeat (3) wait_frame();
    start = 1'b0;
    wait_idle();

    // Random charges, each requested at a random tick of the frame previous
    $display("sequencer_tb: random charges");
    id = request_frame($dist_uniform(seed, 0, 500000) / 1000.0, 0.0, 1'b0);
    pulse_start();
    for (int n = 0; n < 40; n++) begin
      wait_frame();
      repeat ($dist_uniform(seed, 0, 192)) @(negedge clk);
      id = request_frame($dist_uniform(seed, 0, 500000) / 1000.0, 0.0, 1'b0);
      pulse_start();
    end
    wait_idle();

    // Late requests around the frame boundary
    $display("sequencer_tb: requests near tick 199");
    for (int late = 195; late <= 199; late++) begin
      id = request_frame(10.0 * late - 1700.0, 0.0, 1'b0);
      pulse_start();
      wait_frame();
      wait_tick(late);
      id = request_frame(10.0 * late - 1695.0, 0.0, 1'b0);
      start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait_idle();
    end

    // Comparator offsets
    $display("sequencer_tb: comparator offsets");
    for (int s = 0; s <= 1; s++)
      for (int k = 0; k <= 3; k++) begin
        offset_ids[s][k] = request_frame(bursts[k], offsets[s], 1'b0);
        pulse_start();
        wait_frame();
        wait_idle();
      end
    for (int s = 0; s <= 1; s++) begin
      for (int k = 0; k <= 2; k++) begin
        if (result_code[offset_ids[s][k]] <= 0)
          fail($sformatf("%.0f fC at %.0f mV offset reads code %0d", bursts[k], offsets[s],
                         result_code[offset_ids[s][k]]));
        for (int m = 0; m < k; m++)
          if (result_code[offset_ids[s][k]] == result_code[offset_ids[s][m]])
            fail($sformatf("%.0f fC and %.0f fC read the same code at %.0f mV offset",
                           bursts[m], bursts[k], offsets[s]));
      end
      if (result_code[offset_ids[s][3]] >= 1023 || result_code[offset_ids[s][3]] < 0)
        fail($sformatf("500 fC at %.0f mV offset reads code %0d", offsets[s],
                       result_code[offset_ids[s][3]]));
    end

    // Test mode, with test_en moving mid-frame
    $display("sequencer_tb: test mode");
    test_en = 1'b1;
    id = request_frame(200.0, 0.0, 1'b1);
    pulse_start();
    wait_frame();
    wait_tick(50);
    test_en = 1'b0;
    id = request_frame(200.0, 0.0, 1'b0);
    wait_tick(100);
    pulse_start();
    wait_frame();
    wait_tick(50);
    test_en = 1'b1;
    id = request_frame(300.0, 0.0, 1'b1);
    wait_tick(100);
    pulse_start();
    wait_frame();
    test_en = 1'b0;
    wait_idle();

    // Finish
    if (predicted_begins.size() != 0)
      fail($sformatf("%0d requested frames never began", predicted_begins.size()));
    if (plan_id.size() != 0)
      fail($sformatf("%0d planned frames never ran", plan_id.size()));
    $display("sequencer_tb: %0d frames checked", next_id);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
