// Conversion sequencer

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       test_en,
  input  logic       dec,
  output logic       cal,
  output logic       rst,
  output logic       intg,
  output logic       dump,
  output logic       samp,
  output logic       chg,
  output logic       bottom,
  output logic       eq,
  output logic       park,
  output logic       shp,
  output logic       shn,
  output logic       jp,
  output logic       jn,
  output logic       dp,
  output logic       dn,
  output logic       alt,
  output logic       cmp,
  output logic       inj,
  output logic       atg,
  output logic       ped,
  output logic [9:0] code,
  output logic       valid
);

  localparam logic [7:0] LAST_TICK   = 8'd199;
  localparam logic [7:0] FIRST_BIT   = 8'd116;
  localparam logic [7:0] FIRST_SHORT = 8'd156;
  localparam logic [7:0] CODE_TICK   = 8'd196;

  // Synchronise the reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Synchronise start and test_en
  logic [1:0] start_sync;
  logic [1:0] test_sync;
  logic       start_seen;
  logic       test_seen;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= 2'b00;
      test_sync  <= 2'b00;
    end else begin
      start_sync <= {start_sync[0], start};
      test_sync  <= {test_sync[0], test_en};
    end

  assign start_seen = start_sync[1];
  assign test_seen  = test_sync[1];

  // Track the frame position
  logic       running;
  logic       test_mode;
  logic       pending;
  logic [7:0] tick;
  logic [3:0] step;

  logic       request;
  logic       frame_begins;
  logic       running_next;
  logic       test_next;
  logic [7:0] tick_next;
  logic [3:0] step_next;

  // START is sampled high at clock edge n, reaches start_seen at edge n+1,
  // and tick 0 of a frame from idle begins at edge n+2 (two clock periods).
  assign request      = pending | start_seen;
  assign frame_begins = request & (!running | tick == LAST_TICK);

  always_comb begin
    running_next = running;
    test_next    = test_mode;
    tick_next    = tick + 8'd1;
    if (frame_begins) begin
      running_next = 1'b1;
      test_next    = test_seen;
      tick_next    = 8'd0;
    end else if (!running || tick == LAST_TICK) begin
      running_next = 1'b0;
      tick_next    = 8'd0;
    end
  end

  // Count steps within a bit
  always_comb begin
    if (tick_next <= FIRST_BIT)
      step_next = 4'd0;
    else if (step == ((tick < FIRST_SHORT) ? 4'd9 : 4'd7))
      step_next = 4'd0;
    else
      step_next = step + 4'd1;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      running   <= 1'b0;
      test_mode <= 1'b0;
      pending   <= 1'b0;
      tick      <= 8'd0;
      step      <= 4'd0;
    end else begin
      running   <= running_next;
      test_mode <= test_next;
      pending   <= frame_begins ? 1'b0 : request;
      tick      <= tick_next;
      step      <= step_next;
    end

  // Decode the next tick
  logic in_bits, long_bit;
  logic share, transfer, discharge, join_tick, strobe;

  always_comb begin
    in_bits  = running_next && tick_next >= FIRST_BIT && tick_next < CODE_TICK;
    long_bit = tick_next < FIRST_SHORT;
    if (long_bit) begin
      share     = step_next <= 4'd1;
      transfer  = step_next >= 4'd3 && step_next <= 4'd7;
      discharge = step_next >= 4'd3 && step_next <= 4'd6;
      join_tick = step_next == 4'd8;
      strobe    = step_next == 4'd9;
    end else begin
      share     = step_next == 4'd0;
      transfer  = step_next >= 4'd2 && step_next <= 4'd5;
      discharge = step_next >= 4'd2 && step_next <= 4'd4;
      join_tick = step_next == 4'd6;
      strobe    = step_next == 4'd7;
    end
    share     = share & in_bits;
    transfer  = transfer & in_bits;
    discharge = discharge & in_bits;
    join_tick = join_tick & in_bits;
    strobe    = strobe & in_bits;
  end

  // Pick the previous decision
  // The strobe tick's decision is taken straight from dec, because the next
  // bit's first share tick is registered at the same edge that samples it.
  logic [8:0] decisions;
  logic       last_decision;
  logic       choice;
  logic       bit_begins;

  assign last_decision = decisions[0];

  assign choice     = cmp ? dec : last_decision;
  assign bit_begins = share && step_next == 4'd0;

  // Count discharges per reservoir
  logic parity_p, parity_n;
  logic alt_next;

  always_comb begin
    alt_next = alt;
    if (!running_next || tick_next < 8'd23 || (tick_next > 8'd31 && tick_next < FIRST_BIT)
        || tick_next >= CODE_TICK)
      alt_next = 1'b0;
    else if (tick_next == 8'd23)
      alt_next = 1'b0;
    else if (bit_begins)
      alt_next = choice ? parity_n : parity_p;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      parity_p <= 1'b0;
      parity_n <= 1'b0;
    end else if (frame_begins) begin
      parity_p <= 1'b0;
      parity_n <= 1'b0;
    end else if (running_next && tick_next == 8'd23) begin
      parity_n <= 1'b1;
    end else if (bit_begins) begin
      if (choice) parity_n <= !parity_n;
      else        parity_p <= !parity_p;
    end

  // Register the decisions and the code
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      decisions <= 9'd0;
      code      <= 10'd0;
    end else if (cmp) begin
      decisions <= {decisions[7:0], dec};
      if (tick_next == CODE_TICK) code <= {decisions, dec};
    end

  // Register the switch phases
  // The tops leave SUM one tick before their bottoms are let go, so that a bottom's own
  // injection never reaches a top that still conducts. Equalize follows after a gap tick.
  // The hold capacitor tracks OUT in idle and CAL, so that every V0 sample starts from the
  // same level. Left floating from power-up, it held the first frame's V0 some 24 mV off.
  // The bootstrapped CAL, park and sample switches are held on in idle, where their boost
  // is never recharged (and never charged after power-up), so they open for the one tick
  // between a START seen from idle and tick 0.
  logic idle;
  logic refresh;
  logic [7:0] t;

  assign idle    = !running_next;
  assign refresh = idle && start_sync[0] && !request;
  assign t       = tick_next;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cal   <= 1'b1;
      chg   <= 1'b1;
      bottom <= 1'b1;
      park  <= 1'b1;
      dump  <= 1'b1;
      rst   <= 1'b0;
      intg  <= 1'b0;
      samp  <= 1'b1;
      eq    <= 1'b0;
      shp   <= 1'b0;
      shn   <= 1'b0;
      jp    <= 1'b0;
      jn    <= 1'b0;
      dp    <= 1'b0;
      dn    <= 1'b0;
      alt   <= 1'b0;
      cmp   <= 1'b0;
      inj   <= 1'b0;
      atg   <= 1'b0;
      ped   <= 1'b0;
      valid <= 1'b0;
    end else begin
      cal   <= !refresh && (idle || t <= 8'd7);
      chg   <= idle || t <= 8'd14;
      bottom <= idle || t <= 8'd15;
      park  <= !refresh && (idle || t <= 8'd15 || (t >= 8'd26 && t <= 8'd30) || transfer);
      dump  <= idle || test_next || t < 8'd31 || t > 8'd112;
      rst   <= !idle && t >= 8'd9 && t <= 8'd15;
      intg  <= !idle && !test_next && t >= 8'd32 && t <= 8'd111;
      samp  <= !refresh && (idle || t <= 8'd7 || (t >= 8'd17 && t <= 8'd22));
      eq    <= !idle && t >= 8'd17 && t <= 8'd198;
      shp   <= !idle && (t == 8'd23 || t == 8'd24 || (share && choice));
      shn   <= share && !choice;
      dn    <= !idle && ((t >= 8'd26 && t <= 8'd29) || (discharge && choice));
      dp    <= discharge && !choice;
      jn    <= !idle && (t == 8'd31 || (join_tick && choice));
      jp    <= join_tick && !choice;
      alt   <= alt_next;
      cmp   <= !idle && (t == 8'd115 || strobe);
      inj   <= !idle && test_next && t >= 8'd32;
      atg   <= !idle && test_next && t >= 8'd32 && t <= 8'd111;
      ped   <= !idle && t >= 8'd23;
      valid <= !idle && t >= CODE_TICK;
    end

endmodule
