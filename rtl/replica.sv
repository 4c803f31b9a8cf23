module replica #(
  parameter int HOLD,
  parameter int SETTLE_SHIFT
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       result_valid,
  input  logic [6:0] result,
  input  logic       lock_event,
  input  logic       unlocked_event,
  input  logic       preset_load,
  input  logic [6:0] preset_code,
  input  logic       force_code_en,
  input  logic [6:0] force_code,
  input  logic [2:0] average_shift,
  input  logic       rep_ack,
  output logic [6:0] code_rep,
  output logic       rep_req
);

  typedef enum logic [1:0] {
    IDLE,
    RAISE,
    WAIT_ACK,
    WAIT_RELEASE
  } phase_t;

  phase_t             phase;
  logic               ack;
  logic               seeded;
  logic               running;
  logic               jump;
  logic [6:0]         jump_code;
  logic [14:0]        average;
  logic signed [15:0] difference;
  logic [15:0]        shift_mask;
  logic               carry;
  logic               stepped;
  logic signed [15:0] step;
  logic               step_carry;
  logic               taken_lock;
  logic               taken_result;
  logic [6:0]         taken_code;
  logic signed [15:0] taken_difference;
  logic               taken_unlock;
  logic               taken_preset;
  logic [14:0]        anchor;
  logic               anchored;
  logic [9:0]         settling;
  logic [14:0]        next_average;
  logic [14:0]        code_low;
  logic [14:0]        code_high;
  logic signed [16:0] centre;
  logic               ends_hold;
  logic signed [16:0] up_level;
  logic signed [16:0] down_level;
  logic               move;
  logic [6:0]         target;
  logic signed [16:0] lock_offset;
  logic               near;

  synchroniser ack_sync (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (rep_ack),
    .q       (ack)
  );

  // average of the results in 1/256 code
  assign difference = $signed({1'b0, result, 8'd0} + {1'b1, ~average});

  // a step of d / 2^m is rounded away from zero, so the average reaches a whole code from either side;
  // d is kept as d - 1 and the rounding becomes a carry: ((d - 1) >> m) + 1 for d > 0, and for d <= 0
  // the same when the low m bits of d - 1 are all ones, else (d - 1) >> m
  assign shift_mask = (16'd1 << average_shift) - 16'd1;
  assign carry      = !taken_difference[15] || (16'(taken_difference) & shift_mask) == shift_mask;

  // The results are the smallest late code, so their mean lies half a code above the point where the
  // line delay equals the period. The move levels are centred half a code above code_rep for that
  // reason, HOLD either way, and the replica keeps the code under the average. The code taken at lock
  // comes from an average of a few results, which can lie half a code or more from the mean that it
  // settles to. While the average settles the levels therefore lie HOLD outside the code, and until
  // the first move after that they are centred on the settled average, kept within the code (anchor).
  assign next_average = 15'($signed({1'b0, average}) + step + $signed({15'd0, step_carry}));
  assign code_low     = {code_rep, 8'd0};
  assign code_high    = {code_rep, 8'hFF};
  assign centre       = anchored ? $signed({2'b00, anchor}) : $signed({2'b00, code_rep, 8'd128});
  assign up_level     = (settling != '0 ? $signed({2'b00, code_high}) : centre) + $signed(17'(HOLD));
  assign down_level   = (settling != '0 ? $signed({2'b00, code_low}) : centre) - $signed(17'(HOLD));
  assign ends_hold    = phase == IDLE && move && (force_code_en || !jump);

  // the agreed result against the average, for the first code at lock
  assign lock_offset = $signed({2'b00, average}) - $signed({2'b00, taken_code, 8'd0});
  assign near        = lock_offset > -17'sd256 && lock_offset < 17'sd256;

  always_comb begin
    move   = 1'b0;
    target = code_rep;
    if (force_code_en) begin
      move   = code_rep != force_code;
      target = force_code;
    end else if (jump) begin
      move   = 1'b1;
      target = jump_code;
    end else if (seeded && code_rep != 7'd127 && $signed({2'b00, average}) >= up_level) begin
      move   = 1'b1;
      target = code_rep + 7'd1;
    end else if (seeded && code_rep != 7'd0 && $signed({2'b00, average}) <= down_level) begin
      move   = 1'b1;
      target = code_rep - 7'd1;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase     <= IDLE;
      code_rep  <= '0;
      rep_req   <= 1'b0;
      seeded    <= 1'b0;
      running   <= 1'b0;
      jump      <= 1'b0;
      jump_code <= '0;
      average   <= '0;
      taken_lock       <= 1'b0;
      taken_result     <= 1'b0;
      taken_code       <= '0;
      taken_difference <= '0;
      taken_unlock     <= 1'b0;
      taken_preset     <= 1'b0;
      anchor           <= '0;
      anchored         <= 1'b0;
      settling         <= '0;
      stepped          <= 1'b0;
      step             <= '0;
      step_carry       <= 1'b0;
    end else begin
      // four-phase handshake; code_rep moves only with rep_req and the acknowledge low
      case (phase)
        IDLE: begin
          if (move) begin
            code_rep <= target;
            phase    <= RAISE;
            if (!force_code_en)
              jump <= 1'b0;
          end
        end
        RAISE: begin
          rep_req <= 1'b1;
          phase   <= WAIT_ACK;
        end
        WAIT_ACK: begin
          if (ack) begin
            rep_req <= 1'b0;
            phase   <= WAIT_RELEASE;
          end
        end
        default: begin
          if (!ack)
            phase <= IDLE;
        end
      endcase

      // results are taken a cycle after they are found, because tap 8 decides late in the cycle
      taken_lock       <= lock_event;
      taken_result     <= result_valid;
      taken_code       <= preset_load ? preset_code : result;
      taken_difference <= difference;
      taken_unlock     <= unlocked_event;
      taken_preset     <= preset_load;

      // shift, then add, a cycle each; results come at least four cycles apart
      stepped    <= taken_result && running && !(taken_lock && !near);
      step       <= taken_difference >>> average_shift;
      step_carry <= carry;

      // Every result from the first one after a start feeds the average. At lock the replica takes
      // the code under the average where that lies within a code of the agreed result, else the
      // result itself, which also restarts the average (a search that came from far away). The
      // settling count and the anchor follow, and any other move ends both.
      if (taken_result && !running) begin
        running <= 1'b1;
        average <= {taken_code, 8'd0};
      end else if (stepped) begin
        average <= next_average;
      end

      if (taken_lock) begin
        seeded    <= 1'b1;
        jump      <= 1'b1;
        jump_code <= near ? average[14:8] : taken_code;
        anchored  <= 1'b0;
        settling  <= 10'd1 << (4'(average_shift) + 4'(SETTLE_SHIFT));
        // a restarted average also drops the step in flight, formed against the old one
        if (!near)
          average <= {taken_code, 8'd0};
      end else if (ends_hold) begin
        anchored <= 1'b0;
        settling <= '0;
      end else if (settling != '0 && stepped) begin
        settling <= settling - 10'd1;
        if (settling == 10'd1) begin
          anchored <= 1'b1;
          anchor   <= next_average < code_low ? code_low : next_average > code_high ? code_high : next_average;
        end
      end

      if (taken_preset) begin
        jump      <= 1'b1;
        jump_code <= taken_code;
      end

      if (taken_unlock) begin
        seeded   <= 1'b0;
        running  <= 1'b0;
        anchored <= 1'b0;
        settling <= '0;
      end
    end
  end

endmodule
