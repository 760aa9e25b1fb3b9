// Reset: every output known from the first clock edge in reset on, with unknown inputs.
`timescale 1ps/1ps

module tb_reset;
  `include "bench.svh"

  logic [30:0] outputs;
  assign outputs = {smp, c1rst, c2rst, ns0, ns1, cmp_clk, vco_en, ph_clk, bt, d, dsar, dvco, valid, ovr};

  bit watching = 0;
  int first_valid = -1;

  always @(posedge clk or negedge clk) begin
    #1;
    if (watching) check(!$isunknown(outputs), $sformatf("outputs known: %b", outputs));
  end

  always @(negedge clk)
    if (valid === 1'b1 && first_valid < 0) first_valid = conversion;

  int issued = 0, flagged = 0;
  always @(negedge clk)
    if (valid === 1'b1 && vin == -1.15) begin
      issued++;
      if (ovr !== 1'b0) flagged++;
      check(dsar === 5'd0 && dvco === 6'sd0, "code 0 and no phase advance");
    end

  task automatic reset_levels(input string when);
    check(c2rst === 1'b1, {"c2rst high ", when});
    check({smp, c1rst, bt} === 3'b111, {"top plates tracking and C1 at vcm ", when});
    check({ns0, ns1, cmp_clk, vco_en, ph_clk} === 5'b0, {"other control outputs low ", when});
    check(d === 5'b00000, {"DAC inputs low ", when});
    check({dsar, dvco, valid, ovr} === '0, {"results cleared ", when});
  endtask

  // As reset ends, smp, c1rst and bt fall together on a rising clock edge and smp rises again
  // one cycle later as cycle 0 of the first conversion, as it did with them low in reset.
  task automatic release_sequence(input string when);
    realtime fall;
    @(negedge smp);
    fall = $realtime;
    #1 check(clk === 1'b1 && {c1rst, bt, c2rst} === 3'b000, {"smp, c1rst and bt fall on a rising edge ", when});
    @(posedge smp);
    check($realtime - fall == 2 * HALF_PERIOD, {"one cycle low before the first sample ", when});
    #1 check(k == 0 && conversion == 0 && c1rst === 1'b1 && bt === 1'b1, {"first conversion starts ", when});
  endtask

  initial begin
    // Inputs unknown while reset is held.
    rst_n = 1'b0;
    force cmp = 1'bx;
    force php = 5'bx;
    force phn = 5'bx;
    force cntp = 4'bx;
    force cntn = 4'bx;
    @(posedge clk);
    watching = 1;
    repeat (3) @(posedge clk);
    #1 reset_levels("in reset");

    #2000;
    release cmp;
    release php;
    release phn;
    release cntp;
    release cntn;
    vin = 0.4;
    phase_p = 17;
    phase_n = 3;
    rst_n = 1'b1;
    release_sequence("after power-up");
    wait (conversion == 6);
    check(first_valid == 3, $sformatf("first valid in conversion %0d", first_valid));

    // Reset in the middle of a conversion acts at once.
    wait (k == 5);
    #3000 rst_n = 1'b0;
    #1 reset_levels("after a reset in cycle 5");
    first_valid = -1;
    repeat (5) @(posedge clk);
    #2000 rst_n = 1'b1;
    release_sequence("after the second reset");
    wait (conversion == 6);
    check(first_valid == 3, $sformatf("first valid in conversion %0d after the second reset", first_valid));

    // No flag from the pipeline's reset contents: code 0 inside the SAR's range, rings 20 levels
    // apart and still, so every result is 0 levels and none leaves the linear range.
    wait (k == 9);
    #3000 rst_n = 1'b0;
    vin = -1.15;
    phase_p = 20;
    phase_n = 0;
    first_valid = -1;
    repeat (2) @(posedge clk);
    #2000 rst_n = 1'b1;
    release_sequence("after the third reset");
    wait (conversion == 8);
    check(flagged == 0 && issued == 5, $sformatf("%0d of %0d results at code 0 flagged", flagged, issued));
    finish("tb_reset");
  end
endmodule
