module sequencer #(
  parameter int BIAS_WAIT,
  parameter int BAND_WAIT,
  parameter int RETRY_WAIT,
  parameter int PROBE_CODE,
  parameter int SEGMENT0_LOW,
  parameter int SEGMENT0_HIGH,
  parameter int SEGMENT1_LOW,
  parameter int SEGMENT1_HIGH,
  parameter int SEGMENT2_LOW,
  parameter int SEGMENT2_HIGH,
  parameter int SEGMENT3_LOW,
  parameter int SEGMENT3_HIGH
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       force_band_en,
  input  logic [1:0] force_band,
  input  logic [6:0] window_half,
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
  logic                   all_early;
  logic                   all_late;
  logic                   prepared_early_done;
  logic                   prepared_late_done;
  logic [6:0]             prepared_early_code;
  logic [6:0]             prepared_late_code;
  logic                   prepared_early_agree;
  logic                   prepared_late_agree;
  logic [20:0]            prepared_early_window;
  logic [20:0]            prepared_late_window;
  logic [6:0]             last_result;
  logic [6:0]             older_result;
  logic [1:0]             results_held;
  logic [3:0]             misses;

  logic [3:0] early;
  logic [3:0] mask;
  logic       valid;
  logic       early_done;
  logic       late_done;
  logic [6:0] early_code;
  logic [6:0] late_code;
  logic [20:0] early_window;
  logic [20:0] late_window;
  logic       early_agree;
  logic       late_agree;
  logic [6:0] next_low;
  logic [6:0] next_high;
  logic [6:0] next_code;
  logic       search_done;
  logic [6:0] found;
  logic [6:0] found_centre;
  logic [1:0] segment;
  logic [6:0] segment_low;
  logic [6:0] segment_high;
  logic [6:0] segment_middle;

  logic [6:0] result_low;
  logic [6:0] result_high;
  logic [6:0] preset_centre;
  logic [6:0] preset_low;
  logic [6:0] preset_high;
  logic       agree;
  logic       window_edge;
  logic       lost;
  logic       reading;

  logic [1:0] start_band;
  logic       start_probe;

  // window of 2h codes from c - (h - 1) to c + h around a result, its centre c moved inside 0..127 at
  // the ends; the three outcomes are formed side by side and then selected, to keep the adders off the
  // path through the comparisons
  function automatic logic [20:0] window(input logic [6:0] around, input logic [6:0] half);
    logic [7:0] wide;
    logic [6:0] lowest;
    wide = 8'(around);

    // h - 1 and 127 - h of a one-hot h, without adders
    for (int i = 0; i < 7; i++)
      lowest[i] = |(half >> (i + 1));

    if (around < lowest)
      return {7'd0, lowest, 7'((8'(half) << 1) - 8'd1)};
    else if (around > ~half)
      return {7'(8'd128 - (8'(half) << 1)), ~half, 7'd127};
    else
      return {7'(wide + 8'd1 - 8'(half)), around, 7'(wide + 8'(half))};
  endfunction

  // decision read
  assign early = ~up_n;
  assign mask  = (state == CHECK && second) ? 4'b1111 : 4'b1000;
  assign valid = &(~mask | (up_n ^ dn_n));

  // both outcomes of a search step, and the window around either result, are prepared while the
  // decision runs and held from the launch, so tap 8 only selects one at the read; during a search
  // code_main is the middle of low and high, and the result is the smallest code at which tap 8 reads
  // late
  assign early_done   = 8'(code_main) + 8'd1 >= 8'(high);
  assign late_done    = low >= code_main;
  assign early_code   = 7'((8'(code_main) + 8'd1 + 8'(high)) >> 1);
  assign late_code    = 7'((8'(low) + 8'(code_main)) >> 1);
  assign early_window = window(high, window_half);
  assign late_window  = window(code_main, window_half);
  assign early_agree  = results_held == 2'd2 && high == last_result && high == older_result;
  assign late_agree   = results_held == 2'd2 && code_main == last_result && code_main == older_result;

  assign next_low      = early[3] ? code_main + 7'd1 : low;
  assign next_high     = early[3] ? high : code_main;
  assign next_code     = early[3] ? prepared_early_code : prepared_late_code;
  assign search_done   = early[3] ? prepared_early_done : prepared_late_done;
  assign found         = early[3] ? high : code_main;
  assign {result_low, found_centre, result_high} = early[3] ? prepared_early_window : prepared_late_window;
  assign agree         = early[3] ? prepared_early_agree : prepared_late_agree;

  // a result on an edge of its window (or on code 0 or 127) read early every time, or late every time
  assign window_edge   = early[3] ? all_early : all_late;

  // coarse segment from the count of early taps, so a bubble still selects one
  assign segment = 2'(early[0]) + 2'(early[1]) + 2'(early[2]);

  always_comb begin
    case (segment)
      2'd0: begin
        segment_low    = 7'(SEGMENT0_LOW);
        segment_high   = 7'(SEGMENT0_HIGH);
        segment_middle = 7'((SEGMENT0_LOW + SEGMENT0_HIGH) / 2);
      end
      2'd1: begin
        segment_low    = 7'(SEGMENT1_LOW);
        segment_high   = 7'(SEGMENT1_HIGH);
        segment_middle = 7'((SEGMENT1_LOW + SEGMENT1_HIGH) / 2);
      end
      2'd2: begin
        segment_low    = 7'(SEGMENT2_LOW);
        segment_high   = 7'(SEGMENT2_HIGH);
        segment_middle = 7'((SEGMENT2_LOW + SEGMENT2_HIGH) / 2);
      end
      default: begin
        segment_low    = 7'(SEGMENT3_LOW);
        segment_high   = 7'(SEGMENT3_HIGH);
        segment_middle = 7'((SEGMENT3_LOW + SEGMENT3_HIGH) / 2);
      end
    endcase
  end

  // first round of a preset start
  assign {preset_low, preset_centre, preset_high} = window(preset_code, window_half);

  // loss of lock
  assign lost = lock && window_edge && lol_rounds != 4'd0 && 5'(misses) + 5'd1 >= 5'(lol_rounds);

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
      all_early    <= 1'b0;
      all_late     <= 1'b0;
      prepared_early_done  <= 1'b0;
      prepared_late_done   <= 1'b0;
      prepared_early_code  <= '0;
      prepared_late_code   <= '0;
      prepared_early_agree  <= 1'b0;
      prepared_late_agree   <= 1'b0;
      prepared_early_window <= '0;
      prepared_late_window  <= '0;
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
          all_early    <= 1'b1;
          all_late     <= 1'b1;
          code_main    <= preset_centre;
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
      end else if (restart || watchdog_restart) begin
        // watchdog or host restart: back to the band search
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
        if (watchdog_restart)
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
          launch_req           <= 1'b1;
          launched             <= 1'b1;
          prepared_early_done  <= early_done;
          prepared_late_done   <= late_done;
          prepared_early_code  <= early_code;
          prepared_late_code   <= late_code;
          prepared_early_agree  <= early_agree;
          prepared_late_agree   <= late_agree;
          prepared_early_window <= early_window;
          prepared_late_window  <= late_window;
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
                  all_early  <= 1'b1;
                  all_late   <= 1'b1;
                  code_main  <= segment_middle;
                end else begin
                  reach_hi <= 1'b0;
                  reach_lo <= 1'b1;
                  state    <= OOR_WAIT;
                  count    <= '0;
                end
              end
            end

            LOCKING, TRACKING: begin
              if (search_done && lost) begin
                // loss of lock: back to the band search
                band         <= start_band;
                state        <= start_probe ? BAND : CHECK;
                second       <= 1'b0;
                code_main    <= start_probe ? 7'(PROBE_CODE) : 7'd0;
                count        <= (band != start_band) ? COUNT_WIDTH'(BAND_WAIT - 1) : '0;
                lock         <= 1'b0;
                results_held <= '0;
                misses       <= '0;
                lol          <= 1'b1;
              end else if (search_done) begin
                // the next round opens on this edge
                state        <= TRACKING;
                low          <= result_low;
                high         <= result_high;
                all_early    <= 1'b1;
                all_late     <= 1'b1;
                code_main    <= found_centre;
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
                code_main <= next_code;
                all_early <= all_early && early[3];
                all_late  <= all_late && !early[3];
              end
            end

            default: state <= RESET;
          endcase
        end
      end
    end
  end

endmodule
