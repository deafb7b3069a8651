module logic_bench (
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

  rudil_ctrl ctrl (.*);

  // every output bit, checked at each rising edge of either clock
  logic [38:0] observed;
  logic        watching = 1'b0;
  integer      unknown_bits = 0;
  integer      first_unknown_ns = -1;

  assign observed = {en, preset, band, icp, trim, chop, locked, loss_of_lock, drift, cal_failed, fb_absent,
                     ref_absent, clk_ctl, reg_rdata};

  always @(posedge clk_ref100 or posedge clk_fb100) begin
    if (watching && ^observed === 1'bx) begin
      for (int i = 0; i < $bits(observed); i++)
        if (observed[i] !== 1'b0 && observed[i] !== 1'b1) unknown_bits = unknown_bits + 1;
      if (first_unknown_ns < 0) first_unknown_ns = $time;
    end
  end

  // bench views
  logic [6:0]  comparator_view;
  logic [15:0] window_view;
  logic [7:0]  drive_view;

  assign comparator_view = {chop, trim};
  assign window_view = {ctrl.window_done, ctrl.state,
                        (ctrl.state == 4'd2) ? ctrl.search.length : {1'b0, ctrl.lock.pending_long}, ctrl.window_count};
  assign drive_view = {en, preset, icp, band};

endmodule
