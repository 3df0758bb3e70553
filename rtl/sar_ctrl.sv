// SAR control of the bazinj converter.
// clk reaches this logic through the macro's clock receiver, which passes it only while clkstop is
// low, and start through a latch that holds it as it was at the end of the last clk-low phase. So
// between conversions no clock runs on the logic supply. The rising clk edge that sees start (or a
// start held during wake) opens the sampling switch, and the comparator is then strobed on rising
// edges 1 to 9. Each decision is taken on the falling edge after its strobe and moves the DAC at
// once: three CDAC steps, then the last capacitor and five charge-injection steps (8, 4, 4, 2, 1),
// the redundant weight-4 step on a cell of its own, so every CI cell fires at most once a
// conversion. The code is corrected for the redundant step, valid is high for exactly one rising
// edge, and the bottom plates return half a period before tracking resumes on edge 11. Each group
// of registers is clocked only on the edges where it changes. While the macro wakes, boost drives
// the CI DAC's reset level with its low-impedance divider until ready.

module sar_ctrl (
    input  logic       clk,
    input  logic       rstn,
    input  logic       start,
    input  logic       cmp_p,
    output logic       track,
    output logic [2:0] upp,
    output logic [2:0] upn,
    output logic       last,
    output logic [4:0] armp,
    output logic [4:0] armn,
    output logic [4:0] selp,
    output logic [4:0] seln,
    output logic       fire,
    output logic       pgen,
    output logic       cmpclk,
    output logic [7:0] dout,
    output logic       valid,
    output logic       ready,
    output logic       boost,
    output logic       clkstop
);

  // Wake timing in clk periods after reset release
  localparam logic [4:0] WakeTrack = 5'd8;   // boot capacitor charged, tracking starts
  localparam logic [4:0] WakeReady = 5'd26;  // vrst settled by the boost, conversions allowed

  logic        busy;
  logic        pending;
  logic        launch;
  logic        stop;           // low through wake and each conversion: clk may stop
  logic [4:0]  wake_count;
  logic [3:0]  edge_count;     // last rising edge since hold
  logic [10:0] at;             // at[k]: edge_count is k in a conversion
  logic        window;
  logic        armed;          // from falling edge 0 to falling edge 10: decisions may be taken
  logic [8:1]  dp, dn;         // decision k: cmp_p was high (dp) or low (dn) after strobe k
  logic [8:2]  done;
  logic [9:0]  sel_rise;       // {n, p}
  logic        fire_rise, fire_fall;

  assign busy   = ready && !track;
  assign launch = ready && !busy && (start || pending);
  assign done   = dp[8:2] | dn[8:2];
  // the clock stops only on this output's high level, so a co-simulation that starts its outputs
  // low, as ngspice does at each new transient, always finds the clock running
  assign clkstop = stop && !start && rstn;
  assign boost  = !ready;

  always_comb begin
    for (int k = 0; k <= 10; k++) at[k] = busy && edge_count == 4'(k);
  end

  // Clocks
  // A group on falling edges is gated by an OR with a hold from rising-edge registers, and a group
  // on rising edges by an AND with an enable from falling-edge registers, so each gate's control is
  // still while it matters and needs no latch. The wake counter's enable comes from its own edge
  // and has a latch.
  logic       ctl_clk, wake_clk, ci_rise_clk;
  logic [4:0] sel_clk;        // by cell
  logic       stop_clk, window_clk, armed_clk, code_clk, ci_clk;
  logic [8:1] step_clk;

  // rising edges: launch and edge 11 (armed low), edges 3 and 9 (decisions 2 and 8 taken), wake
  clock_and ctl_gate (
      .clk   (clk),
      .enable(!armed || (done[2] && !done[3]) || (done[8] && window)),
      .gclk  (ctl_clk)
  );
  clock_gate wake_gate (
      .clk   (ctl_clk),
      .enable(!ready),
      .gclk  (wake_clk)
  );
  // rising edges 5 to 9, each after a CI step, and for each cell the one after its own step
  clock_and ci_rise_gate (
      .clk   (clk),
      .enable(last && window),
      .gclk  (ci_rise_clk)
  );
  clock_and sel_gate_3 (.clk(ci_rise_clk), .enable(done[4] && !done[5]), .gclk(sel_clk[3]));
  clock_and sel_gate_2 (.clk(ci_rise_clk), .enable(done[5] && !done[6]), .gclk(sel_clk[2]));
  clock_and sel_gate_4 (.clk(ci_rise_clk), .enable(done[6] && !done[7]), .gclk(sel_clk[4]));
  clock_and sel_gate_1 (.clk(ci_rise_clk), .enable(done[7] && !done[8]), .gclk(sel_clk[1]));
  clock_and sel_gate_0 (.clk(ci_rise_clk), .enable(done[8]), .gclk(sel_clk[0]));

  // falling edges
  clock_or stop_gate (.clk(clk), .hold(!(at[0] || (ready && !busy))), .gclk(stop_clk));
  clock_or window_gate (.clk(clk), .hold(!(at[0] || at[9])), .gclk(window_clk));
  clock_or armed_gate (.clk(clk), .hold(!(at[0] || at[10])), .gclk(armed_clk));
  clock_or code_gate (.clk(clk), .hold(!at[9]), .gclk(code_clk));
  clock_or ci_gate (.clk(clk), .hold(!(at[4] || at[5] || at[6] || at[7] || at[8])), .gclk(ci_clk));
  for (genvar k = 1; k <= 8; k++) begin : g_step_gate
    clock_or gate (.clk(clk), .hold(!at[k]), .gclk(step_clk[k]));
  end

  assign cmpclk = clk & window;

  // Edge count
  // A ripple counter, each bit toggling as the one below falls, held at zero while tracking: it
  // leaves zero on edge 1 and is cleared again as track rises on edge 11. Its decodes settle while
  // clk is high, where no gate they hold or enable can pass an edge.
  logic count_rstn;
  assign count_rstn = rstn && !track;

  always_ff @(posedge clk or negedge count_rstn) begin
    if (!count_rstn) edge_count[0] <= 1'b0;
    else edge_count[0] <= !edge_count[0];
  end

  for (genvar k = 1; k < 4; k++) begin : g_count
    logic q;
    always_ff @(negedge edge_count[k-1] or negedge count_rstn) begin
      if (!count_rstn) q <= 1'b0;
      else q <= !q;
    end
    assign edge_count[k] = q;
  end

  // Clock stop
  // Every register resets to zero, the value a Verilator co-simulation starts from, so none needs a
  // clock edge during reset there; a four-state simulator takes the reset on rstn's edge from X.
  // stop falls on falling edge 0 and rises on the falling edge after the conversion, or after wake,
  // so clkstop changes only while clk is low (reset aside).
  always_ff @(negedge stop_clk or negedge rstn) begin
    if (!rstn) stop <= 1'b0;
    else stop <= !(busy || pending);
  end

  // Wake count
  always_ff @(posedge wake_clk or negedge rstn) begin
    if (!rstn) begin
      wake_count <= '0;
      ready      <= 1'b0;
    end else begin
      wake_count <= wake_count + 5'd1;
      if (wake_count == WakeReady) ready <= 1'b1;
    end
  end

  // Held start, track, pulse-generator gating
  always_ff @(posedge ctl_clk or negedge rstn) begin
    if (!rstn) begin
      pending <= 1'b0;
      track   <= 1'b0;
      pgen    <= 1'b0;
    end else if (!ready) begin
      if (wake_count == WakeTrack) track <= 1'b1;
      if (start) pending <= 1'b1;
    end else if (launch) begin
      pending <= 1'b0;
      track   <= 1'b0;
    end else if (busy) begin
      case (edge_count + 4'd1)
        4'd3:  pgen <= 1'b1;
        4'd9:  pgen <= 1'b0;
        // the plates returned half a period ago with the switch open, so no top plate is
        // pulled below ground and the switch closes on the returned charge
        4'd11: track <= 1'b1;
        default: ;
      endcase
    end
  end

  // Strobe window, and the decisions armed from falling edge 0 to falling edge 10
  // armed is low out of reset, so the first launch finds the decisions cleared and ctl clocked.
  always_ff @(negedge window_clk or negedge rstn) begin
    if (!rstn) window <= 1'b0;
    else window <= at[0];
  end

  always_ff @(negedge armed_clk or negedge rstn) begin
    if (!rstn) armed <= 1'b0;
    else armed <= at[0];
  end

  // Decisions
  // Each pair is clocked on its own falling edge only, one gate after clk. The comparator's output
  // latch holds cmp_p until the next strobe, so the capture has half a period of hold margin. The
  // pairs, last and valid clear together from edge 10.
  logic decision_rstn;
  assign decision_rstn = rstn && armed;

  for (genvar k = 1; k <= 8; k++) begin : g_step
    logic high, low;
    always_ff @(negedge step_clk[k] or negedge decision_rstn) begin
      if (!decision_rstn) begin
        high <= 1'b0;
        low  <= 1'b0;
      end else begin
        high <= cmp_p;
        low  <= !cmp_p;
      end
    end
    assign dp[k] = high;
    assign dn[k] = low;
  end

  always_ff @(negedge step_clk[4] or negedge decision_rstn) begin
    if (!decision_rstn) last <= 1'b0;
    else last <= 1'b1;
  end

  // Code and valid; one rising edge (edge 10) sees valid
  always_ff @(negedge code_clk or negedge decision_rstn) begin
    if (!decision_rstn) valid <= 1'b0;
    else valid <= 1'b1;
  end

  always_ff @(negedge code_clk or negedge rstn) begin
    if (!rstn) dout <= '0;
    else dout <= corrected_code(dp, cmp_p);
  end

  // CDAC steps: decisions 1 to 3
  assign upn = {dp[1], dp[2], dp[3]};
  assign upp = {dn[1], dn[2], dn[3]};

  // CI cell controls
  //   (arm, sel) = (0,0) reset to vrst, (0,1) clear to vss, (1,1) fire, (1,0) fired and left alone
  //   cell index 3, 2, 1, 0 for weights 8, 4, 2, 1, and 4 for the redundant weight-4 step
  // arm is decision 4 to 8 on its cell. sel = arm ^ sel_rise, where sel_rise takes arm on the
  // rising edge after the step and clears as track rises on edge 11: so sel is high from the step
  // to the next rising edge, and again from the clear on edge 10 to edge 11, and each of its
  // inputs changes on one edge only. fire is the XOR of a register on each edge likewise.
  assign armp = {dp[6], dp[4], dp[5], dp[7], dp[8]};
  assign armn = {dn[6], dn[4], dn[5], dn[7], dn[8]};

  logic sel_rstn;
  assign sel_rstn = rstn && !track;

  for (genvar j = 0; j < 5; j++) begin : g_cell
    logic p, n;
    always_ff @(posedge sel_clk[j] or negedge sel_rstn) begin
      if (!sel_rstn) begin
        p <= 1'b0;
        n <= 1'b0;
      end else begin
        p <= armp[j];
        n <= armn[j];
      end
    end
    assign sel_rise[j]     = p;
    assign sel_rise[j + 5] = n;
  end

  always_ff @(negedge ci_clk or negedge rstn) begin
    if (!rstn) fire_fall <= 1'b0;
    else fire_fall <= !fire_rise;
  end

  always_ff @(posedge ci_rise_clk or negedge rstn) begin
    if (!rstn) fire_rise <= 1'b0;
    else fire_rise <= fire_fall;
  end

  assign selp = armp ^ sel_rise[4:0];
  assign seln = armn ^ sel_rise[9:5];
  assign fire = fire_rise ^ fire_fall;

  // Redundancy correction: code = 128 + sum(dk wk) + (d9 - 1)/2 with d = +1 for a 1
  // That is 4 v + 2 d8 + d9 + 8 d6 - 4 with v the binary {d1 d2 d3 d4 d5 d7}, so only the upper six
  // bits pass an adder, and the code clamps at 0 and 255.
  function automatic logic [7:0] corrected_code(input logic [8:1] d, input logic d9);
    logic [5:0] v;
    v = {d[1], d[2], d[3], d[4], d[5], d[7]};
    if (!d[6] && v == 6'd0) return 8'd0;
    if (d[6] && v == 6'd63) return 8'd255;
    return {d[6] ? v + 6'd1 : v - 6'd1, d[8], d9};
  endfunction

endmodule
