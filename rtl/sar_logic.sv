// sar_ctrl as the macro's transistor-level benches take it: the macro's receivers of clk, start,
// rstn and outp drive its inputs, and each output drives a kit gate's inverted input (bazinj_drive,
// and the clock receiver for clkstop), so it leaves here complemented. Synthesised to kit cells (make
// synth).

module sar_logic (
    input  logic lg_clk,
    input  logic lg_start,
    input  logic lg_rstn,
    input  logic lg_cmpp,
    output logic lg_track,
    output logic lg_upp2,
    output logic lg_upp1,
    output logic lg_upp0,
    output logic lg_upn2,
    output logic lg_upn1,
    output logic lg_upn0,
    output logic lg_last,
    output logic lg_armp4,
    output logic lg_armp3,
    output logic lg_armp2,
    output logic lg_armp1,
    output logic lg_armp0,
    output logic lg_armn4,
    output logic lg_armn3,
    output logic lg_armn2,
    output logic lg_armn1,
    output logic lg_armn0,
    output logic lg_selp4,
    output logic lg_selp3,
    output logic lg_selp2,
    output logic lg_selp1,
    output logic lg_selp0,
    output logic lg_seln4,
    output logic lg_seln3,
    output logic lg_seln2,
    output logic lg_seln1,
    output logic lg_seln0,
    output logic lg_fire,
    output logic lg_pgen,
    output logic lg_boost,
    output logic lg_cmpclk,
    output logic lg_dout7,
    output logic lg_dout6,
    output logic lg_dout5,
    output logic lg_dout4,
    output logic lg_dout3,
    output logic lg_dout2,
    output logic lg_dout1,
    output logic lg_dout0,
    output logic lg_valid,
    output logic lg_clkstop
);

  logic       track, last, fire, pgen, cmpclk, valid, boost, clkstop;
  logic [2:0] upp, upn;
  logic [4:0] armp, armn, selp, seln;
  logic [7:0] dout;

  /* verilator lint_off PINCONNECTEMPTY */
  sar_ctrl ctrl (
      .clk   (lg_clk),
      .rstn  (lg_rstn),
      .start (lg_start),
      .cmp_p (lg_cmpp),
      .track,
      .upp,
      .upn,
      .last,
      .armp,
      .armn,
      .selp,
      .seln,
      .fire,
      .pgen,
      .cmpclk,
      .dout,
      .valid,
      .ready (),
      .boost,
      .clkstop
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign {lg_track, lg_upp2, lg_upp1, lg_upp0, lg_upn2, lg_upn1, lg_upn0, lg_last} = ~{track, upp, upn, last};
  assign {lg_armp4, lg_armp3, lg_armp2, lg_armp1, lg_armp0} = ~armp;
  assign {lg_armn4, lg_armn3, lg_armn2, lg_armn1, lg_armn0} = ~armn;
  assign {lg_selp4, lg_selp3, lg_selp2, lg_selp1, lg_selp0} = ~selp;
  assign {lg_seln4, lg_seln3, lg_seln2, lg_seln1, lg_seln0} = ~seln;
  assign {lg_fire, lg_pgen, lg_boost, lg_cmpclk, lg_valid, lg_clkstop} = ~{fire, pgen, boost, cmpclk, valid, clkstop};
  assign {lg_dout7, lg_dout6, lg_dout5, lg_dout4, lg_dout3, lg_dout2, lg_dout1, lg_dout0} = ~dout;

endmodule
