`timescale 1ns / 1ps

// reference model, one step for each rising edge
module settle_model #(
  parameter longint unsigned WAIT_CYCLES      = 1 << 12,
  parameter longint unsigned WAKE_WAIT_CYCLES = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       resettle,
  input  logic [1:0] settle_sel,
  input  logic       wake,
  output logic       fast_settle = 1'b1,
  output logic       ready = 1'b0
);

  int              release_edges = 0;
  bit              running = 1'b0;
  longint unsigned since_start = 0;
  longint unsigned window = 64;
  longint unsigned wait_cycles = WAIT_CYCLES;

  function automatic void drive_outputs();
    fast_settle = !running || since_start < window;
    ready       = running && since_start >= window + wait_cycles;
  endfunction

  always @(negedge rst_n) begin
    release_edges = 0;
    running       = 1'b0;
    drive_outputs();
  end

  always @(posedge clk) begin
    if (!rst_n) begin
      release_edges = 0;
      running       = 1'b0;
    end else if (release_edges < 2) begin
      release_edges++;
    end else if (!running || resettle) begin
      // only the first start after a release can be a wake
      if (!running && wake) begin
        window      = 64;
        wait_cycles = WAKE_WAIT_CYCLES;
      end else begin
        window      = 64 << (2 * settle_sel);
        wait_cycles = WAIT_CYCLES;
      end
      running     = 1'b1;
      since_start = 0;
    end else if (since_start < window + wait_cycles) begin
      since_start++;
    end
    drive_outputs();
  end

endmodule

module settle_ctrl_tb;

  localparam longint HALF       = 500;
  localparam longint PERIOD     = 2 * HALF;
  localparam longint FULL_WAIT  = 1 << 12;
  // shorter than the longest window, so the counter must take its width from the window too
  localparam longint SHORT_WAIT = 3000;
  localparam longint FULL_WAKE_WAIT = 64;
  localparam longint SHORT_WAKE_WAIT = 150;
  localparam int     SHOWN      = 8;
  localparam int     RANDOM_CYCLES = 120000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       resettle = 1'b0;
  logic [1:0] settle_sel = 2'd0;
  logic       wake = 1'b0;

  logic full_fast_settle, full_ready, full_model_fast_settle, full_model_ready;
  logic short_fast_settle, short_ready, short_model_fast_settle, short_model_ready;

  longint edge_count = 0;
  longint comparisons = 0;
  int     failures = 0;
  integer seed = 32'h5e771e;

  // plan of the running sequence, w being the short instance's wait
  longint start_edge;
  longint window;
  longint w = SHORT_WAIT;

  // edges where the full-wait instance changed
  longint fall_edge;
  longint rise_edge;
  logic   last_fast_settle;
  logic   last_ready;

  settle_ctrl full_dut (
    .clk, .rst_n, .resettle, .settle_sel, .wake,
    .fast_settle(full_fast_settle), .ready(full_ready)
  );

  settle_model #(.WAIT_CYCLES(FULL_WAIT), .WAKE_WAIT_CYCLES(FULL_WAKE_WAIT)) full_model (
    .clk, .rst_n, .resettle, .settle_sel, .wake,
    .fast_settle(full_model_fast_settle), .ready(full_model_ready)
  );

  settle_ctrl #(.WAIT_CYCLES(SHORT_WAIT), .WAKE_WAIT_CYCLES(SHORT_WAKE_WAIT)) short_dut (
    .clk, .rst_n, .resettle, .settle_sel, .wake,
    .fast_settle(short_fast_settle), .ready(short_ready)
  );

  settle_model #(.WAIT_CYCLES(SHORT_WAIT), .WAKE_WAIT_CYCLES(SHORT_WAKE_WAIT)) short_model (
    .clk, .rst_n, .resettle, .settle_sel, .wake,
    .fast_settle(short_model_fast_settle), .ready(short_model_ready)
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

  function automatic void report_pair(input string name, input string when, input logic fast_settle,
                                      input logic ready, input logic model_fast_settle,
                                      input logic model_ready);
    report_failure($sformatf("%s %s, fast_settle %b ready %b, model %b %b", name, when, fast_settle,
                             ready, model_fast_settle, model_ready));
  endfunction

  // strings are built only on a mismatch, to keep the long sequences fast
  function automatic void compare_all(input string when);
    comparisons += 2;
    if ({full_fast_settle, full_ready} !== {full_model_fast_settle, full_model_ready})
      report_pair("full", when, full_fast_settle, full_ready, full_model_fast_settle, full_model_ready);
    if ({short_fast_settle, short_ready} !== {short_model_fast_settle, short_model_ready})
      report_pair("short", when, short_fast_settle, short_ready, short_model_fast_settle,
                  short_model_ready);
  endfunction

  always @(posedge clk) begin
    #1;
    compare_all("after edge");
    if (last_fast_settle === 1'b1 && full_fast_settle === 1'b0) fall_edge = edge_count;
    if (last_ready === 1'b0 && full_ready === 1'b1) rise_edge = edge_count;
    last_fast_settle = full_fast_settle;
    last_ready       = full_ready;
  end

  always @(negedge rst_n) begin
    #1;
    compare_all("after reset");
  end

  // stimulus steps
  function automatic longint window_of(input logic [1:0] sel);
    return 64 << (2 * sel);
  endfunction

  // to the falling edge after edge e, settle_sel moving on the way
  task automatic idle_to(input longint e);
    while (edge_count < e || clk) begin
      @(negedge clk);
      settle_sel = 2'($random(seed));
    end
  endtask

  // a start edge e, by resettle or by the end of reset, which is a wake if wake is high
  task automatic start_at(input longint e, input logic [1:0] sel, input bit pulse);
    idle_to(e - 1);
    if (edge_count != e - 1) $fatal(1, "bench plan is behind at edge %0d", e);
    resettle   = pulse;
    settle_sel = sel;
    @(negedge clk);
    resettle   = 1'b0;
    start_edge = e;
    window     = !pulse && wake ? 64 : window_of(sel);
    w          = !pulse && wake ? SHORT_WAKE_WAIT : SHORT_WAIT;
  endtask

  // resettle high for count edges from e, settle_sel changing each cycle
  task automatic hold_resettle(input longint e, input int count);
    logic [1:0] sel;
    idle_to(e - 1);
    if (edge_count != e - 1) $fatal(1, "bench plan is behind at edge %0d", e);
    resettle = 1'b1;
    repeat (count) begin
      sel        = 2'($random(seed));
      settle_sel = sel;
      @(negedge clk);
    end
    resettle   = 1'b0;
    start_edge = e + count - 1;
    window     = window_of(sel);
    w          = SHORT_WAIT;
  endtask

  // offset ns after the rising edge e, between edges
  task automatic after_edge(input longint e, input longint offset);
    longint target;
    target = e * PERIOD - HALF + offset;
    if (offset < 10 || offset > PERIOD - 10) $fatal(1, "reset offset %0d too near an edge", offset);
    while (edge_count < e - 1) @(negedge clk);
    if (target <= $time) $fatal(1, "bench plan is behind at edge %0d", e);
    #(target - $time);
  endtask

  task automatic reset_low(input longint e, input longint offset);
    after_edge(e, offset);
    rst_n = 1'b0;
  endtask

  task automatic reset_high(input longint e, input longint offset);
    after_edge(e, offset);
    rst_n = 1'b1;
  endtask

  // release after edge e and start on edge e + 3
  task automatic restart_after_reset(input longint e, input longint offset, input logic [1:0] sel);
    reset_high(e, offset);
    start_at(e + 3, sel, 1'b0);
  endtask

  task automatic expect_edges(input string name, input longint fall, input longint rise);
    if (fall_edge != fall)
      report_failure($sformatf("%s: fast_settle fell after edge %0d, expected %0d", name, fall_edge, fall));
    if (rise_edge != rise)
      report_failure($sformatf("%s: ready rose after edge %0d, expected %0d", name, rise_edge, rise));
  endtask

  // one full-wait sequence to ready, checking the edges it changes on
  task automatic full_sequence(input logic [1:0] sel, input bit from_reset);
    longint now;
    now = edge_count;
    fall_edge = -1;
    rise_edge = -1;
    if (from_reset) begin
      reset_low(now + 2, 613);
      restart_after_reset(now + 4, 271, sel);
    end else begin
      start_at(now + 3, sel, 1'b1);
    end
    idle_to(start_edge + window + FULL_WAIT + 5);
    expect_edges($sformatf("settle_sel %0d", sel), start_edge + window, start_edge + window + FULL_WAIT);
  endtask

  // one wake to ready at the default wake wait, whatever settle_sel is
  task automatic wake_sequence(input logic [1:0] sel);
    longint now;
    now = edge_count;
    fall_edge = -1;
    rise_edge = -1;
    wake = 1'b1;
    reset_low(now + 2, 388);
    restart_after_reset(now + 4, 702, sel);
    idle_to(start_edge + 64 + FULL_WAKE_WAIT + 5);
    expect_edges($sformatf("wake at settle_sel %0d", sel), start_edge + 64, start_edge + 64 + FULL_WAKE_WAIT);
  endtask

  // resettle offsets from a start edge with window n and wait wt: first, middle and last
  // cycles of each phase
  function automatic longint resettle_offset(input int i, input longint n, input longint wt);
    case (i)
      0: return 1;
      1: return 2;
      2: return n / 2;
      3: return n - 1;
      4: return n;
      5: return n + 1;
      6: return n + wt / 2;
      7: return n + wt - 1;
      8: return n + wt;
      9: return n + wt + 1;
      default: return n + wt + 37;
    endcase
  endfunction

  // reset asserted and released at edges counted from the running sequence's start
  task automatic reset_case(input longint low_edge, input longint low_offset, input longint high_edge,
                            input longint high_offset, input logic [1:0] sel);
    longint k;
    k = start_edge;
    reset_low(k + low_edge, low_offset);
    restart_after_reset(k + high_edge, high_offset, sel);
  endtask

  longint     k, n;
  logic [1:0] sel;
  int         held;
  longint     low_offset, high_offset;

  initial begin
    rst_n = 1'b0;
    restart_after_reset(3, 400, 2'd0);

    // resettle in each phase
    for (int round = 0; round < 4; round++) begin
      start_at(edge_count + 2, 2'(round), 1'b1);
      for (int i = 0; i < 11; i++)
        start_at(start_edge + resettle_offset(i, window, w), 2'((round + i) % 4), 1'b1);
      idle_to(start_edge + window + w + 20);
    end

    // reset in each phase, of the full sequence and then of a wake
    start_at(edge_count + 2, 2'd3, 1'b1);
    for (int i = 0; i < 8; i++) begin
      sel  = 2'(i % 4);
      wake = i >= 4;
      reset_case(0, 700, 2, 555, sel);
      reset_case(window / 2, 990, window / 2 + 1, 480, sel);
      reset_case(window - 1, 861, window + 2, 12, sel);
      reset_case(window, 321, window + 5, 777, sel);
      reset_case(window + w / 2, 64, window + w / 2 + 1, 936, sel);
      reset_case(window + w - 1, 905, window + w + 1, 250, sel);
      reset_case(window + w, 45, window + w + 3, 640, sel);

      // again between the synchroniser's edges, and a pulse with no edge in it
      k = start_edge;
      n = window;
      reset_low(k + n + w + 200, 500);
      reset_high(k + n + w + 202, 333);
      reset_low(k + n + w + 203, 700);
      reset_high(k + n + w + 205, 100);
      reset_low(k + n + w + 207, 150);
      restart_after_reset(k + n + w + 207, 650, sel);
    end
    wake = 1'b0;

    // reset held over several edges, resettle and settle_sel moving
    k = edge_count;
    reset_low(k + 2, 222);
    idle_to(k + 2);
    resettle = 1'b1;
    idle_to(k + 4);
    resettle = 1'b0;
    idle_to(k + 5);
    resettle = 1'b1;
    idle_to(k + 6);
    resettle = 1'b0;
    restart_after_reset(k + 8, 888, 2'd1);
    idle_to(start_edge + window + w + 10);

    // resettle held high in each phase, across each phase's end and through the synchroniser
    for (int i = 0; i < 4; i++) begin
      start_at(edge_count + 2, 2'(i), 1'b1);
      hold_resettle(start_edge + 5, 4);
      hold_resettle(start_edge + window + 10, 6);
      hold_resettle(start_edge + window - 2, 5);
      hold_resettle(start_edge + window + w - 2, 5);
      hold_resettle(start_edge + window + w + 3, 3);
      idle_to(start_edge + window + w + 10);
    end
    k = edge_count;
    reset_low(k + 1, 400);
    reset_high(k + 3, 400);
    hold_resettle(k + 4, 5);
    idle_to(start_edge + window + w + 10);

    // every settle_sel through to ready at the default wait
    full_sequence(2'd0, 1'b1);
    full_sequence(2'd1, 1'b0);
    full_sequence(2'd2, 1'b1);
    full_sequence(2'd3, 1'b0);

    // a wake at every settle_sel, then a resettle in each phase of a wake
    for (int i = 0; i < 4; i++) wake_sequence(2'(i));
    for (int i = 0; i < 11; i++) begin
      k = edge_count;
      reset_low(k + 2, 410);
      restart_after_reset(k + 3, 590, 2'(i % 4));
      start_at(start_edge + resettle_offset(i, window, w), 2'((i + 1) % 4), 1'b1);
      idle_to(start_edge + window + w + 20);
    end

    // a resettle on a wake's start edge leaves it a wake
    k = edge_count;
    fall_edge = -1;
    rise_edge = -1;
    reset_low(k + 2, 275);
    reset_high(k + 4, 640);
    start_at(k + 7, 2'd3, 1'b1);
    idle_to(k + 7 + 64 + FULL_WAKE_WAIT + 5);
    expect_edges("resettle on a wake's start edge", k + 7 + 64, k + 7 + 64 + FULL_WAKE_WAIT);
    wake = 1'b0;

    // random resettles and resets from a fixed seed, wake moving too
    repeat (RANDOM_CYCLES) begin
      @(negedge clk);
      settle_sel = 2'($random(seed));
      wake       = $unsigned($random(seed)) % 2;
      resettle   = $unsigned($random(seed)) % 1500 == 0;
      if ($unsigned($random(seed)) % 15000 == 0) begin
        k           = edge_count;
        held        = $unsigned($random(seed)) % 4;
        low_offset  = 10 + $unsigned($random(seed)) % 900;
        high_offset = 10 + $unsigned($random(seed)) % 980;
        if (held == 0) high_offset = low_offset + 10 + $unsigned($random(seed)) % (980 - low_offset);
        reset_low(k + 1, low_offset);
        reset_high(k + 1 + held, high_offset);
        resettle = 1'b0;
      end
    end

    $display("comparisons = %0d", comparisons);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
