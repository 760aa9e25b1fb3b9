// Readout slot: LFSR period and an even spread of ph_clk over its allowed cycles.
`timescale 1ps/1ps

module tb_slots;
  `include "bench.svh"

  localparam int PERIOD = 32767;                 // 2^15 - 1 conversions

  int          count[16];
  int          ph_cycle = -1;
  logic [14:0] start_state;
  int          period = 0;

  always @(posedge clk) begin
    #1;
    if (k >= 0 && ph_clk) ph_cycle = k;
  end

  always @(negedge clk)
    if (k == 15 && conversion < PERIOD) begin
      count[ph_cycle]++;
      ph_cycle = -1;
    end

  initial begin
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #2000 rst_n = 1'b1;
    wait (conversion == 0);
    @(negedge clk);
    start_state = dut.lfsr;
    while (period == 0 || dut.lfsr != start_state) begin
      wait (k == 1);
      wait (k == 0);
      @(negedge clk);
      period++;
      if (period > PERIOD + 1) break;
    end
    check(period == PERIOD, $sformatf("LFSR period %0d conversions", period));
    // Three fresh bits a conversion over a whole period: 000 once less than the others.
    check(count[1] == 4095, $sformatf("slot 1 used %0d times", count[1]));
    for (int slot = 3; slot <= 9; slot++)
      check(count[slot] == 4096, $sformatf("slot %0d used %0d times", slot, count[slot]));
    check(count[0] == 0 && count[2] == 0 && count[10] == 0, "no readout in cycles 0, 2 or 10");
    finish("tb_slots");
  end
endmodule
