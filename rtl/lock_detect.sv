module lock_detect #(
    parameter int BEAT = 16,
    parameter int WATCHDOG = 64
) (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       clk_fb,
    input  logic       rst_fb_n,
    input  logic       acquire,
    input  logic       run,
    input  logic       in_window,
    input  logic       accept,
    input  logic       window_done,
    input  logic       window_timed_out,
    input  logic [8:0] count,
    output logic       request,
    output logic       long_window,
    output logic       lock_ok,
    output logic [3:0] windows,
    output logic       lost,
    output logic       drifted,
    output logic       reference_lost,
    output logic       ref_missing
);

  localparam logic [1:0] IDLE = 2'd0, ASKING = 2'd1, WAITING = 2'd2;

  logic [1:0] state;
  logic       pending_long;
  logic [1:0] good_run;
  logic       good;
  logic       off_by_two;

  logic [4:0] beat_timer;
  logic       heartbeat;
  logic       missing_meta, missing_sync, missing_seen;
  logic       acknowledge;

  logic       beat_meta, beat_sync, beat_last;
  logic [6:0] silence;
  logic       ack_meta, ack_sync;

  assign request     = (state == ASKING);
  assign long_window = run;
  assign lock_ok     = (good_run == 2'd2);
  assign good        = !window_timed_out && count >= 9'd63 && count <= 9'd65 && in_window;
  assign off_by_two  = window_timed_out || count <= 9'd126 || count >= 9'd130;

  // windows
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state        <= IDLE;
      pending_long <= 1'b0;
      good_run     <= '0;
      windows      <= '0;
      lost         <= 1'b0;
      drifted      <= 1'b0;
    end else begin
      lost    <= 1'b0;
      drifted <= run && !in_window;
      if (!acquire) begin
        good_run <= '0;
        windows  <= '0;
      end
      case (state)
        IDLE: begin
          if (acquire || run) state <= ASKING;
        end

        ASKING: begin
          if (!(acquire || run)) state <= IDLE;
          else if (accept) begin
            pending_long <= long_window;
            state        <= WAITING;
          end
        end

        default: begin
          if (window_done) begin
            state <= IDLE;
            // a window started in the other mode is discarded
            if (acquire && !pending_long) begin
              good_run <= good ? ((good_run == 2'd0) ? 2'd1 : 2'd2) : 2'd0;
              if (windows != 4'd15) windows <= windows + 4'd1;
            end
            if (run && pending_long) lost <= off_by_two;
          end
        end
      endcase
    end
  end

  // heartbeat and acknowledge, reference side
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      beat_timer   <= '0;
      heartbeat    <= 1'b0;
      missing_meta <= 1'b0;
      missing_sync <= 1'b0;
      missing_seen <= 1'b0;
      acknowledge  <= 1'b0;
    end else begin
      beat_timer <= beat_timer + 5'd1;
      if (beat_timer == 5'(BEAT - 1)) begin
        beat_timer <= '0;
        heartbeat  <= ~heartbeat;
      end
      missing_meta <= ref_missing;
      missing_sync <= missing_meta;
      missing_seen <= missing_sync;
      acknowledge  <= missing_sync;
    end
  end

  assign reference_lost = missing_sync && !missing_seen;

  // watchdog, feedback side
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      beat_meta   <= 1'b0;
      beat_sync   <= 1'b0;
      beat_last   <= 1'b0;
      silence     <= '0;
      ack_meta    <= 1'b0;
      ack_sync    <= 1'b0;
      ref_missing <= 1'b0;
    end else begin
      beat_meta <= heartbeat;
      beat_sync <= beat_meta;
      beat_last <= beat_sync;
      ack_meta  <= acknowledge;
      ack_sync  <= ack_meta;
      if (beat_sync != beat_last) silence <= '0;
      else if (silence != 7'(WATCHDOG)) silence <= silence + 7'd1;
      // held until the reference side has seen it, so the flag survives the restart of clk_ref100
      if (ack_sync) ref_missing <= 1'b0;
      else if (silence == 7'(WATCHDOG)) ref_missing <= 1'b1;
    end
  end

endmodule
