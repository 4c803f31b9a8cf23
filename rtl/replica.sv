module replica (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       load,
  input  logic [6:0] load_code,
  input  logic       agree,
  input  logic [6:0] agreed_code,
  output logic [6:0] code_rep
);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      code_rep <= '0;
    else if (load)
      code_rep <= load_code;
    else if (agree)
      code_rep <= agreed_code;
  end

endmodule
