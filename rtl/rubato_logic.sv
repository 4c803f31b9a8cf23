module rubato_logic #(
  parameter int BIAS_WAIT     = 96,
  parameter int RETRY_WAIT    = 1024,
  parameter int PROBE_CODE    = 54,
  parameter int SEGMENT0_LOW  = 0,
  parameter int SEGMENT0_HIGH = 30,
  parameter int SEGMENT1_LOW  = 12,
  parameter int SEGMENT1_HIGH = 68,
  parameter int SEGMENT2_LOW  = 44,
  parameter int SEGMENT2_HIGH = 104,
  parameter int SEGMENT3_LOW  = 80,
  parameter int SEGMENT3_HIGH = 127,
  parameter int WINDOW_BELOW  = 7,
  parameter int WINDOW_ABOVE  = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] up_n,
  input  logic [3:0] dn_n,
  input  logic       preset_en,
  input  logic [1:0] preset_band,
  input  logic [6:0] preset_code,
  output logic       bias_en,
  output logic [1:0] band,
  output logic [6:0] code_main,
  output logic [6:0] code_rep,
  output logic       launch_req,
  output logic       lock,
  output logic       oor,
  output logic [3:0] state,
  output logic [7:0] retries
);

  logic [1:0] reset_sync;
  logic       reset_n;

  logic       request;
  logic [6:0] request_code;
  logic [3:0] request_mask;
  logic       decision_done;
  logic [3:0] early;

  logic       band_start;
  logic       band_request;
  logic [6:0] band_code;
  logic [3:0] band_mask;
  logic       band_change;
  logic [1:0] band_next;
  logic       band_finished;
  logic       band_pass;

  logic       coarse_start;
  logic       coarse_request;
  logic [6:0] coarse_code;
  logic [3:0] coarse_mask;
  logic       coarse_finished;
  logic [6:0] segment_low;
  logic [6:0] segment_high;

  logic       start_locking;
  logic       start_tracking;
  logic       search_request;
  logic [6:0] search_code;
  logic [3:0] search_mask;
  logic       result_valid;
  logic [6:0] result;

  logic       history_clear;
  logic       agree;
  logic [6:0] agreed_code;

  // reset asserts at once and releases on the clock, because div8 holds clk still during reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // one requester is active at a time
  assign request = band_request | coarse_request | search_request;

  always_comb begin
    if (band_request) begin
      request_code = band_code;
      request_mask = band_mask;
    end else if (coarse_request) begin
      request_code = coarse_code;
      request_mask = coarse_mask;
    end else begin
      request_code = search_code;
      request_mask = search_mask;
    end
  end

  sequencer #(
    .BIAS_WAIT  (BIAS_WAIT),
    .RETRY_WAIT (RETRY_WAIT)
  ) sequencer (
    .clk             (clk),
    .reset_n         (reset_n),
    .preset_en       (preset_en),
    .preset_band     (preset_band),
    .bias_en         (bias_en),
    .band            (band),
    .oor             (oor),
    .state           (state),
    .band_start      (band_start),
    .band_change     (band_change),
    .band_next       (band_next),
    .band_finished   (band_finished),
    .band_pass       (band_pass),
    .coarse_start    (coarse_start),
    .coarse_finished (coarse_finished),
    .start_locking   (start_locking),
    .start_tracking  (start_tracking),
    .result_valid    (result_valid),
    .history_clear   (history_clear)
  );

  decision decision (
    .clk        (clk),
    .reset_n    (reset_n),
    .request    (request),
    .code       (request_code),
    .mask       (request_mask),
    .up_n       (up_n),
    .dn_n       (dn_n),
    .launch_req (launch_req),
    .code_main  (code_main),
    .done       (decision_done),
    .early      (early),
    .retries    (retries)
  );

  band_search #(
    .PROBE_CODE (PROBE_CODE)
  ) band_search (
    .clk           (clk),
    .reset_n       (reset_n),
    .start         (band_start),
    .band          (band),
    .request       (band_request),
    .code          (band_code),
    .mask          (band_mask),
    .decision_done (decision_done),
    .tap8_early    (early[3]),
    .band_change   (band_change),
    .band_next     (band_next),
    .finished      (band_finished),
    .pass          (band_pass)
  );

  coarse_lock #(
    .SEGMENT0_LOW  (SEGMENT0_LOW),
    .SEGMENT0_HIGH (SEGMENT0_HIGH),
    .SEGMENT1_LOW  (SEGMENT1_LOW),
    .SEGMENT1_HIGH (SEGMENT1_HIGH),
    .SEGMENT2_LOW  (SEGMENT2_LOW),
    .SEGMENT2_HIGH (SEGMENT2_HIGH),
    .SEGMENT3_LOW  (SEGMENT3_LOW),
    .SEGMENT3_HIGH (SEGMENT3_HIGH)
  ) coarse_lock (
    .clk           (clk),
    .reset_n       (reset_n),
    .start         (coarse_start),
    .request       (coarse_request),
    .code          (coarse_code),
    .mask          (coarse_mask),
    .decision_done (decision_done),
    .early         (early[2:0]),
    .finished      (coarse_finished),
    .segment_low   (segment_low),
    .segment_high  (segment_high)
  );

  binary_search #(
    .WINDOW_BELOW (WINDOW_BELOW),
    .WINDOW_ABOVE (WINDOW_ABOVE)
  ) binary_search (
    .clk            (clk),
    .reset_n        (reset_n),
    .start_locking  (start_locking),
    .segment_low    (segment_low),
    .segment_high   (segment_high),
    .start_tracking (start_tracking),
    .centre         (preset_code),
    .request        (search_request),
    .code           (search_code),
    .mask           (search_mask),
    .decision_done  (decision_done),
    .tap8_early     (early[3]),
    .result_valid   (result_valid),
    .result         (result)
  );

  lock_detect lock_detect (
    .clk          (clk),
    .reset_n      (reset_n),
    .clear        (history_clear),
    .result_valid (result_valid),
    .result       (result),
    .lock         (lock),
    .agree        (agree),
    .agreed_code  (agreed_code)
  );

  replica replica (
    .clk         (clk),
    .reset_n     (reset_n),
    .load        (start_tracking),
    .load_code   (preset_code),
    .agree       (agree),
    .agreed_code (agreed_code),
    .code_rep    (code_rep)
  );

endmodule
