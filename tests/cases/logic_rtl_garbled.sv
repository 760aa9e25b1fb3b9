module vco_mash_ctrl (input logic clk;
  always_ff @(posedge clk) begin
endmodule
