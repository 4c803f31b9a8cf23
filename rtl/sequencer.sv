module sequencer #(
  parameter int BIAS_WAIT     = 96,
  parameter int BAND_WAIT     = 43,
  parameter int RETRY_WAIT    = 1024,
  parameter int PROBE_CODE    = 54,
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
  input  logic       enable,
  input  logic       force_band_en,
  input  logic [1:0] force_band,
  input  logic [2:0] window_log2,
  input  logic [3:0] lol_rounds,
  input  logic       monitor_flag,
  input  logic       restart,
  input  logic       watchdog_restart,
  input  logic       lol_clear,
  input  logic       preset_en,
  input  logic [1:0] preset_band,
  input  logic [6:0] preset_code,
  input  logic [3:0] up_n,
  input  logic [3:0] dn_n,
  output logic       bias_en,
  output logic [1:0] band,
  output logic [6:0] code_main,
  output logic       launch_req,
  output logic       lock,
  output logic       lol,
  output logic       reach_hi,
  output logic       reach_lo,
  output logic [3:0] state,
  output logic [7:0] retries,
  output logic       result_valid,
  output logic [6:0] result,
  output logic       lock_event,
  output logic       unlocked_event,
  output logic       preset_load
);

  localparam logic [3:0] RESET    = 4'd0;
  localparam logic [3:0] BAND     = 4'd1;
  localparam logic [3:0] CHECK    = 4'd2;
  localparam logic [3:0] LOCKING  = 4'd3;
  localparam logic [3:0] TRACKING = 4'd4;
  localparam logic [3:0] OOR_WAIT = 4'd5;

  localparam int LONGEST     = (RETRY_WAIT > BIAS_WAIT) ? RETRY_WAIT : BIAS_WAIT;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

  logic                   launched;
  logic                   second;
  logic [COUNT_WIDTH-1:0] count;
  logic [6:0]             low;
  logic [6:0]             high;
  logic [6:0]             round_low;
  logic [6:0]             round_high;
  logic [6:0]             last_result;
  logic [6:0]             older_result;
  logic [1:0]             results_held;
  logic [3:0]             misses;

  logic [3:0] early;
  logic [3:0] mask;
  logic       valid;
  logic [6:0] middle;
  logic [6:0] next_low;
  logic [6:0] next_high;
  logic [6:0] found;
  logic       search_done;
  logic [1:0] segment;
  logic [6:0] segment_low;
  logic [6:0] segment_high;

  logic [2:0] window_shift;
  logic [7:0] window_size;
  logic [6:0] result_low;
  logic [6:0] result_high;
  logic [6:0] preset_low;
  logic [6:0] preset_high;
  logic       agree;
  logic       window_edge;
  logic       lost;
  logic       reading;

  logic [1:0] start_band;
  logic       start_probe;

  // window of 2^n codes from r - (2^(n-1) - 1) to r + 2^(n-1), moved inside 0..127 at the ends
  assign window_shift = (window_log2 < 3'd2) ? 3'd2 : (window_log2 > 3'd6) ? 3'd6 : window_log2;
  assign window_size  = 8'd1 << window_shift;

  function automatic logic [6:0] window_low(input logic [6:0] around, input logic [7:0] size);
    if (8'(around) + 8'd1 < (size >> 1))
      return 7'd0;
    else if (8'(around) + (size >> 1) > 8'd127)
      return 7'(8'd128 - size);
    else
      return 7'(8'(around) + 8'd1 - (size >> 1));
  endfunction

  // decision read
  assign early  = ~up_n;
  assign mask   = (state == CHECK && second) ? 4'b1111 : 4'b1000;
  assign valid  = &(~mask | (up_n ^ dn_n));
  assign middle = 7'((8'(low) + 8'(high)) >> 1);

  // smallest code at which tap 8 reads late
  always_comb begin
    next_low  = low;
    next_high = high;
    if (early[3])
      next_low = middle + 7'd1;
    else
      next_high = middle;
  end

  assign search_done = (next_low >= next_high);
  assign found       = next_high;

  // coarse segment from the count of early taps, so a bubble still selects one
  assign segment = 2'(early[0]) + 2'(early[1]) + 2'(early[2]);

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

  // tracking round around a result or the preset
  assign result_low  = window_low(found, window_size);
  assign result_high = result_low + 7'(window_size - 8'd1);
  assign preset_low  = window_low(preset_code, window_size);
  assign preset_high = preset_low + 7'(window_size - 8'd1);

  // lock and loss of lock
  assign agree       = (results_held == 2'd2) && found == last_result && found == older_result;
  assign window_edge = found == round_low || found == round_high || found == 7'd0 || found == 7'd127;
  assign lost        = lock && window_edge && lol_rounds != 4'd0 && 5'(misses) + 5'd1 >= 5'(lol_rounds);

  // band search opens in band 2, or in the forced band with the probes skipped
  assign start_band  = force_band_en ? force_band : 2'd2;
  assign start_probe = !force_band_en;

  assign reading        = enable && launched && !restart && !watchdog_restart && !monitor_flag;
  assign result_valid   = reading && valid && search_done && (state == LOCKING || state == TRACKING);
  assign result         = found;
  assign lock_event     = result_valid && !lock && agree;
  assign preset_load    = (state == RESET) && enable && preset_en;
  assign unlocked_event = (state != RESET) && (!enable || restart || watchdog_restart
                          || (monitor_flag && state != OOR_WAIT) || (result_valid && lost));

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= RESET;
      bias_en      <= 1'b0;
      band         <= 2'd0;
      code_main    <= '0;
      launch_req   <= 1'b0;
      launched     <= 1'b0;
      second       <= 1'b0;
      count        <= '0;
      low          <= '0;
      high         <= '0;
      round_low    <= '0;
      round_high   <= '0;
      last_result  <= '0;
      older_result <= '0;
      results_held <= '0;
      misses       <= '0;
      lock         <= 1'b0;
      lol          <= 1'b0;
      reach_hi     <= 1'b0;
      reach_lo     <= 1'b0;
      retries      <= '0;
    end else begin
      if (lol_clear)
        lol <= 1'b0;

      if (!enable) begin
        state      <= RESET;
        bias_en    <= 1'b0;
        launch_req <= 1'b0;
        launched   <= 1'b0;
        lock       <= 1'b0;
        reach_hi   <= 1'b0;
        reach_lo   <= 1'b0;
        count      <= '0;
      end else if (state == RESET) begin
        bias_en <= 1'b1;
        if (preset_en) begin
          // preset start: tracking at once, no bias wait
          band         <= preset_band;
          state        <= TRACKING;
          low          <= preset_low;
          high         <= preset_high;
          round_low    <= preset_low;
          round_high   <= preset_high;
          code_main    <= 7'((8'(preset_low) + 8'(preset_high)) >> 1);
          count        <= '0;
          results_held <= '0;
          misses       <= '0;
        end else begin
          band      <= start_band;
          state     <= start_probe ? BAND : CHECK;
          second    <= 1'b0;
          code_main <= start_probe ? 7'(PROBE_CODE) : 7'd0;
          count     <= COUNT_WIDTH'(BIAS_WAIT - 1);
        end
      end else if (restart || watchdog_restart || (result_valid && lost)) begin
        // loss of lock, watchdog or host restart: back to the band search
        band         <= start_band;
        state        <= start_probe ? BAND : CHECK;
        second       <= 1'b0;
        code_main    <= start_probe ? 7'(PROBE_CODE) : 7'd0;
        count        <= (band != start_band) ? COUNT_WIDTH'(BAND_WAIT - 1) : '0;
        launch_req   <= 1'b0;
        launched     <= 1'b0;
        lock         <= 1'b0;
        results_held <= '0;
        misses       <= '0;
        if (watchdog_restart || (result_valid && lost))
          lol <= 1'b1;
      end else if (monitor_flag && state != OOR_WAIT) begin
        state      <= OOR_WAIT;
        launch_req <= 1'b0;
        launched   <= 1'b0;
        lock       <= 1'b0;
        count      <= '0;
      end else if (state == OOR_WAIT) begin
        if (int'(count) + 1 >= RETRY_WAIT) begin
          count <= '0;
          if (!monitor_flag) begin
            band      <= start_band;
            state     <= start_probe ? BAND : CHECK;
            second    <= 1'b0;
            code_main <= start_probe ? 7'(PROBE_CODE) : 7'd0;
            count     <= (band != start_band) ? COUNT_WIDTH'(BAND_WAIT - 1) : '0;
          end
        end else begin
          count <= count + 1'b1;
        end
      end else if (!launched) begin
        // code applied; launch once the bias has settled
        if (count != '0) begin
          count <= count - 1'b1;
        end else begin
          launch_req <= 1'b1;
          launched   <= 1'b1;
        end
      end else begin
        // read, apply the next code and drop launch_req on the same edge
        launch_req <= 1'b0;
        launched   <= 1'b0;

        if (!valid) begin
          if (retries != '1)
            retries <= retries + 8'd1;
        end else begin
          case (state)
            // two probes: band 2, then band 3 or band 1
            BAND: begin
              if (!second) begin
                second    <= 1'b1;
                band      <= early[3] ? 2'd3 : 2'd1;
                code_main <= 7'(PROBE_CODE);
                count     <= COUNT_WIDTH'(BAND_WAIT - 1);
              end else begin
                second    <= 1'b0;
                state     <= CHECK;
                code_main <= 7'd0;
                if (!early[3]) begin
                  band  <= band - 2'd1;
                  count <= COUNT_WIDTH'(BAND_WAIT - 1);
                end
              end
            end

            // code 0 early on tap 8, then code 127 late on tap 8 with taps 5 to 7 for the segment
            CHECK: begin
              if (!second) begin
                if (early[3]) begin
                  second    <= 1'b1;
                  code_main <= 7'd127;
                end else begin
                  reach_hi <= 1'b1;
                  reach_lo <= 1'b0;
                  state    <= OOR_WAIT;
                  count    <= '0;
                end
              end else begin
                second <= 1'b0;
                if (!early[3]) begin
                  reach_hi   <= 1'b0;
                  reach_lo   <= 1'b0;
                  state      <= LOCKING;
                  low        <= segment_low;
                  high       <= segment_high;
                  round_low  <= segment_low;
                  round_high <= segment_high;
                  code_main  <= 7'((8'(segment_low) + 8'(segment_high)) >> 1);
                end else begin
                  reach_hi <= 1'b0;
                  reach_lo <= 1'b1;
                  state    <= OOR_WAIT;
                  count    <= '0;
                end
              end
            end

            LOCKING, TRACKING: begin
              if (search_done) begin
                // the next round opens on this edge
                state        <= TRACKING;
                low          <= result_low;
                high         <= result_high;
                round_low    <= result_low;
                round_high   <= result_high;
                code_main    <= 7'((8'(result_low) + 8'(result_high)) >> 1);
                older_result <= last_result;
                last_result  <= found;
                if (results_held != 2'd2)
                  results_held <= results_held + 2'd1;
                if (agree)
                  lock <= 1'b1;
                if (!(lock && window_edge))
                  misses <= '0;
                else if (misses != '1)
                  misses <= misses + 4'd1;
              end else begin
                low       <= next_low;
                high      <= next_high;
                code_main <= 7'((8'(next_low) + 8'(next_high)) >> 1);
              end
            end

            default: state <= RESET;
          endcase
        end
      end
    end
  end

endmodule
