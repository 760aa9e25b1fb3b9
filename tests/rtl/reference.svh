// Reference model of the conversion logic, from the plan's conversion timing, SAR, phase readout
// and unwrapping rules, compared with the logic on every clock edge.

  // CONSTANTS
  localparam int CHECK_PS   = 100;               // after each clock edge
  localparam int LINEAR     = 15;                // levels either side of the mean (+/-30 mV at K_nom)
  localparam int MEAN_UNIT  = 64;                // the mean counts 1/64 level
  localparam int MEAN_STEPS = 16;                // m moves by (dvco - m)/16, truncated toward zero
  localparam int MEAN_LIMIT = 8 * MEAN_UNIT;     // +/-8 levels
  localparam int HISTORY    = 4096;

  function automatic int modulo(input int value, input int base);
    return ((value % base) + base) % base;
  endfunction

  // TIMELINE
  // rst_n acts at once and is taken back on the second rising edge after it rises; one idle
  // cycle follows, then cycle 0 of conversion 0. Cycle k's high half comes first.
  bit in_reset = 1'b1;
  int release_edges = 0;
  int conv = -1;                                 // conversion since reset, -1 before the first
  int k = 15;

  // falling edge of a cycle of a running conversion
  task automatic wait_low(input int cycle);
    do @(negedge clk); while (in_reset || conv < 0 || k != cycle);
  endtask

  // SAR
  // The MSB trial is on the DAC from the falling edge of cycle 0 through the sampling instant
  // (falling edge of cycle 2). The comparator decides in the high half of cycles 3-7 and each
  // falling edge applies the decision and the next trial; the final code stays on the DAC
  // through ns0 and the window. d is the complement of the code (P side follows d).
  logic [4:0] expected_d = 5'b00000;
  logic [4:0] dac_steps[5];
  real        vint_model = 0.0;
  int         code[HISTORY];
  real        vint_window[HISTORY];

  task automatic sample_and_convert();
    real sampled, residue, shared;
    int  trial, result;
    sampled = vin;
    result = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      trial = result | (1 << bit_index);
      // bt has fallen after sampling: half a unit off the top plates
      if (top_plate(sampled, 15, 1'b1, 31 - trial, 1'b0) + GAIN_INT * vint_model > 0.0) result = trial;
      dac_steps[4 - bit_index] = (bit_index > 0) ? 5'(result | (1 << (bit_index - 1))) : 5'(result);
    end
    code[conv] = result;
    residue = top_plate(sampled, 15, 1'b1, 31 - result, 1'b0);
    shared = share(CDAC, residue, C1_UNITS, 0.0);
    vint_model = share(C1_UNITS, shared, C2_UNITS, vint_model);
    vint_window[conv] = vint_model;
  endtask

  // PHASE DECODING
  // Ring state: the nearest of the ten states of an inverting five-stage ring to the five taps;
  // one bubble can leave two states equally near, two apart, and the one between them is taken.
  function automatic int ring_state(input logic [4:0] taps);
    int distance[10];
    int best, first, second;
    best = 6;
    for (int state = 0; state < 10; state++) begin
      distance[state] = 0;
      for (int i = 0; i < 5; i++)
        if (taps[i] !== (((modulo(state - i, 10) < 5) ? 1'b1 : 1'b0) ^ ((i % 2) ? 1'b1 : 1'b0)))
          distance[state]++;
      if (distance[state] < best) best = distance[state];
    end
    first = -1;
    second = -1;
    for (int state = 0; state < 10; state++)
      if (distance[state] == best) begin
        if (first < 0) first = state;
        else if (second < 0) second = state;
        else return -1;
      end
    if (second < 0) return first;
    if (modulo(second - first, 10) == 2) return modulo(first + 1, 10);
    if (modulo(first - second, 10) == 2) return modulo(second + 1, 10);
    return -1;
  endfunction

  function automatic int twisted_count(input logic [1:0] bits);
    case (bits)
      2'b00: return 0;
      2'b01: return 1;
      2'b11: return 2;
      2'b10: return 3;
      default: return -100;
    endcase
  endfunction

  // Ring phase in levels (0-39). The direct count q steps as state 0 begins, the retimed count r
  // as state 5 begins; each is read only in the states farthest from its own step, q in 3-7 and r
  // in 8-2, where r counts from state 5.
  function automatic int ring_phase(input logic [4:0] taps, input logic [3:0] counts);
    int state;
    state = ring_state(taps);
    if (state < 0) return -1000;
    if (state >= 3 && state <= 7) return modulo(10 * twisted_count(counts[1:0]) + state, 40);
    return modulo(10 * twisted_count(counts[3:2]) + 5 + modulo(state - 5, 10), 40);
  endfunction

  // READOUT
  // ph_clk is taken as observed: one high phase a conversion, in cycle 1 or 3-9 (cycle 0 begins
  // as the window closes, cycle 2's pulse ends at the sampling instant).
  int  slot[HISTORY];
  int  phase_read[HISTORY];
  real true_read[HISTORY];
  int  bubble_read[HISTORY];
  real window_vint_seen[HISTORY];
  real window_levels_seen[HISTORY];
  int  slot_use[16];
  int  readouts = 0;
  int  stale_readouts = 0;                       // ring samples with a count copy not yet stepped
  int  bubble_readouts = 0;

  function automatic bit allowed_slot(input int cycle);
    return cycle == 1 || (cycle >= 3 && cycle <= 9);
  endfunction

  task automatic read_phases();
    int phase_p, phase_n;
    phase_p = ring_phase(php, cntp);
    phase_n = ring_phase(phn, cntn);
    phase_read[conv] = modulo(phase_p - phase_n, 40);
    true_read[conv] = readout_difference;
    bubble_read[conv] = (readout_bubble != 0) ? 1 : 0;
    readouts++;
    stale_readouts += readout_stale;
    if (readout_bubble != 0) bubble_readouts++;
    // the model against the rings it reads
    check(phase_p >= 0 && phase_n >= 0, "reference: taps decode to a ring state");
    if (readout_bubble != 1) check(phase_p == readout_level_p, "reference: ring p read as it stands");
    if (readout_bubble != 2) check(phase_n == readout_level_n, "reference: ring n read as it stands");
  endtask

  // RESULTS
  // Result n (dsar[n], dvco[n] of the window of conversion n) is issued with valid as cycle 14
  // of conversion n+1 begins. dvco is the phase advance wrap40(phi[n+1] - phi[n]) placed in the 40
  // levels m-20..m+19 around the running mean m. The flag is set at an end code with |dvco - m|
  // beyond the linear range, and held while the code stays at an end code. The mean takes valid
  // results off the end codes only, and is clamped to +/-8 levels. Results 0 and 1 are not valid.
  int  mean = 0;                                 // 1/MEAN_UNIT levels
  bit  flag_before = 1'b0;
  bit  issue_edge = 1'b0;
  bit  compare_result = 1'b0;
  int  expected_dsar = 0, expected_dvco = 0;
  bit  expected_ovr = 1'b0;
  int  results_compared = 0;
  int  truth_compared = 0;
  int  over_range_results = 0;
  int  mean_clamped = 0;

  function automatic int mean_level();
    return int'($floor((mean + MEAN_UNIT / 2) / real'(MEAN_UNIT)));
  endfunction

  function automatic int unwrap(input int advance, input int centre);
    int level;
    level = advance;
    while (level < centre - 20) level += 40;
    while (level > centre + 19) level -= 40;
    return level;
  endfunction

  task automatic issue_result();
    int  n, centre, level;
    bit  end_code, beyond;
    real advance_true, error;
    n = conv - 1;
    centre = mean_level();
    level = unwrap(modulo(phase_read[conv] - phase_read[n], 40), centre);
    beyond = (level > centre + LINEAR) || (level < centre - LINEAR);
    end_code = (code[n] == 0) || (code[n] == 31);
    expected_dsar = code[n];
    expected_dvco = level;
    expected_ovr = end_code && (beyond || flag_before);
    flag_before = expected_ovr;
    compare_result = (n >= 2);
    if (compare_result && !end_code) begin
      mean += (MEAN_UNIT * level - mean) / MEAN_STEPS;
      if (mean > MEAN_LIMIT)  mean = MEAN_LIMIT;
      if (mean < -MEAN_LIMIT) mean = -MEAN_LIMIT;
      if (mean == MEAN_LIMIT || mean == -MEAN_LIMIT) mean_clamped++;
    end
    if (!compare_result) return;
    if (expected_ovr) over_range_results++;

    // the converter's own known answer: the window moved the rings' difference by K Vint plus
    // the offset, the readouts fell outside the window, and an in-range result reads it.
    check(window_vint_seen[n] == vint_window[n], "Vint through the window as the reference's");
    advance_true = true_read[conv] - true_read[n];
    check(advance_true - window_levels_seen[n] < 1.0e-6 && window_levels_seen[n] - advance_true < 1.0e-6,
          "ring difference moved only in the window");
    // each readout of the rings' difference is within a level of it, so dvco is within two
    // levels of the advance; a bubble adds one
    if (advance_true <= 10.0 && advance_true >= -10.0) begin
      truth_compared++;
      error = level - advance_true;
      check(error < 2.0 + bubble_read[n] + bubble_read[conv] && -error < 2.0 + bubble_read[n] + bubble_read[conv],
            "reference dvco within the readout error of the rings' advance");
    end
  endtask

  // OUTPUT CHECKS
  logic [4:0]        held_dsar = 5'd0;
  logic signed [5:0] held_dvco = 6'sd0;
  logic              held_ovr = 1'b0;

  task automatic check_outputs(input bit high);
    bit running;
    if (in_reset) begin
      check({smp, c1rst, bt} === 3'b111, "reset: smp, c1rst and bt high");
      check(c2rst === ~rst_n, "reset: c2rst follows rst_n");
      check({ns0, ns1, cmp_clk, vco_en, ph_clk} === 5'b00000, "reset: ns0, ns1, cmp_clk, vco_en, ph_clk low");
      check(d === 5'b00000, "reset: every d low");
      check({dsar, dvco, valid, ovr} === 13'd0, "reset: results cleared");
      {held_dsar, held_dvco, held_ovr} = '0;
      return;
    end

    running = (conv >= 0);
    check(c2rst === 1'b0, "c2rst low out of reset");
    check(smp === (running && (k <= 1 || (k == 2 && high))), "smp: cycles 0-1 and the high half of 2");
    check(bt === (running && (k <= 1 || (k == 2 && high))), "bt follows smp");
    check(c1rst === (running && k <= 2), "c1rst: cycles 0-2");
    check(cmp_clk === (running && high && k >= 3 && k <= 7), "cmp_clk: high halves of cycles 3-7");
    check(ns0 === (running && high && k == 8), "ns0: high half of cycle 8");
    check(ns1 === (running && high && k == 9), "ns1: high half of cycle 9");
    check(vco_en === (running && k >= 10), "vco_en: cycles 10-15");
    check(d === expected_d, "d: SAR trials and code");
    if (d !== expected_d && failures <= 30)
      $display("  conversion %0d cycle %0d: d = %b, expected %b", conv, k, d, expected_d);

    if (running && high && slot[conv] < 0 && ph_clk === 1'b1) begin
      slot[conv] = k;
      slot_use[k]++;
      check(allowed_slot(k), "ph_clk in cycle 1 or 3-9");
    end else
      check(ph_clk === 1'b0, "one ph_clk pulse a conversion, in a high half");

    check(valid === (running && k == 14 && conv >= 3), "valid: cycle 14, from result 2 on");

    if (issue_edge) begin
      issue_edge = 1'b0;
      if (compare_result) begin
        results_compared++;
        check(dsar === 5'(expected_dsar), "dsar");
        check(dvco === 6'(expected_dvco), "dvco");
        check(ovr === expected_ovr, "ovr");
        if ((dsar !== 5'(expected_dsar) || dvco !== 6'(expected_dvco) || ovr !== expected_ovr) && failures <= 30)
          $display("  result %0d: dsar %0d dvco %0d ovr %b, expected %0d %0d %b (mean %0d/64)",
                   conv - 1, dsar, dvco, ovr, expected_dsar, expected_dvco, expected_ovr, mean);
      end
      {held_dsar, held_dvco, held_ovr} = {dsar, dvco, ovr};
    end else
      check({dsar, dvco, ovr} === {held_dsar, held_dvco, held_ovr}, "results change only as cycle 14 begins");
  endtask

  // RESET
  always @(negedge rst_n) begin
    in_reset = 1'b1;
    release_edges = 0;
    conv = -1;
    k = 15;
    issue_edge = 1'b0;
    expected_d = 5'b00000;
    vint_model = 0.0;
    mean = 0;
    flag_before = 1'b0;
    #1 check_outputs(clk);
  end

  always @(posedge rst_n) release_edges = 0;

  // EDGES
  always @(clk) begin
    bit high;
    high = clk;
    if (in_reset) begin
      if (high && rst_n === 1'b1) begin
        release_edges++;
        if (release_edges == 2) begin
          in_reset = 1'b0;
          conv = -1;
          k = 15;
        end
      end
    end else if (high) begin
      k = (k + 1) % 16;
      if (k == 0) begin
        conv++;
        slot[conv] = -1;
        phase_read[conv] = -1;
      end
      if (k == 11 && conv >= 0) begin
        window_vint_seen[conv] = window_vint;
        window_levels_seen[conv] = window_levels;
      end
      if (k == 14 && conv >= 0) begin
        issue_edge = 1'b1;
        compare_result = 1'b0;
        if (conv >= 1) issue_result();
      end
    end else if (conv >= 0) begin
      if (k == 0) expected_d = ~5'b10000;
      if (k == 2) sample_and_convert();
      if (k >= 3 && k <= 7) expected_d = ~dac_steps[k - 3];
      if (slot[conv] == k) read_phases();
      if (k == 15) check(slot[conv] >= 0, "a ph_clk pulse in every conversion");
    end
    #CHECK_PS check_outputs(high);
  end
