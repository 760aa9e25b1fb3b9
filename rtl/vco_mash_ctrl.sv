// Conversion control, SAR register and ring-VCO phase readout of the 1-1 MASH converter.
module vco_mash_ctrl (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              cmp,
  input  logic [4:0]        php,
  input  logic [4:0]        phn,
  input  logic [3:0]        cntp,       // {r1, r0, q1, q0}
  input  logic [3:0]        cntn,
  output logic              smp,
  output logic              c1rst,
  output logic              c2rst,
  output logic              ns0,
  output logic              ns1,
  output logic              cmp_clk,
  output logic              vco_en,
  output logic              ph_clk,
  output logic              bt,
  output logic [4:0]        d,
  output logic [4:0]        dsar,
  output logic signed [5:0] dvco,
  output logic              valid,      // one cycle, once a conversion
  output logic              ovr
);

  localparam logic [4:0] MSB_TRIAL  = 5'b10000;
  localparam logic [4:0] AT_REST    = 5'b11111;   // every d low
  localparam int         FRACTION   = 6;         // fraction bits of the running mean
  localparam int         MEAN_LIMIT = 8 << FRACTION;
  localparam int         LINEAR     = 15;        // levels either side of the mean

  // RESET
  // Asserted at once, released on a clock edge. C2 is held at vcm for as long as rst_n is low.
  // While reset is held the sampling switches track the input (see SAMPLING).
  logic [1:0] reset_sync;
  logic       sync_rst_n, fall_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  // Falling-edge flops leave reset half a cycle later, a whole period before their next edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_rst_n <= 1'b0;
    else        fall_rst_n <= reset_sync[1];

  assign sync_rst_n = reset_sync[1];
  assign c2rst      = ~rst_n;

  // CYCLE COUNTER
  logic [3:0] cycle;
  logic [2:0] conversions;                       // started since reset, stops at 4

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) cycle <= 4'd15;
    else             cycle <= cycle + 4'd1;

  // STAGE CLOCKS
  // Registers that load once a conversion take clk through a clock gate of their own (the
  // flow's OPENROAD_CLKGATE, the kit's dlclkp: the enable latched while clk is low, ANDed with
  // clk), so stage_clk[n] rises only as cycle n ends. fall_rst_n in the enable keeps the edge
  // that ends reset from them.
  localparam logic [15:0] STAGES = 16'b1111_1110_0000_0011;   // cycles 0, 1 and 9-15 load
  logic [15:0] stage_clk;

  for (genvar n = 0; n < 16; n++) begin : stage
    if (STAGES[n]) begin : gated
      OPENROAD_CLKGATE gate (.CK(clk), .E(fall_rst_n && cycle == 4'(n)), .GCK(stage_clk[n]));
    end else begin : idle
      assign stage_clk[n] = 1'b0;
    end
  end

  always_ff @(posedge stage_clk[15] or negedge sync_rst_n)
    if (!sync_rst_n)              conversions <= 3'd0;
    else if (conversions != 3'd4) conversions <= conversions + 3'd1;

  // READOUT SLOT
  // A 15-bit maximal-length LFSR, three steps a conversion, picks the cycle of ph_clk among
  // 1 and 3-9. Cycle 0 is left out because the window closes on its rising edge, cycle 2
  // because the input is sampled on its falling edge.
  logic [14:0] lfsr;
  logic [3:0]  slot;

  function automatic logic [14:0] lfsr_step(input logic [14:0] state);
    return {state[13:0], state[14] ^ state[13]};
  endfunction

  always_ff @(posedge stage_clk[9] or negedge sync_rst_n)
    if (!sync_rst_n) lfsr <= 15'h2b4d;
    else             lfsr <= lfsr_step(lfsr_step(lfsr_step(lfsr)));

  assign slot = (lfsr[2:0] == 3'd0) ? 4'd1 : {1'b0, lfsr[2:0]} + 4'd2;

  // CLOCK GATES
  // Each enable is latched while clk is low, so a gated output is a whole high phase of clk.
  // Reset clears the latches, which cuts a pulse short.
  logic cmp_enable, ns0_enable, ns1_enable, ph_enable;
  logic cmp_latch, ns0_latch, ns1_latch, ph_latch;

  assign cmp_enable = (cycle >= 4'd2) && (cycle <= 4'd6);     // high phases of cycles 3-7
  assign ns0_enable = (cycle == 4'd7);
  assign ns1_enable = (cycle == 4'd8);
  assign ph_enable  = (cycle + 4'd1 == slot);

  always_latch
    if (!sync_rst_n) begin
      cmp_latch = 1'b0;
      ns0_latch = 1'b0;
      ns1_latch = 1'b0;
      ph_latch  = 1'b0;
    end else if (!clk) begin
      cmp_latch = cmp_enable;
      ns0_latch = ns0_enable;
      ns1_latch = ns1_enable;
      ph_latch  = ph_enable;
    end

  assign cmp_clk = clk & cmp_latch;
  assign ns0     = clk & ns0_latch;
  assign ns1     = clk & ns1_latch;
  assign ph_clk  = clk & ph_latch;

  // CYCLE FLAGS
  // Decodes of the cycle number for the falling-edge flops, settled half a cycle before they
  // are taken.
  logic first_cycle;                             // cycle 0
  logic closing_cycle;                           // cycle 2
  logic [4:0] trial;                             // bit under trial, cycles 3-7

  assign first_cycle   = (cycle == 4'd0);
  assign closing_cycle = (cycle == 4'd2);

  always_comb
    case (cycle)
      4'd3:    trial = 5'b10000;
      4'd4:    trial = 5'b01000;
      4'd5:    trial = 5'b00100;
      4'd6:    trial = 5'b00010;
      4'd7:    trial = 5'b00001;
      default: trial = 5'b00000;
    endcase

  // SAMPLING
  // smp rises with cycle 0 and falls on the falling edge of cycle 2. It is the AND of a
  // rising-edge and a falling-edge flop that never change on the same edge, so it cannot glitch.
  // In reset smp, bt and c1rst are high: the top plates track the input and C1 sits at vcm, so
  // no plate floats from power-up. They fall as reset ends, one cycle before cycle 0, which
  // charges the bootstrap capacitors for the first sample.
  logic sample_window;                           // cycles 0-2, rising-edge flop
  logic sample_open;                             // low from the sampling instant for one cycle

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) sample_window <= 1'b0;
    else             sample_window <= (cycle == 4'd15) || (cycle <= 4'd1);

  always_ff @(negedge clk or negedge fall_rst_n)
    if (!fall_rst_n) sample_open <= 1'b1;
    else             sample_open <= !closing_cycle;

  assign smp   = !sync_rst_n || (sample_window && sample_open);
  assign bt    = smp;
  assign c1rst = !sync_rst_n || sample_window;

  // VCO WINDOW
  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) vco_en <= 1'b0;
    else             vco_en <= (cycle >= 4'd9) && (cycle <= 4'd14);

  // SAR
  // The MSB trial is loaded on the falling edge of cycle 0 and is tracked through sampling.
  // In cycles 3-7 the falling edge keeps or clears the bit under trial and sets the next one.
  // In reset every d is low, as the logic outputs are before their first edge, so no bottom
  // plate moves while the top plates start tracking.
  logic [4:0] sar;

  always_ff @(negedge clk or negedge fall_rst_n)
    if (!fall_rst_n)      sar <= AT_REST;
    else if (first_cycle) sar <= MSB_TRIAL;
    else                  sar <= (sar & ~trial) | ({5{cmp}} & trial) | (trial >> 1);

  assign d = ~sar;

  // PHASE SAMPLES
  // The phase samplers fire on the rising edge of ph_clk and hold; their outputs are taken
  // on its falling edge. Their clock is gated to that high phase of clk, so it falls there alone.
  logic [4:0] php_sample, phn_sample;
  logic [3:0] cntp_sample, cntn_sample;
  logic       sample_clk;

  OPENROAD_CLKGATE sample_gate (.CK(clk), .E(ph_enable), .GCK(sample_clk));

  always_ff @(negedge sample_clk or negedge fall_rst_n)
    if (!fall_rst_n) {php_sample, phn_sample, cntp_sample, cntn_sample} <= '0;
    else             {php_sample, phn_sample, cntp_sample, cntn_sample} <= {php, phn, cntp, cntn};

  // PHASE DECODING
  // Inverting the odd taps turns the ring into a thermometer code, and the code with its
  // complement into a circle of ten with one run of five ones. A 3-input majority along the
  // circle removes one bubble: it returns the nearest valid state, or the state between two
  // equally near ones. The state is where the run of ones ends.
  function automatic logic [3:0] tap_state(input logic [4:0] taps);
    logic [4:0] level;
    logic [9:0] circle, smooth;
    level  = taps ^ 5'b01010;
    circle = {~level, level};
    for (int i = 0; i < 10; i++)
      smooth[i] = (circle[(i + 9) % 10] & circle[i]) | (circle[i] & circle[(i + 1) % 10])
                | (circle[(i + 9) % 10] & circle[(i + 1) % 10]);
    tap_state = 4'd0;
    for (int i = 9; i >= 0; i--)
      if (smooth[i] && !smooth[(i + 1) % 10])
        tap_state = 4'(i);
  endfunction

  function automatic logic [1:0] gray_index(input logic [1:0] gray);
    return {gray[1], gray[1] ^ gray[0]};
  endfunction

  // The counter q steps as state 0 begins and its copy r as state 5 begins. Each copy is read
  // in the half of the cycle farthest from its own step (r in states 8-2, q in 3-7), so a
  // stale copy or a one-state decoding error never moves the phase by a whole cycle.
  function automatic logic [5:0] ring_phase(input logic [4:0] taps, input logic [3:0] count);
    logic [3:0] state;
    logic [1:0] turns;
    state = tap_state(taps);
    if (state >= 4'd3 && state <= 4'd7) turns = gray_index(count[1:0]);
    else if (state <= 4'd2)              turns = gray_index(count[3:2]) + 2'd1;
    else                                 turns = gray_index(count[3:2]);
    return 6'd10 * {4'd0, turns} + {2'd0, state};
  endfunction

  function automatic logic [5:0] modulo40(input logic signed [7:0] value);   // -40..79
    if (value < 0)        return 6'(value + 8'sd40);
    else if (value >= 40) return 6'(value - 8'sd40);
    else                  return 6'(value);
  endfunction

  function automatic logic signed [5:0] centred40(input logic signed [7:0] value);  // -20..19
    logic [5:0] wrapped;
    wrapped = modulo40(value);
    return (wrapped >= 6'd20) ? 6'(wrapped - 6'd40) : 6'(wrapped);
  endfunction

  // OUTPUT PIPELINE
  // One short step a cycle from cycle 10 on, so each path fits one clock period:
  //   10  samples retimed to the rising edge, codes of conversions n+1 and n stored
  //   11  ring phases decoded
  //   12  phase difference phi = phase_p - phase_n (mod 40)
  //   13  advance phi[n+1] - phi[n] (mod 40)
  //   14  dsar[n] and dvco[n] (the window of conversion n) issued with valid
  //   15-2  running mean stepped, clamped and rounded for the next conversion
  // The values change as the named cycle begins, on stage_clk of the cycle before.
  logic [4:0] php_held, phn_held;
  logic [3:0] cntp_held, cntn_held;
  logic [5:0] phase_p, phase_n;
  logic [5:0] phase_now, phase_last, advance;
  logic [4:0] code_now, code_last;

  always_ff @(posedge stage_clk[9] or negedge sync_rst_n)
    if (!sync_rst_n) begin
      {php_held, phn_held, cntp_held, cntn_held} <= '0;
      {code_now, code_last} <= '0;
    end else begin
      {php_held, phn_held, cntp_held, cntn_held} <= {php_sample, phn_sample, cntp_sample, cntn_sample};
      code_now  <= sar;
      code_last <= code_now;
    end

  always_ff @(posedge stage_clk[10] or negedge sync_rst_n)
    if (!sync_rst_n) {phase_p, phase_n} <= '0;
    else begin
      phase_p <= ring_phase(php_held, cntp_held);
      phase_n <= ring_phase(phn_held, cntn_held);
    end

  always_ff @(posedge stage_clk[11] or negedge sync_rst_n)
    if (!sync_rst_n) {phase_now, phase_last} <= '0;
    else begin
      phase_now  <= modulo40($signed({2'b00, phase_p}) - $signed({2'b00, phase_n}));
      phase_last <= phase_now;
    end

  always_ff @(posedge stage_clk[12] or negedge sync_rst_n)
    if (!sync_rst_n) advance <= '0;
    else             advance <= modulo40($signed({2'b00, phase_now}) - $signed({2'b00, phase_last}));

  // RUNNING MEAN
  // dvco is unwrapped into the 40 levels around the mean m, a first-order average of dvco
  // (m += (dvco - m)/16). m is frozen while dsar sits at an end code, because the phase may
  // wrap there, and is kept within +/-8 levels (3-sigma offsets and signal mean).
  logic signed [12:0] mean;                      // levels, FRACTION bits
  logic signed [12:0] mean_step;                 // dvco - m, or zero when frozen
  logic signed [12:0] mean_sum;                  // m + step, before the clamp
  logic signed [4:0]  mean_level;                // m rounded
  logic signed [5:0]  deviation;
  logic signed [5:0]  level;
  logic               end_code, beyond, ready;

  assign deviation = centred40($signed({2'b00, advance}) - 8'(mean_level));
  assign level     = 6'(mean_level) + deviation;
  assign end_code  = (code_last == 5'd0) || (code_last == 5'd31);
  assign beyond    = (deviation > 6'(LINEAR)) || (deviation < -6'(LINEAR));
  assign ready     = (conversions == 3'd4);

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) valid <= 1'b0;
    else             valid <= (cycle == 4'd13) && ready;

  // The issue of conversion 0 holds no result, only the pipeline's reset contents (code 0
  // and phase 0), so its flag is not kept.
  always_ff @(posedge stage_clk[13] or negedge sync_rst_n)
    if (!sync_rst_n) begin
      dsar <= 5'd0;
      dvco <= 6'sd0;
      ovr  <= 1'b0;
    end else begin
      dsar <= code_last;
      dvco <= level;
      ovr  <= end_code && (ovr || beyond) && (conversions >= 3'd2);
    end

  // ready stands for valid here: both hold through cycle 14, and ready does not change as it ends.
  always_ff @(posedge stage_clk[14] or negedge sync_rst_n)
    if (!sync_rst_n) mean_step <= 13'sd0;
    else             mean_step <= (ready && dsar != 5'd0 && dsar != 5'd31)
                                  ? (13'(dvco) <<< FRACTION) - mean : 13'sd0;

  // The step is rounded toward zero, so m settles without bias either side.
  always_ff @(posedge stage_clk[15] or negedge sync_rst_n)
    if (!sync_rst_n) mean_sum <= 13'sd0;
    else             mean_sum <= mean + ((mean_step + (mean_step < 0 ? 13'sd15 : 13'sd0)) >>> 4);

  always_ff @(posedge stage_clk[0] or negedge sync_rst_n)
    if (!sync_rst_n) mean <= 13'sd0;
    else             mean <= (mean_sum > 13'(MEAN_LIMIT))  ? 13'(MEAN_LIMIT)
                           : (mean_sum < -13'(MEAN_LIMIT)) ? -13'(MEAN_LIMIT) : mean_sum;

  always_ff @(posedge stage_clk[1] or negedge sync_rst_n)
    if (!sync_rst_n) mean_level <= 5'sd0;
    else             mean_level <= 5'((mean + 13'sd32) >>> FRACTION);

endmodule

`ifndef SYNTHESIS
// Clock gate for simulation; synthesis takes the flow's own, which is the kit's dlclkp.
module OPENROAD_CLKGATE (
  input  logic CK,
  input  logic E,
  output logic GCK
);
  logic enable;

  always_latch
    if (!CK) enable = E;

  assign GCK = CK & enable;
endmodule
`endif
