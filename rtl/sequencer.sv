module sequencer #(
    parameter int START_CYCLES   = 50,
    parameter int CLOSE_CYCLES   = 100,
    parameter int CORRECT_CYCLES = 120,
    parameter int LOCK_WINDOWS   = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       manual_band,
    input  logic       relock,
    input  logic       vlow,
    input  logic       vhigh,
    input  logic [3:0] band,
    input  logic       search_done,
    input  logic       search_absent,
    input  logic       lock_ok,
    input  logic [3:0] lock_windows,
    input  logic       window_timed_out,
    input  logic       lost,
    input  logic       trim_done,
    input  logic       reference_lost,
    output logic [3:0] state,
    output logic       en,
    output logic       preset,
    output logic       locked,
    output logic       cal_failed,
    output logic       search_start,
    output logic       step_up,
    output logic       step_down,
    output logic       trim_start,
    output logic       acquire,
    output logic       run
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] START   = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] CLOSE   = 4'd3;
  localparam logic [3:0] CORRECT = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd5;
  localparam logic [3:0] RUN     = 4'd6;
  localparam logic [3:0] HOLD    = 4'd7;
  localparam logic [3:0] PARK    = 4'd8;
  localparam logic [3:0] FAIL    = 4'd9;

  logic [6:0] timer;
  logic [1:0] corrections;
  logic       active;
  logic       at_rail;

  assign en         = (state != IDLE);
  assign preset     = (state == IDLE) || (state == START) || (state == SEARCH) || (state == PARK) || (state == FAIL);
  assign locked     = (state == RUN);
  assign cal_failed = (state == FAIL);
  assign acquire    = (state == ACQUIRE);
  assign run        = (state == RUN);
  assign active     = (state != IDLE) && (state != PARK) && (state != FAIL);

  // out of window with no code left toward that rail
  assign at_rail = (vlow && band == 4'd15) || (vhigh && band == 4'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      corrections  <= '0;
      search_start <= 1'b0;
      step_up      <= 1'b0;
      step_down    <= 1'b0;
      trim_start   <= 1'b0;
    end else begin
      search_start <= 1'b0;
      step_up      <= 1'b0;
      step_down    <= 1'b0;
      trim_start   <= 1'b0;

      if (!enable) begin
        state <= IDLE;
      end else if (restart || state == IDLE || (reference_lost && active && relock)) begin
        state       <= START;
        timer       <= 7'(START_CYCLES - 1);
        corrections <= '0;
      end else if (reference_lost && active) begin
        state <= PARK;
      end else begin
        case (state)
          START: begin
            if (timer != 0) begin
              timer <= timer - 7'd1;
            end else if (manual_band) begin
              state      <= CLOSE;
              timer      <= 7'(CLOSE_CYCLES - 1);
              trim_start <= 1'b1;
            end else begin
              state        <= SEARCH;
              search_start <= 1'b1;
            end
          end

          SEARCH: begin
            if (search_absent) begin
              state <= FAIL;
            end else if (search_done) begin
              state      <= CLOSE;
              timer      <= 7'(CLOSE_CYCLES - 1);
              trim_start <= 1'b1;
            end
          end

          CLOSE, CORRECT: begin
            if (timer != 0) begin
              timer <= timer - 7'd1;
            end else if (manual_band || !(vlow || vhigh)) begin
              state <= ACQUIRE;
            end else if (at_rail) begin
              state <= FAIL;
            end else if (corrections != 2'd2) begin
              corrections <= corrections + 2'd1;
              step_up     <= vlow;
              step_down   <= vhigh;
              state       <= CORRECT;
              timer       <= 7'(CORRECT_CYCLES - 1);
            end else begin
              state <= ACQUIRE;
            end
          end

          ACQUIRE: begin
            if (window_timed_out) state <= FAIL;
            else if (lock_ok && trim_done) state <= RUN;
            else if (lock_windows >= 4'(LOCK_WINDOWS) && !lock_ok) state <= FAIL;
          end

          RUN: begin
            if (lost && relock) begin
              state       <= START;
              timer       <= 7'(START_CYCLES - 1);
              corrections <= '0;
            end else if (lost) begin
              state <= HOLD;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
