// ngspice co-simulation wrapper around sar_ctrl.
// vlnggen reorders ports and its shim reads at most 32 bits of a vector, so the inputs are one
// vector and the outputs two, whose order in the generated outputs.h the Makefile checks.
// control uses all 32 bits, so a further control output needs a third vector.

module sar_cosim (
    input  logic [3:0]  in,       // {cmp_p, start, rstn, clk}
    output logic [31:0] control,  // {boost, cmpclk, pgen, fire, seln, selp, armn, armp, last, upn, upp, track}
    output logic [9:0]  result    // {clkstop, valid, dout}
);

  logic       track, last, fire, pgen, cmpclk, valid, boost, clkstop;
  logic [2:0] upp, upn;
  logic [4:0] armp, armn, selp, seln;
  logic [7:0] dout;

  /* verilator lint_off PINCONNECTEMPTY */
  sar_ctrl ctrl (
      .clk   (in[0]),
      .rstn  (in[1]),
      .start (in[2]),
      .cmp_p (in[3]),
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

  assign control = {boost, cmpclk, pgen, fire, seln, selp, armn, armp, last, upn, upp, track};
  assign result  = {clkstop, valid, dout};

endmodule
