`timescale 1ps / 1ps

module logic_tb;

  localparam int MOST_CYCLES  = 65536;
  localparam int MOST_ANSWERS = 65536;
  localparam int MOST_WRITES  = 16;
  localparam int SHOWN        = 10;

  // case files written by the model
  logic [63:0] header [0:5 + 5 * MOST_WRITES];
  logic [63:0] edges [0:MOST_CYCLES];
  logic [3:0]  answers [0:MOST_ANSWERS - 1];
  logic [31:0] expected [1:MOST_CYCLES];
  string       folder;

  int          cycles;
  int          pclk_period;
  int          writes;
  int          timed_writes = -1;
  int          answer_count;
  time         release_time;

  logic        clk = 1'b0;
  logic        ck = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        presetn = 1'b1;
  logic [3:0]  up_n = 4'hf;
  logic [3:0]  dn_n = 4'hf;
  logic        preset_en = 1'b0;
  logic [1:0]  preset_band = '0;
  logic [6:0]  preset_code = '0;
  logic        rep_ack;
  logic        line_first = 1'b0;
  logic        line_load = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;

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

  rubato_logic dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .up_n        (up_n),
    .dn_n        (dn_n),
    .preset_en   (preset_en),
    .preset_band (preset_band),
    .preset_code (preset_code),
    .rep_ack     (rep_ack),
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

  int          cycle = 0;
  int          used_answers = 0;
  int          mismatches = 0;
  int          protocol_errors = 0;
  logic [31:0] observed;
  logic [31:0] previous = '0;
  logic [31:0] history [32];
  int          reads = 0;
  logic        previous_ack = 1'b0;

  function automatic logic [31:0] pack();
    return {5'd0, oor_lo, oor_hi, lol, lock, bias_en, rep_req, launch_req, state, band, code_rep, code_main};
  endfunction

  // replica line: two flops on tap 0 take rep_req, and the second is load and rep_ack
  always @(posedge ck) begin
    line_first <= rep_req;
    line_load  <= line_first;
  end

  assign rep_ack = line_load;

  // pclk rises at half a period and every period after
  initial begin
    wait (pclk_period > 0);
    forever begin
      #(pclk_period / 2) pclk = 1'b1;
      #(pclk_period - pclk_period / 2) pclk = 1'b0;
    end
  end

  // clk_logic and eight reference cycles in each of its cycles, from the model's edge times
  initial begin
    time start;
    time length;
    wait (release_time > 0);
    for (int k = 1; k <= cycles; k++) begin
      start  = release_time + edges[k];
      length = edges[k + 1] - edges[k];
      #(start - $time);
      clk = 1'b1;
      for (int i = 0; i < 8; i++) begin
        ck = 1'b1;
        if (i == 4)
          clk = 1'b0;
        #(length / 16) ck = 1'b0;
        #(start + (i + 1) * length / 8 - $time);
      end
    end
  end

  // detector answers in launch order, cleared while launch_req is low
  always @(posedge clk) begin
    #1;
    if (launch_req && !previous[20]) begin
      if (used_answers >= answer_count) begin
        $display("FAIL cycle %0d: launch %0d has no answer", cycle + 1, used_answers);
        protocol_errors++;
      end else begin
        up_n = ~answers[used_answers];
        dn_n = answers[used_answers];
      end
      used_answers++;
    end else if (!launch_req) begin
      up_n = 4'hf;
      dn_n = 4'hf;
    end
  end

  // outputs against the model on every edge, and the handshakes
  always @(posedge clk) begin
    #2;
    cycle++;
    observed = pack();
    if ($isunknown(observed) || observed !== expected[cycle]) begin
      mismatches++;
      if (mismatches <= SHOWN)
        $display("FAIL cycle %0d: rtl %07h model %07h", cycle, observed, expected[cycle]);
    end
    if (launch_req && !previous[20] && {observed[15:14], observed[6:0]} != {previous[15:14], previous[6:0]}) begin
      protocol_errors++;
      $display("FAIL cycle %0d: band or code_main moved with the launch", cycle);
    end
    if (launch_req && previous[20] && observed[6:0] != previous[6:0]) begin
      protocol_errors++;
      $display("FAIL cycle %0d: code_main moved during a decision", cycle);
    end
    if (observed[13:7] != previous[13:7] && (previous[21] || previous_ack)) begin
      protocol_errors++;
      $display("FAIL cycle %0d: code_rep moved during the handshake", cycle);
    end
    if (lock && oor) begin
      protocol_errors++;
      $display("FAIL cycle %0d: lock with a range flag", cycle);
    end
    previous     = observed;
    previous_ack = rep_ack;
    history[cycle % 32] = observed;
  end

  // host writes after the release, each with its access phase on a given pclk edge
  initial begin
    time access;
    wait (release_time > 0 && timed_writes >= 0);
    for (int w = 0; w < timed_writes; w++) begin
      access = release_time + header[6 + 2 * writes + 3 * w] * pclk_period + pclk_period / 2;
      #(access - pclk_period + 1 - $time);
      psel   = 1'b1;
      pwrite = 1'b1;
      paddr  = header[7 + 2 * writes + 3 * w][4:0];
      pwdata = header[8 + 2 * writes + 3 * w][31:0];
      #(access - pclk_period / 2 - $time);
      penable = 1'b1;
      #(access + 1 - $time);
      psel    = 1'b0;
      penable = 1'b0;
      pwrite  = 1'b0;
    end
  end

  // host reads in cases without timed writes; status and codes lag the loop by a few cycles
  function automatic logic seen(input logic [31:0] value, input logic [31:0] mask);
    for (int k = 0; k < 32; k++)
      if ((history[k] & mask) == (value & mask))
        return 1'b1;
    return 1'b0;
  endfunction

  task automatic apb_read(input logic [4:0] address, output logic [31:0] data);
    @(posedge pclk);
    #1;
    psel   = 1'b1;
    pwrite = 1'b0;
    paddr  = address;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(negedge pclk);
    data = prdata;
    @(posedge pclk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    logic [31:0] data;
    logic [31:0] packed_status;
    wait (release_time > 0 && timed_writes == 0);
    for (int k = 0; k < 32; k++)
      history[k] = '0;
    forever begin
      repeat (97) @(posedge pclk);
      apb_read(5'h00, data);
      if (data !== 32'h5242_0100) begin
        protocol_errors++;
        $display("FAIL identifier %08h", data);
      end
      apb_read(5'h18, data);
      if (!seen({15'd0, data[17:16], data[14:8], data[6:0]}, 32'h0000_ffff)) begin
        protocol_errors++;
        $display("FAIL codes read %08h, not seen in the last 32 cycles", data);
      end
      apb_read(5'h14, data);
      packed_status = {5'd0, data[3], data[2], data[1], data[0], 3'd0, data[11:8], 16'd0};
      // the watchdog's stopped bit holds the lock bit low
      if (!seen(packed_status, 32'h000f_0000) || !(data[4] ? !data[0] : seen(packed_status, 32'h0080_0000))
          || !seen(packed_status, 32'h0100_0000) || !seen(packed_status, 32'h0200_0000)
          || !seen(packed_status, 32'h0400_0000)) begin
        protocol_errors++;
        $display("FAIL status read %08h, not seen in the last 32 cycles", data);
      end
      reads++;
    end
  end

  task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    while (!pready)
      @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("case=%s", folder)) begin
      $display("FAIL no +case= folder");
      $finish;
    end
    $readmemh({folder, "/header.mem"}, header);
    $readmemh({folder, "/edges.mem"}, edges);
    $readmemh({folder, "/answers.mem"}, answers);
    $readmemh({folder, "/expected.mem"}, expected);
    cycles       = int'(header[0]);
    pclk_period  = int'(header[1]);
    answer_count = int'(header[2]);
    preset_en    = header[3][9];
    preset_band  = header[3][8:7];
    preset_code  = header[3][6:0];
    writes       = int'(header[4]);
    timed_writes = int'(header[5 + 2 * writes]);
    if (cycles < 1 || cycles > MOST_CYCLES || writes > MOST_WRITES || timed_writes > MOST_WRITES
        || pclk_period < 2) begin
      $display("FAIL unreadable case header in %s", folder);
      $finish;
    end

    // both resets fall after time zero, so the asynchronous reset is seen
    #1;
    rst_n   = 1'b0;
    presetn = 1'b0;
    #(5 * pclk_period);
    presetn = 1'b1;
    for (int w = 0; w < writes; w++)
      apb_write(header[5 + 2 * w][4:0], header[6 + 2 * w][31:0]);

    // rst_n rises on a whole number of pclk periods, where the model puts time zero
    release_time = (($time / pclk_period) + 4) * pclk_period;
    #(release_time - $time);
    rst_n = 1'b1;

    wait (cycle == cycles);
    #10;
    if (used_answers != answer_count) begin
      protocol_errors++;
      $display("FAIL %0d launches against %0d answers", used_answers, answer_count);
    end
    $display("cycles = %0d", cycle);
    $display("reads = %0d", reads);
    $display("mismatches = %0d", mismatches);
    $display("protocol_errors = %0d", protocol_errors);
    $finish;
  end

endmodule
