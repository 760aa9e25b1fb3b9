// Phase sequence, edge timing and non-overlap of the control outputs.
`timescale 1ps/1ps

module tb_phases;
  `include "bench.svh"

  localparam int CONVERSIONS = 120;

  // EDGE TIMING
  // Every control output may change only at a clock edge: a glitch or a late gate shows here.
  realtime clock_edge = 0;
  always @(clk) clock_edge = $realtime;
  always @(smp or c1rst or ns0 or ns1 or cmp_clk or vco_en or ph_clk or bt or d)
    if (rst_n === 1'b1 && $realtime > 0)
      check($realtime == clock_edge, "control output changes between clock edges");

  // EDGE COUNTS, per conversion
  int rises_smp, rises_c1rst, rises_cmp, rises_ns0, rises_ns1, rises_vco, rises_ph;
  int ph_cycle;
  int slot_seen[16];
  always @(posedge smp)     rises_smp++;
  always @(posedge c1rst)   rises_c1rst++;
  always @(posedge cmp_clk) rises_cmp++;
  always @(posedge ns0)     rises_ns0++;
  always @(posedge ns1)     rises_ns1++;
  always @(posedge vco_en)  rises_vco++;
  always @(posedge ph_clk) rises_ph++;

  // LEVELS IN EACH HALF CYCLE
  always @(posedge clk) begin
    #1;
    if (k >= 0) begin
      check(smp === (k <= 2), $sformatf("smp in high phase of cycle %0d", k));
      check(bt === smp, "bt follows smp");
      check(c1rst === (k <= 2), $sformatf("c1rst in cycle %0d", k));
      check(cmp_clk === (k >= 3 && k <= 7), $sformatf("cmp_clk in high phase of cycle %0d", k));
      check(ns0 === (k == 8), $sformatf("ns0 in high phase of cycle %0d", k));
      check(ns1 === (k == 9), $sformatf("ns1 in high phase of cycle %0d", k));
      check(vco_en === (k >= 10), $sformatf("vco_en in cycle %0d", k));
      if (ph_clk) ph_cycle = k;
      check(c2rst === 1'b0, "c2rst low out of reset");
      if (k >= 1 && k <= 3) check(d === 5'b01111, "MSB trial on the DAC through sampling");
    end
  end

  always @(negedge clk) begin
    #1;
    if (k >= 0) begin
      check(smp === (k <= 1), $sformatf("smp in low phase of cycle %0d", k));
      check(bt === smp, "bt follows smp");
      check(c1rst === (k <= 2), $sformatf("c1rst in low phase of cycle %0d", k));
      check({cmp_clk, ns0, ns1, ph_clk} === 4'b0, "gated outputs low in the low phase");
      check(vco_en === (k >= 10), "vco_en in low phase");
      if (k <= 2) check(d === 5'b01111, "MSB trial on the DAC through sampling");
    end
  end

  // NON-OVERLAP of the switch phases (c1rst overlaps smp by design)
  always @(posedge clk or negedge clk) begin
    #1;
    check(!(smp && (ns0 || ns1 || cmp_clk)), "smp overlaps ns0, ns1 or cmp_clk");
    check(!(c1rst && (ns0 || ns1)), "c1rst overlaps ns0 or ns1");
    check(!(ns0 && ns1), "ns0 overlaps ns1");
    check(!(cmp_clk && (ns0 || ns1)), "cmp_clk overlaps ns0 or ns1");
    check(!(vco_en && (smp || cmp_clk || ns0 || ns1 || c1rst)), "vco_en overlaps a switch phase");
  end

  // ONE CONVERSION'S TALLY, at the end of cycle 15
  always @(negedge clk)
    if (k == 15 && conversion == 0)
      {rises_smp, rises_c1rst, rises_cmp, rises_ns0, rises_ns1, rises_vco, rises_ph} = '0;
    else if (k == 15) begin
      check(rises_smp == 1 && rises_c1rst == 1 && rises_vco == 1, "one smp, c1rst and vco_en pulse");
      check(rises_cmp == 5, $sformatf("five cmp_clk pulses, saw %0d", rises_cmp));
      check(rises_ns0 == 1 && rises_ns1 == 1, "one ns0 and one ns1 pulse");
      check(rises_ph == 1, $sformatf("one ph_clk pulse, saw %0d", rises_ph));
      check(ph_cycle == 1 || (ph_cycle >= 3 && ph_cycle <= 9),
            $sformatf("ph_clk in cycle %0d", ph_cycle));
      slot_seen[ph_cycle]++;
      {rises_smp, rises_c1rst, rises_cmp, rises_ns0, rises_ns1, rises_vco, rises_ph} = '0;
    end

  initial begin
    rst_n = 1'b0;
    vin = 0.2;
    #1;
    check(c2rst === 1'b1, "c2rst high in reset");
    repeat (3) @(posedge clk);
    #2000;
    check(c2rst === 1'b1 && {smp, c1rst, bt} === 3'b111 && vco_en === 1'b0, "reset levels");
    rst_n = 1'b1;
    #1;
    check(c2rst === 1'b0, "c2rst follows rst_n");

    wait (conversion == CONVERSIONS);
    for (int slot = 0; slot < 16; slot++)
      if (slot == 1 || (slot >= 3 && slot <= 9))
        check(slot_seen[slot] > 0, $sformatf("ph_clk slot %0d used", slot));
      else
        check(slot_seen[slot] == 0, $sformatf("ph_clk slot %0d never used", slot));
    finish("tb_phases");
  end
endmodule
