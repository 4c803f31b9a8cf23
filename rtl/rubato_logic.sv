module rubato_logic #(
  parameter int BIAS_WAIT      = 221,
  parameter int BAND_WAIT      = 45,
  parameter int RETRY_WAIT     = 1024,
  parameter int PROBE_CODE     = 54,
  parameter int SEGMENT0_LOW   = 0,
  parameter int SEGMENT0_HIGH  = 30,
  parameter int SEGMENT1_LOW   = 12,
  parameter int SEGMENT1_HIGH  = 68,
  parameter int SEGMENT2_LOW   = 44,
  parameter int SEGMENT2_HIGH  = 104,
  parameter int SEGMENT3_LOW   = 80,
  parameter int SEGMENT3_HIGH  = 127,
  parameter int MONITOR_WINDOW = 4096,
  parameter int WATCHDOG       = 256,
  parameter int REPLICA_HOLD   = 256,
  parameter int REPLICA_SETTLE = 2
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  up_n,
  input  logic [3:0]  dn_n,
  input  logic        preset_en,
  input  logic [1:0]  preset_band,
  input  logic [6:0]  preset_code,
  input  logic        rep_ack,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic        bias_en,
  output logic [1:0]  band,
  output logic [6:0]  code_main,
  output logic [6:0]  code_rep,
  output logic        rep_req,
  output logic        launch_req,
  output logic        lock,
  output logic        lol,
  output logic        oor,
  output logic        oor_hi,
  output logic        oor_lo,
  output logic [3:0]  state,
  output logic [7:0]  retries,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  logic        reset_n;
  logic        loop_reset_n;

  logic        enable;
  logic        monitor_open;
  logic        force_band_en;
  logic [1:0]  force_band;
  logic        force_code_en;
  logic [6:0]  force_code;
  logic [6:0]  window_half;
  logic [2:0]  average_shift;
  logic [3:0]  lol_rounds;
  logic [15:0] high_set;
  logic [15:0] high_clear;
  logic [15:0] low_set;
  logic [15:0] low_clear;
  logic        restart;
  logic        lol_clear;

  logic        window_toggle;
  logic        restart_toggle;
  logic        stopped;
  logic        heartbeat;
  logic        monitor_hi;
  logic        monitor_lo;
  logic        watchdog_sync;
  logic        watchdog_last;
  logic        watchdog_restart;

  logic        locked;
  logic        reach_hi;
  logic        reach_lo;
  logic        result_valid;
  logic [6:0]  result;
  logic        lock_event;
  logic        unlocked_event;
  logic        preset_load;

  // reset asserts at once and releases on each clock, because div8 holds clk still during reset
  synchroniser reset_synchroniser (
    .clk     (clk),
    .reset_n (rst_n),
    .d       (1'b1),
    .q       (reset_n)
  );

  synchroniser loop_reset_synchroniser (
    .clk     (pclk),
    .reset_n (rst_n),
    .d       (1'b1),
    .q       (loop_reset_n)
  );

  // flags and lock
  assign oor_hi = reach_hi || monitor_hi;
  assign oor_lo = reach_lo || monitor_lo;
  assign oor    = oor_hi || oor_lo;
  assign lock   = locked && !oor;

  register_block register_block (
    .pclk          (pclk),
    .presetn       (presetn),
    .loop_reset_n  (loop_reset_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .stopped       (stopped),
    .clk           (clk),
    .reset_n       (reset_n),
    .lock          (lock),
    .lol           (lol),
    .oor_hi        (oor_hi),
    .oor_lo        (oor_lo),
    .state         (state),
    .band          (band),
    .code_main     (code_main),
    .code_rep      (code_rep),
    .enable        (enable),
    .monitor_open  (monitor_open),
    .force_band_en (force_band_en),
    .force_band    (force_band),
    .force_code_en (force_code_en),
    .force_code    (force_code),
    .window_half   (window_half),
    .average_shift (average_shift),
    .lol_rounds    (lol_rounds),
    .high_set      (high_set),
    .high_clear    (high_clear),
    .low_set       (low_set),
    .low_clear     (low_clear),
    .restart       (restart),
    .lol_clear     (lol_clear)
  );

  clock_watch #(
    .WINDOW   (MONITOR_WINDOW),
    .WATCHDOG (WATCHDOG)
  ) clock_watch (
    .pclk           (pclk),
    .reset_n        (loop_reset_n),
    .heartbeat      (heartbeat),
    .window_toggle  (window_toggle),
    .restart_toggle (restart_toggle),
    .stopped        (stopped)
  );

  frequency_monitor frequency_monitor (
    .clk           (clk),
    .reset_n       (reset_n),
    .window_toggle (window_toggle),
    .monitor_open  (monitor_open),
    .high_set      (high_set),
    .high_clear    (high_clear),
    .low_set       (low_set),
    .low_clear     (low_clear),
    .monitor_hi    (monitor_hi),
    .monitor_lo    (monitor_lo),
    .heartbeat     (heartbeat)
  );

  // watchdog restart, seen once clk_logic runs again
  synchroniser watchdog_synchroniser (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (restart_toggle),
    .q       (watchdog_sync)
  );

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      watchdog_last <= 1'b0;
    else
      watchdog_last <= watchdog_sync;
  end

  assign watchdog_restart = watchdog_sync != watchdog_last;

  sequencer #(
    .BIAS_WAIT     (BIAS_WAIT),
    .BAND_WAIT     (BAND_WAIT),
    .RETRY_WAIT    (RETRY_WAIT),
    .PROBE_CODE    (PROBE_CODE),
    .SEGMENT0_LOW  (SEGMENT0_LOW),
    .SEGMENT0_HIGH (SEGMENT0_HIGH),
    .SEGMENT1_LOW  (SEGMENT1_LOW),
    .SEGMENT1_HIGH (SEGMENT1_HIGH),
    .SEGMENT2_LOW  (SEGMENT2_LOW),
    .SEGMENT2_HIGH (SEGMENT2_HIGH),
    .SEGMENT3_LOW  (SEGMENT3_LOW),
    .SEGMENT3_HIGH (SEGMENT3_HIGH)
  ) sequencer (
    .clk              (clk),
    .reset_n          (reset_n),
    .enable           (enable),
    .force_band_en    (force_band_en),
    .force_band       (force_band),
    .window_half      (window_half),
    .lol_rounds       (lol_rounds),
    .monitor_flag     (monitor_hi || monitor_lo),
    .restart          (restart),
    .watchdog_restart (watchdog_restart),
    .lol_clear        (lol_clear),
    .preset_en        (preset_en),
    .preset_band      (preset_band),
    .preset_code      (preset_code),
    .up_n             (up_n),
    .dn_n             (dn_n),
    .bias_en          (bias_en),
    .band             (band),
    .code_main        (code_main),
    .launch_req       (launch_req),
    .lock             (locked),
    .lol              (lol),
    .reach_hi         (reach_hi),
    .reach_lo         (reach_lo),
    .state            (state),
    .retries          (retries),
    .result_valid     (result_valid),
    .result           (result),
    .lock_event       (lock_event),
    .unlocked_event   (unlocked_event),
    .preset_load      (preset_load)
  );

  replica #(
    .HOLD         (REPLICA_HOLD),
    .SETTLE_SHIFT (REPLICA_SETTLE)
  ) replica (
    .clk            (clk),
    .reset_n        (reset_n),
    .result_valid   (result_valid),
    .result         (result),
    .lock_event     (lock_event),
    .unlocked_event (unlocked_event),
    .preset_load    (preset_load),
    .preset_code    (preset_code),
    .force_code_en  (force_code_en),
    .force_code     (force_code),
    .average_shift  (average_shift),
    .rep_ack        (rep_ack),
    .code_rep       (code_rep),
    .rep_req        (rep_req)
  );

endmodule
