`timescale 1ns / 1ps

// reference model of the top, one step for each rising edge
module pipvane_model #(
  parameter longint unsigned WAIT_CYCLES      = 1 << 12,
  parameter longint unsigned WAKE_WAIT_CYCLES = 64,
  parameter longint unsigned HOLD_CYCLES      = 3,
  parameter longint unsigned SETTLE_CYCLES    = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       resettle,
  input  logic [1:0] settle_sel,
  input  logic       chop_en,
  input  logic       chop_sel,
  input  logic       enable,
  output logic       fast_settle = 1'b1,
  output logic       ready = 1'b0,
  output logic       chop = 1'b0,
  output logic       hold = 1'b0,
  output logic       acquire = 1'b1
);

  // settle sequence, and whether it is a wake
  int              release_edges = 0;
  bit              running = 1'b0;
  longint unsigned since_start = 0;
  longint unsigned window = 64;
  longint unsigned wait_cycles = WAIT_CYCLES;
  bit              waking = 1'b0;

  // enable rose since rst_n was last low, so the next start is a wake
  bit              woke = 1'b0;

  // {chop_en, chop_sel} taken at the last three edges, newest first
  logic [2:0][1:0] taken = '0;

  // edges the divider has run for, zero while it is stopped
  longint unsigned chop_edges = 0;

  // restarts by cause (chop_en, chop_sel, resettle, a fall of enable) and by the phase they
  // cut short (window, wait, ready, hold, settling, acquisition, a wake's window, its wait)
  int restarts [4][8];

  initial foreach (restarts[i, j]) restarts[i][j] = 0;

  function automatic longint unsigned half_period();
    return taken[2][0] ? 32 : 16;
  endfunction

  // enable low forces chop low, hold high and acquire low over the divider
  function automatic void drive_outputs();
    longint unsigned toggles, phase;
    fast_settle = !running || since_start < window;
    ready       = running && since_start >= window + wait_cycles;
    toggles     = chop_edges / half_period();
    phase       = chop_edges % half_period();
    chop        = enable && toggles % 2;
    hold        = !enable || (toggles > 0 && phase < HOLD_CYCLES);
    acquire     = enable && (toggles == 0 || phase >= HOLD_CYCLES + SETTLE_CYCLES);
  endfunction

  // the sequence and the divider stop for rst_n or enable low, the mode register for rst_n
  function automatic void stop_sequence();
    release_edges = 0;
    running       = 1'b0;
    chop_edges    = 0;
  endfunction

  function automatic int restart_count(input int cause, input int phase);
    return restarts[cause][phase];
  endfunction

  function automatic void count_restart(input int cause);
    restarts[cause][0] += fast_settle;
    restarts[cause][1] += !fast_settle && !ready;
    restarts[cause][2] += ready;
    restarts[cause][3] += hold;
    restarts[cause][4] += !hold && !acquire;
    restarts[cause][5] += chop_edges >= half_period() && acquire;
    restarts[cause][6] += waking && fast_settle;
    restarts[cause][7] += waking && !fast_settle && !ready;
  endfunction

  always @(negedge rst_n) begin
    stop_sequence();
    taken = '0;
    woke  = 1'b0;
    drive_outputs();
  end

  always @(negedge enable) begin
    if (rst_n && running) count_restart(3);
    stop_sequence();
    drive_outputs();
  end

  always @(posedge enable) begin
    if (rst_n) woke = 1'b1;
    drive_outputs();
  end

  always @(posedge clk) begin
    bit restart, chopping;
    if (!rst_n) begin
      stop_sequence();
      taken = '0;
    end else begin
      restart  = resettle || taken[1] != taken[2];
      chopping = enable && taken[2][1] && !fast_settle && !restart;

      if (running && enable) begin
        if (taken[1][1] != taken[2][1]) count_restart(0);
        if (taken[1][0] != taken[2][0]) count_restart(1);
        if (resettle) count_restart(2);
      end

      // a wake is decided on the start edge alone, so a restart on that edge does not cut it
      if (!enable) begin
        release_edges = 0;
        running       = 1'b0;
      end else if (release_edges < 2) begin
        release_edges++;
      end else if (!running || restart) begin
        waking      = !running && woke;
        window      = waking ? 64 : 64 << (2 * settle_sel);
        wait_cycles = waking ? WAKE_WAIT_CYCLES : WAIT_CYCLES;
        running     = 1'b1;
        since_start = 0;
      end else if (since_start < window + wait_cycles) begin
        since_start++;
      end

      chop_edges = chopping ? chop_edges + 1 : 0;
      taken      = {taken[1], taken[0], chop_en, chop_sel};
    end
    drive_outputs();
  end

endmodule

module pipvane_ctrl_tb;

  localparam longint HALF            = 500;
  localparam longint PERIOD          = 2 * HALF;
  localparam longint FULL_WAIT       = 1 << 12;
  localparam longint SHORT_WAIT      = 300;
  localparam longint WAKE_WAIT       = 64;
  localparam longint SHORT_WAKE_WAIT = 100;
  localparam int     SHOWN           = 8;
  localparam int     RANDOM_CYCLES   = 600000;
  localparam int     STRETCH         = 30000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       resettle = 1'b0;
  logic [1:0] settle_sel = 2'd0;
  logic       chop_en = 1'b0;
  logic       chop_sel = 1'b0;
  logic       enable = 1'b1;

  // {fast_settle, ready, chop, hold, acquire}
  logic [4:0] full_out, full_model_out, short_out, short_model_out;

  longint edge_count = 0;
  longint comparisons = 0;
  int     failures = 0;
  integer seed = 32'h0c4095;

  // edges on which each output of the full instance first rose and fell since watch()
  longint     first_rise [5];
  longint     first_fall [5];
  logic [4:0] last_out;

  pipvane_ctrl full_dut (
    .clk, .rst_n, .resettle, .settle_sel, .chop_en, .chop_sel, .enable,
    .fast_settle(full_out[4]), .ready(full_out[3]), .chop(full_out[2]), .hold(full_out[1]),
    .acquire(full_out[0])
  );

  pipvane_model #(.WAIT_CYCLES(FULL_WAIT)) full_model (
    .clk, .rst_n, .resettle, .settle_sel, .chop_en, .chop_sel, .enable,
    .fast_settle(full_model_out[4]), .ready(full_model_out[3]), .chop(full_model_out[2]),
    .hold(full_model_out[1]), .acquire(full_model_out[0])
  );

  // other parameters, so that neither the waits nor the hold are fixed in the rtl
  pipvane_ctrl #(
    .WAIT_CYCLES(SHORT_WAIT), .WAKE_WAIT_CYCLES(SHORT_WAKE_WAIT), .HOLD_CYCLES(2), .SETTLE_CYCLES(11)
  ) short_dut (
    .clk, .rst_n, .resettle, .settle_sel, .chop_en, .chop_sel, .enable,
    .fast_settle(short_out[4]), .ready(short_out[3]), .chop(short_out[2]), .hold(short_out[1]),
    .acquire(short_out[0])
  );

  pipvane_model #(
    .WAIT_CYCLES(SHORT_WAIT), .WAKE_WAIT_CYCLES(SHORT_WAKE_WAIT), .HOLD_CYCLES(2), .SETTLE_CYCLES(11)
  ) short_model (
    .clk, .rst_n, .resettle, .settle_sel, .chop_en, .chop_sel, .enable,
    .fast_settle(short_model_out[4]), .ready(short_model_out[3]), .chop(short_model_out[2]),
    .hold(short_model_out[1]), .acquire(short_model_out[0])
  );

  // clock, counting each rising edge as it happens
  initial begin
    forever begin
      #(HALF);
      edge_count++;
      clk = 1'b1;
      #(HALF);
      clk = 1'b0;
    end
  end

  // comparison
  function automatic void report_failure(input string what);
    failures++;
    if (failures <= SHOWN) $display("mismatch at edge %0d (%0d ns): %s", edge_count, $time, what);
  endfunction

  // strings are built only on a mismatch, to keep the long runs fast
  function automatic void compare_all(input string when);
    comparisons += 2;
    if (full_out !== full_model_out)
      report_failure($sformatf("full %s, fast_settle ready chop hold acquire %b, model %b", when,
                               full_out, full_model_out));
    if (short_out !== short_model_out)
      report_failure($sformatf("short %s, fast_settle ready chop hold acquire %b, model %b", when,
                               short_out, short_model_out));
  endfunction

  always @(posedge clk) begin
    #1;
    compare_all("after rising edge");
    for (int i = 0; i < 5; i++) begin
      if (last_out[i] === 1'b0 && full_out[i] === 1'b1 && first_rise[i] < 0) first_rise[i] = edge_count;
      if (last_out[i] === 1'b1 && full_out[i] === 1'b0 && first_fall[i] < 0) first_fall[i] = edge_count;
    end
    last_out = full_out;
  end

  // nothing may move on a falling edge, so the outputs are compared there too
  always @(negedge clk) begin
    #1;
    compare_all("after falling edge");
  end

  always @(negedge rst_n) begin
    #1;
    compare_all("after reset");
  end

  always @(enable) begin
    #1;
    compare_all(enable ? "after enable rose" : "after enable fell");
  end

  // stimulus steps
  function automatic void watch();
    foreach (first_rise[i]) begin
      first_rise[i] = -1;
      first_fall[i] = -1;
    end
  endfunction

  task automatic expect_edge(input string what, input longint seen, input longint expected);
    if (seen != expected)
      report_failure($sformatf("%s after edge %0d, expected %0d", what, seen, expected));
  endtask

  // to the falling edge after edge e
  task automatic idle_to(input longint e);
    while (edge_count < e || clk) @(negedge clk);
  endtask

  // offset ns after the rising edge e, between edges
  task automatic after_edge(input longint e, input longint offset);
    longint target;
    target = e * PERIOD - HALF + offset;
    if (offset < 10 || offset > PERIOD - 10) $fatal(1, "offset %0d too near an edge", offset);
    while (edge_count < e - 1) @(negedge clk);
    if (target <= $time) $fatal(1, "bench plan is behind at edge %0d", e);
    #(target - $time);
  endtask

  // the divider's timing on the full instance, from a start edge s with the window of
  // settle_sel 0 and half period h
  task automatic expect_chopping(input string name, input longint s, input longint h);
    idle_to(s + 64 + 2 * h + 2);
    expect_edge({name, ": fast_settle fell"}, first_fall[4], s + 64);
    expect_edge({name, ": chop rose"}, first_rise[2], s + 64 + h);
    expect_edge({name, ": hold rose"}, first_rise[1], s + 64 + h);
    expect_edge({name, ": hold fell"}, first_fall[1], s + 64 + h + 3);
    expect_edge({name, ": acquire fell"}, first_fall[0], s + 64 + h);
    expect_edge({name, ": acquire rose"}, first_rise[0], s + 64 + h + 7);
    expect_edge({name, ": chop fell"}, first_fall[2], s + 64 + 2 * h);
  endtask

  // enable low, then the power-down state on the full instance one step later
  task automatic power_down(input string name);
    enable = 1'b0;
    #1;
    if (full_out !== 5'b10010)
      report_failure($sformatf("%s: fast_settle ready chop hold acquire %b with enable low", name, full_out));
  endtask

  // enable high offset ns after edge e, so that the wake starts on edge e + 3
  task automatic wake_after(input longint e, input longint offset);
    after_edge(e, offset);
    enable = 1'b1;
    idle_to(e + 1);
    watch();
  endtask

  // restarts counted by the models, at least one of each cause in each phase
  task automatic report_restarts(input string name, input bit short);
    string causes [4];
    string phases [8];
    int    counts [8];
    causes = '{"chop_en", "chop_sel", "resettle", "enable low"};
    phases = '{"window", "wait", "ready", "hold", "settling", "acquisition", "wake window", "wake wait"};
    for (int i = 0; i < 4; i++) begin
      foreach (counts[j]) counts[j] = short ? short_model.restart_count(i, j) : full_model.restart_count(i, j);
      $display("%s restarts by %s: window %0d, wait %0d, ready %0d, hold %0d, settling %0d, acquisition %0d, %s",
               name, causes[i], counts[0], counts[1], counts[2], counts[3], counts[4], counts[5],
               $sformatf("wake window %0d, wake wait %0d", counts[6], counts[7]));
      foreach (counts[j])
        if (counts[j] == 0) begin
          failures++;
          $display("%s: no restart by %s in %s", name, causes[i], phases[j]);
        end
    end
  endtask

  longint k, s;
  int     rate, held;
  longint low_offset, high_offset;

  // random low pulses of enable shorter than a cycle, without and across a rising edge
  int     glitches_between = 0;
  int     glitches_across = 0;

  initial begin
    watch();

    // chopping from reset at 1 MHz / 32
    rst_n    = 1'b0;
    chop_en  = 1'b1;
    after_edge(3, 400);
    rst_n = 1'b1;
    expect_chopping("from reset", 6, 16);

    // chop_sel taken in an acquisition window, on the third edge after it moves
    idle_to(6 + 64 + 5 * 16 + 10);
    watch();
    k = edge_count;
    chop_sel = 1'b1;
    idle_to(k + 3);
    expect_edge("chop_sel change: fast_settle rose", first_rise[4], k + 3);
    expect_edge("chop_sel change: chop fell", first_fall[2], k + 3);
    watch();
    expect_chopping("after chop_sel change", k + 3, 32);

    // chop_en falling in a hold stops the divider on the restart edge
    idle_to(k + 3 + 64 + 3 * 32 - 1);
    watch();
    k = edge_count;
    chop_en = 1'b0;
    idle_to(k + 3);
    expect_edge("chop_en fall: fast_settle rose", first_rise[4], k + 3);
    expect_edge("chop_en fall: hold fell", first_fall[1], k + 3);
    expect_edge("chop_en fall: chop fell", first_fall[2], k + 3);
    watch();
    idle_to(k + 3 + 64 + 200);
    expect_edge("chop_en fall: fast_settle fell", first_fall[4], k + 3 + 64);
    expect_edge("chop_en fall: chop rose", first_rise[2], -1);

    // resettle in a hold does the same, and chopping starts again with chop low
    chop_en  = 1'b1;
    chop_sel = 1'b0;
    idle_to(k + 3 + 64 + 200 + 3 + 64 + 2 * 16 + 1);
    watch();
    resettle = 1'b1;
    @(negedge clk);
    resettle = 1'b0;
    s = edge_count;
    expect_edge("resettle: fast_settle rose", first_rise[4], s);
    expect_edge("resettle: hold fell", first_fall[1], s);
    watch();
    expect_chopping("after resettle", s, 16);

    // enable falling in a hold forces the power-down state at once. its rise gives a wake,
    // with the 64-cycle window whatever settle_sel is, the chopper from the straight phase,
    // and ready after the wake wait
    settle_sel = 2'd3;
    idle_to(s + 64 + 3 * 16);
    power_down("enable fall in a hold");
    k = edge_count;
    wake_after(k + 4, 250);
    expect_chopping("wake after a hold", k + 7, 16);
    idle_to(k + 7 + 64 + WAKE_WAIT + 2);
    expect_edge("wake after a hold: ready rose", first_rise[3], k + 7 + 64 + WAKE_WAIT);

    // a glitch with no rising edge in it, in an acquisition window
    s = k + 7;
    settle_sel = 2'd2;
    after_edge(s + 64 + 4 * 16 + 9, 200);
    power_down("glitch in an acquisition window");
    glitches_between++;
    k = edge_count;
    wake_after(k, 700);
    expect_chopping("wake after a glitch", k + 3, 16);

    // enable falling in a wake's window, then a resettle in the next wake's window, which
    // runs the full sequence with the window of settle_sel
    s = k + 3;
    settle_sel = 2'd1;
    after_edge(s + 100, 300);
    power_down("enable fall after a hold, before acquire rises");
    wake_after(s + 102, 100);
    s = s + 105;
    after_edge(s + 20, 600);
    power_down("enable fall in a wake's window");
    wake_after(s + 22, 100);
    s = s + 25;
    idle_to(s + 10);
    resettle = 1'b1;
    @(negedge clk);
    resettle = 1'b0;
    s = edge_count;
    watch();
    idle_to(s + 256 + 20);
    expect_edge("resettle in a wake: fast_settle fell", first_fall[4], s + 256);
    expect_edge("resettle in a wake: chop rose", first_rise[2], s + 256 + 16);

    // enable falling in the wait of the normal mode, then a change of chop_sel in the next
    // wake's wait, which runs the full sequence too
    chop_en = 1'b0;
    idle_to(s + 256 + 30);
    s = edge_count;
    idle_to(s + 64 + 10);
    power_down("enable fall in the wait");
    k = edge_count;
    wake_after(k + 2, 480);
    s = k + 5;
    idle_to(s + 64 + 20);
    k = edge_count;
    chop_sel = 1'b1;
    idle_to(k + 3);
    expect_edge("chop_sel change in a wake: fast_settle rose", first_rise[4], k + 3);
    watch();
    idle_to(k + 3 + 256 + 5);
    expect_edge("chop_sel change in a wake: fast_settle fell", first_fall[4], k + 3 + 256);
    expect_edge("chop_sel change in a wake: ready rose", first_rise[3], -1);

    // a mode change that lands on a wake's start edge leaves it a wake
    settle_sel = 2'd3;
    idle_to(k + 3 + 256 + 10);
    power_down("enable fall before a mode change");
    k = edge_count;
    after_edge(k + 2, 200);
    chop_sel = 1'b0;
    wake_after(k + 2, 400);
    idle_to(k + 5 + 64 + WAKE_WAIT + 2);
    expect_edge("mode change on a wake's start edge: fast_settle fell", first_fall[4], k + 5 + 64);
    expect_edge("mode change on a wake's start edge: ready rose", first_rise[3], k + 5 + 64 + WAKE_WAIT);

    // rst_n released with enable low, so that the rise of enable is a wake
    rst_n = 1'b0;
    #1;
    power_down("enable fall in reset");
    k = edge_count;
    after_edge(k + 3, 800);
    rst_n = 1'b1;
    wake_after(k + 10, 300);
    idle_to(k + 13 + 64 + WAKE_WAIT + 2);
    expect_edge("wake after reset: fast_settle fell", first_fall[4], k + 13 + 64);
    expect_edge("wake after reset: ready rose", first_rise[3], k + 13 + 64 + WAKE_WAIT);

    // enable rising while rst_n is low, so that the release is a power-on
    settle_sel = 2'd1;
    k = edge_count;
    after_edge(k + 1, 100);
    rst_n = 1'b0;
    power_down("enable fall in reset");
    after_edge(k + 4, 600);
    enable = 1'b1;
    after_edge(k + 6, 900);
    rst_n = 1'b1;
    watch();
    idle_to(k + 9 + 256 + 5);
    expect_edge("power-on after enable: fast_settle fell", first_fall[4], k + 9 + 256);
    expect_edge("power-on after enable: ready rose", first_rise[3], -1);

    // random stimulus from a fixed seed, in busy and quiet stretches so that the full wait
    // ends too. the mode moves anywhere in the cycle, resettle and settle_sel between edges
    for (int i = 0; i < RANDOM_CYCLES; i++) begin
      if (i % STRETCH == 0) rate = (i / STRETCH) % 2 ? 30000 : 150;
      @(posedge clk);
      #(10 + $unsigned($random(seed)) % 480);
      if ($unsigned($random(seed)) % rate == 0) chop_en = ~chop_en;
      if ($unsigned($random(seed)) % rate == 0) chop_sel = ~chop_sel;

      @(negedge clk);
      resettle = $unsigned($random(seed)) % (5 * rate) == 0;
      if ($unsigned($random(seed)) % 300 == 0)
        case ($unsigned($random(seed)) % 8)
          0, 1, 2, 3: settle_sel = 2'd0;
          4, 5:       settle_sel = 2'd1;
          6:          settle_sel = 2'd2;
          default:    settle_sel = 2'd3;
        endcase
      if ($unsigned($random(seed)) % 30000 == 0) begin
        k           = edge_count;
        held        = $unsigned($random(seed)) % 4;
        low_offset  = 10 + $unsigned($random(seed)) % 900;
        high_offset = 10 + $unsigned($random(seed)) % 980;
        if (held == 0) high_offset = low_offset + 10 + $unsigned($random(seed)) % (980 - low_offset);
        after_edge(k + 1, low_offset);
        rst_n = 1'b0;
        after_edge(k + 1 + held, high_offset);
        rst_n    = 1'b1;
        resettle = 1'b0;
      end

      // enable low from a glitch to a few hundred cycles, the mode moving in the long ones
      if ($unsigned($random(seed)) % (rate == 150 ? 300 : 40000) == 0) begin
        k = edge_count;
        case ($unsigned($random(seed)) % 4)
          0:       held = 0;
          1:       held = 1;
          2:       held = 2 + $unsigned($random(seed)) % 8;
          default: held = 10 + $unsigned($random(seed)) % 300;
        endcase
        low_offset  = 10 + $unsigned($random(seed)) % 900;
        high_offset = 10 + $unsigned($random(seed)) % 980;
        if (held == 0) high_offset = low_offset + 10 + $unsigned($random(seed)) % (980 - low_offset);
        glitches_between += held == 0;
        glitches_across  += held == 1 && high_offset < low_offset;
        after_edge(k + 1, low_offset);
        enable = 1'b0;
        if (held >= 10 && $unsigned($random(seed)) % 3 == 0) begin
          after_edge(k + 1 + held / 2, 500);
          if ($unsigned($random(seed)) % 2) chop_en = ~chop_en;
          else chop_sel = ~chop_sel;
        end
        after_edge(k + 1 + held, high_offset);
        enable   = 1'b1;
        resettle = 1'b0;
      end
    end

    report_restarts("full", 1'b0);
    report_restarts("short", 1'b1);
    $display("enable glitches shorter than a cycle: %0d between edges, %0d across an edge",
             glitches_between, glitches_across);
    if (glitches_between == 0 || glitches_across == 0) begin
      failures++;
      $display("no enable glitch of one kind");
    end
    $display("comparisons = %0d", comparisons);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
