`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 70;

  logic        ck = 1'b0;
  logic        clk = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n;
  logic        presetn;
  logic [3:0]  up_n;
  logic [3:0]  dn_n;
  logic        preset_en;
  logic [1:0]  preset_band;
  logic [6:0]  preset_code;
  logic        line_first;
  logic        line_load;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] random_state = 32'h1f123bb5;
  logic [31:0] draw;
  logic        launched = 1'b0;
  int          unknown_outputs = 0;
  int          checked_cycles = 0;

  logic        bias_en;
  logic [1:0]  band;
  logic [6:0]  code_main;
  logic [6:0]  code_rep;
  logic        rep_req;
  logic        launch_req;
  logic        lock;
  logic        lol;
  logic        oor;
  logic        oor_hi;
  logic        oor_lo;
  logic [3:0]  state;
  logic [7:0]  retries;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [OUTPUT_BITS-1:0] outputs;

  rubato_logic dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .up_n        (up_n),
    .dn_n        (dn_n),
    .preset_en   (preset_en),
    .preset_band (preset_band),
    .preset_code (preset_code),
    .rep_ack     (line_load),
    .pclk        (pclk),
    .presetn     (presetn),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .bias_en     (bias_en),
    .band        (band),
    .code_main   (code_main),
    .code_rep    (code_rep),
    .rep_req     (rep_req),
    .launch_req  (launch_req),
    .lock        (lock),
    .lol         (lol),
    .oor         (oor),
    .oor_hi      (oor_hi),
    .oor_lo      (oor_lo),
    .state       (state),
    .retries     (retries),
    .prdata      (prdata),
    .pready      (pready),
    .pslverr     (pslverr)
  );

  assign outputs = {bias_en, band, code_main, code_rep, rep_req, launch_req, lock, lol, oor, oor_hi, oor_lo,
                    state, retries, prdata, pready, pslverr};

  // reference, clk_logic at an eighth of it, and an unrelated pclk
  always #1 ck = ~ck;
  always #8 clk = ~clk;
  always #5.3 pclk = ~pclk;

  // line register flops have no reset
  always @(posedge ck) begin
    line_first <= rep_req;
    line_load  <= line_first;
  end

  function automatic logic [31:0] next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  // decision flops have no reset, so they read unknown until the first launch
  always @(negedge clk) begin
    if (launch_req === 1'b1)
      launched = 1'b1;
    if (!launched) begin
      up_n = 'x;
      dn_n = 'x;
    end else if (launch_req === 1'b1) begin
      // mostly valid answers, some with both or neither output low
      draw = next_random();
      up_n = draw[3:0];
      dn_n = (draw[10:8] != 3'd0) ? ~draw[3:0] : draw[7:4];
    end else begin
      up_n = 4'hf;
      dn_n = 4'hf;
    end
  end

  always @(negedge clk) begin
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_outputs++;
  end

  // the host reads every register in turn
  always @(posedge pclk) begin
    if (presetn !== 1'b1) begin
      psel    <= 1'b0;
      penable <= 1'b0;
    end else if (!psel) begin
      psel  <= 1'b1;
      paddr <= paddr + 5'd4;
    end else if (!penable) begin
      penable <= 1'b1;
    end else begin
      psel    <= 1'b0;
      penable <= 1'b0;
    end
  end

  task automatic run(input logic preset, input int cycles);
    preset_en   = preset;
    preset_band = 2'd1;
    preset_code = 7'd66;
    rst_n       = 1'b0;
    presetn     = 1'b0;
    launched    = 1'b0;
    repeat (4) @(posedge clk);
    #3 presetn = 1'b1;
    #2 rst_n = 1'b1;
    repeat (cycles) begin
      @(posedge clk);
      checked_cycles++;
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    presetn = 1'b0;
    run(1'b0, 3000);
    run(1'b1, 1000);
    $display("checked_cycles = %0d", checked_cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
