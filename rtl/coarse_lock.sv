module coarse_lock #(
  parameter int SEGMENT0_LOW  = 0,
  parameter int SEGMENT0_HIGH = 30,
  parameter int SEGMENT1_LOW  = 12,
  parameter int SEGMENT1_HIGH = 68,
  parameter int SEGMENT2_LOW  = 44,
  parameter int SEGMENT2_HIGH = 104,
  parameter int SEGMENT3_LOW  = 80,
  parameter int SEGMENT3_HIGH = 127
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,
  output logic       request,
  output logic [6:0] code,
  output logic [3:0] mask,
  input  logic       decision_done,
  input  logic [2:0] early,
  output logic       finished,
  output logic [6:0] segment_low,
  output logic [6:0] segment_high
);

  logic       active;
  logic [1:0] segment;

  assign request = active;
  assign code    = 7'd127;
  assign mask    = 4'b0111;

  always_comb begin
    case (segment)
      2'd0: begin
        segment_low  = 7'(SEGMENT0_LOW);
        segment_high = 7'(SEGMENT0_HIGH);
      end
      2'd1: begin
        segment_low  = 7'(SEGMENT1_LOW);
        segment_high = 7'(SEGMENT1_HIGH);
      end
      2'd2: begin
        segment_low  = 7'(SEGMENT2_LOW);
        segment_high = 7'(SEGMENT2_HIGH);
      end
      default: begin
        segment_low  = 7'(SEGMENT3_LOW);
        segment_high = 7'(SEGMENT3_HIGH);
      end
    endcase
  end

  // segment from the count of early taps, tolerant of a bubble
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      active   <= 1'b0;
      finished <= 1'b0;
      segment  <= '0;
    end else begin
      finished <= 1'b0;
      if (start) begin
        active <= 1'b1;
      end else if (active && decision_done) begin
        active   <= 1'b0;
        finished <= 1'b1;
        segment  <= 2'(early[0]) + 2'(early[1]) + 2'(early[2]);
      end
    end
  end

endmodule
