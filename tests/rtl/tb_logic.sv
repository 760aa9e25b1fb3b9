// Logic against its reference model around a behavioural converter, over seeded random and directed inputs.
`timescale 1ps/1ps

module tb_logic;
  `include "logic_bench.svh"
  `include "converter.svh"
  `include "reference.svh"

  localparam int STEPS = 2600;                   // conversions planned

  // PLAN
  // One entry a conversion, applied in cycle 12 of the one before. A reset entry asserts rst_n
  // at a half cycle (2 x cycle, +1 for the low half) of the next conversion that reaches it, and
  // is applied then for the first conversion after the release.
  real plan_vin[STEPS];
  real plan_offset[STEPS];
  real plan_centre[STEPS];
  real plan_idle[STEPS];
  int  plan_place_ring[STEPS];
  real plan_place_at[STEPS];
  int  plan_bubble_ring[STEPS];
  int  plan_bubble_tap[STEPS];
  int  plan_reset[STEPS];
  real plan_difference[STEPS];
  bit  plan_aim[STEPS];                          // window aimed off the mean
  real plan_deviation[STEPS];                    // levels

  int  step;
  bit  aim = 1'b0;
  real deviation = 0.0;

  task automatic random_bubble(input int s, input real chance);
    if (uniform(0.0, 1.0) < chance) begin
      plan_bubble_ring[s] = 1 + pick(2);
      plan_bubble_tap[s] = pick(5);
    end
  endtask

  task automatic make_plan();
    real offset, centre, idle;
    int  s;
    for (s = 0; s < STEPS; s++) begin
      if (s % 100 == 0) offset = uniform(-5.0, 5.0);
      if (s % 50 == 0) begin
        centre = uniform(150.0e6, 250.0e6);
        idle = uniform(20.0e6, 45.0e6);
      end
      plan_vin[s] = uniform(-1.15, 1.15);
      plan_offset[s] = offset;
      plan_centre[s] = centre;
      plan_idle[s] = idle;
      plan_place_ring[s] = 0;
      plan_place_at[s] = 0.0;
      plan_bubble_ring[s] = 0;
      plan_bubble_tap[s] = 0;
      plan_reset[s] = -1;
      plan_difference[s] = -1.0;
      plan_aim[s] = 1'b0;
      plan_deviation[s] = 0.0;
    end

    // random inputs with natural stale counts and 10 % bubbles: 0-1199
    for (s = 0; s < 1200; s++) random_bubble(s, 0.1);

    // a slow sine near full scale: 1200-1499
    for (s = 1200; s < 1500; s++) begin
      plan_vin[s] = 1.1 * $sin(6.283185307 * (s - 1200) / 97.3) + uniform(-0.01, 0.01);
      random_bubble(s, 0.05);
    end

    // stale counts: each ring read within a counter's lag after tap 0's rising (q stale) or
    // falling (r stale) edge, every fifth with a bubble on the same ring: 1500-1699
    for (s = 1500; s < 1700; s++) begin
      plan_place_ring[s] = 1 + (s % 4) / 2;
      plan_place_at[s] = ((s % 2) ? 5.0 : 0.0) + 0.5 * COUNT_LAG;
      if (s % 5 == 0) begin
        plan_bubble_ring[s] = plan_place_ring[s];
        plan_bubble_tap[s] = pick(5);
      end
    end

    // a bubble at every tap in every state of each ring: 1700-1799
    for (s = 1700; s < 1800; s++) begin
      plan_place_ring[s] = 1 + (s - 1700) / 50;
      plan_place_at[s] = ((s - 1700) % 10) + 0.5;
      plan_bubble_ring[s] = plan_place_ring[s];
      plan_bubble_tap[s] = ((s - 1700) / 10) % 5;
    end

    // over-range and returns: 1800-1999
    for (s = 1800; s < 1812; s++) plan_vin[s] = 1.3;
    for (s = 1812; s < 1842; s++) plan_vin[s] = 1.3 * (1842 - s) / 30.0;          // slow return
    for (s = 1842; s < 1862; s++) plan_vin[s] = uniform(-0.1, 0.1);
    for (s = 1862; s < 1874; s++) plan_vin[s] = -1.3;
    for (s = 1874; s < 1894; s++) plan_vin[s] = uniform(-0.05, 0.05);             // fast return
    for (s = 1894; s < 1934; s++) plan_vin[s] = (((s - 1894) / 10) % 2 ? -1.0 : 1.0) * uniform(1.1, 1.35);
    for (s = 1934; s < 1944; s++) plan_vin[s] = 1.25;
    for (s = 1944; s < 1954; s++) plan_vin[s] = -1.25;
    for (s = 1954; s < 2000; s++) plan_vin[s] = uniform(-1.3, 1.3);

    // ring and pair offsets that drive the mean into its clamp both ways: 2000-2149
    for (s = 2000; s < 2060; s++) plan_offset[s] = 14.0;
    for (s = 2060; s < 2120; s++) plan_offset[s] = -14.0;
    for (s = 2120; s < 2150; s++) plan_offset[s] = 0.0;

    // the edges of the unwrap window: every other window aimed 18.5-21.5 levels off the mean
    // either way, so the advance falls on both sides of m-20 and m+19: 2150-2299
    for (s = 2150; s < 2300; s++) begin
      plan_vin[s] = uniform(-1.0, 1.0);
      plan_offset[s] = 0.0;
      plan_aim[s] = (s % 2 == 0);
      plan_deviation[s] = (pick(2) ? 1.0 : -1.0) * uniform(18.5, 21.5);
    end

    // the edges of the linear range at the end codes: code 0 or 31 inside the SAR's range with
    // the window aimed 14-17 levels off the mean, then a mid code that ends the flag: 2300-2449
    for (s = 2300; s < 2450; s++) begin
      plan_offset[s] = 0.0;
      if (s % 2) plan_vin[s] = uniform(-0.3, 0.3);
      else begin
        plan_vin[s] = pick(2) ? 1.19 : -1.15;
        plan_aim[s] = 1'b1;
        plan_deviation[s] = (pick(2) ? 1.0 : -1.0) * uniform(14.0, 17.0);
      end
    end

    // resets: one with the input at code 0 inside the SAR's range and the rings' power-up
    // difference 20 levels off, two at other cycles and halves: 2450-2599
    plan_reset[2450] = 2 * 5;
    for (s = 2450; s < 2460; s++) plan_vin[s] = -1.15;
    plan_difference[2450] = 20.5;
    plan_reset[2460] = 2 * 12 + 1;
    plan_reset[2470] = 2 * 0;
    plan_difference[2470] = 33.5;
  endtask

  task automatic apply(input int s);
    vin = plan_vin[s];
    offset_levels = plan_offset[s];
    centre_hz = plan_centre[s];
    idle_hz = plan_idle[s];
    place_ring = plan_place_ring[s];
    place_at = plan_place_at[s];
    bubble_ring = plan_bubble_ring[s];
    bubble_tap = plan_bubble_tap[s];
    aim = plan_aim[s];
    deviation = plan_deviation[s];
    if (plan_difference[s] >= 0.0) set_ring_difference(plan_difference[s]);
  endtask

  // An aimed window: once ns1 has set Vint, the offset puts the advance the planned deviation
  // off the mean as it stands (one more result may move the mean before this one is unwrapped).
  always @(negedge clk)
    if (!in_reset && conv >= 0 && k == 9 && aim) offset_levels = mean_level() + deviation - K_VCO * vint;

  task automatic reset_at(input int half, input int hold_cycles);
    if (half % 2) wait_low(half / 2);
    else begin
      wait_low(modulo(half / 2 - 1, 16));
      @(posedge clk);
    end
    #3000 rst_n = 1'b0;
    apply(step);
    repeat (hold_cycles) @(posedge clk);
    #2000 rst_n = 1'b1;
  endtask

  int resets = 0;

  initial begin
    make_plan();
    phase_p = uniform(0.0, 40.0);
    phase_n = uniform(0.0, 40.0);
    count_base_p = pick(4);
    count_base_n = pick(4);
    for (int i = 0; i < HISTORY; i++) slot[i] = -1;

    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    step = 0;
    apply(0);
    repeat (3) @(posedge clk);
    #2000 rst_n = 1'b1;

    for (step = 1; step < STEPS; step++)
      if (plan_reset[step] >= 0) begin
        reset_at(plan_reset[step], 1 + resets);
        resets++;
      end else begin
        wait_low(12);
        apply(step);
      end
    wait_low(12);
    wait_low(15);

    // SUMMARY
    check(results_compared >= 2000, "at least 2000 results compared");
    check(truth_compared >= 1500, "at least 1500 results against the rings' advance");
    check(over_range_results >= 20, "over-range results reached");
    check(mean_clamped >= 20, "mean clamp reached");
    check(stale_readouts >= 200, "ring samples beside tap 0's edges with a stale count copy");
    check(bubble_readouts >= 200, "ring samples with a bubble");
    for (int cycle = 0; cycle < 16; cycle++)
      if (allowed_slot(cycle))
        check(slot_use[cycle] >= readouts / 16, "every allowed ph_clk cycle used");
    $display("tb_logic: %0d conversions planned, %0d results compared, %0d against the rings' advance",
             STEPS, results_compared, truth_compared);
    $display("tb_logic: %0d over-range results, %0d mean updates at the clamp, %0d resets", over_range_results,
             mean_clamped, resets + 1);
    $display("tb_logic: %0d readouts, %0d ring samples with a stale count copy, %0d with a bubble", readouts,
             stale_readouts, bubble_readouts);
    $display("tb_logic: %0d unknown outputs", unknown_outputs);
    summary("tb_logic");
  end

  initial begin
    @(posedge clk);
    watching = 1'b1;
  end
endmodule
