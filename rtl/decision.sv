module decision (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       request,
  input  logic [6:0] code,
  input  logic [3:0] mask,
  input  logic [3:0] up_n,
  input  logic [3:0] dn_n,
  output logic       launch_req,
  output logic [6:0] code_main,
  output logic       done,
  output logic [3:0] early,
  output logic [7:0] retries
);

  typedef enum logic [1:0] {
    IDLE,
    HOLD,
    READ
  } phase_t;

  phase_t     phase;
  logic [3:0] mask_held;
  logic       valid;

  // a detector has decided when exactly one of its outputs is low
  assign valid = &(~mask_held | (up_n ^ dn_n));
  assign done  = (phase == READ) && valid;
  assign early = ~up_n;

  // launch, wait one cycle, read
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase      <= IDLE;
      launch_req <= 1'b0;
      code_main  <= '0;
      mask_held  <= '0;
      retries    <= '0;
    end else begin
      case (phase)
        IDLE: begin
          // launch_req low for a cycle, line empty
          if (request) begin
            launch_req <= 1'b1;
            code_main  <= code;
            mask_held  <= mask;
            phase      <= HOLD;
          end
        end
        HOLD: phase <= READ;
        READ: begin
          launch_req <= 1'b0;
          phase      <= IDLE;
          if (!valid && retries != '1)
            retries <= retries + 8'd1;
        end
        default: phase <= IDLE;
      endcase
    end
  end

endmodule
