// ==========================================================================
// sbq_cal.sv                     start-up pole calibration, 6-bit SAR
// ==========================================================================

`timescale 1ns/1ps

module sbq_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [2:0] mode,
  input  logic       dec,
  output logic [5:0] code,
  output logic       half,
  output logic       en_b1a,
  output logic       en_b2b,
  output logic       en_b3a,
  output logic       cmp_en,
  output logic       done
);

  localparam logic [5:0] CodeNominal  = 6'd24;
  localparam logic [2:0] SettleCycles = 3'd6;

  typedef enum logic [1:0] {Idle, Settle, Search, Hold} state_t;

  state_t     state;
  logic       en_sync;
  logic       armed;
  logic       valid;
  logic [5:0] held;
  logic [2:0] count;
  logic [2:0] bit_index;
  logic       sampled;
  logic       force_bp;

  logic [5:0] kept;
  logic       stop;
  logic       start;

  // decision applied to the bit under trial
  always_comb begin
    kept = code;
    if (!dec) kept[bit_index] = 1'b0;
  end

  // EN is a level: a rise, or a level already high after reset, starts a run
  assign start = en_sync && armed && (state == Idle || state == Hold);
  assign stop  = !en_sync && (state == Settle || state == Search);

  // Registers run on the falling edge: the comparator samples at a falling
  // edge (t1) and the next rising edge (t2), and DEC is valid from its strobe
  // until the following falling edge, where it is read.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= Idle;
      en_sync   <= 1'b0;
      armed     <= 1'b1;
      valid     <= 1'b0;
      held      <= CodeNominal;
      code      <= CodeNominal;
      count     <= 3'd0;
      bit_index <= 3'd5;
      sampled   <= 1'b0;
      half      <= 1'b0;
      force_bp  <= 1'b0;
      cmp_en    <= 1'b0;
      done      <= 1'b0;
    end else begin
      en_sync <= en;

      if (start) begin
        state     <= Settle;
        armed     <= 1'b0;
        code      <= 6'b100000;
        count     <= 3'd1;
        bit_index <= 3'd5;
        sampled   <= 1'b0;
        half      <= 1'b0;
        force_bp  <= 1'b1;
        cmp_en    <= 1'b1;
        done      <= 1'b0;
      end else if (stop) begin
        // a stopped search falls back to the last completed code
        if (valid) state <= Hold;
        else       state <= Idle;
        armed    <= 1'b1;
        code     <= valid ? held : CodeNominal;
        half     <= valid;
        done     <= valid;
        force_bp <= 1'b0;
        cmp_en   <= 1'b0;
      end else begin
        if (!en_sync) armed <= 1'b1;

        case (state)
          // filter settles in iBP at the first trial code
          Settle: begin
            if (count == SettleCycles) begin
              state     <= Search;
              code      <= 6'b100000;
              bit_index <= 3'd5;
              sampled   <= 1'b0;
            end else begin
              count <= count + 3'd1;
            end
          end

          // one cycle to t1, one to the read of DEC
          Search: begin
            if (!sampled) begin
              sampled <= 1'b1;
            end else begin
              sampled <= 1'b0;
              if (bit_index == 3'd0) begin
                state    <= Hold;
                code     <= kept;
                held     <= kept;
                valid    <= 1'b1;
                half     <= 1'b1;
                done     <= 1'b1;
                force_bp <= 1'b0;
                cmp_en   <= 1'b0;
              end else begin
                code                 <= kept;
                code[bit_index - 1]  <= 1'b1;
                bit_index            <= bit_index - 3'd1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // mode pins pass through except while calibrating
  assign en_b1a = force_bp ? 1'b0 : mode[2];
  assign en_b2b = force_bp ? 1'b1 : mode[1];
  assign en_b3a = force_bp ? 1'b0 : mode[0];

endmodule
