module lock_detect (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       clear,
  input  logic       result_valid,
  input  logic [6:0] result,
  output logic       lock,
  output logic       agree,
  output logic [6:0] agreed_code
);

  logic [6:0] last_result;
  logic [6:0] older_result;
  logic [1:0] count;

  // three consecutive results agree
  assign agree       = result_valid && !clear && count == 2'd2
                       && result == last_result && result == older_result;
  assign agreed_code = result;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      lock         <= 1'b0;
      last_result  <= '0;
      older_result <= '0;
      count        <= '0;
    end else if (clear) begin
      lock  <= 1'b0;
      count <= '0;
    end else if (result_valid) begin
      older_result <= last_result;
      last_result  <= result;
      if (count != 2'd2)
        count <= count + 2'd1;
      if (agree)
        lock <= 1'b1;
    end
  end

endmodule
