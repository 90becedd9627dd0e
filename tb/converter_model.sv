// Charge model of the converter
`timescale 1ns/1ps

module converter_model (
  input  logic clk,
  input  logic cal,
  input  logic rst,
  input  logic intg,
  input  logic samp,
  input  logic chg,
  input  logic bottom,
  input  logic eq,
  input  logic park,
  input  logic shp,
  input  logic shn,
  input  logic jp,
  input  logic jn,
  input  logic dp,
  input  logic dn,
  input  logic alt,
  input  logic cmp,
  input  logic inj,
  input  logic ped,
  output logic dec
);

  // Charges in fC, capacitances in pF, voltages in V
  localparam real CU        = 0.6;
  localparam real CF        = 1.0;
  localparam real VREFN     = 0.1;
  localparam real VREF2     = 0.6;
  localparam real VREFP     = 1.1;
  localparam real TPIN      = 1.1;
  localparam real CPED      = 0.020;
  localparam real CINJ      = 0.25;
  localparam int  INT_TICKS = 80;

  localparam int SUM  = 0;
  localparam int REF2 = 1;

  // Stimulus set by the testbench
  real burst_fc  = 0.0;
  real offset_mv = 0.0;

  // State
  real q_top [1:6];
  real v_bottom [1:6];
  real q_sum;
  real v_out;
  real v_hold;
  logic ped_last, inj_last;

  int  parent [0:7];
  logic bottom_driven [1:6];

  function automatic int root(input int node);
    int n;
    n = node;
    while (parent[n] != n) n = parent[n];
    return n;
  endfunction

  task automatic connect(input int a, input int b);
    int ra, rb;
    ra = root(a);
    rb = root(b);
    if (ra == rb) return;
    // keep a fixed node as the root of its group
    if (rb <= REF2) parent[ra] = rb;
    else            parent[rb] = ra;
  endtask

  // Map unit i (1..6) to node i+1
  function automatic int top(input int unit);
    return unit + 1;
  endfunction

  initial begin
    for (int i = 1; i <= 6; i++) begin
      q_top[i]    = 0.0;
      v_bottom[i] = VREF2;
    end
    q_sum    = 0.0;
    v_out    = VREF2;
    v_hold   = VREF2;
    ped_last = 1'b0;
    inj_last = 1'b0;
    dec      = 1'b0;
  end

  // Settle one tick after the sequencer's edge
  always @(posedge clk) begin
    #1 settle();
    if (cmp) #0.5 dec = (v_out - v_hold) * 1000.0 > offset_mv;
  end

  task automatic settle();
    real v_new, total, bottoms, q_new;
    int  members;

    // Step the pedestal and injector plates
    if (ped && !ped_last) q_sum -= CPED * (VREFP - VREFN) * 1000.0;
    if (!ped && ped_last) q_sum += CPED * (VREFP - VREFN) * 1000.0;
    if (inj && !inj_last) q_sum -= CINJ * (TPIN - VREFN) * 1000.0;
    if (!inj && inj_last) q_sum += CINJ * (TPIN - VREFN) * 1000.0;
    ped_last = ped;
    inj_last = inj;

    // Integrate the photocurrent
    if (intg) q_sum -= burst_fc / INT_TICKS;

    // Drive the bottom plates
    for (int i = 1; i <= 6; i++) bottom_driven[i] = 1'b1;
    for (int i = 1; i <= 6; i++) begin
      if (i == 3 || i == 4) v_bottom[i] = VREF2;
      else if (bottom)      v_bottom[i] = (i <= 2) ? VREFN : VREFP;
      else if (eq)          v_bottom[i] = VREF2;
      else                  bottom_driven[i] = 1'b0;
    end

    // Group the top plates by the closed switches
    for (int n = 0; n <= 7; n++) parent[n] = n;
    if (chg) begin
      connect(SUM, top(1)); connect(SUM, top(2));
      connect(SUM, top(5)); connect(SUM, top(6));
    end
    if (park) begin connect(SUM, top(3)); connect(SUM, top(4)); end
    if (shp)  begin connect(top(1), top(3)); connect(top(2), top(4)); end
    if (shn)  begin connect(top(5), top(3)); connect(top(6), top(4)); end
    if (jp)   connect(top(1), top(2));
    if (jn)   connect(top(5), top(6));
    if (dp)   connect(REF2, top(alt ? 2 : 1));
    if (dn)   connect(REF2, top(alt ? 6 : 5));

    // Share the charge within each group
    // A unit whose bottom plate floats has no path for charge and keeps its own.
    for (int g = 0; g <= 7; g++) begin
      if (parent[g] != g) continue;
      total   = 0.0;
      bottoms = 0.0;
      members = 0;
      for (int i = 1; i <= 6; i++) begin
        if (bottom_driven[i] && root(top(i)) == g) begin
          total   += q_top[i];
          bottoms += v_bottom[i];
          members++;
        end
      end
      if (members == 0) continue;
      if (g == SUM || g == REF2) v_new = VREF2;
      else                       v_new = (total / 1000.0 + CU * bottoms) / (members * CU);
      for (int i = 1; i <= 6; i++) begin
        if (bottom_driven[i] && root(top(i)) == g) begin
          q_new = CU * (v_new - v_bottom[i]) * 1000.0;
          if (g == SUM) q_sum -= q_new - q_top[i];
          q_top[i] = q_new;
        end
      end
    end

    // Short Cf while calibrating or resetting
    if (cal || rst) q_sum = 0.0;
    v_out = VREF2 - q_sum / (CF * 1000.0);

    // Sample the reset level
    if (samp) v_hold = v_out;
  endtask

endmodule
