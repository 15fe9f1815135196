// ==========================================================================
// sbq_cal_tb.sv                  self-checking bench of the calibration SAR
// ==========================================================================
`timescale 1ns/1ps

module sbq_cal_tb;

  localparam real Period     = 50000.0;   // 20 kHz reference
  localparam real StrobeLag  = 3000.0;    // t2 to latch strobe
  localparam real HoldTime   = 100.0;     // DEC kept past the falling edge
  localparam int  MaxCycles  = 32;

  logic       clk = 1'b1;
  logic       rst_n = 1'bx;
  logic       en = 1'b0;
  logic [2:0] mode = 3'b001;
  logic       dec = 1'bx;
  logic [5:0] code;
  logic       half, en_b1a, en_b2b, en_b3a, cmp_en, done;

  int  failures = 0;
  int  checks = 0;
  real target = 30.5;

  sbq_cal dut (.*);

  always #(Period / 2.0) clk = ~clk;

  // ------------------------------------------------------------------------
  // filter and comparator model
  // ------------------------------------------------------------------------
  // The filter's fp lies below 20 kHz exactly when the applied code (plus
  // the half LSB when on) is below the target. A decision is valid only if
  // the filter ran in iBP with the comparator on for six cycles before t1
  // and the code was set at least one full cycle before t1 and held to t2.
  real code_changed = 0.0;
  real bp_since = 1.0e30;
  real t1_time = -1.0;
  logic [5:0] code_t1;
  logic good_t1 = 1'b0;

  always @(code) code_changed = $realtime;

  always @(en_b1a, en_b2b, en_b3a, cmp_en)
    if (en_b1a === 1'b0 && en_b2b === 1'b1 && en_b3a === 1'b0 && cmp_en === 1'b1)
      bp_since = (bp_since > $realtime) ? $realtime : bp_since;
    else
      bp_since = 1.0e30;

  function automatic logic settled();
    return (cmp_en === 1'b1) && ($realtime - bp_since >= 6.0 * Period - 1.0);
  endfunction

  always @(negedge clk) begin
    t1_time = $realtime;
    code_t1 = code;
    good_t1 = settled() && ($realtime - code_changed >= Period - 1.0);
    #(HoldTime) dec = 1'bx;
  end

  always @(posedge clk) begin
    logic       decision;
    real        code_eff;
    decision = 1'bx;
    if (good_t1 && settled() && code === code_t1 && t1_time >= 0.0) begin
      code_eff = code + (half ? 0.5 : 0.0);
      if (half !== 1'b0) failures++;
      decision = (code_eff < target);
    end
    #(StrobeLag) dec = decision;
  end

  // ------------------------------------------------------------------------
  // checks
  // ------------------------------------------------------------------------
  function automatic int ideal_code(real t);
    int c;
    c = 0;
    for (int k = 0; k < 64; k++)
      if (k < t) c = k;
    return c;
  endfunction

  task automatic expect_true(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %0t ns: %s (code %0d half %b done %b cmp_en %b en_b %b%b%b target %0.2f)",
               $time, what, code, half, done, cmp_en, en_b1a, en_b2b, en_b3a, target);
    end
  endtask

  task automatic expect_released(input logic [2:0] m);
    expect_true({en_b1a, en_b2b, en_b3a} === m, "mode pins released");
    expect_true(cmp_en === 1'b0, "comparator off");
  endtask

  task automatic wait_edges(input int n);
    repeat (n) @(negedge clk);
    #(Period / 4.0);
  endtask

  task automatic do_reset(input logic en_level);
    en    = en_level;
    rst_n = 1'b0;
    #(Period * 1.3);
    rst_n = 1'b1;
  endtask

  // raise EN between edges and wait for DONE; returns the cycles taken
  task automatic calibrate(input real t, input logic [2:0] m, output int cycles);
    real t_en;
    target = t;
    mode   = m;
    if (en === 1'b1) begin
      en = 1'b0;
      wait_edges(2);
    end
    #(Period * 0.37);
    en   = 1'b1;
    t_en = $realtime;
    fork
      begin
        wait (done === 1'b0);
        wait (done === 1'b1);
      end
      #(Period * (MaxCycles + 8));
    join_any
    disable fork;
    cycles = $rtoi(($realtime - t_en) / Period + 0.999);
    #(Period / 4.0);
  endtask

  task automatic check_cal(input real t, input logic [2:0] m, input string what);
    int cycles;
    calibrate(t, m, cycles);
    expect_true(done === 1'b1, {what, ": done"});
    expect_true(cycles <= MaxCycles, {what, ": cycles within 32"});
    expect_true(code === ideal_code(t), $sformatf("%s: code %0d, ideal %0d", what, code, ideal_code(t)));
    expect_true(half === 1'b1, {what, ": half LSB at hold"});
    expect_released(m);
  endtask

  // EN falls after `edges` falling edges of a run
  task automatic check_stop(input int edges, input logic [5:0] fallback, input logic have_code,
                            input logic [2:0] m);
    target = 40.3;
    mode   = m;
    #(Period * 0.37);
    en = 1'b1;
    wait_edges(edges);
    // at edge 1 EN has only reached the synchroniser
    expect_true(edges < 2 || (done === 1'b0 && cmp_en === 1'b1),
                $sformatf("stop at edge %0d: search running", edges));
    en = 1'b0;
    wait_edges(2);
    expect_true(code === fallback, $sformatf("stop at edge %0d: code %0d restored, expected %0d",
                                             edges, code, fallback));
    expect_true(done === have_code, $sformatf("stop at edge %0d: done", edges));
    expect_true(half === have_code, $sformatf("stop at edge %0d: half", edges));
    expect_released(m);
    wait_edges(3);
    expect_true(code === fallback && done === have_code, "stop: state kept with EN low");
  endtask

  // ------------------------------------------------------------------------
  // sequence
  // ------------------------------------------------------------------------
  logic [2:0] modes [5] = '{3'b001, 3'b100, 3'b010, 3'b101, 3'b111};

  initial begin
    int cycles;
    int seed;
    real t;

    // EN high at power-up: a level, no edge needed
    target = 21.7;
    do_reset(1'b1);
    wait_edges(2);
    expect_true(cmp_en === 1'b1 && en_b2b === 1'b1 && en_b1a === 1'b0 && en_b3a === 1'b0,
                "EN high at power-up: iBP forced");
    expect_true((^code) !== 1'bx, "code known");
    wait_edges(MaxCycles);
    expect_true(done === 1'b1 && code === ideal_code(21.7), "EN high at power-up: calibrated");
    expect_true(half === 1'b1, "EN high at power-up: half LSB at hold");
    expect_released(3'b001);

    // cycle count of one run, reported
    check_cal(45.2, 3'b001, "first run");
    calibrate(45.2, 3'b001, cycles);
    $display("cycles = %0d", cycles);

    // every code, three fractions, every mode in turn
    for (int k = -1; k <= 64; k++) begin
      for (int j = 0; j < 3; j++) begin
        t = k + (j == 0 ? 0.1 : (j == 1 ? 0.5 : 0.9));
        check_cal(t, modes[(k + 1 + j) % 5], $sformatf("target %0.2f", t));
      end
    end

    // fixed-seed random targets
    seed = 20260;
    for (int n = 0; n < 40; n++) begin
      t = $urandom(seed) % 6400 / 100.0 + 0.003;
      seed = seed + 1;
      check_cal(t, modes[n % 5], $sformatf("random target %0.3f", t));
    end

    // stop at every cycle of a run with no completed code
    for (int e = 1; e <= 18; e++) begin
      do_reset(1'b0);
      wait_edges(2);
      check_stop(e, 6'd24, 1'b0, 3'b101);
      check_cal(12.4, 3'b101, "recalibration after stop");
    end

    // stop at every cycle of a run after a completed code
    for (int e = 1; e <= 18; e++) begin
      do_reset(1'b0);
      wait_edges(2);
      check_cal(9.6, 3'b111, "calibration before stop");
      en = 1'b0;
      wait_edges(2);
      check_stop(e, 6'd9, 1'b1, 3'b111);
      check_cal(50.2, 3'b111, "recalibration after stop");
    end

    // EN low after completion keeps the code; a new rise recalibrates
    check_cal(33.3, 3'b010, "before release");
    en = 1'b0;
    wait_edges(4);
    expect_true(code === 6'd33 && done === 1'b1 && half === 1'b1, "EN low after done keeps code");
    check_cal(2.8, 3'b010, "recalibration");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // no output is ever unknown once reset has been applied
  always @(negedge clk) if (rst_n === 1'b1) begin
    #(Period / 8.0);
    if ((^{code, half, en_b1a, en_b2b, en_b3a, cmp_en, done}) === 1'bx) begin
      failures++;
      $display("FAIL %0t ns: unknown output (code %b half %b en_b %b%b%b cmp_en %b done %b)",
               $time, code, half, en_b1a, en_b2b, en_b3a, cmp_en, done);
    end
  end

  initial begin
    #(Period * 40000.0);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
