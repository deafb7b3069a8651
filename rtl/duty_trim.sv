module duty_trim #(
    parameter int DECISION = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hi,
    output logic [5:0] trim,
    output logic       chop,
    output logic       done
);

  logic       busy;
  logic [2:0] bit_index;
  logic [5:0] code;
  logic [3:0] timer;
  logic [5:0] decided;
  logic [6:0] sum;
  logic [5:0] code_chop0;
  logic [5:0] code_chop1;

  // hi = 1 reads as duty above 50%, and a higher code raises duty, so a high answer drops the trial bit
  assign decided = hi ? code : trim;
  assign sum     = {1'b0, code_chop0} + {1'b0, decided} + 7'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      bit_index  <= '0;
      code       <= '0;
      timer      <= '0;
      trim       <= 6'd32;
      chop       <= 1'b0;
      done       <= 1'b0;
      code_chop0 <= '0;
      code_chop1 <= '0;
    end else if (start) begin
      busy      <= 1'b1;
      done      <= 1'b0;
      chop      <= 1'b0;
      code      <= '0;
      bit_index <= 3'd5;
      trim      <= 6'b100000;
      timer     <= 4'(DECISION - 1);
    end else if (busy) begin
      if (timer != 0) begin
        timer <= timer - 4'd1;
      end else if (bit_index != 0) begin
        code      <= decided;
        trim      <= decided | (6'b000001 << (bit_index - 3'd1));
        bit_index <= bit_index - 3'd1;
        timer     <= 4'(DECISION - 1);
      end else if (!chop) begin
        code_chop0 <= decided;
        chop       <= 1'b1;
        code       <= '0;
        bit_index  <= 3'd5;
        trim       <= 6'b100000;
        timer      <= 4'(DECISION - 1);
      end else begin
        code_chop1 <= decided;
        trim       <= sum[6:1];
        chop       <= 1'b0;
        busy       <= 1'b0;
        done       <= 1'b1;
      end
    end
  end

endmodule
