// Clock, logic under test, checker and unknown-output count of the reference benches.

  // CLOCK
  localparam int HALF_PERIOD = 6250;             // ps, 80 MHz
  logic clk = 1'b0;
  always #HALF_PERIOD clk = ~clk;

  // LOGIC UNDER TEST
  logic              rst_n;
  logic              cmp;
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
      if (failures <= 30) $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  task automatic summary(input string name);
    $display("%s: %0d checks, %0d failures", name, checks, failures);
    $finish;
  endtask

  // RANDOM NUMBERS
  // xorshift32 from a fixed seed
  int unsigned seed = 32'h2f6e_9b41;

  function automatic real uniform(input real low, input real high);
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return low + (high - low) * (real'(seed) / 4294967296.0);
  endfunction

  function automatic int pick(input int count);
    return int'($floor(uniform(0.0, real'(count))));
  endfunction

  // UNKNOWN OUTPUTS
  // Every output bit on every clock edge once watching starts: neither 0 nor 1 counts.
  logic [30:0] outputs;
  int          unknown_outputs = 0;
  int          edges_watched = 0;
  bit          watching = 1'b0;

  assign outputs = {smp, c1rst, c2rst, ns0, ns1, cmp_clk, vco_en, ph_clk, bt, d, dsar, dvco, valid, ovr};

  always @(clk)
    if (watching) begin
      #100;
      edges_watched++;
      for (int i = 0; i < 31; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    end
