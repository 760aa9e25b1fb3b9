// Shared clock, checker, comparator model and ring model of the logic testbenches.

  // CLOCK
  localparam int HALF_PERIOD = 6250;             // ps, 80 MHz
  logic clk = 1'b0;
  always #HALF_PERIOD clk = ~clk;

  // DEVICE UNDER TEST
  logic              rst_n, cmp;
  logic [4:0]        php, phn;
  logic [3:0]        cntp, cntn;
  logic              smp, c1rst, c2rst, ns0, ns1, cmp_clk, vco_en, ph_clk, bt;
  logic [4:0]        d, dsar;
  logic signed [5:0] dvco;
  logic              valid, ovr;

  vco_mash_ctrl dut (.*);

  // CHECKER
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  task automatic finish(input string name);
    $display("%s: %0d checks, %0d failures", name, checks, failures);
    if (failures != 0 || checks == 0) $fatal(1, "%s failed", name);
    $finish;
  endtask

  // CONVERSION TRACKING
  // Cycle within the conversion (0 as smp rises) and conversion number since the last reset.
  // smp is high in reset, so only a rise with rst_n high starts a conversion.
  int k = -1;
  int conversion = -1;
  always @(posedge clk) if (k >= 0) k = (k + 1) % 16;
  always @(posedge smp) if (rst_n === 1'b1) begin
    k = 0;
    conversion++;
  end
  always @(negedge rst_n) begin
    k = -1;
    conversion = -1;
  end

  // COMPARATOR
  // Decides 2 ns after cmp_clk rises against the DAC code ~d: dsar stands for LSB*(dsar - 15.5)
  // and the half-LSB shift puts each threshold at LSB*(trial - 16).
  localparam real LSB = 0.075;
  real vin = 0.0;
  always @(posedge cmp_clk) cmp <= #2000 (vin >= LSB * ($itor(~d) - 16.0));

  function automatic int sar_code(input real volts);
    int code;
    code = int'($floor(volts / LSB)) + 16;
    if (code < 0)  code = 0;
    if (code > 31) code = 31;
    return code;
  endfunction

  // RINGS
  // Tap k of state s: the ring's thermometer level (s >= k and s < k + 5), odd taps inverted.
  // q steps as state 0 begins, r as state 5 begins; stale holds the copy that has just to step.
  function automatic logic [4:0] ring_level(input int state);
    logic [4:0] level;
    for (int i = 0; i < 5; i++) level[i] = (state >= i) && (state < i + 5);
    return level;
  endfunction

  function automatic logic [4:0] ring_taps(input int phase);
    return ring_level(phase % 10) ^ 5'b01010;
  endfunction

  function automatic logic [1:0] gray(input int index);
    logic [1:0] binary;
    binary = 2'(index);
    return {binary[1], binary[1] ^ binary[0]};
  endfunction

  function automatic logic [3:0] ring_count(input int phase, input bit stale);
    int state, turns, q, r;
    state = phase % 10;
    turns = phase / 10;
    q = turns;
    r = (state >= 5) ? turns : turns - 1;
    if (stale && state == 0) q = turns - 1;
    if (stale && state == 5) r = turns - 1;
    return {gray(r), gray(q)};
  endfunction

  function automatic int wrap40(input int value);              // into -20..19
    int folded;
    folded = ((value % 40) + 40) % 40;
    return (folded >= 20) ? folded - 40 : folded;
  endfunction

  int         phase_p = 0, phase_n = 0;
  bit         stale_p = 0, stale_n = 0;
  logic [4:0] bubble_p = 5'b0;

  assign php  = ring_taps(phase_p) ^ bubble_p;
  assign phn  = ring_taps(phase_n);
  assign cntp = ring_count(phase_p, stale_p);
  assign cntn = ring_count(phase_n, stale_n);
