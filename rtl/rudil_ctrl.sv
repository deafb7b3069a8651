module rudil_ctrl (
    input  logic        clk_ref100,
    input  logic        clk_fb100,
    input  logic        rst_n,
    input  logic        vlow,
    input  logic        vhigh,
    input  logic        hi,
    output logic        en,
    output logic        preset,
    output logic [3:0]  band,
    output logic [1:0]  icp,
    output logic [5:0]  trim,
    output logic        chop,
    output logic        locked,
    output logic        loss_of_lock,
    output logic        drift,
    output logic        cal_failed,
    output logic        fb_absent,
    output logic        ref_absent,
    output logic        clk_ctl,
    input  logic [2:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata
);

  localparam int PART = 192;

  logic [1:0] ref_reset_chain, fb_reset_chain;
  logic       rst_ref_n, rst_fb_n;
  logic [2:0] analog_meta, analog_sync;
  logic       vlow_sync, vhigh_sync, hi_sync;

  logic       enable, restart, manual_band, manual_trim, relock;
  logic [3:0] band_manual;
  logic [5:0] trim_manual;

  logic       window_request, window_accept, window_part_edge, window_done, window_timed_out;
  logic [1:0] window_length;
  logic [8:0] window_count, window_part_one, window_part_two;

  logic       search_request, search_done, search_absent;
  logic [1:0] search_length;
  logic [3:0] search_band;

  logic       lock_request, lock_long, lock_ok, lost, drifted, reference_lost, ref_missing;
  logic [3:0] lock_windows;

  logic [3:0] state;
  logic       seq_preset, seq_locked, search_start, step_up, step_down, trim_start, acquire, run;

  logic [5:0] trim_search;
  logic       trim_chop, trim_search_done;
  logic       ref_absent_flag;

  // reset synchronisers, asserted asynchronously
  always_ff @(posedge clk_ref100 or negedge rst_n) begin
    if (!rst_n) ref_reset_chain <= '0;
    else ref_reset_chain <= {ref_reset_chain[0], 1'b1};
  end

  always_ff @(posedge clk_fb100 or negedge rst_n) begin
    if (!rst_n) fb_reset_chain <= '0;
    else fb_reset_chain <= {fb_reset_chain[0], 1'b1};
  end

  assign rst_ref_n = ref_reset_chain[1];
  assign rst_fb_n  = fb_reset_chain[1];

  // analog flags
  always_ff @(posedge clk_ref100 or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      analog_meta <= '0;
      analog_sync <= '0;
    end else begin
      analog_meta <= {hi, vhigh, vlow};
      analog_sync <= analog_meta;
    end
  end

  assign vlow_sync  = analog_sync[0];
  assign vhigh_sync = analog_sync[1];
  assign hi_sync    = analog_sync[2];

  // one window at a time, the sequencer keeps the two requesters apart
  assign window_request = search_request || lock_request;
  assign window_length  = search_request ? search_length : {1'b0, lock_long};

  freq_count #(
      .PART(PART)
  ) counter (
      .clk_ref        (clk_ref100),
      .rst_ref_n      (rst_ref_n),
      .clk_fb         (clk_fb100),
      .rst_fb_n       (rst_fb_n),
      .request        (window_request),
      .length         (window_length),
      .accept         (window_accept),
      .part_edge      (window_part_edge),
      .done           (window_done),
      .timed_out      (window_timed_out),
      .count          (window_count),
      .part_one       (window_part_one),
      .part_two       (window_part_two)
  );

  band_search #(
      .PART(PART)
  ) search (
      .clk             (clk_ref100),
      .rst_n           (rst_ref_n),
      .start           (search_start),
      .step_up         (step_up),
      .step_down       (step_down),
      .accept          (window_accept),
      .part_edge       (window_part_edge),
      .window_done     (window_done),
      .window_timed_out(window_timed_out),
      .count           (window_count),
      .part_one        (window_part_one),
      .part_two        (window_part_two),
      .request         (search_request),
      .length          (search_length),
      .band            (search_band),
      .done            (search_done),
      .absent          (search_absent)
  );

  lock_detect lock (
      .clk_ref         (clk_ref100),
      .rst_ref_n       (rst_ref_n),
      .clk_fb          (clk_fb100),
      .rst_fb_n        (rst_fb_n),
      .acquire         (acquire),
      .run             (run),
      .in_window       (!vlow_sync && !vhigh_sync),
      .accept          (window_accept),
      .window_done     (window_done),
      .window_timed_out(window_timed_out),
      .count           (window_count),
      .request         (lock_request),
      .long_window     (lock_long),
      .lock_ok         (lock_ok),
      .windows         (lock_windows),
      .lost            (lost),
      .drifted         (drifted),
      .reference_lost  (reference_lost),
      .ref_missing     (ref_missing)
  );

  duty_trim duty (
      .clk  (clk_ref100),
      .rst_n(rst_ref_n),
      .start(trim_start && !manual_trim),
      .hi   (hi_sync),
      .trim (trim_search),
      .chop (trim_chop),
      .done (trim_search_done)
  );

  sequencer control (
      .clk             (clk_ref100),
      .rst_n           (rst_ref_n),
      .enable          (enable),
      .restart         (restart),
      .manual_band     (manual_band),
      .relock          (relock),
      .vlow            (vlow_sync),
      .vhigh           (vhigh_sync),
      .band            (band),
      .search_done     (search_done),
      .search_absent   (search_absent),
      .lock_ok         (lock_ok),
      .lock_windows    (lock_windows),
      .window_timed_out(window_timed_out),
      .lost            (lost),
      .trim_done       (trim_search_done || manual_trim),
      .reference_lost  (reference_lost),
      .state           (state),
      .en              (en),
      .preset          (seq_preset),
      .locked          (seq_locked),
      .cal_failed      (cal_failed),
      .search_start    (search_start),
      .step_up         (step_up),
      .step_down       (step_down),
      .trim_start      (trim_start),
      .acquire         (acquire),
      .run             (run)
  );

  regs registers (
      .clk           (clk_ref100),
      .rst_n         (rst_ref_n),
      .addr          (reg_addr),
      .write         (reg_write),
      .wdata         (reg_wdata),
      .rdata         (reg_rdata),
      .enable        (enable),
      .restart       (restart),
      .manual_band   (manual_band),
      .manual_trim   (manual_trim),
      .relock        (relock),
      .band_manual   (band_manual),
      .trim_manual   (trim_manual),
      .icp           (icp),
      .state         (state),
      .locked        (seq_locked),
      .cal_failed    (cal_failed),
      .band          (band),
      .trim          (trim),
      .window_done   (window_done),
      .count         (window_count),
      .lost          (lost),
      .drifted       (drifted),
      .timed_out     (window_timed_out),
      .reference_lost(reference_lost),
      .loss_of_lock  (loss_of_lock),
      .drift         (drift),
      .fb_absent     (fb_absent),
      .ref_absent    (ref_absent_flag)
  );

  assign band = manual_band ? band_manual : search_band;
  assign trim = manual_trim ? trim_manual : trim_search;
  assign chop = trim_chop && !manual_trim;

  // the watchdog runs on clk_fb100, so these hold while clk_ref100 is stopped
  assign preset     = seq_preset || ref_missing;
  assign locked     = seq_locked && !ref_missing;
  assign ref_absent = ref_absent_flag || ref_missing;

  assign clk_ctl = clk_ref100;

endmodule
