module replica (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       lock,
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
  logic               jump;
  logic [6:0]         jump_code;
  logic [14:0]        average;
  logic signed [15:0] difference;
  logic signed [15:0] rounding;
  logic [14:0]        up_level;
  logic [14:0]        down_level;
  logic               move;
  logic [6:0]         target;

  synchroniser ack_sync (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (rep_ack),
    .q       (ack)
  );

  // average of locked results in 1/256 code, one code of hysteresis either way
  assign difference = $signed({1'b0, result, 8'd0}) - $signed({1'b0, average});

  // a step rounds away from zero both ways, so the average reaches a whole code from either side
  assign rounding   = (difference > 16'sd0) ? (16'sd1 <<< average_shift) - 16'sd1 : 16'sd0;
  assign up_level   = {code_rep + 7'd1, 8'd0};
  assign down_level = {code_rep - 7'd1, 8'd0};

  always_comb begin
    move   = 1'b0;
    target = code_rep;
    if (force_code_en) begin
      move   = code_rep != force_code;
      target = force_code;
    end else if (jump) begin
      move   = 1'b1;
      target = jump_code;
    end else if (seeded && code_rep != 7'd127 && average >= up_level) begin
      move   = 1'b1;
      target = code_rep + 7'd1;
    end else if (seeded && code_rep != 7'd0 && average <= down_level) begin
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
      jump      <= 1'b0;
      jump_code <= '0;
      average   <= '0;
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

      if (lock_event) begin
        seeded    <= 1'b1;
        jump      <= 1'b1;
        jump_code <= result;
        average   <= {result, 8'd0};
      end else if (result_valid && lock && seeded) begin
        average <= 15'($signed({1'b0, average}) + ((difference + rounding) >>> average_shift));
      end

      if (preset_load) begin
        jump      <= 1'b1;
        jump_code <= preset_code;
      end

      if (unlocked_event)
        seeded <= 1'b0;
    end
  end

endmodule
