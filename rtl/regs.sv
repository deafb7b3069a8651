module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  addr,
    input  logic        write,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    output logic        enable,
    output logic        restart,
    output logic        manual_band,
    output logic        manual_trim,
    output logic        relock,
    output logic [3:0]  band_manual,
    output logic [5:0]  trim_manual,
    output logic [1:0]  icp,
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        cal_failed,
    input  logic [3:0]  band,
    input  logic [5:0]  trim,
    input  logic        window_done,
    input  logic [8:0]  count,
    input  logic        lost,
    input  logic        drifted,
    input  logic        timed_out,
    input  logic        reference_lost,
    output logic        loss_of_lock,
    output logic        drift,
    output logic        fb_absent,
    output logic        ref_absent
);

  localparam logic [2:0] CTRL = 3'd0, STATUS = 3'd1, BAND = 3'd2, TRIM = 3'd3, ICP = 3'd4, COUNT = 3'd5;

  logic [8:0] last_count;
  logic       clear_all;
  logic [5:0] clear;

  assign clear_all = write && addr == CTRL && wdata[1];
  assign clear     = (write && addr == STATUS) ? wdata[5:0] : 6'd0;

  // control
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b1;
      restart     <= 1'b0;
      manual_band <= 1'b0;
      manual_trim <= 1'b0;
      relock      <= 1'b1;
      band_manual <= 4'd8;
      trim_manual <= 6'd32;
      icp         <= 2'd1;
    end else begin
      restart <= clear_all;
      if (write) begin
        case (addr)
          CTRL: begin
            enable      <= wdata[0];
            manual_band <= wdata[2];
            manual_trim <= wdata[3];
            relock      <= wdata[4];
          end
          BAND: band_manual <= wdata[3:0];
          TRIM: trim_manual <= wdata[5:0];
          ICP:  icp <= wdata[1:0];
          default: ;
        endcase
      end
    end
  end

  // sticky flags, set wins over clear
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_of_lock <= 1'b0;
      drift        <= 1'b0;
      fb_absent    <= 1'b0;
      ref_absent   <= 1'b0;
      last_count   <= '0;
    end else begin
      if (lost) loss_of_lock <= 1'b1;
      else if (clear_all || clear[1]) loss_of_lock <= 1'b0;
      if (drifted) drift <= 1'b1;
      else if (clear_all || clear[2]) drift <= 1'b0;
      if (timed_out) fb_absent <= 1'b1;
      else if (clear_all || clear[4]) fb_absent <= 1'b0;
      if (reference_lost) ref_absent <= 1'b1;
      else if (clear_all || clear[5]) ref_absent <= 1'b0;
      if (window_done) last_count <= count;
    end
  end

  // read port
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        CTRL:    rdata <= {11'd0, relock, manual_trim, manual_band, 1'b0, enable};
        STATUS:  rdata <= {4'd0, state, 2'd0, ref_absent, fb_absent, cal_failed, drift, loss_of_lock, locked};
        BAND:    rdata <= {12'd0, band};
        TRIM:    rdata <= {10'd0, trim};
        ICP:     rdata <= {14'd0, icp};
        COUNT:   rdata <= {7'd0, last_count};
        default: rdata <= '0;
      endcase
    end
  end

endmodule
