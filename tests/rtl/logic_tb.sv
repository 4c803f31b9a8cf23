`timescale 1ns / 1ps

module logic_tb;

  localparam int  BIAS_WAIT   = 96;
  localparam int  PROBE_CODE  = 54;
  localparam real BAND_RATIO  = 1.13;
  localparam real SPAN        = 1.8;
  localparam real TYPICAL     = 1.24;
  localparam real CORNER      = 1.26;
  localparam real CLOCK_DELAY = 0.2;
  localparam real FLOP_DELAY  = 0.15;
  localparam real PD_DELAY    = 0.1;
  localparam int  PATIENCE    = 1500;

  localparam logic [1:0] EARLY = 2'd0;
  localparam logic [1:0] LATE  = 2'd1;
  localparam logic [1:0] NONE  = 2'd2;
  localparam logic [1:0] BOTH  = 2'd3;

  localparam logic [3:0] OOR_WAIT = 4'd3;
  localparam logic [3:0] TRACKING = 4'd6;

  // line and reference
  real         period = 2.0;
  real         line_base = TYPICAL;
  real         jitter_rms = 0.0;
  int          invalid_per_mille = 0;
  logic [31:0] random_state = 32'h2545f491;

  logic        ck = 1'b0;
  logic        divided = 1'b0;
  logic [1:0]  divide_count = '0;
  logic        clk_logic;
  logic        rst_n;
  logic        launch = 1'b0;
  logic        arm = 1'b0;
  logic [3:0]  up_raw = 4'hf;
  logic [3:0]  dn_raw = 4'hf;
  logic [3:0]  up_q = 4'hf;
  logic [3:0]  dn_q = 4'hf;
  logic        preset_en = 1'b0;
  logic [1:0]  preset_band = '0;
  logic [6:0]  preset_code = '0;

  logic [19:0] in_vec;
  logic [23:0] out_vec;

  wire       bias_en    = out_vec[0];
  wire [1:0] band       = out_vec[2:1];
  wire [6:0] code_main  = out_vec[9:3];
  wire [6:0] code_rep   = out_vec[16:10];
  wire       launch_req = out_vec[17];
  wire       lock       = out_vec[18];
  wire       oor        = out_vec[19];
  wire [3:0] state      = out_vec[23:20];

  assign in_vec = {preset_code, preset_band, preset_en, dn_q, up_q, rst_n, clk_logic};

  rubato_cosim dut (
    .in_vec  (in_vec),
    .out_vec (out_vec)
  );

  // bench state
  int  failures = 0;
  int  logic_cycle = 0;
  int  launch_rise_cycle = 0;
  int  launch_fall_cycle = -100;
  int  settle_cycle = 0;
  int  lock_cycle = -1;
  int  release_cycle = 0;
  int  decisions = 0;
  int  round_decisions = 0;
  int  oor_entries = 0;
  int  oor_band    = 0;
  real line_empty_time = 0.0;
  logic [6:0] history [3];
  int  history_count = 0;

  real        decide_after [4];
  logic [1:0] decide_kind [4];
  event       decided;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state / 4294967296.0;
  endfunction

  function automatic real gaussian();
    real sum = 0.0;
    for (int i = 0; i < 12; i++)
      sum += uniform();
    return sum - 6.0;
  endfunction

  function automatic real line_delay(input int band_value, input int code_value);
    real delay = line_base;
    for (int i = 0; i < band_value; i++)
      delay *= BAND_RATIO;
    return delay * (1.0 + (SPAN - 1.0) * code_value / 127.0);
  endfunction

  function automatic int expected_band();
    int chosen = 0;
    for (int b = 3; b > 0; b--)
      if (chosen == 0 && line_delay(b, PROBE_CODE) < period)
        chosen = b;
    return chosen;
  endfunction

  function automatic logic expected_oor();
    int b = expected_band();
    return !(line_delay(b, 0) < period && line_delay(b, 127) >= period);
  endfunction

  function automatic int ideal_code(input int band_value);
    int code_value = 127;
    for (int c = 127; c >= 0; c--)
      if (line_delay(band_value, c) >= period)
        code_value = c;
    return code_value;
  endfunction

  function automatic int clip_code(input int code_value);
    return (code_value < 0) ? 0 : (code_value > 127) ? 127 : code_value;
  endfunction

  function automatic int distance(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0t: %s", $time, message);
  endtask

  // reference clock, div8 held in reset like the transistor divider
  always #(period / 2.0) ck = ~ck;

  always @(posedge ck or negedge rst_n) begin
    if (!rst_n) begin
      divide_count <= '0;
      divided      <= 1'b0;
    end else begin
      divide_count <= divide_count + 2'd1;
      if (divide_count == 2'd3)
        divided <= ~divided;
    end
  end

  assign #(CLOCK_DELAY) clk_logic = divided;

  // launch and arm flops on the falling reference edge
  always @(negedge ck) begin
    launch <= #(FLOP_DELAY) launch_req;
    arm    <= #(FLOP_DELAY) launch;
  end

  // one pass of E0 down the line, E1 at the reference inputs one period later
  always begin
    real line;
    real tap_delay;
    @(posedge launch);
    @(posedge ck);
    line = line_delay(int'(band), int'(code_main));
    for (int k = 0; k < 4; k++) begin
      tap_delay = (5.0 + k) / 8.0 * line + jitter_rms * gaussian();
      if (tap_delay < period) begin
        decide_kind[k]  = EARLY;
        decide_after[k] = tap_delay + PD_DELAY;
      end else begin
        decide_kind[k]  = LATE;
        decide_after[k] = period + PD_DELAY;
      end
      if (invalid_per_mille > 0 && uniform() * 1000.0 < invalid_per_mille)
        decide_kind[k] = (uniform() < 0.5) ? NONE : BOTH;
    end
    -> decided;
  end

  // detectors hold their decision until both gated inputs are low
  for (genvar k = 0; k < 4; k++) begin : detector
    always begin
      @(decided);
      #(decide_after[k]);
      case (decide_kind[k])
        EARLY: up_raw[k] = 1'b0;
        LATE:  dn_raw[k] = 1'b0;
        BOTH: begin
          up_raw[k] = 1'b0;
          dn_raw[k] = 1'b0;
        end
        default: ;
      endcase
      wait (!launch && !arm);
      #(PD_DELAY);
      up_raw[k] = 1'b1;
      dn_raw[k] = 1'b1;
    end
  end

  always @(negedge ck) begin
    up_q <= #(FLOP_DELAY) up_raw;
    dn_q <= #(FLOP_DELAY) dn_raw;
  end

  // protocol monitors
  always @(posedge clk_logic)
    logic_cycle++;

  always @(negedge launch)
    line_empty_time = $realtime + line_delay(int'(band), int'(code_main)) + 0.1;

  always @(code_main or band) begin
    if (rst_n && (launch || $realtime < line_empty_time))
      fail($sformatf("band or code changed with the line not empty (band %0d, code %0d)", band, code_main));
  end

  always @(posedge bias_en)
    settle_cycle = logic_cycle;

  always @(band)
    if (rst_n)
      settle_cycle = logic_cycle;

  function automatic int window_middle(input int centre);
    int low = centre - 7;
    if (low < 0)
      low = 0;
    if (low > 112)
      low = 112;
    return low + 7;
  endfunction

  // checked just after the edge, so that state and history are settled
  always @(posedge launch_req) begin
    #0.01;
    if (rst_n) begin
      if (state == TRACKING && round_decisions == 0) begin
        if (int'(code_main) != window_middle((history_count == 0) ? int'(preset_code) : int'(history[0])))
          fail($sformatf("tracking round opened at code %0d", code_main));
      end
      decisions++;
      round_decisions++;
      if (logic_cycle - launch_fall_cycle < 1)
        fail("launch_req low for less than one logic cycle");
      if (state == TRACKING && launch_fall_cycle >= release_cycle && logic_cycle - launch_fall_cycle != 1)
        fail($sformatf("tracking decisions not back to back (gap %0d)", logic_cycle - launch_fall_cycle));
      if (!preset_en && logic_cycle - settle_cycle < BIAS_WAIT)
        fail($sformatf("launch %0d cycles after a bias change", logic_cycle - settle_cycle));
      launch_rise_cycle = logic_cycle;
    end
  end

  always @(negedge launch_req) begin
    if (rst_n) begin
      if (logic_cycle - launch_rise_cycle != 2)
        fail($sformatf("launch_req high for %0d logic cycles", logic_cycle - launch_rise_cycle));
      launch_fall_cycle = logic_cycle;
    end
  end

  always @(posedge clk_logic) begin
    if (rst_n && dut.core.result_valid) begin
      if (state == TRACKING && round_decisions != 4 && dut.core.retries == 0)
        fail($sformatf("tracking round of %0d decisions", round_decisions));
      round_decisions = 0;
      history[2] = history[1];
      history[1] = history[0];
      history[0] = dut.core.result;
      if (history_count < 3)
        history_count++;
    end
  end

  always @(code_rep) begin
    #0.01;
    if (rst_n && state != 4'd0) begin
      if (!lock && !preset_en)
        fail("code_rep moved before lock");
      if (lock && !(history_count == 3 && history[0] == code_rep && history[1] == code_rep
                    && history[2] == code_rep))
        fail($sformatf("code_rep moved to %0d without three agreeing results", code_rep));
    end
  end

  always @(posedge lock)
    if (rst_n && lock_cycle < 0)
      lock_cycle = logic_cycle - release_cycle;

  always @(posedge clk_logic) begin
    if (lock && oor)
      fail("lock claimed with oor raised");
  end

  always @(state)
    if (rst_n && state == OOR_WAIT) begin
      oor_entries++;
      oor_band = int'(band);
    end

  // case runner
  task automatic start(input real frequency, input real base, input logic preset, input int preset_offset,
                       input real jitter, input int invalid);
    rst_n = 1'b0;
    repeat (16) @(posedge ck);
    period            = 1000.0 / frequency;
    line_base         = base;
    jitter_rms        = jitter;
    invalid_per_mille = invalid;
    preset_en         = preset;
    preset_band       = 2'(expected_band());
    preset_code       = 7'(clip_code(ideal_code(expected_band()) + preset_offset));
    history_count     = 0;
    lock_cycle        = -1;
    decisions         = 0;
    round_decisions   = 0;
    oor_entries       = 0;
    repeat (4) @(posedge ck);
    #(period / 4.0);
    rst_n = 1'b1;
    release_cycle = logic_cycle;
  endtask

  task automatic run(input int cycles);
    repeat (cycles) @(posedge clk_logic);
  endtask

  // a lock point within the jitter of a code boundary makes the wait for three equal results random
  task automatic run_until_lock();
    for (int i = 0; i < PATIENCE && !lock; i++)
      @(posedge clk_logic);
    run(60);
  endtask

  task automatic run_until_code(input int target);
    for (int i = 0; i < PATIENCE && distance(int'(code_rep), target) > 1; i++)
      @(posedge clk_logic);
    run(60);
  endtask

  task automatic check_lock(input string name, input int band_expected, input int code_expected,
                            input int tolerance);
    $display("%-28s band %0d code_rep %3d ideal %3d lock %0d oor %0d lock_cycles %0d decisions %0d retries %0d",
             name, band, code_rep, code_expected, lock, oor, lock_cycle, decisions, dut.core.retries);
    if (!lock)
      fail({name, ": no lock"});
    if (oor)
      fail({name, ": oor raised"});
    if (band != 2'(band_expected))
      fail($sformatf("%s: band %0d, expected %0d", name, band, band_expected));
    if (distance(int'(code_rep), code_expected) > tolerance)
      fail($sformatf("%s: code_rep %0d, ideal %0d", name, code_rep, code_expected));
    if (distance(int'(code_main), code_expected) > 8)
      fail($sformatf("%s: code_main %0d outside the window around %0d", name, code_main, code_expected));
  endtask

  task automatic check_oor(input string name, input int band_expected);
    $display("%-28s band %0d lock %0d oor %0d band searches failed %0d decisions %0d",
             name, band, lock, oor, oor_entries, decisions);
    if (lock)
      fail({name, ": lock claimed out of range"});
    if (!oor)
      fail({name, ": oor not raised"});
    if (oor_band != band_expected)
      fail($sformatf("%s: band %0d at the flag, expected %0d", name, oor_band, band_expected));
  endtask

  task automatic cold(input string name, input real frequency, input real base, input real jitter,
                      input int invalid);
    int b;
    start(frequency, base, 1'b0, 0, jitter, invalid);
    b = expected_band();
    if (expected_oor()) begin
      run(2200 + 7 * (BIAS_WAIT + 4));
      check_oor(name, b);
      if (oor_entries < 2)
        fail({name, ": band search not retried"});
    end else begin
      run_until_lock();
      check_lock(name, b, ideal_code(b), (jitter == 0.0) ? 0 : 1);
      if (jitter == 0.0 && lock_cycle > 60 + BIAS_WAIT + (BIAS_WAIT + 4) * (3 - b))
        fail($sformatf("%s: lock took %0d logic cycles", name, lock_cycle));
    end
  endtask

  initial begin
    int b;
    int first;

    // leave time zero first, so that the falling rst_n is an event
    #1;
    // cold starts in range
    cold("cold 500 MHz typical", 500.0, TYPICAL, 0.0, 0);
    cold("cold 400 MHz typical", 400.0, TYPICAL, 0.002, 0);
    cold("cold 450 MHz typical", 450.0, TYPICAL, 0.002, 0);
    cold("cold 550 MHz typical", 550.0, TYPICAL, 0.002, 0);
    cold("cold 600 MHz typical", 600.0, TYPICAL, 0.002, 0);
    cold("cold 500 MHz slow line", 500.0, TYPICAL * CORNER, 0.002, 0);
    cold("cold 500 MHz fast line", 500.0, TYPICAL / CORNER, 0.002, 0);
    cold("cold 400 MHz slow line", 400.0, TYPICAL * CORNER, 0.002, 0);
    cold("cold 600 MHz fast line", 600.0, TYPICAL / CORNER, 0.002, 0);
    cold("cold 500 MHz 10% invalid", 500.0, TYPICAL, 0.002, 100);
    if (dut.core.retries == 0)
      fail("no retries counted with invalid decisions");

    // outside the range the reach test decides by itself
    cold("cold 350 MHz typical", 350.0, TYPICAL, 0.002, 0);
    cold("cold 700 MHz typical", 700.0, TYPICAL, 0.002, 0);
    cold("cold 350 MHz fast line", 350.0, TYPICAL / CORNER, 0.002, 0);
    cold("cold 700 MHz slow line", 700.0, TYPICAL * CORNER, 0.002, 0);
    cold("cold 1000 MHz typical", 1000.0, TYPICAL, 0.002, 0);

    // a flagged start recovers once the reference comes into reach
    start(700.0, TYPICAL * CORNER, 1'b0, 0, 0.002, 0);
    run(100 + 5 * (BIAS_WAIT + 4));
    if (!oor)
      fail("700 MHz slow line: oor not raised");
    period = 2.0;
    run(1200);
    run_until_lock();
    b = expected_band();
    check_lock("recovery to 500 MHz", b, ideal_code(b), 1);

    // preset start three codes above the lock point
    start(500.0, TYPICAL, 1'b1, 3, 0.0, 0);
    run(4);
    if (state != TRACKING)
      fail($sformatf("preset: state %0d, expected tracking", state));
    if (bias_en !== 1'b1 || band != preset_band || code_rep != preset_code || lock)
      fail("preset: bias, band, code_rep or lock wrong at start");
    run(80);
    b = expected_band();
    check_lock("preset 500 MHz, +3 codes", b, ideal_code(b), 0);
    if (lock_cycle > 3 * 12 + 6)
      fail($sformatf("preset: lock took %0d logic cycles", lock_cycle));

    start(500.0, TYPICAL, 1'b1, 200, 0.002, 0);
    run_until_lock();
    b = expected_band();
    check_lock("preset 500 MHz, code 127", b, ideal_code(b), 1);

    start(700.0, TYPICAL, 1'b1, -200, 0.002, 0);
    run_until_lock();
    b = expected_band();
    check_lock("preset 700 MHz, code 0", b, ideal_code(b), 1);

    // tracking after lock: a slower line, then a 2 % reference step
    cold("track 500 MHz before drift", 500.0, TYPICAL, 0.002, 0);
    b = expected_band();
    first = int'(code_rep);
    line_base = TYPICAL * 1.02;
    run_until_code(ideal_code(b));
    check_lock("track line 2 % slower", b, ideal_code(b), 1);
    if (int'(code_rep) == first)
      fail("tracking: code_rep did not follow the line");
    period = period * 0.98;
    run_until_code(ideal_code(b));
    check_lock("track reference 2 % faster", b, ideal_code(b), 1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
