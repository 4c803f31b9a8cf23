module sequencer #(
  parameter int BIAS_WAIT  = 96,
  parameter int RETRY_WAIT = 1024
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       preset_en,
  input  logic [1:0] preset_band,
  output logic       bias_en,
  output logic [1:0] band,
  output logic       oor,
  output logic [3:0] state,
  output logic       band_start,
  input  logic       band_change,
  input  logic [1:0] band_next,
  input  logic       band_finished,
  input  logic       band_pass,
  output logic       coarse_start,
  input  logic       coarse_finished,
  output logic       start_locking,
  output logic       start_tracking,
  input  logic       result_valid,
  output logic       history_clear
);

  localparam logic [3:0] RESET    = 4'd0;
  localparam logic [3:0] SETTLE   = 4'd1;
  localparam logic [3:0] BAND     = 4'd2;
  localparam logic [3:0] OOR_WAIT = 4'd3;
  localparam logic [3:0] COARSE   = 4'd4;
  localparam logic [3:0] LOCKING  = 4'd5;
  localparam logic [3:0] TRACKING = 4'd6;

  localparam int LONGEST    = (RETRY_WAIT > BIAS_WAIT) ? RETRY_WAIT : BIAS_WAIT;
  localparam int WAIT_WIDTH = $clog2(LONGEST + 1);

  logic [WAIT_WIDTH-1:0] count;
  logic                  settled;
  logic                  retry_due;

  assign settled   = (int'(count) + 1 >= BIAS_WAIT);
  assign retry_due = (int'(count) + 1 >= RETRY_WAIT);

  // start pulses
  assign band_start     = (state == SETTLE) && settled;
  assign coarse_start   = (state == BAND) && band_finished && band_pass;
  assign start_locking  = (state == COARSE) && coarse_finished;
  assign start_tracking = (state == RESET) && preset_en;
  assign history_clear  = (state != LOCKING) && (state != TRACKING);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state   <= RESET;
      bias_en <= 1'b0;
      band    <= 2'd0;
      oor     <= 1'b0;
      count   <= '0;
    end else begin
      count <= '0;

      case (state)
        RESET: begin
          bias_en <= 1'b1;
          if (preset_en) begin
            band  <= preset_band;
            state <= TRACKING;
          end else begin
            band  <= 2'd3;
            state <= SETTLE;
          end
        end

        SETTLE: begin
          count <= count + 1'b1;
          if (settled)
            state <= BAND;
        end

        // band moves one cycle after the read, with the line empty
        BAND: begin
          if (band_change) begin
            band  <= band_next;
            state <= SETTLE;
          end else if (band_finished) begin
            oor   <= !band_pass;
            state <= band_pass ? COARSE : OOR_WAIT;
          end
        end

        OOR_WAIT: begin
          count <= count + 1'b1;
          if (retry_due) begin
            band  <= 2'd3;
            count <= '0;
            state <= SETTLE;
          end
        end

        COARSE: begin
          if (coarse_finished)
            state <= LOCKING;
        end

        LOCKING: begin
          if (result_valid)
            state <= TRACKING;
        end

        TRACKING: ;

        default: state <= RESET;
      endcase
    end
  end

endmodule
