// Successive-approximation search

`timescale 1ns / 1ps

module tc_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cancel,
    output logic       busy,
    output logic       drive,
    output logic       fc_start,
    output logic       fc_wide,
    input  logic       fc_done,
    input  logic       fc_higher,
    input  logic       fc_lower,
    input  logic       fc_timeout,
    output logic [5:0] code,
    output logic       done,
    output logic       out_of_range
);

  localparam logic [3:0] SETTLE_LAST = 4'd11;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    WINDOW,
    CONFIRM
  } state_t;

  state_t     state;
  logic [2:0] bit_index;
  logic [3:0] settle_count;
  logic       confirming;
  logic [5:0] trial_bit;
  logic [5:0] kept;
  logic       last_bit;
  logic       at_end;

  assign trial_bit = 6'd1 << bit_index;
  assign busy      = state != IDLE;
  assign drive     = busy;
  assign fc_wide   = !confirming && bit_index >= 3'd4;
  assign fc_start  = state == SETTLE && settle_count == SETTLE_LAST;
  assign last_bit  = bit_index == 3'd0;

  // Decide the trial bit from the window
  assign kept   = fc_higher ? code & ~trial_bit : code;
  assign at_end = kept == 6'd0 || kept == 6'd63;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      code         <= '0;
      bit_index    <= '0;
      settle_count <= '0;
      confirming   <= 1'b0;
      done         <= 1'b0;
      out_of_range <= 1'b0;
    end else begin
      done <= 1'b0;
      if (cancel) begin
        state <= IDLE;
      end else if (start) begin
        state        <= SETTLE;
        code         <= 6'b100000;
        bit_index    <= 3'd5;
        settle_count <= '0;
        confirming   <= 1'b0;
        out_of_range <= 1'b0;
      end else begin
        case (state)
          SETTLE: begin
            settle_count <= settle_count + 1'b1;
            if (fc_start && confirming) state <= CONFIRM;
            else if (fc_start) state <= WINDOW;
          end

          // A DAC bit's timeout ends the search at the trial code, and a band bit's clears the bit.
          WINDOW:
          if (fc_done) begin
            settle_count <= '0;
            if (fc_timeout && bit_index < 3'd4) begin
              state <= IDLE;
              done  <= 1'b1;
            end else begin
              code <= fc_timeout ? code & ~trial_bit : kept;
              if (!last_bit) begin
                bit_index <= bit_index - 1'b1;
                code[bit_index-1] <= 1'b1;
                state <= SETTLE;
              end else if (at_end) begin
                confirming <= 1'b1;
                state <= SETTLE;
              end else begin
                state <= IDLE;
                done  <= 1'b1;
              end
            end
          end

          // Flag a code at either end whose window still points outwards
          CONFIRM:
          if (fc_done) begin
            out_of_range <= code == 6'd63 ? fc_lower : fc_higher;
            state <= IDLE;
            done  <= 1'b1;
          end

          default: ;
        endcase
      end
    end

endmodule
