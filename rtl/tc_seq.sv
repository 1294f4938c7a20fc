// Acquisition sequencer

`timescale 1ns / 1ps

module tc_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       restart,
    input  logic       rail_hi,
    input  logic       rail_lo,
    input  logic       lock_clean,
    input  logic       lock_lost,
    output logic       lock_count_enable,
    output logic       lock_loss_enable,
    output logic       drive,
    output logic       pfd_en,
    output logic       div_rst,
    output logic       inj_req,
    output logic       oe_req,
    output logic       locked,
    output logic       rail_hi_held,
    output logic       rail_lo_held,
    output logic       out_of_range
);

  localparam logic [1:0] MODE_MANUAL = 2'd2;
  localparam logic [3:0] HOLD_LAST = 4'd15;
  localparam logic [2:0] RAIL_LAST = 3'd7;
  localparam logic [7:0] RELOCK_LAST = 8'd255;

  typedef enum logic [2:0] {
    START,
    IDLE,
    HOLD,
    PULL,
    INJECT,
    LOCKED
  } state_t;

  state_t     state;
  logic [3:0] hold_count;
  logic [7:0] relock_count;
  logic       relocking;
  logic       relock_timeout;
  logic [2:0] rail_hi_count;
  logic [2:0] rail_lo_count;
  logic       after_hold;

  assign after_hold = state == PULL || state == INJECT || state == LOCKED;
  assign relock_timeout = relocking && relock_count == RELOCK_LAST && state != LOCKED;

  // Drive the core from the state
  assign drive   = state == HOLD;
  assign pfd_en  = after_hold;
  assign div_rst = !after_hold;
  assign inj_req = state == INJECT || state == LOCKED;
  assign locked  = state == LOCKED;
  assign oe_req  = locked;

  // Hand the lock detector its phase
  assign lock_count_enable = state == PULL || state == INJECT;
  assign lock_loss_enable  = inj_req;

  // Step the state
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= START;
      hold_count <= '0;
    end else if (restart || relock_timeout) begin
      state <= START;
    end else begin
      case (state)
        START: begin
          hold_count <= '0;
          if (mode == MODE_MANUAL) state <= HOLD;
          else state <= IDLE;
        end
        HOLD: begin
          hold_count <= hold_count + 1'b1;
          if (hold_count == HOLD_LAST) state <= PULL;
        end
        PULL:   if (lock_clean) state <= INJECT;
        INJECT: if (lock_lost) state <= PULL;
                else if (lock_clean) state <= LOCKED;
        LOCKED: if (lock_lost) state <= PULL;
        IDLE:   ;
        default: state <= START;
      endcase
    end

  // Time the relock from the first loss of lock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      relocking    <= 1'b0;
      relock_count <= '0;
    end else if (restart || relock_timeout) begin
      relocking    <= 1'b0;
      relock_count <= '0;
    end else if (state == LOCKED) begin
      relocking    <= lock_lost;
      relock_count <= '0;
    end else if (relocking) begin
      relock_count <= relock_count + 1'b1;
    end else if (lock_lost) begin
      relocking    <= 1'b1;
      relock_count <= '0;
    end

  // Qualify the rail flags after the hold
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rail_hi_count <= '0;
      rail_lo_count <= '0;
    end else begin
      if (!after_hold || !rail_hi) rail_hi_count <= '0;
      else if (!rail_hi_held) rail_hi_count <= rail_hi_count + 1'b1;

      if (!after_hold || !rail_lo) rail_lo_count <= '0;
      else if (!rail_lo_held) rail_lo_count <= rail_lo_count + 1'b1;
    end

  assign rail_hi_held = after_hold && rail_hi && rail_hi_count == RAIL_LAST;
  assign rail_lo_held = after_hold && rail_lo && rail_lo_count == RAIL_LAST;

  // Flag a rail that manual mode cannot leave
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) out_of_range <= 1'b0;
    else if (restart || relock_timeout) out_of_range <= 1'b0;
    else if (mode == MODE_MANUAL && (rail_hi_held || rail_lo_held)) out_of_range <= 1'b1;

endmodule
