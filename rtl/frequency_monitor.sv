module frequency_monitor (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        window_toggle,
  input  logic        monitor_open,
  input  logic [15:0] high_set,
  input  logic [15:0] high_clear,
  input  logic [15:0] low_set,
  input  logic [15:0] low_clear,
  output logic        monitor_hi,
  output logic        monitor_lo,
  output logic        heartbeat
);

  logic        window_sync;
  logic        window_last;
  logic        window_end;
  logic        primed;
  logic        flag_hi;
  logic        flag_lo;
  logic [15:0] count;
  logic [2:0]  beat;

  synchroniser window_synchroniser (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (window_toggle),
    .q       (window_sync)
  );

  assign window_end = window_sync ^ window_last;
  assign monitor_hi = flag_hi && !monitor_open;
  assign monitor_lo = flag_lo && !monitor_open;
  assign heartbeat  = beat[2];

  // clk_logic edges between window ends; the first, partial window is not judged
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      window_last <= 1'b0;
      primed      <= 1'b0;
      flag_hi     <= 1'b0;
      flag_lo     <= 1'b0;
      count       <= '0;
      beat        <= '0;
    end else begin
      window_last <= window_sync;
      beat        <= beat + 3'd1;
      if (window_end) begin
        count  <= 16'd1;
        primed <= 1'b1;
        if (primed) begin
          if (count > high_set)
            flag_hi <= 1'b1;
          else if (count < high_clear)
            flag_hi <= 1'b0;
          if (count < low_set)
            flag_lo <= 1'b1;
          else if (count > low_clear)
            flag_lo <= 1'b0;
        end
      end else if (count != '1) begin
        count <= count + 16'd1;
      end
    end
  end

endmodule
