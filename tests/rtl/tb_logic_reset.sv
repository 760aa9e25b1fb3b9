// Reset at every half cycle of a conversion, with the logic against its reference model and every output bit watched for unknowns.
`timescale 1ps/1ps

module tb_logic_reset;
  `include "logic_bench.svh"
  `include "converter.svh"
  `include "reference.svh"

  int cases = 0;

  // new input for the next conversion, in the window
  always @(negedge clk)
    if (!in_reset && conv >= 0 && k == 12) vin = uniform(-1.15, 1.15);

  // rst_n low offset_ps into a half cycle of a running conversion
  task automatic assert_in(input int cycle, input bit high, input int offset_ps);
    if (high) begin
      wait_low(modulo(cycle - 1, 16));
      @(posedge clk);
    end else
      wait_low(cycle);
    #offset_ps rst_n = 1'b0;
  endtask

  // on to the end of conversion 3, past the first valid result
  task automatic run_to_first_valid();
    do wait_low(15); while (conv < 3);
    check(results_compared > 0, "a valid result after the release");
  endtask

  initial begin
    phase_p = uniform(0.0, 40.0);
    phase_n = uniform(0.0, 40.0);
    count_base_p = pick(4);
    count_base_n = pick(4);
    vin = 0.3;

    // POWER-UP
    // rst_n unknown, then low; cmp and the sampler outputs stay unknown until the converter
    // first drives them after the release
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    watching = 1'b1;
    repeat (3) @(posedge clk);
    #3000 rst_n = 1'b1;
    cases++;
    run_to_first_valid();

    // EVERY HALF CYCLE
    // held for 2-6 edges, so the release falls in either half
    for (int half = 0; half < 32; half++) begin
      assert_in(half / 2, half % 2 == 0, 3000);
      repeat (2 + half % 5) @(clk);
      #3000 rst_n = 1'b1;
      cases++;
      run_to_first_valid();
    end

    // PULSES BETWEEN TWO EDGES
    for (int cycle = 0; cycle < 16; cycle++) begin
      assert_in(cycle, cycle % 2 == 0, 2000);
      #2000 rst_n = 1'b1;
      cases++;
      run_to_first_valid();
    end

    check(edges_watched > 1000, "outputs watched on every edge");
    $display("tb_logic_reset: %0d reset cases, %0d edges watched, %0d unknown outputs", cases, edges_watched,
             unknown_outputs);
    summary("tb_logic_reset");
  end
endmodule
