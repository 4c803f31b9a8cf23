module register_block (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        loop_reset_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        stopped,

  input  logic        clk,
  input  logic        reset_n,
  input  logic        lock,
  input  logic        lol,
  input  logic        oor_hi,
  input  logic        oor_lo,
  input  logic [3:0]  state,
  input  logic [1:0]  band,
  input  logic [6:0]  code_main,
  input  logic [6:0]  code_rep,
  output logic        enable,
  output logic        monitor_open,
  output logic        force_band_en,
  output logic [1:0]  force_band,
  output logic        force_code_en,
  output logic [6:0]  force_code,
  output logic [6:0]  window_half,
  output logic [2:0]  average_shift,
  output logic [3:0]  lol_rounds,
  output logic [15:0] high_set,
  output logic [15:0] high_clear,
  output logic [15:0] low_set,
  output logic [15:0] low_clear,
  output logic        restart,
  output logic        lol_clear
);

  localparam logic [31:0] IDENTIFIER = 32'h5242_0100;

  localparam logic [4:0] ID_ADDRESS       = 5'h00;
  localparam logic [4:0] CONTROL_ADDRESS  = 5'h04;
  localparam logic [4:0] TRACKING_ADDRESS = 5'h08;
  localparam logic [4:0] HIGH_ADDRESS     = 5'h0c;
  localparam logic [4:0] LOW_ADDRESS      = 5'h10;
  localparam logic [4:0] STATUS_ADDRESS   = 5'h14;
  localparam logic [4:0] CODES_ADDRESS    = 5'h18;

  localparam int CONFIG_BITS = 93;

  // pclk side
  logic                   enable_reg;
  logic                   monitor_open_reg;
  logic                   force_band_en_reg;
  logic [1:0]             force_band_reg;
  logic                   force_code_en_reg;
  logic [6:0]             force_code_reg;
  logic [2:0]             window_log2_reg;
  logic [2:0]             average_shift_reg;
  logic [3:0]             lol_rounds_reg;
  logic [15:0]            high_set_reg;
  logic [15:0]            high_clear_reg;
  logic [15:0]            low_set_reg;
  logic [15:0]            low_clear_reg;
  logic                   restart_flip;
  logic                   lol_clear_flip;
  logic [2:0]             window_shift;
  logic [6:0]             window_half_now;
  logic [CONFIG_BITS-1:0] config_now;
  logic [CONFIG_BITS-1:0] config_bus;
  logic                   config_request;
  logic                   config_dirty;
  logic                   config_ack_sync;
  logic                   config_busy;
  logic                   write;

  logic                   lock_sync;
  logic                   lol_sync;
  logic                   oor_hi_sync;
  logic                   oor_lo_sync;
  logic                   status_request_sync;
  logic                   status_ack;
  logic [19:0]            status_codes;

  // clk_logic side
  logic [CONFIG_BITS-1:0] config_copy;
  logic                   config_request_sync;
  logic                   config_ack;
  logic                   copy;
  logic                   captured;
  logic                   status_request;
  logic                   status_ack_sync;
  logic [19:0]            status_snapshot;

  // half the tracking window, one-hot, so the loop needs no shifter on its decision path
  assign window_shift    = (window_log2_reg < 3'd2) ? 3'd2 : (window_log2_reg > 3'd6) ? 3'd6 : window_log2_reg;
  assign window_half_now = 7'd1 << (window_shift - 3'd1);

  assign config_now = {enable_reg, monitor_open_reg, force_band_en_reg, force_band_reg, force_code_en_reg,
                       force_code_reg, window_half_now, average_shift_reg, lol_rounds_reg, high_set_reg,
                       high_clear_reg, low_set_reg, low_clear_reg, restart_flip, lol_clear_flip};

  assign {enable, monitor_open, force_band_en, force_band, force_code_en, force_code, window_half,
          average_shift, lol_rounds, high_set, high_clear, low_set, low_clear} = config_copy[CONFIG_BITS-1:2];

  // apb
  assign write       = psel && penable && pwrite;
  assign pready      = 1'b1;
  assign pslverr     = 1'b0;
  assign config_busy = config_request != config_ack_sync;

  always_comb begin
    case (paddr)
      ID_ADDRESS:       prdata = IDENTIFIER;
      CONTROL_ADDRESS:  prdata = {17'd0, force_code_reg, force_code_en_reg, force_band_reg, force_band_en_reg,
                                  1'b0, monitor_open_reg, 1'b0, enable_reg};
      TRACKING_ADDRESS: prdata = {20'd0, lol_rounds_reg, 1'b0, average_shift_reg, 1'b0, window_log2_reg};
      HIGH_ADDRESS:     prdata = {high_clear_reg, high_set_reg};
      LOW_ADDRESS:      prdata = {low_clear_reg, low_set_reg};
      STATUS_ADDRESS:   prdata = {20'd0, status_codes[19:16], 2'd0, config_busy, stopped, oor_lo_sync, oor_hi_sync,
                                  lol_sync, lock_sync && !stopped};
      CODES_ADDRESS:    prdata = {14'd0, status_codes[15:14], 1'b0, status_codes[13:7], 1'b0, status_codes[6:0]};
      default:          prdata = '0;
    endcase
  end

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      enable_reg        <= 1'b1;
      monitor_open_reg  <= 1'b0;
      force_band_en_reg <= 1'b0;
      force_band_reg    <= 2'd0;
      force_code_en_reg <= 1'b0;
      force_code_reg    <= 7'd0;
      window_log2_reg   <= 3'd4;
      average_shift_reg <= 3'd3;
      lol_rounds_reg    <= 4'd4;
      high_set_reg      <= 16'd3074;
      high_clear_reg    <= 16'd3058;
      low_set_reg       <= 16'd2046;
      low_clear_reg     <= 16'd2056;
      restart_flip      <= 1'b0;
      lol_clear_flip    <= 1'b0;
    end else if (write) begin
      case (paddr)
        CONTROL_ADDRESS: begin
          enable_reg        <= pwdata[0];
          monitor_open_reg  <= pwdata[2];
          force_band_en_reg <= pwdata[4];
          force_band_reg    <= pwdata[6:5];
          force_code_en_reg <= pwdata[7];
          force_code_reg    <= pwdata[14:8];
          if (pwdata[1])
            restart_flip <= !restart_flip;
        end
        TRACKING_ADDRESS: begin
          window_log2_reg   <= pwdata[2:0];
          average_shift_reg <= pwdata[6:4];
          lol_rounds_reg    <= pwdata[11:8];
        end
        HIGH_ADDRESS: begin
          high_set_reg   <= pwdata[15:0];
          high_clear_reg <= pwdata[31:16];
        end
        LOW_ADDRESS: begin
          low_set_reg   <= pwdata[15:0];
          low_clear_reg <= pwdata[31:16];
        end
        STATUS_ADDRESS: begin
          if (pwdata[1])
            lol_clear_flip <= !lol_clear_flip;
        end
        default: ;
      endcase
    end
  end

  // configuration to clk_logic: the bus holds still until the copy is acknowledged
  always_ff @(posedge pclk or negedge loop_reset_n) begin
    if (!loop_reset_n) begin
      config_bus     <= '0;
      config_request <= 1'b0;
      config_dirty   <= 1'b1;
    end else begin
      if (!config_busy && config_dirty) begin
        config_bus     <= config_now;
        config_request <= !config_request;
        config_dirty   <= write;
      end else if (write) begin
        config_dirty <= 1'b1;
      end
    end
  end

  synchroniser config_ack_synchroniser (
    .clk     (pclk),
    .reset_n (loop_reset_n),
    .d       (config_ack),
    .q       (config_ack_sync)
  );

  synchroniser config_request_synchroniser (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (config_request),
    .q       (config_request_sync)
  );

  assign copy = config_request_sync != config_ack;

  // the first edge after the loop's reset takes the registers directly, so the host must not write them
  // across the release of rst_n
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      config_copy <= '0;
      config_ack  <= 1'b0;
      captured    <= 1'b0;
      restart     <= 1'b0;
      lol_clear   <= 1'b0;
    end else begin
      captured  <= 1'b1;
      restart   <= 1'b0;
      lol_clear <= 1'b0;
      if (!captured) begin
        config_copy <= config_now;
      end else if (copy) begin
        config_copy <= config_bus;
        restart     <= config_bus[1] != config_copy[1];
        lol_clear   <= config_bus[0] != config_copy[0];
      end
      if (copy)
        config_ack <= config_request_sync;
    end
  end

  // status bits
  synchroniser lock_synchroniser (
    .clk     (pclk),
    .reset_n (loop_reset_n),
    .d       (lock),
    .q       (lock_sync)
  );

  synchroniser lol_synchroniser (
    .clk     (pclk),
    .reset_n (loop_reset_n),
    .d       (lol),
    .q       (lol_sync)
  );

  synchroniser oor_hi_synchroniser (
    .clk     (pclk),
    .reset_n (loop_reset_n),
    .d       (oor_hi),
    .q       (oor_hi_sync)
  );

  synchroniser oor_lo_synchroniser (
    .clk     (pclk),
    .reset_n (loop_reset_n),
    .d       (oor_lo),
    .q       (oor_lo_sync)
  );

  // state, band and codes to pclk through a snapshot handshake
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      status_request  <= 1'b0;
      status_snapshot <= '0;
    end else if (status_request == status_ack_sync) begin
      status_snapshot <= {state, band, code_rep, code_main};
      status_request  <= !status_request;
    end
  end

  synchroniser status_ack_synchroniser (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (status_ack),
    .q       (status_ack_sync)
  );

  synchroniser status_request_synchroniser (
    .clk     (pclk),
    .reset_n (loop_reset_n),
    .d       (status_request),
    .q       (status_request_sync)
  );

  always_ff @(posedge pclk or negedge loop_reset_n) begin
    if (!loop_reset_n) begin
      status_ack   <= 1'b0;
      status_codes <= '0;
    end else if (status_request_sync != status_ack) begin
      status_codes <= status_snapshot;
      status_ack   <= status_request_sync;
    end
  end

endmodule
