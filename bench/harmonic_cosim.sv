module harmonic_cosim #(
  parameter int BIAS_WAIT,
  parameter int BAND_WAIT
) (
  input  logic [22:0] in_vec,
  output logic [28:0] out_vec
);

  localparam logic [4:0]  CONTROL_ADDRESS = 5'h04;
  localparam logic [31:0] ENABLE_OPEN     = 32'h0000_0005;

  logic       pclk;
  logic       presetn;
  logic [1:0] count;
  logic       psel;
  logic       penable;
  logic       pwrite;

  assign pclk    = in_vec[21];
  assign presetn = in_vec[22];

  // one apb write of CONTROL on the third pclk edge after presetn: enable kept, monitor_open set
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      count   <= '0;
      psel    <= 1'b0;
      penable <= 1'b0;
      pwrite  <= 1'b0;
    end else begin
      if (count != 2'd3)
        count <= count + 2'd1;
      psel    <= count < 2'd2;
      penable <= count == 2'd1;
      pwrite  <= count < 2'd2;
    end
  end

  rubato_logic #(
    .BIAS_WAIT (BIAS_WAIT),
    .BAND_WAIT (BAND_WAIT)
  ) core (
    .clk         (in_vec[0]),
    .rst_n       (in_vec[1]),
    .up_n        (in_vec[5:2]),
    .dn_n        (in_vec[9:6]),
    .preset_en   (in_vec[10]),
    .preset_band (in_vec[12:11]),
    .preset_code (in_vec[19:13]),
    .rep_ack     (in_vec[20]),
    .pclk        (pclk),
    .presetn     (presetn),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (CONTROL_ADDRESS),
    .pwdata      (ENABLE_OPEN),
    .bias_en     (out_vec[0]),
    .band        (out_vec[2:1]),
    .code_main   (out_vec[9:3]),
    .code_rep    (out_vec[16:10]),
    .launch_req  (out_vec[17]),
    .lock        (out_vec[18]),
    .oor         (out_vec[19]),
    .state       (out_vec[23:20]),
    .rep_req     (out_vec[24]),
    .oor_hi      (out_vec[25]),
    .oor_lo      (out_vec[26]),
    .lol         (out_vec[27]),
    .retries     (),
    .prdata      (),
    .pready      (),
    .pslverr     ()
  );

  // monitor_open as the loop holds it, once the write has crossed to clk_logic
  assign out_vec[28] = core.monitor_open;

endmodule
