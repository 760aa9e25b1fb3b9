// Simulation wrapper that runs the converter logic under ngspice d_cosim and logs its codes.
`timescale 1ps/1ps

module vco_mash_ctrl_cosim (
  input  logic [20:0] inputs,    // {clk, rst_n, cmp, php[4:0], phn[4:0], cntp[3:0], cntn[3:0]}
  output logic [13:0] outputs    // {smp, c1rst, c2rst, ns0, ns1, cmp_clk, vco_en, ph_clk, bt, d[4:0]}
);

  logic              clk, rst_n, cmp;
  logic [4:0]        php, phn;
  logic [3:0]        cntp, cntn;
  logic              smp, c1rst, c2rst, ns0, ns1, cmp_clk, vco_en, ph_clk, bt;
  logic [4:0]        d, dsar;
  logic signed [5:0] dvco;
  logic              valid, ovr;

  assign {clk, rst_n, cmp, php, phn, cntp, cntn} = inputs;
  assign outputs = {smp, c1rst, c2rst, ns0, ns1, cmp_clk, vco_en, ph_clk, bt, d};

  vco_mash_ctrl ctrl (.*);

  // CODE LOG
  // One line a valid conversion, in the folder the simulation runs in: n dsar dvco ovr.
  integer codes;
  integer count;

  initial begin
    codes = $fopen("codes.txt", "w");
    count = 0;
  end

  always @(negedge clk)
    if (valid === 1'b1) begin
      $fdisplay(codes, "%0d %0d %0d %0d", count, dsar, dvco, ovr);
      $fflush(codes);
      count = count + 1;
    end

endmodule
