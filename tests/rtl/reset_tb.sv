`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [3:0]  up_n;
  logic [3:0]  dn_n;
  logic        preset_en;
  logic [1:0]  preset_band;
  logic [6:0]  preset_code;
  logic [19:0] in_vec;
  logic [23:0] out_vec;
  logic [31:0] random_state = 32'h1f123bb5;
  logic [31:0] draw;
  logic        launched = 1'b0;
  int          unknown_outputs = 0;
  int          checked_cycles = 0;

  assign in_vec = {preset_code, preset_band, preset_en, dn_n, up_n, rst_n, clk};

  rubato_cosim dut (
    .in_vec  (in_vec),
    .out_vec (out_vec)
  );

  always #8 clk = ~clk;

  function automatic logic [31:0] next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  // decision flops have no reset, so they read unknown until the first launch
  always @(negedge clk) begin
    if (out_vec[17] === 1'b1)
      launched = 1'b1;
    if (!launched) begin
      up_n = 'x;
      dn_n = 'x;
    end else if (out_vec[17] === 1'b1) begin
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
    for (int i = 0; i < 24; i++)
      if (out_vec[i] !== 1'b0 && out_vec[i] !== 1'b1)
        unknown_outputs++;
  end

  task automatic run(input logic preset, input int cycles);
    preset_en   = preset;
    preset_band = 2'd1;
    preset_code = 7'd66;
    rst_n       = 1'b0;
    launched    = 1'b0;
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (cycles) begin
      @(posedge clk);
      checked_cycles++;
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    run(1'b0, 3000);
    run(1'b1, 1000);
    $display("checked_cycles = %0d", checked_cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
