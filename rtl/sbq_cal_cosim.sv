// ==========================================================================
// sbq_cal_cosim.sv               sbq_cal in one vector each way, d_cosim
// ==========================================================================
// ngspice's d_cosim may reorder scalar ports, so every input travels in one
// vector and every output in another, in the bit order of sbq_digital.

`timescale 1ns/1ps

module sbq_cal_cosim (
  input  logic [6:0]  digital_in,
  output logic [11:0] digital_out
);

  logic [5:0] code;
  logic       half;
  logic       en_b1a;
  logic       en_b2b;
  logic       en_b3a;
  logic       cmp_en;
  logic       done;

  sbq_cal core (
    .clk    (digital_in[6]),
    .rst_n  (digital_in[5]),
    .en     (digital_in[4]),
    .mode   (digital_in[3:1]),
    .dec    (digital_in[0]),
    .code   (code),
    .half   (half),
    .en_b1a (en_b1a),
    .en_b2b (en_b2b),
    .en_b3a (en_b3a),
    .cmp_en (cmp_en),
    .done   (done)
  );

  assign digital_out = {code, half, en_b1a, en_b2b, en_b3a, cmp_en, done};

endmodule
