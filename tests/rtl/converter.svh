// Behavioural converter around the logic: top plates and DAC, C1 and C2, comparator, two rings
// with their counters, and the phase samplers, each driven by the logic's own outputs.

  // CONSTANTS
  localparam real LSB         = 0.075;           // V of tp - tn for one DAC unit switched both sides
  localparam real CDAC        = 32.0;            // units a side
  localparam real C1_UNITS    = 8.0;
  localparam real C2_UNITS    = 32.0;
  localparam real GAIN_INT    = 5.0;             // comparator's integration pair
  localparam real K_VCO       = 500.0;           // levels per volt of Vint over the window
  localparam real WINDOW_PS   = 75000.0;         // cycles 10-15
  localparam real COUNT_LAG   = 0.1;             // states from tap 0's edge to a counter's step
  localparam int  DECISION_PS = 2000;
  localparam int  SAMPLER_PS  = 300;

  // TOP PLATES, C1 AND C2
  // Top-plate sampling: tp - tn holds the input from smp's fall, and each DAC unit moved after it
  // shifts tp - tn by one LSB, the P-side termination unit (bt) by half of one. The DAC state
  // at the sampling instant is the one before the clock edge on which smp falls.
  real vin = 0.0;                                // differential input, V
  real held_vin = 0.0;
  int  held_units = 0;                           // P-side units high (d as a number)
  bit  held_bt = 1'b0;
  real top_shift = 0.0;                          // charge shared off the top plates since sampling
  real v1 = 0.0;                                 // C1, differential
  real vint = 0.0;                               // C2, differential
  int  units_before = 0;
  bit  bt_before = 1'b0;

  function automatic real top_plate(input real sampled, input int units_sampled, input bit bt_sampled,
                                    input int units, input bit bt_now);
    return sampled + LSB * (units - units_sampled) + 0.5 * LSB * (int'(bt_now) - int'(bt_sampled));
  endfunction

  function automatic real share(input real units_a, input real volts_a, input real units_b, input real volts_b);
    return (units_a * volts_a + units_b * volts_b) / (units_a + units_b);
  endfunction

  function automatic real top_now();
    if (smp === 1'b1) return vin;
    return top_plate(held_vin, held_units, held_bt, int'(d), bt) + top_shift;
  endfunction

  always @(clk) begin
    #3000;
    units_before = int'(d);
    bt_before = bt;
  end

  always @(negedge smp) begin
    held_vin = vin;
    held_units = units_before;
    held_bt = bt_before;
    top_shift = 0.0;
  end

  always @(posedge c1rst) v1 = 0.0;
  always @(posedge c2rst) vint = 0.0;

  always @(posedge ns0) begin
    real top_old, top_new;
    if (c1rst === 1'b1) v1 = 0.0;
    top_old = top_now();
    top_new = share(CDAC, top_old, C1_UNITS, v1);
    top_shift += top_new - top_old;
    v1 = top_new;
  end

  always @(posedge ns1) begin
    if (c1rst === 1'b1) v1 = 0.0;
    v1 = share(C1_UNITS, v1, C2_UNITS, vint);
    vint = (c2rst === 1'b1) ? 0.0 : v1;
  end

  // COMPARATOR
  // Main pair on the top plates, integration pair on C2; decides as cmp_clk rises, the SR latch
  // holds the decision.
  always @(posedge cmp_clk) begin
    bit decision;
    decision = (top_now() + GAIN_INT * vint) > 0.0;
    cmp <= #DECISION_PS decision;
  end

  // RINGS
  // Phase in states, ten a ring cycle. Tap i of an inverting five-stage ring is high in states
  // i..i+4 (mod 10), odd taps inverted. Both rings idle at one frequency, so their difference moves
  // only in the window, by K Vint plus the pair and ring offset.
  real phase_p = 0.0, phase_n = 0.0;
  real idle_hz = 33.0e6;
  real centre_hz = 200.0e6;
  real offset_levels = 0.0;
  real rate_p = 33.0e6 * 10.0e-12, rate_n = 33.0e6 * 10.0e-12;   // states per ps
  realtime ring_time = 0;
  int  count_base_p = 0, count_base_n = 0;       // counter state at phase 0
  real window_vint = 0.0;
  real window_levels = 0.0;

  task automatic run_rings();
    phase_p += rate_p * ($realtime - ring_time);
    phase_n += rate_n * ($realtime - ring_time);
    ring_time = $realtime;
  endtask

  always @(vco_en) begin
    run_rings();
    if (vco_en === 1'b1) begin
      window_vint = vint;
      window_levels = K_VCO * vint + offset_levels;
      rate_p = centre_hz * 10.0e-12 + 0.5 * window_levels / WINDOW_PS;
      rate_n = centre_hz * 10.0e-12 - 0.5 * window_levels / WINDOW_PS;
    end else begin
      rate_p = idle_hz * 10.0e-12;
      rate_n = idle_hz * 10.0e-12;
    end
  end

  function automatic real within_cycle(input real phase);
    return phase - 10.0 * $floor(phase / 10.0);
  endfunction

  function automatic logic [4:0] ring_taps(input real phase);
    int state;
    logic [4:0] taps;
    state = int'($floor(within_cycle(phase)));
    for (int i = 0; i < 5; i++) taps[i] = ((((state - i) + 10) % 10) < 5) ^ (i % 2);
    return taps;
  endfunction

  // Divide-by-4 of tap 0 as a two-stage twisted ring: q1 q0 run 00 01 11 10. q steps COUNT_LAG
  // after tap 0 rises (state 0), the retimed copy r takes q as tap 0 falls (state 5).
  function automatic logic [1:0] twisted(input int count);
    case (((count % 4) + 4) % 4)
      0: return 2'b00;
      1: return 2'b01;
      2: return 2'b11;
      default: return 2'b10;
    endcase
  endfunction

  function automatic logic [3:0] ring_counts(input real phase, input int base);
    int q, r;
    q = int'($floor((phase - COUNT_LAG) / 10.0)) + base;
    r = int'($floor((phase - 5.0 - COUNT_LAG) / 10.0)) + base;
    return {twisted(r), twisted(q)};
  endfunction

  // Phase in levels (0-39) that a perfect readout of the ring gives.
  function automatic int ring_level(input real phase, input int base);
    return ((int'($floor(phase)) + 10 * base) % 40 + 40) % 40;
  endfunction

  // PHASE SAMPLERS
  // Decide as ph_clk rises and hold. Directions for the next readout: place one ring at a phase
  // within its cycle (both rings move together, so their difference stays), flip one tap.
  int  place_ring = 0;                           // 1 ring p, 2 ring n
  real place_at = 0.0;                           // states
  int  bubble_ring = 0;                          // 1 ring p, 2 ring n
  int  bubble_tap = 0;
  real readout_difference = 0.0;                 // phase_p - phase_n at the last readout, states
  int  readout_level_p = 0, readout_level_n = 0;
  int  readout_bubble = 0;
  int  readout_stale = 0;                        // rings read with a count copy not yet stepped

  function automatic bit stale(input real phase);
    return within_cycle(phase) < COUNT_LAG || (within_cycle(phase) >= 5.0 && within_cycle(phase) < 5.0 + COUNT_LAG);
  endfunction

  always @(posedge ph_clk) begin
    logic [4:0] taps_p, taps_n;
    real shift;
    run_rings();
    if (place_ring != 0) begin
      shift = place_at - within_cycle((place_ring == 1) ? phase_p : phase_n);
      if (shift < 0.0) shift += 10.0;
      phase_p += shift;
      phase_n += shift;
    end
    taps_p = ring_taps(phase_p);
    taps_n = ring_taps(phase_n);
    if (bubble_ring == 1) taps_p[bubble_tap] = ~taps_p[bubble_tap];
    if (bubble_ring == 2) taps_n[bubble_tap] = ~taps_n[bubble_tap];
    readout_bubble = bubble_ring;
    readout_stale = stale(phase_p) + stale(phase_n);
    readout_difference = phase_p - phase_n;
    readout_level_p = ring_level(phase_p, count_base_p);
    readout_level_n = ring_level(phase_n, count_base_n);
    php  <= #SAMPLER_PS taps_p;
    phn  <= #SAMPLER_PS taps_n;
    cntp <= #SAMPLER_PS ring_counts(phase_p, count_base_p);
    cntn <= #SAMPLER_PS ring_counts(phase_n, count_base_n);
    place_ring = 0;
    bubble_ring = 0;
  end

  // Ring p alone moved so that the rings' readout difference is `levels` (mod 40) from now on,
  // as a different power-up phase would leave it.
  task automatic set_ring_difference(input real levels);
    real now;
    run_rings();
    now = (phase_p + 10.0 * count_base_p) - (phase_n + 10.0 * count_base_n);
    now = now - 40.0 * $floor(now / 40.0);
    phase_p += (levels >= now) ? levels - now : levels - now + 40.0;
  endtask
