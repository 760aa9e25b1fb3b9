// Cosimulation wrapper: vector bit order and the code log it writes.
`timescale 1ps/1ps

module tb_cosim;
  localparam int CONVERSIONS = 20;

  logic        clk = 1'b0, rst_n = 1'b0, cmp = 1'b0;
  logic [4:0]  php, phn;
  logic [3:0]  cntp, cntn;
  logic [13:0] outputs;
  logic        smp, c1rst, c2rst, ns0, ns1, cmp_clk, vco_en, ph_clk, bt;
  logic [4:0]  d;

  always #6250 clk = ~clk;

  vco_mash_ctrl_cosim wrapper (.inputs({clk, rst_n, cmp, php, phn, cntp, cntn}), .outputs(outputs));
  assign {smp, c1rst, c2rst, ns0, ns1, cmp_clk, vco_en, ph_clk, bt, d} = outputs;

  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Comparator at +0.4 V (code 21); ring p runs 7 levels a conversion ahead of ring n.
  always @(posedge cmp_clk) cmp <= #2000 (0.4 >= 0.075 * ($itor(~d) - 16.0));

  int conversion = -1;
  int phase = 0;
  always @(posedge smp) if (rst_n) conversion++;
  always @(posedge vco_en) phase = (phase + 7) % 40;

  function automatic logic [1:0] gray(input int index);
    logic [1:0] binary;
    binary = 2'(index);
    return {binary[1], binary[1] ^ binary[0]};
  endfunction

  function automatic logic [4:0] ring_taps(input int state);
    logic [4:0] level;
    for (int i = 0; i < 5; i++) level[i] = (state >= i) && (state < i + 5);
    return level ^ 5'b01010;
  endfunction

  assign php  = ring_taps(phase % 10);
  assign cntp = {gray((phase % 10 >= 5) ? phase / 10 : phase / 10 - 1), gray(phase / 10)};
  assign phn  = 5'b01011;                        // state 0
  assign cntn = 4'b1000;

  int codes, lines, n, dsar, dvco, ovr, fields;
  initial begin
    repeat (3) @(posedge clk);
    #1 check({smp, c1rst, bt, c2rst} === 4'b1111, "smp, c1rst, bt and c2rst high in reset");
    #2000 rst_n = 1'b1;
    @(negedge smp);
    @(posedge smp);
    #1 check({c1rst, bt, c2rst} === 3'b110, "c1rst and bt with smp, c2rst low");
    @(negedge clk);
    #1 check(d === 5'b01111, "MSB trial in the output vector's low bits");
    wait (conversion == CONVERSIONS);
    @(negedge clk);

    codes = $fopen("codes.txt", "r");
    check(codes != 0, "codes.txt written");
    lines = 0;
    while (codes != 0 && !$feof(codes)) begin
      fields = $fscanf(codes, "%d %d %d %d\n", n, dsar, dvco, ovr);
      if (fields != 4) break;
      check(n == lines, $sformatf("line %0d numbered %0d", lines, n));
      check(dsar == 21, $sformatf("line %0d: dsar %0d", lines, dsar));
      check(dvco == 7, $sformatf("line %0d: dvco %0d", lines, dvco));
      check(ovr == 0, $sformatf("line %0d: ovr %0d", lines, ovr));
      lines++;
    end
    // Results 2 to CONVERSIONS-2 are issued by conversion CONVERSIONS.
    check(lines == CONVERSIONS - 3, $sformatf("%0d lines", lines));
    $display("tb_cosim: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "tb_cosim failed");
    $finish;
  end
endmodule
