module band_search #(
    parameter int SETTLE = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       step_up,
    input  logic       step_down,
    input  logic       accept,
    input  logic       window_done,
    input  logic       window_timed_out,
    input  logic [8:0] count,
    output logic       request,
    output logic       long_window,
    output logic [3:0] band,
    output logic       done,
    output logic       absent
);

  localparam logic [1:0] IDLE = 2'd0, SETTLING = 2'd1, ASKING = 2'd2, WAITING = 2'd3;

  logic [1:0] state;
  logic [2:0] step;
  logic [3:0] code;
  logic [3:0] timer;
  logic [8:0] target;
  logic       slow;
  logic [3:0] kept;

  // steps 4 to 1 try bits 3 to 0, step 0 measures the final code
  assign long_window = (step == 3'd2) || (step == 3'd1);
  assign request     = (state == ASKING);
  assign target      = long_window ? 9'd128 : 9'd64;
  assign slow        = count < target;
  assign kept        = slow ? code : band;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      step   <= '0;
      code   <= '0;
      band   <= 4'd8;
      timer  <= '0;
      done   <= 1'b0;
      absent <= 1'b0;
    end else begin
      done   <= 1'b0;
      absent <= 1'b0;
      if (start) begin
        state <= SETTLING;
        step  <= 3'd4;
        code  <= '0;
        band  <= 4'b1000;
        timer <= 4'(SETTLE - 1);
      end else begin
        case (state)
          IDLE: begin
            if (step_up && band != 4'd15) band <= band + 4'd1;
            else if (step_down && band != 4'd0) band <= band - 4'd1;
          end

          SETTLING: begin
            if (timer == 0) state <= ASKING;
            else timer <= timer - 4'd1;
          end

          ASKING: begin
            if (accept) state <= WAITING;
          end

          default: begin
            if (window_done) begin
              if (window_timed_out) begin
                absent <= 1'b1;
                state  <= IDLE;
              end else if (step == 0) begin
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                code  <= kept;
                band  <= (step == 3'd1) ? kept : kept | (4'b0001 << (step - 3'd2));
                step  <= step - 3'd1;
                timer <= 4'(SETTLE - 1);
                state <= SETTLING;
              end
            end
          end
        endcase
      end
    end
  end

endmodule
