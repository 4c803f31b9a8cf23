module band_search #(
  parameter int PROBE_CODE = 54
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,
  input  logic [1:0] band,
  output logic       request,
  output logic [6:0] code,
  output logic [3:0] mask,
  input  logic       decision_done,
  input  logic       tap8_early,
  output logic       band_change,
  output logic [1:0] band_next,
  output logic       finished,
  output logic       pass
);

  typedef enum logic [1:0] {
    IDLE,
    PROBE,
    CHECK_LOW,
    CHECK_HIGH
  } step_t;

  step_t step;

  assign request = (step != IDLE);
  assign mask    = 4'b1000;

  always_comb begin
    case (step)
      PROBE:     code = 7'(PROBE_CODE);
      CHECK_LOW: code = 7'd0;
      default:   code = 7'd127;
    endcase
  end

  // slowest band first, first early band kept
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step        <= IDLE;
      band_change <= 1'b0;
      band_next   <= '0;
      finished    <= 1'b0;
      pass        <= 1'b0;
    end else begin
      band_change <= 1'b0;
      finished    <= 1'b0;

      case (step)
        IDLE: begin
          if (start)
            step <= PROBE;
        end
        PROBE: begin
          if (decision_done) begin
            if (tap8_early || band == 2'd0) begin
              step <= CHECK_LOW;
            end else begin
              step        <= IDLE;
              band_change <= 1'b1;
              band_next   <= band - 2'd1;
            end
          end
        end
        CHECK_LOW: begin
          if (decision_done) begin
            if (tap8_early) begin
              step <= CHECK_HIGH;
            end else begin
              step     <= IDLE;
              finished <= 1'b1;
              pass     <= 1'b0;
            end
          end
        end
        CHECK_HIGH: begin
          if (decision_done) begin
            step     <= IDLE;
            finished <= 1'b1;
            pass     <= !tap8_early;
          end
        end
        default: step <= IDLE;
      endcase
    end
  end

endmodule
