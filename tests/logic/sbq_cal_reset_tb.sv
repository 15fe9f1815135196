// ==========================================================================
// sbq_cal_reset_tb.sv            reset test, any unknown output fails
// ==========================================================================
`timescale 1ns/1ps

module sbq_cal_reset_tb;

  localparam real Period = 50000.0;

  logic       clk = 1'b1;
  logic       rst_n = 1'bx;
  logic       en = 1'b0;
  logic [2:0] mode = 3'b101;
  logic       dec = 1'bx;
  logic [5:0] code;
  logic       half, en_b1a, en_b2b, en_b3a, cmp_en, done;

  int unknown_outputs = 0;
  int failures = 0;

  sbq_cal dut (.*);

  // clock starts only after reset has been applied for a while
  initial begin
    #(Period * 2.25);
    forever #(Period / 2.0) clk = ~clk;
  end

  task automatic sample(input string where);
    logic [12:0] outputs;
    outputs = {code, half, en_b1a, en_b2b, en_b3a, cmp_en, done};
    for (int i = 0; i < 13; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN %s: output bit %0d is %b", where, i, outputs[i]);
      end
  endtask

  task automatic expect_idle(input string where);
    sample(where);
    if (code !== 6'd24 || half !== 1'b0 || done !== 1'b0 || cmp_en !== 1'b0 ||
        {en_b1a, en_b2b, en_b3a} !== mode) begin
      failures++;
      $display("FAIL %s: not idle (code %b half %b done %b cmp_en %b en_b %b%b%b)",
               where, code, half, done, cmp_en, en_b1a, en_b2b, en_b3a);
    end
  endtask

  initial begin
    // power-on reset from an unknown level, before any clock edge
    #(Period * 0.1);
    rst_n = 1'b0;
    #(Period * 0.4);
    expect_idle("power-up reset, no clock");

    // released with EN low: idle cycles with DEC still unknown
    rst_n = 1'b1;
    repeat (6) begin
      @(negedge clk);
      #(Period / 4.0);
      expect_idle("after reset, EN low");
    end

    // EN high: a run with a defined comparator
    dec = 1'b1;
    en  = 1'b1;
    repeat (12) begin
      @(negedge clk);
      #(Period / 4.0);
      sample("during a run");
    end

    // asynchronous reset in the middle of a search, between clock edges
    #(Period / 8.0);
    rst_n = 1'b0;
    #(Period / 100.0);
    expect_idle("reset during a search");
    en  = 1'b0;
    dec = 1'bx;
    #(Period * 2.0);
    expect_idle("reset held");

    // released with EN already high: a run starts from the level
    en = 1'b1;
    dec = 1'b0;
    rst_n = 1'b1;
    repeat (24) begin
      @(negedge clk);
      #(Period / 4.0);
      sample("EN high at reset release");
    end
    if (done !== 1'b1 || code !== 6'd0 || half !== 1'b1) begin
      failures++;
      $display("FAIL EN high at reset release: no completed run (code %b done %b)", code, done);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
