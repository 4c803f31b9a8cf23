module rubato_cosim (
  input  logic [21:0] in_vec,
  output logic [27:0] out_vec
);

  // no host in the co-simulation: the registers keep their reset values
  rubato_logic core (
    .clk         (in_vec[0]),
    .rst_n       (in_vec[1]),
    .up_n        (in_vec[5:2]),
    .dn_n        (in_vec[9:6]),
    .preset_en   (in_vec[10]),
    .preset_band (in_vec[12:11]),
    .preset_code (in_vec[19:13]),
    .rep_ack     (in_vec[20]),
    .pclk        (in_vec[21]),
    .presetn     (in_vec[1]),
    .psel        (1'b0),
    .penable     (1'b0),
    .pwrite      (1'b0),
    .paddr       (5'd0),
    .pwdata      (32'd0),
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

endmodule
