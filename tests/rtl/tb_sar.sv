// SAR search with a modelled comparator, and the alignment of dsar with valid.
`timescale 1ps/1ps

module tb_sar;
  `include "bench.svh"

  // Inputs in volts, differential, with the code that each must give.
  localparam int CASES = 12;
  real inputs[CASES] = '{0.001, -0.001, 0.5, -0.5, 1.19, -1.19, 1.5, -1.5, 0.31, -0.8, 0.0374, -0.0376};
  int  codes[CASES]  = '{16, 15, 22, 9, 31, 0, 31, 0, 20, 5, 16, 15};
  int  valids = 0;
  int  first_valid = -1;

  // The comparator model agrees with the table, a check on the bench itself.
  initial
    for (int i = 0; i < CASES; i++)
      check(sar_code(inputs[i]) == codes[i], $sformatf("code table entry %0d", i));

  // New input for the next conversion in the window.
  always @(negedge clk)
    if (k == 12) vin = inputs[(conversion + 1) % CASES];

  // Final code on the DAC once the fifth decision is in.
  always @(posedge clk) begin
    #1;
    if (k == 8)
      check(d === ~5'(codes[conversion % CASES]),
            $sformatf("conversion %0d: d = %b for %f V", conversion, d, inputs[conversion % CASES]));
  end

  // Issued code: dsar[n] during cycle 14 of conversion n+1.
  always @(negedge clk)
    if (valid === 1'b1) begin
      valids++;
      if (first_valid < 0) first_valid = conversion;
      check(k == 14, "valid in cycle 14");
      check(dsar === 5'(codes[(conversion - 1) % CASES]),
            $sformatf("dsar[%0d] = %0d, expected %0d", conversion - 1, dsar, codes[(conversion - 1) % CASES]));
    end

  always @(posedge clk) begin
    #1;
    if (k == 15) check(valid === 1'b0, "valid lasts one cycle");
  end

  initial begin
    rst_n = 1'b0;
    vin = inputs[0];
    repeat (3) @(posedge clk);
    #2000 rst_n = 1'b1;
    wait (conversion == 3 * CASES);
    check(first_valid == 3, $sformatf("first valid in conversion %0d (result 2)", first_valid));
    check(valids == 3 * CASES - 3, $sformatf("%0d valid results", valids));
    finish("tb_sar");
  end
endmodule
