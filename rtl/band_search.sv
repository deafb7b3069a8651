module band_search #(
    parameter int SETTLE = 4,
    parameter int PART   = 192
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       step_up,
    input  logic       step_down,
    input  logic       accept,
    input  logic       part_edge,
    input  logic       window_done,
    input  logic       window_timed_out,
    input  logic [8:0] count,
    input  logic [8:0] part_one,
    input  logic [8:0] part_two,
    output logic       request,
    output logic [1:0] length,
    output logic [3:0] band,
    output logic       done,
    output logic       absent
);

  localparam logic [1:0] IDLE = 2'd0, SETTLING = 2'd1, ASKING = 2'd2, WAITING = 2'd3;
  localparam logic [1:0] SHORT = 2'd0, LONG = 2'd1, PARTS = 2'd2;
  localparam logic [9:0] PAIR_TARGET = 10'(2 * PART);

  logic [1:0] state;
  logic [2:0] step;
  logic [3:0] code;
  logic [3:0] timer;
  logic [8:0] target;
  logic       slow;
  logic [3:0] kept;
  logic [3:0] centre;
  logic [9:0] faster_pair, slower_pair;

  // steps 4 to 1 try bits 3 to 0, step 0 runs the codes either side of the result and the result itself
  assign length  = (step == 3'd0) ? PARTS : ((step == 3'd2) || (step == 3'd1)) ? LONG : SHORT;
  assign request = (state == ASKING);
  assign target  = (length == LONG) ? 9'd128 : 9'd64;
  assign slow    = count < target;
  assign kept    = slow ? code : band;
  assign centre  = (kept == 4'd0) ? 4'd1 : (kept == 4'd15) ? 4'd14 : kept;

  // each pair of parts is one stretch of counting with a single phase error below one count,
  // so a tie reads exactly 2 x PART and a sum off it by one already marks the nearer code
  assign faster_pair = {1'b0, part_one} + {1'b0, part_two};
  assign slower_pair = {1'b0, part_two} + {1'b0, count};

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
            if (part_edge) band <= band + 4'd1;
            if (window_done) begin
              if (window_timed_out) begin
                absent <= 1'b1;
                state  <= IDLE;
              end else if (step == 0) begin
                if (faster_pair < PAIR_TARGET) band <= code - 4'd1;
                else if (slower_pair > PAIR_TARGET) band <= code + 4'd1;
                else band <= code;
                done  <= 1'b1;
                state <= IDLE;
              end else if (step == 3'd1) begin
                code  <= centre;
                band  <= centre - 4'd1;
                step  <= 3'd0;
                timer <= 4'(SETTLE - 1);
                state <= SETTLING;
              end else begin
                code  <= kept;
                band  <= kept | (4'b0001 << (step - 3'd2));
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
