// Latch clock gate for flops on the rising edge, for an enable that may change while clk is high:
// the enable is caught while clk is low, so gclk gives only whole pulses. Kept as a cell of its
// own, so that synthesis does not merge the clock into other logic.

(* keep_hierarchy *)
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

  logic open;

  always_latch begin
    if (!clk) open = enable;
  end

  assign gclk = clk & open;

endmodule
