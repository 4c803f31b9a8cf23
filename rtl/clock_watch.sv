module clock_watch #(
  parameter int WINDOW   = 4096,
  parameter int WATCHDOG = 256
) (
  input  logic pclk,
  input  logic reset_n,
  input  logic heartbeat,
  output logic window_toggle,
  output logic restart_toggle,
  output logic stopped
);

  localparam int WINDOW_WIDTH = $clog2(WINDOW);
  localparam int IDLE_WIDTH   = $clog2(WATCHDOG + 1);

  logic [WINDOW_WIDTH-1:0] window_count;
  logic [IDLE_WIDTH-1:0]   idle;
  logic                    beat_sync;
  logic                    beat_last;

  synchroniser beat_synchroniser (
    .clk     (pclk),
    .reset_n (reset_n),
    .d       (heartbeat),
    .q       (beat_sync)
  );

  always_ff @(posedge pclk or negedge reset_n) begin
    if (!reset_n) begin
      window_count   <= '0;
      window_toggle  <= 1'b0;
      restart_toggle <= 1'b0;
      stopped        <= 1'b0;
      idle           <= '0;
      beat_last      <= 1'b0;
    end else begin
      // monitor window
      if (int'(window_count) == WINDOW - 1) begin
        window_count  <= '0;
        window_toggle <= !window_toggle;
      end else begin
        window_count <= window_count + 1'b1;
      end

      // watchdog: no heartbeat edge for WATCHDOG pclk cycles
      beat_last <= beat_sync;
      if (beat_sync != beat_last) begin
        idle    <= '0;
        stopped <= 1'b0;
      end else if (!stopped) begin
        if (int'(idle) == WATCHDOG - 1) begin
          stopped        <= 1'b1;
          restart_toggle <= !restart_toggle;
        end else begin
          idle <= idle + 1'b1;
        end
      end
    end
  end

endmodule
