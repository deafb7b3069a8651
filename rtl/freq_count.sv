module freq_count #(
    parameter int TIMEOUT = 24,
    parameter int PART    = 128
) (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       clk_fb,
    input  logic       rst_fb_n,
    input  logic       request,
    input  logic [1:0] length,
    output logic       accept,
    output logic       part_edge,
    output logic       done,
    output logic       timed_out,
    output logic [8:0] count,
    output logic [8:0] part_one,
    output logic [8:0] part_two
);

  localparam logic [1:0] IDLE = 2'd0, OPEN = 2'd1, WAIT = 2'd2;
  localparam logic [1:0] SHORT = 2'd0, LONG = 2'd1, PARTS = 2'd2;

  function automatic logic [2:0] to_gray3(input logic [2:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [2:0] from_gray3(input logic [2:0] value);
    return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
  endfunction

  function automatic logic [1:0] to_gray2(input logic [1:0] value);
    return value ^ (value >> 1);
  endfunction

  // reference side
  logic [1:0] state;
  logic [2:0] phase;
  logic [2:0] phase_gray;
  logic [9:0] timer;
  logic       in_parts;
  logic       split;
  logic [1:0] echo_meta, echo_sync;
  logic       echo_moved;
  logic [2:0] closing_phase;
  logic [1:0] expected_echo;

  // feedback side
  logic [2:0] phase_meta, phase_sync;
  logic [2:0] seen_phase, last_phase;
  logic       counting;
  logic [8:0] held_count;
  logic [1:0] echo_fb;
  logic       split_meta, split_sync, split_last;
  logic       split_seen;
  logic [8:0] held_one, held_two;

  // a window is open while phase is odd, and each close advances the stop number phase[2:1]
  assign closing_phase = (state == WAIT) ? phase : phase + 3'd1;
  assign expected_echo = to_gray2(closing_phase[2:1]);
  assign seen_phase    = from_gray3(phase_sync);

  // a three-part window splits after every PART cycles, and the caller steps its code on the same edge
  assign part_edge = (state == OPEN) && in_parts && (timer == 10'(2 * PART) || timer == 10'(PART));

  // echo synchroniser
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      echo_meta <= '0;
      echo_sync <= '0;
    end else begin
      echo_meta <= echo_fb;
      echo_sync <= echo_meta;
    end
  end

  // windows
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state           <= IDLE;
      phase           <= '0;
      phase_gray      <= '0;
      timer           <= '0;
      in_parts        <= 1'b0;
      split           <= 1'b0;
      echo_moved      <= 1'b0;
      accept          <= 1'b0;
      done            <= 1'b0;
      timed_out       <= 1'b0;
      count           <= '0;
      part_one        <= '0;
      part_two        <= '0;
    end else begin
      accept    <= 1'b0;
      done      <= 1'b0;
      timed_out <= 1'b0;
      case (state)
        IDLE: begin
          if (request) begin
            phase      <= phase + 3'd1;
            phase_gray <= to_gray3(phase + 3'd1);
            timer      <= (length == PARTS) ? 10'(3 * PART - 1) : (length == LONG) ? 10'd127 : 10'd63;
            in_parts   <= (length == PARTS);
            echo_moved <= 1'b0;
            accept     <= 1'b1;
            state      <= OPEN;
          end
        end

        OPEN: begin
          if (echo_sync != expected_echo) echo_moved <= 1'b1;
          if (part_edge) split <= ~split;
          if (timer == 0) begin
            phase      <= phase + 3'd1;
            phase_gray <= to_gray3(phase + 3'd1);
            timer      <= 10'(TIMEOUT - 1);
            state      <= WAIT;
          end else begin
            timer <= timer - 10'd1;
          end
        end

        default: begin
          // an echo that never left the expected value is stale from a clock that stopped
          if (echo_moved && echo_sync == expected_echo) begin
            // held_count crosses without a synchroniser, since it stays still from the echo to the next open
            count    <= held_count;
            part_one <= held_one;
            part_two <= held_two;
            done     <= 1'b1;
            state    <= IDLE;
          end else if (timer == 0) begin
            count     <= '0;
            done      <= 1'b1;
            timed_out <= 1'b1;
            state     <= IDLE;
          end else begin
            timer <= timer - 10'd1;
          end
          if (echo_sync != expected_echo) echo_moved <= 1'b1;
        end
      endcase
    end
  end

  // counter, feedback side
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      phase_meta     <= '0;
      phase_sync     <= '0;
      last_phase     <= '0;
      counting       <= 1'b0;
      held_count     <= '0;
      echo_fb        <= '0;
      split_meta     <= 1'b0;
      split_sync     <= 1'b0;
      split_last     <= 1'b0;
      split_seen     <= 1'b0;
      held_one       <= '0;
      held_two       <= '0;
    end else begin
      phase_meta <= phase_gray;
      phase_sync <= phase_meta;
      last_phase <= seen_phase;
      split_meta <= split;
      split_sync <= split_meta;
      split_last <= split_sync;
      if (seen_phase != last_phase) begin
        if (seen_phase[0]) begin
          counting   <= 1'b1;
          held_count <= 9'd1;
          split_seen <= 1'b0;
        end else begin
          // a skipped step means windows went by unseen, so the count is not echoed
          if (counting && seen_phase == last_phase + 3'd1) echo_fb <= to_gray2(seen_phase[2:1]);
          counting <= 1'b0;
        end
      end else if (counting && split_sync != split_last) begin
        // the split edge is the first of the next part, so no edge is lost or counted twice
        if (split_seen) held_two <= held_count;
        else held_one <= held_count;
        split_seen <= 1'b1;
        held_count <= 9'd1;
      end else if (counting && held_count != 9'h1ff) begin
        held_count <= held_count + 9'd1;
      end
    end
  end

endmodule
