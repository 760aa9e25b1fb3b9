// Switching activity of the routed logic over a run of conversions, for OpenSTA's power report.
`timescale 1ps/1ps

module activity_tb;
  `include "bench.svh"

  localparam int SETTLE      = 6;                // conversions before the record
  localparam int CONVERSIONS = 32;               // conversions in the record
  localparam real AMPLITUDE  = 0.85;             // -3 dBFS of 1.2 V
  localparam real FREQUENCY  = 156.25e3;         // Hz, one period over the record at 5 MS/s

  // RINGS
  // Each ring turns at its own pace; the samplers' outputs change only as ph_clk rises.
  int ring_p = 0, ring_n = 0;
  int seed = 7;
  always @(negedge clk)
    if (k >= 10) begin
      ring_p += 2 + ($urandom(seed) % 2);
      ring_n += 2;
    end else if (k >= 0) begin
      ring_p += ($urandom(seed) % 2);
      ring_n += ($urandom(seed) % 2);
    end
  always @(posedge ph_clk) begin
    #800;
    phase_p = ring_p % 40;
    phase_n = ring_n % 40;
  end

  realtime start;
  int codes;

  // CODES
  // logged, so that the gate-level run can be held against the RTL's
  always @(posedge clk) if (valid === 1'b1) $fdisplay(codes, "%0d %0d %0d", dsar, dvco, ovr);

  // INPUT
  always @(posedge smp) vin = AMPLITUDE * $sin(2.0 * 3.14159265 * FREQUENCY * $realtime * 1e-12);

  initial begin
    codes = $fopen("activity_codes.txt", "w");
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait (conversion == SETTLE);
    start = $realtime;
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    wait (conversion == SETTLE + CONVERSIONS);
    $dumpoff;
    $display("activity: %0d conversions, %0.0f ns", CONVERSIONS, ($realtime - start) / 1000);
    $finish;
  end
endmodule
