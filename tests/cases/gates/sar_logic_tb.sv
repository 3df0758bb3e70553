// The gate netlist of sar_logic against sar_ctrl's RTL, behind the macro's clock and start
// receivers: random starts, resets and decisions with a fixed seed, the decisions moving only away
// from the clk edges as the comparator's do. Prints the mismatches and the conversions.
`timescale 1ns / 1ps

module sar_logic_tb;
  logic clk = 1'b0, rstn = 1'b1, start = 1'b0, cmp_p = 1'b0;
  logic caught_gates, caught_rtl, clk_gates, clk_rtl;
  wire [41:0] gates, rtl;
  logic ready;
  integer seed = 20261225, mismatches = 0, conversions = 0, count, gap;

  // receivers: start as at the end of the last clk-low phase, clk passed while clkstop is low
  always_latch if (!clk) caught_gates = start;
  always_latch if (!clk) caught_rtl = start;
  assign clk_gates = clk & gates[41];
  assign clk_rtl   = clk & !rtl[41];

  sar_logic gate_level (
      .lg_clk(clk_gates), .lg_start(caught_gates), .lg_rstn(rstn), .lg_cmpp(cmp_p),
      .lg_track(gates[0]), .lg_upp2(gates[1]), .lg_upp1(gates[2]), .lg_upp0(gates[3]),
      .lg_upn2(gates[4]), .lg_upn1(gates[5]), .lg_upn0(gates[6]), .lg_last(gates[7]),
      .lg_armp4(gates[8]), .lg_armp3(gates[9]), .lg_armp2(gates[10]), .lg_armp1(gates[11]),
      .lg_armp0(gates[12]), .lg_armn4(gates[13]), .lg_armn3(gates[14]), .lg_armn2(gates[15]),
      .lg_armn1(gates[16]), .lg_armn0(gates[17]), .lg_selp4(gates[18]), .lg_selp3(gates[19]),
      .lg_selp2(gates[20]), .lg_selp1(gates[21]), .lg_selp0(gates[22]), .lg_seln4(gates[23]),
      .lg_seln3(gates[24]), .lg_seln2(gates[25]), .lg_seln1(gates[26]), .lg_seln0(gates[27]),
      .lg_fire(gates[28]), .lg_pgen(gates[29]), .lg_boost(gates[30]), .lg_cmpclk(gates[31]),
      .lg_dout7(gates[32]), .lg_dout6(gates[33]), .lg_dout5(gates[34]), .lg_dout4(gates[35]),
      .lg_dout3(gates[36]), .lg_dout2(gates[37]), .lg_dout1(gates[38]), .lg_dout0(gates[39]),
      .lg_valid(gates[40]), .lg_clkstop(gates[41]));

  sar_ctrl rtl_level (
      .clk(clk_rtl), .rstn, .start(caught_rtl), .cmp_p, .track(rtl[0]),
      .upp({rtl[1], rtl[2], rtl[3]}), .upn({rtl[4], rtl[5], rtl[6]}), .last(rtl[7]),
      .armp({rtl[8], rtl[9], rtl[10], rtl[11], rtl[12]}), .armn({rtl[13], rtl[14], rtl[15], rtl[16], rtl[17]}),
      .selp({rtl[18], rtl[19], rtl[20], rtl[21], rtl[22]}), .seln({rtl[23], rtl[24], rtl[25], rtl[26], rtl[27]}),
      .fire(rtl[28]), .pgen(rtl[29]), .boost(rtl[30]), .cmpclk(rtl[31]),
      .dout({rtl[32], rtl[33], rtl[34], rtl[35], rtl[36], rtl[37], rtl[38], rtl[39]}), .valid(rtl[40]),
      .ready, .clkstop(rtl[41]));

  always #62.5 clk = !clk;

  // compare between edges, once the first reset has been applied
  always #5 begin
    if ($time > 1000 && gates !== ~rtl) begin
      mismatches++;
      if (mismatches <= 5) $display("mismatch at %0t ns: gates %h, rtl complemented %h", $time, gates, ~rtl);
    end
  end
  always @(posedge clk) if (rtl[40]) conversions++;

  // decisions change only 10 ns or more from a clk edge
  always begin
    #($urandom(seed) % 97 + 3);
    while ((($realtime * 2) % 125) < 10 || (($realtime * 2) % 125) > 115) #1;
    cmp_p = $urandom(seed) % 2;
  end

  initial begin
    #1;
    repeat (60) begin
      rstn  = 1'b0;
      start = $urandom(seed) % 2;
      #($urandom(seed) % 300 + 100);
      rstn = 1'b1;
      count = $urandom(seed) % 12 + 1;
      repeat (count) begin
        gap = $urandom(seed) % 4000 + 1;
        #(gap) start = 1'b1;
        #($urandom(seed) % 400 + 1) start = 1'b0;
      end
      #($urandom(seed) % 3000);
    end
    $display("mismatches %0d conversions %0d", mismatches, conversions);
    $finish;
  end
endmodule
