// Running mean: frozen at an end code, clamped to +/-8 levels, no lock 40 levels off.
`timescale 1ps/1ps

module tb_mean;
  `include "bench.svh"

  localparam int TOTAL = 230;
  localparam int LIMIT = 8 * 64;                 // mean clamp in the logic's fixed point

  real plan_vin[TOTAL];
  int  plan_step[TOTAL];                         // phase advance of ring p in the window
  int  plan_dvco[TOTAL];                         // expected dvco, unwrapped by the logic
  bit  plan_ovr[TOTAL];
  bit  plan_frozen[TOTAL];
  int  n = 0;

  task automatic add(input real volts, input int step, input int expected, input bit flag);
    plan_vin[n]    = volts;
    plan_step[n]   = step;
    plan_dvco[n]   = expected;
    plan_ovr[n]    = flag;
    plan_frozen[n] = (sar_code(volts) == 0) || (sar_code(volts) == 31);
    n++;
  endtask

  // Over-range at +1.3 V: the phase advance grows past +19 and wraps to -17, which is flagged.
  int RISE[12] = '{6, 12, 18, 23, 23, 23, 23, 23, 10, 23, 23, 23};
  int SEEN[12] = '{6, 12, 18, -17, -17, -17, -17, -17, 10, -17, -17, -17};
  bit FLAG[12] = '{0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1};

  initial begin
    repeat (24) add(0.01, 0, 0, 0);
    for (int i = 0; i < 12; i++) add(1.3, RISE[i], SEEN[i], FLAG[i]);
    // Slow return: the SAR leaves its end code while the advance is still high.
    for (int i = 0; i < 20; i++) add(1.1 - 0.055 * i, (i < 10) ? 19 - 2 * i : 0, (i < 10) ? 19 - 2 * i : 0, 0);
    repeat (40) add(0.01, 12, 12, 0);            // mean runs into +8
    repeat (60) add(0.01, -12, -12, 0);          // and into -8
    repeat (60) add(0.01, 0, 0, 0);
    add(-1.3, -18, -18, 1);                      // negative over-range
    add(-1.3, -23, 17, 1);
    repeat (12) add(0.01, 0, 0, 0);
    if (n != TOTAL) $fatal(1, "plan has %0d conversions", n);
  end

  // Conversion n+1 is sampled after the window of conversion n.
  always @(negedge clk)
    if (k == 12 && conversion < TOTAL - 1) begin
      phase_p = (phase_p + plan_step[conversion] + 40) % 40;
      vin = plan_vin[conversion + 1];
    end

  // The mean takes result n as conversion n+2 begins.
  int mean_before;
  bit frozen = 0;
  int result;
  int highest = 0, lowest = 0;
  always @(negedge clk) begin
    if (valid === 1'b1) begin
      result = conversion - 1;
      check(dvco === 6'(plan_dvco[result]),
            $sformatf("dvco[%0d] = %0d, expected %0d", result, dvco, plan_dvco[result]));
      check(ovr === plan_ovr[result], $sformatf("ovr[%0d] = %b", result, ovr));
      mean_before = dut.mean;
      frozen = plan_frozen[result];
    end
    if (k == 1) begin
      if (frozen) check(dut.mean == mean_before, $sformatf("mean frozen at end code, result %0d", result));
      check(dut.mean <= LIMIT && dut.mean >= -LIMIT, "mean within +/-8 levels");
      if (dut.mean > highest) highest = dut.mean;
      if (dut.mean < lowest)  lowest  = dut.mean;
    end
  end

  initial begin
    rst_n = 1'b0;
    #1 vin = 0.01;
    repeat (3) @(posedge clk);
    #2000 rst_n = 1'b1;
    wait (conversion == TOTAL);
    check(highest == LIMIT, $sformatf("mean reaches +8 levels (%0d)", highest));
    check(lowest == -LIMIT, $sformatf("mean reaches -8 levels (%0d)", lowest));
    finish("tb_mean");
  end
endmodule
