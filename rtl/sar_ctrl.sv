// SAR control of the bazinj converter.
// The rising clk edge that sees start (or a start held during wake) opens the sampling switch, and
// the comparator is then strobed on rising edges 1 to 9. Each decision is taken on the falling edge
// after its strobe and moves the DAC at once: three CDAC steps, then the last capacitor and five
// charge-injection steps (8, 4, 4, 2, 1), the redundant weight-4 step on a cell of its own, so every
// CI cell fires at most once a conversion. The code is corrected for the redundant step, valid is
// high for exactly one rising edge, the bottom plates return half a period before tracking resumes on
// edge 11, and the clock is gated off outside wake and conversions. While the macro wakes, boost
// drives the CI DAC's reset level with its low-impedance divider until ready.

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
    output logic       boost
);

  // Wake timing in clk periods after reset release
  localparam logic [4:0] WakeTrack = 5'd8;   // boot capacitor charged, tracking starts
  localparam logic [4:0] WakeReady = 5'd26;  // vrst settled by the boost, conversions allowed

  logic       busy;
  logic       pending;
  logic       launch;
  logic [4:0] wake_count;
  logic [3:0] edge_count;     // last rising edge since hold
  logic [8:1] decision;
  logic       window;
  logic       gate_latch;
  logic       gclk;

  // Clock gate
  assign launch = ready && !busy && (start || pending);

  always_latch begin
    if (!clk) gate_latch = busy || launch || !ready;
  end

  assign gclk   = clk & gate_latch;
  assign boost  = !ready;
  assign cmpclk = gclk & window;

  // Remembered start
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) pending <= 1'b0;
    else if (launch) pending <= 1'b0;
    else if (start && !ready) pending <= 1'b1;
  end

  // Rising edges: wake, hold, edge count, track, pulse-generator gating
  always_ff @(posedge gclk or negedge rstn) begin
    if (!rstn) begin
      wake_count <= '0;
      ready      <= 1'b0;
      busy       <= 1'b0;
      edge_count <= '0;
      track      <= 1'b0;
      pgen       <= 1'b0;
    end else if (!ready) begin
      wake_count <= wake_count + 5'd1;
      if (wake_count == WakeTrack) track <= 1'b1;
      if (wake_count == WakeReady) ready <= 1'b1;
    end else if (launch) begin
      busy       <= 1'b1;
      edge_count <= '0;
      track      <= 1'b0;
    end else if (busy) begin
      edge_count <= edge_count + 4'd1;
      case (edge_count + 4'd1)
        4'd3:  pgen <= 1'b1;
        4'd9:  pgen <= 1'b0;
        4'd11: begin
          // the plates returned half a period ago with the switch open, so no top plate is
          // pulled below ground and the switch closes on the returned charge
          track <= 1'b1;
          busy  <= 1'b0;
        end
        default: ;
      endcase
    end
  end

  // Falling edges: decisions, CDAC, code
  always_ff @(negedge gclk or negedge rstn) begin
    if (!rstn) begin
      window   <= 1'b0;
      decision <= '0;
      upp      <= '0;
      upn      <= '0;
      last     <= 1'b0;
      dout     <= '0;
      valid    <= 1'b0;
    end else if (busy) begin
      case (edge_count)
        4'd0: window <= 1'b1;
        4'd1: if (cmp_p) upn[2] <= 1'b1; else upp[2] <= 1'b1;
        4'd2: if (cmp_p) upn[1] <= 1'b1; else upp[1] <= 1'b1;
        4'd3: if (cmp_p) upn[0] <= 1'b1; else upp[0] <= 1'b1;
        4'd4: last <= 1'b1;
        4'd9: begin
          window <= 1'b0;
          dout   <= corrected_code(decision, cmp_p);
          valid  <= 1'b1;
        end
        4'd10: begin
          // one rising edge (edge 10) sees valid; the plates return before tracking resumes
          valid <= 1'b0;
          upp   <= '0;
          upn   <= '0;
          last  <= 1'b0;
        end
        default: ;
      endcase
      if (edge_count >= 4'd1 && edge_count <= 4'd8) decision[edge_count] <= cmp_p;
    end
  end

  // CI cell controls, changed on both edges
  //   (arm, sel) = (0,0) reset to vrst, (0,1) clear to vss, (1,1) fire, (1,0) fired and left alone
  //   cell index 3, 2, 1, 0 for weights 8, 4, 2, 1, and 4 for the redundant weight-4 step
  logic [9:0] arm_now, sel_now;          // {n, p}
  logic [9:0] arm_rise, arm_fall, sel_rise, sel_fall;
  logic [9:0] arm_after_rise, sel_after_rise, arm_after_fall, sel_after_fall;
  logic       fire_rise, fire_fall;
  logic [4:0] step_cell;
  logic       fire_step;
  logic [9:0] chosen;

  assign arm_now = arm_rise ^ arm_fall;
  assign sel_now = sel_rise ^ sel_fall;
  assign fire    = fire_rise ^ fire_fall;

  always_comb begin
    fire_step = busy && edge_count >= 4'd4 && edge_count <= 4'd8;
    case (edge_count)
      4'd4:    step_cell = 5'b01000;
      4'd5:    step_cell = 5'b00100;
      4'd6:    step_cell = 5'b10000;
      4'd7:    step_cell = 5'b00010;
      default: step_cell = 5'b00001;
    endcase
    chosen = '0;
    if (fire_step) chosen = cmp_p ? {5'b0, step_cell} : {step_cell, 5'b0};

    // after a falling edge
    arm_after_fall = arm_now | chosen;
    sel_after_fall = chosen;
    if (busy && edge_count == 4'd10) begin
      arm_after_fall = '0;
      sel_after_fall = arm_now;
    end

    // after a rising edge: the pulse has ended, so every sel falls
    arm_after_rise = arm_now;
    sel_after_rise = '0;
  end

  always_ff @(posedge gclk or negedge rstn) begin
    if (!rstn) begin
      arm_rise  <= '0;
      sel_rise  <= '0;
      fire_rise <= 1'b0;
    end else if (busy) begin
      arm_rise  <= arm_after_rise ^ arm_fall;
      sel_rise  <= sel_after_rise ^ sel_fall;
      fire_rise <= fire_fall;
    end
  end

  always_ff @(negedge gclk or negedge rstn) begin
    if (!rstn) begin
      arm_fall  <= '0;
      sel_fall  <= '0;
      fire_fall <= 1'b0;
    end else if (busy) begin
      arm_fall  <= arm_after_fall ^ arm_rise;
      sel_fall  <= sel_after_fall ^ sel_rise;
      fire_fall <= fire_step ^ fire_rise;
    end
  end

  assign armp = arm_now[4:0];
  assign armn = arm_now[9:5];
  assign selp = sel_now[4:0];
  assign seln = sel_now[9:5];

  // Redundancy correction: code = 128 + sum(dk wk) + (d9 - 1)/2 with d = +1 for a 1
  function automatic logic [7:0] corrected_code(input logic [8:1] d, input logic d9);
    int sum;
    sum = 128 + (d9 ? 0 : -1);
    sum += d[1] ? 64 : -64;
    sum += d[2] ? 32 : -32;
    sum += d[3] ? 16 : -16;
    sum += d[4] ? 8 : -8;
    sum += d[5] ? 4 : -4;
    sum += d[6] ? 4 : -4;
    sum += d[7] ? 2 : -2;
    sum += d[8] ? 1 : -1;
    if (sum < 0) sum = 0;
    if (sum > 255) sum = 255;
    return 8'(sum);
  endfunction

endmodule
