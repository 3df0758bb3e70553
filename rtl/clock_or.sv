// Clock gate for flops on the falling edge, for a hold that changes only while clk is high (a
// register on the rising edge). Held, gclk stays high and gives no falling edge. Kept as a cell of
// its own, so that synthesis does not merge the clock into other logic.

(* keep_hierarchy *)
module clock_or (
    input  logic clk,
    input  logic hold,
    output logic gclk
);

  assign gclk = clk | hold;

endmodule
