// Clock gate for flops on the rising edge, for an enable that changes only while clk is low (a
// register on the falling edge). Kept as a cell of its own, so that synthesis does not merge the
// clock into other logic.

(* keep_hierarchy *)
module clock_and (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

  assign gclk = clk & enable;

endmodule
