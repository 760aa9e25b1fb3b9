// Ring phase decoding: all 40 states, stale counter copies and single bubbles.
`timescale 1ps/1ps

module tb_decode;
  `include "bench.svh"

  localparam int PLAIN   = 80;                   // all states, copies settled
  localparam int STALE   = 80;                   // states 0 and 5 with the stepping copy still old
  localparam int BUBBLED = 400;                  // one tap of ring p flipped on every other sample
  localparam int TOTAL   = PLAIN + STALE + BUBBLED;

  int         plan_p[TOTAL + 1], plan_n[TOTAL + 1];
  bit         plan_stale[TOTAL + 1];
  logic [4:0] plan_bubble[TOTAL + 1];
  int         seen[40];
  int         seen_stale[40];

  // Reference decoder: nearest state of the ring, the state between two equally near ones.
  function automatic int nearest_state(input logic [4:0] taps);
    logic [4:0] level, differ;
    int distance[10];
    int best, first, second;
    level = taps ^ 5'b01010;
    best = 6;
    for (int s = 0; s < 10; s++) begin
      differ = level ^ ring_level(s);
      distance[s] = 0;
      for (int i = 0; i < 5; i++) distance[s] += differ[i];
      if (distance[s] < best) best = distance[s];
    end
    first = -1;
    second = -1;
    for (int s = 0; s < 10; s++)
      if (distance[s] == best) begin
        if (first < 0) first = s;
        else second = s;
      end
    if (second < 0) return first;
    if ((second - first) == 2) return first + 1;
    return (second + 1) % 10;                    // first = 0, second = 8
  endfunction

  // Phase difference that the logic should read from the plan of conversion n.
  function automatic int planned_difference(input int n);
    int state, error;
    state = plan_p[n] % 10;
    error = (nearest_state(ring_taps(plan_p[n]) ^ plan_bubble[n]) - state + 15) % 10 - 5;
    return plan_p[n] + error - plan_n[n];
  endfunction

  task automatic apply(input int n);
    phase_p  = plan_p[n];
    phase_n  = plan_n[n];
    stale_p  = plan_stale[n];
    stale_n  = plan_stale[n];
    bubble_p = plan_bubble[n];
    seen[plan_p[n]]++;
    if (plan_stale[n]) seen_stale[plan_p[n]]++;
  endtask

  initial begin
    plan_p[0] = 0;
    plan_n[0] = 5;
    for (int n = 0; n <= TOTAL; n++) begin
      if (n > 0) begin
        plan_p[n] = (plan_p[n - 1] + ((n % 2) ? 11 : 30)) % 40;    // +11, -10
        plan_n[n] = (plan_n[n - 1] + ((n % 2) ? 3 : 38)) % 40;     // +3, -2
      end
      plan_stale[n]  = (n >= PLAIN && n < PLAIN + STALE) || (n >= PLAIN + STALE && (n / 7) % 2);
      plan_bubble[n] = 5'b0;
      if (n >= PLAIN + STALE && n % 2 == 0)
        plan_bubble[n] = 5'b00001 << (((n - PLAIN - STALE) / 80) % 5);
    end
  end

  always @(negedge clk)
    if (k == 12 && conversion < TOTAL) apply(conversion + 1);

  int n, expected;
  always @(negedge clk)
    if (valid === 1'b1) begin
      n = conversion - 1;
      expected = wrap40(planned_difference(n + 1) - planned_difference(n));
      check(dvco === 6'(expected),
            $sformatf("dvco[%0d] = %0d, expected %0d (ring p %0d -> %0d, bubble %b, stale %0d)",
                      n, dvco, expected, plan_p[n], plan_p[n + 1], plan_bubble[n + 1], plan_stale[n + 1]));
      check(ovr === 1'b0, "no over-range");
    end

  initial begin
    rst_n = 1'b0;
    vin = 0.01;
    #1 apply(0);
    repeat (3) @(posedge clk);
    #2000 rst_n = 1'b1;
    wait (conversion == TOTAL);
    for (int phase = 0; phase < 40; phase++) begin
      check(seen[phase] >= 2, $sformatf("state %0d visited", phase));
      if (phase % 5 == 0)
        check(seen_stale[phase] >= 1, $sformatf("state %0d visited with a stale copy", phase));
    end
    finish("tb_decode");
  end
endmodule
