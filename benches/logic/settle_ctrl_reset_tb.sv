`timescale 1ns / 1ps

module settle_ctrl_reset_tb;

  localparam int HALF  = 500;
  localparam int SHOWN = 8;

  // running: clock toggling from time 0; still: clock held low until after the release
  logic       running_clk, running_rst_n, running_resettle, running_wake;
  logic [1:0] running_sel;
  logic       running_fast_settle, running_ready;

  logic       still_clk, still_rst_n, still_resettle, still_wake;
  logic [1:0] still_sel;
  logic       still_fast_settle, still_ready;

  int unknown_outputs = 0;
  int checks = 0;

  settle_ctrl running_dut (
    .clk(running_clk), .rst_n(running_rst_n), .resettle(running_resettle), .settle_sel(running_sel),
    .wake(running_wake), .fast_settle(running_fast_settle), .ready(running_ready)
  );

  settle_ctrl still_dut (
    .clk(still_clk), .rst_n(still_rst_n), .resettle(still_resettle), .settle_sel(still_sel),
    .wake(still_wake), .fast_settle(still_fast_settle), .ready(still_ready)
  );

  task automatic check(input string name, input string when, input logic fast_settle, input logic ready);
    checks += 2;
    if ($isunknown(fast_settle)) begin
      unknown_outputs++;
      if (unknown_outputs <= SHOWN) $display("%s: fast_settle %b %s (%0d ns)", name, fast_settle, when, $time);
    end
    if ($isunknown(ready)) begin
      unknown_outputs++;
      if (unknown_outputs <= SHOWN) $display("%s: ready %b %s (%0d ns)", name, ready, when, $time);
    end
  endtask

  task automatic check_running(input string when);
    check("running clock", when, running_fast_settle, running_ready);
  endtask

  task automatic check_still(input string when);
    check("clock not yet toggling", when, still_fast_settle, still_ready);
  endtask

  // inputs driven at time 0 by procedural assignment, so that rst_n falls from x
  initial begin
    running_rst_n    = 1'b0;
    running_resettle = 1'b0;
    running_sel      = 2'd1;
    running_wake     = 1'b1;
    running_clk      = 1'b0;
    still_rst_n      = 1'b0;
    still_resettle   = 1'b1;
    still_sel        = 2'd3;
    still_wake       = 1'b0;
    still_clk        = 1'b0;
  end

  // running clock, rising at 500 ns and every 1 us after
  initial begin
    #(HALF);
    forever begin
      running_clk = ~running_clk;
      #(HALF);
    end
  end

  initial begin
    #1 check_running("after assertion, before the first edge");
    #2000 check_running("after assertion, two edges in");
    #2300 running_rst_n = 1'b1;
    #1 check_running("at release");
    repeat (6) begin
      @(posedge running_clk);
      #1 check_running("after a rising edge since release");
    end
    #20000 check_running("long after release");
  end

  initial begin
    #1 check_still("after assertion");
    #9999 check_still("after assertion, clock still");
    #2300 still_rst_n = 1'b1;
    #1 check_still("at release, clock still");
    #2699;
    forever begin
      #(HALF) still_clk = ~still_clk;
    end
  end

  initial begin
    #15000;
    repeat (6) begin
      @(posedge still_clk);
      #1 check_still("after a rising edge since release");
    end
    #20000 check_still("long after release");
  end

  initial begin
    #60000;
    if (checks != 40) $fatal(1, "%0d checks made, 40 planned", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
