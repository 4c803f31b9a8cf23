module binary_search #(
  parameter int WINDOW_BELOW = 7,
  parameter int WINDOW_ABOVE = 8
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start_locking,
  input  logic [6:0] segment_low,
  input  logic [6:0] segment_high,
  input  logic       start_tracking,
  input  logic [6:0] centre,
  output logic       request,
  output logic [6:0] code,
  output logic [3:0] mask,
  input  logic       decision_done,
  input  logic       tap8_early,
  output logic       result_valid,
  output logic [6:0] result
);

  localparam int SPAN = WINDOW_BELOW + WINDOW_ABOVE;

  logic       active;
  logic [6:0] low;
  logic [6:0] high;
  logic [6:0] middle;
  logic [6:0] next_low;
  logic [6:0] next_high;

  // window around the last result, shifted to stay inside 0..127
  function automatic logic [6:0] window_low(input logic [6:0] around);
    if (int'(around) < WINDOW_BELOW)
      return 7'd0;
    else if (int'(around) > 127 - WINDOW_ABOVE)
      return 7'(127 - SPAN);
    else
      return 7'(int'(around) - WINDOW_BELOW);
  endfunction

  assign middle  = 7'((8'(low) + 8'(high)) >> 1);
  assign request = active;
  assign code    = middle;
  assign mask    = 4'b1000;

  // result is the smallest code at which tap 8 reads late
  always_comb begin
    next_low  = low;
    next_high = high;
    if (tap8_early)
      next_low = middle + 7'd1;
    else
      next_high = middle;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      active       <= 1'b0;
      low          <= '0;
      high         <= '0;
      result_valid <= 1'b0;
      result       <= '0;
    end else begin
      result_valid <= 1'b0;

      if (start_locking) begin
        active <= 1'b1;
        low    <= segment_low;
        high   <= segment_high;
      end else if (start_tracking) begin
        active <= 1'b1;
        low    <= window_low(centre);
        high   <= window_low(centre) + 7'(SPAN);
      end else if (active && decision_done) begin
        // next round opens on this edge
        if (next_low >= next_high) begin
          result_valid <= 1'b1;
          result       <= next_high;
          low          <= window_low(next_high);
          high         <= window_low(next_high) + 7'(SPAN);
        end else begin
          low  <= next_low;
          high <= next_high;
        end
      end
    end
  end

endmodule
